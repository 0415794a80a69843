# FERIT

FERIT is a 2.4 GHz receiver front end for the radio of a wireless sensor node, on IHP SG13G2 from one 1.2 V supply. It takes a differential RF input to quadrature baseband with a sliding IF. A 1.6 GHz first LO brings the band to an 800 MHz IF, and the same LO divided by two brings the IF to zero. The image lies at 800 MHz, and a parallel LC trap in each LNA source leg degenerates the LNA there, so the stage rejects the image before the first mixer.

```
                 Lg + bond (Q 20)      lna_mixer                       if_mixer I       bb_amp I
 rf_p/rf_n ──────────────────────►  LNA pair ─► Gilbert quad ─► IF ──► passive DB ──► CS pMOS ──► out_ip/out_in
 100 ohm port                       source: Ls + (Lt ‖ Ct)       tank   if_mixer Q       bb_amp Q
                                    (coils Q 8, off core)          │  ─► passive DB ──► CS pMOS ──► out_qp/out_qn
                                            ▲ LO1 1.6 GHz          │           ▲ LO2 I/Q 800 MHz
 lo_in_p/lo_in_n ──► lo_buffer (CML) ───────┴───────────────► div2 (static CMOS ÷2) ──┘
 50 ohm, 40 ps       bias (mirrors from iref 10 uA) ──► every block
```

## Results

RESULTS_TABLE

## Getting started

FERIT needs ngspice 45 with OSDI, xschem, the IHP SG13G2 PDK under `$PDK_ROOT`, tclsh 8.6 with tcllib, GNU make and `signoff`, the project's sign-off command. Two commands cover the work:

| command | what it does |
|---|---|
| `make sim` | netlists the cells, runs the receiver at tt and prints its table |
| `make test` | what CI runs: the measurement tests, then `signoff run` on every configuration in signoff/, then the open items in signoff/pending |

`.ci/run` installs the Debian packages it uses and calls `make test`. It needs no HOME of its own, because the Makefile creates the `.xschem` folder that xschem wants.

`signoff` judges every row of the specification over the corners and mismatch samples, and the planted faults. Its last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item is listed in signoff/pending with its reason. While you design, `signoff sim signoff/ferit.toml BENCH --corner tt` runs one bench at one corner and prints every figure it measures.

## Design

| cell | function | current at tt |
|---|---|---|
| lna_mixer | differential inductively degenerated CS LNA with a stacked double-balanced Gilbert quad, input damping, trap capacitors, IF tank capacitor and the stack's own bias replica | 3.0 mA |
| lo_buffer | CML buffer for LO1 | 2.0 mA |
| div2 | CML-to-CMOS converter (two differential amplifiers with a keeper that sets the hysteresis) and a static CMOS master-slave divide-by-two | 1.7 mA |
| if_mixer | double-balanced passive nMOS mixer, AC-coupled from the IF tank | 0 |
| bb_amp | pseudo-differential CS pMOS amplifier with rppd loads | 0.37 mA each |
| bias | mirror distribution from the 10 uA reference, and the switch bias vb | 0.09 mA |

The stacked LNA-mixer with its 800 MHz source tanks follows the receiver of "A 2.4GHz 34mW CMOS Transceiver for Frequency-Hopping and Direct-Sequence Applications" (ISSCC, paper 26.6, Figure 26.6.2a), moved to one 1.2 V supply.

Each leaf is an xschem schematic in cells/, with the reason for each size beside the device. The levels above are SPICE: spice/coil.spice holds the lumped coils (an inductor with a series resistor of 2 pi f L / Q at its working frequency, which also carries the DC current), and spice/ferit_rx.spice holds the receiver.

| coil | value | Q | at |
|---|---|---|---|
| gate inductor and bond wire Lg | 15 nH | 20 | 2.4 GHz |
| source coil Ls | 5.45 nH | 8 | 2.4 GHz |
| trap coil Lt | 40 nH | 8 | 800 MHz |
| IF coil, centre-tapped | 5.25 nH per half, k 0.5 | 8 | 810 MHz |

The trap's capacitors meet at a common node that goes to vss through 1 kohm. In differential mode that node is a virtual ground and the trap works as drawn, while in common mode the trap opens and the degeneration stays inductive. Between the trap and the band the degeneration is capacitive, which gives the input a negative real part, so the LNA carries 0.1 pF cross-coupled gate-to-drain capacitors and 5 kohm across its gates. The stab bench shows the input's real part positive from 0.5 to 3 GHz in both modes.

The divider rests at the rails when the LO is idle, because a weak keeper on its converter outputs gives a symmetric hysteresis and its AC-coupled inputs are biased from a fixed reference. Its two converter amplifiers switch at the crossings of lo_p and lo_n, so the clock duty cycle follows the crossings rather than the common mode. The divider draws 1.7 mA against the 0.4 mA of the first plan, which the 16 mW power row allows.

## Benches

Every bench is a plain ngspice deck in benches/ that includes spice/ferit_rx.spice and prints `name = value`. Baseband figures use Fourier projection over whole periods of every tone present, in benches/fourier.tcl, which tests/test_fourier.tcl checks.

| bench | what it runs | prints |
|---|---|---|
| rx | 2.408 GHz tone for two baseband periods, then the 792 MHz tone for one | cg_db, irr_db, power_mw, stack_ma, phase_err_deg, gain_err_db |
| s11 | .ac from 0.5 to 3 GHz with the LO idle | s11_db, f_trap_mhz, f_tank_mhz |
| stab | .ac from 0.5 to 3 GHz, differential and common mode | re_zin_min_ohm and the frequency of each minimum |
| nf | one-period transient for the gains, then .op and .noise with the LO idle | nf_db (an estimate), nf_lna_db, term_if, term_bb |
| iq | one baseband period with mismatch in every device | phase_err_deg, gain_err_db |
| startup | 1 us supply ramp with the LO idle, then the LO starts | settle_ns, rest_ok, quadrature_ok |

The noise figure is an estimate. ngspice has no periodic noise analysis, so the nf bench holds the quad at balance with the LO idle and adds three terms: the front end from the per-device .noise report, the IF noise over the IF gain, and the baseband noise over the baseband gain, with the baseband nodes terminated as switching terminates them. The port resistors are held at 290 K. Image-band noise is left out.

Block benches in benches/blocks/ were used to size each cell and are not part of the sign-off.

## CPU time

One 125 ns window of the whole receiver was timed at ss_hot with one ngspice thread while the cells were designed: the rx run (435 ns, 3.5 windows with its settles) took 2.9 CPU-minutes, so 0.83 CPU-minutes a window, and one iq sample (165 ns) took 0.9 CPU-minutes, so 0.68 a window. The budget is 2 CPU-minutes a window and 150 CPU-minutes a landing. Trapezoidal integration at the default reltol keeps it there: gear at reltol=1e-4 took 2.8 times as long, and gear at 1e-3 read the conversion gain 0.8 dB low.

CPU_TABLE

## Files

| folder | contents |
|---|---|
| cells/ | xschem schematic and symbol of each leaf |
| spice/ | coil.spice, ferit_rx.spice |
| benches/ | receiver decks, shared includes, the Tcl measurement code, block benches |
| signoff/ | ferit.toml, the locked ferit.limits.toml, pending |
| tests/ | tests of the measurement code, cases/, faults/ |
| doc/ | design_review.rst, failures.md |
