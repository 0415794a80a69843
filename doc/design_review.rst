Design review
=============

The plan was read before design work by reviewers who had no part in it, each
working concrete cases by hand at the worst corner. The table keeps each fault
they could show, its severity, the fix that the design carries and the test or
run that covers it. Rows 10 and 11 come from a second reading of the plan and
were taken into the first cut of the receiver. Rows 12 to 15 come from a
review of the first cut, which ran it whole and read the noise bench's
per-device report. Row 16 comes from the model's block benches, which
measured each stage's intercept that the plan had budgeted. Rows 17 to 21
come from a review of the landed receiver, which ran it whole and held its
power-up for 200 us with the LO idle, and rows 22 to 26 from a reading of
the plan for the power-down mode and the drawn receiver. The figures in the failing cases of rows 1 to 11 are hand
estimates from the reading of the plan, not simulation results. Those of rows
12 and 13 come from .ci/run of the landed first cut on a clean clone (its
cells are those of commit 3b6c506, schematic), and those of row 14 from its rx bench
against an image tone settled alone in a separate deck. The fix column names
the run behind each later figure, and the last column names the bench or test
whose runs cover each case.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 30 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - A Q 20 gate coil gives an input loop Q near 1.8, so the input network
       rejects the 792 MHz image by only 4 to 5 dB. A 20 dB trap leaves irr
       near 25 dB, and a trap strong enough for the rest needs a larger Ls,
       whose Ct corners swing Re Zin until S11 fails at ff_cold.
     - blocks irr
     - The trap carries 26 dB at ss_hot (Rp fT / f_image of 12 kohm or more
       with cap wcs). irr at ss_hot and S11 at ff_cold are closed together in
       one corner table, Re Zin is centred near 60 ohm, and more stack current
       is allowed if both cannot hold.
     - ``rx`` (irr_db) and ``s11`` (s11_db, f_trap_mhz) at every corner
   * - 2
     - cap_cmim moves 10% at the capacitor corners while the coils stay fixed,
       so the trap sits at 763 MHz at ss_hot and 843 MHz at ff_cold, and the
       Q 8 IF tank loses about 3 dB at 808 MHz.
     - erodes irr, cg, nf
     - Budgets are set at ss_hot and ff_cold. The IF tank is centred near
       810 MHz, and bb_amp may take more current to hold its noise share.
     - ``rx``, ``nf`` and ``s11`` at every corner; ``s11`` prints f_tank_mhz
   * - 3
     - The coils' series resistance carries the LNA current and lifts each
       source by about 16 mV, so a replica with its source at vss leaves the
       stack 18 to 27% short.
     - erodes cg, irr
     - The coil model carries its DC resistance, and the replica in
       lna_mixer has a matching rsil degeneration.
     - ``rx`` prints stack_ma at every corner
   * - 4
     - With the IF switches resting, .noise sees each baseband node through
       its bias resistors (kilohms) instead of the commutated coupling
       capacitor, which adds 2 to 6 to F.
     - blocks nf (artefact)
     - N_bb is taken with each baseband node terminated by a noiseless
       1/(2 f_LO C_c) plus the switch resistance, so the bias resistors are
       counted behind that impedance.
     - ``nf`` (term_bb); ``tests/test_noise.tcl`` with a resistor network of
       known noise
   * - 5
     - At balance the quad's noise reaches the LNA drains with the weight of
       the LNA's own drain noise, so F_lna taken there holds the quad, and
       N_if counts it again.
     - erodes nf
     - F_lna sums only the port, gate coils, DC blocks, LNA pair, its bias and
       the source coils from the per-device report.
     - ``nf`` (nf_lna_db, term_if); ``tests/test_noise.tcl``
   * - 6
     - ngspice gives the port resistors the circuit temperature, so the
       estimate reads 0.6 dB low at ss_hot.
     - minor
     - The port resistors are held at 290 K and the arithmetic uses
       T0 = 290 K. ngspice 45 gives a resistor with a temp instance parameter
       the noise of temp + 27 C, so the ports carry temp=-10.15.
     - ``tests/test_noise.tcl`` runs a divider of known F at 85 and -20 C
   * - 7
     - An idle LO leaves the AC-coupled converter at its own trip point, so
       the divider draws about 0.5 mA at mid-rail and .noise sees every IF
       switch half on.
     - blocks startup, voids nf
     - div2 has a symmetric hysteresis in its converter and rests at the
       rails. The startup and nf benches check the rest state and print a
       failing figure otherwise.
     - ``startup`` (rest_ok) and ``nf`` (div_rest_ok) at every corner
   * - 8
     - At 5 CPU-minutes per 400 ns transient, one landing needs 210 to 300
       CPU-minutes, which does not fit CI on 2 cores.
     - breaks CI on 2 cores
     - A budget of 150 CPU-minutes a landing. Transients start from
       .nodeset values and run one baseband period where the row allows, the
       startup bench lets the step grow while the LO is idle, and each bench
       has its minutes. The iip3 and model benches are separate, but the RF
       section's block bench is itself a run of the whole receiver, because
       its load must be the real switching IF mixers, so the iip3 fault
       reruns it at both slow corners. The landing of commit 22d6793 took
       132 CPU-minutes for the rows and 30 minutes in all on 8 cores, with
       another job beside it.
     - The CI run; the README records CPU-minutes per bench
   * - 9
     - A 40 ps bench clock on div2 gives a 47 ps edge against about 115 ps
       from the real lo_buffer, which hides how the converter's offset turns
       into duty-cycle error.
     - hides an iq_phase miss
     - The iq bench runs the whole receiver, so div2 is clocked by the real
       lo_buffer under its real load, with mismatch in every device.
     - ``iq`` in 20 samples at ss_cold and ss_hot
   * - 10
     - Above its resonance the trap is capacitive, and capacitive source
       degeneration gives the LNA a negative input resistance between the
       trap and the band (about -120 ohm at 1.8 GHz by hand). A reflective
       antenna filter there could make the input oscillate, and a broadband
       50 ohm bench hides it.
     - blocks stability
     - The stab bench takes the real part of the input impedance per side
       from 0.5 to 3 GHz in differential and common mode. A positive real
       part means that no passive source of any reactance can oscillate with
       the input.
     - ``stab`` (the project's own row stab) at every corner
   * - 11
     - A converter biased through feedback resistors parks its AC-coupled
       inputs at the rails when the LO is idle, so a starting LO may not cross
       the trip point for 100 ns or more, while the settling figure still
       passes.
     - hides a startup miss
     - The converter inputs are biased from a fixed reference, and startup
       prints a failing figure unless, from 20 ns after the LO starts, every
       divider output swings rail to rail at 800 MHz with I and Q 90 degrees
       apart.
     - ``startup`` (quadrature_ok) at every corner; ``tests/test_startup.tcl``
   * - 12
     - At ss_hot the 5 kohm resistor across the LNA gates adds about 0.42 to
       F, more than both gate coils, and term_bb is 2.10, led by the bb_amp
       pMOS pair and the if_mixer's 50 kohm bias resistors. The estimate is
       6.79 dB against 7 before any extraction loss.
     - erodes nf
     - The baseband amplifiers carry three times the first cut's current
       (520 uA a side) with 1.6 Mohm gate bias resistors and 9 pF coupling,
       and the LO buffer drives LO1 with 0.6 V per side at 2.55 mA, so that
       the quad switches fully at the low-resistor corners. Three ways of
       moving the gate damping were tried and are kept in doc/failures.md (a
       larger source coil, a larger gate resistor with more neutralization,
       feedback resistors); each cost more in gain, match or stability margin
       at ff_cold than it saved, so the gate resistor stays. The estimate at
       ss_hot is 5.03 dB with the stack's schematic (signoff sim on commit
       ae62b3e) and 5.67 dB extracted (.ci/run on a clean clone of commit
       2286393). With the baseband pair at 0.55 um for the intercept (row
       16) and the divider at its 1:30 tail it is 5.21 dB with the stack's
       schematic (signoff sim on commit 3c6aeba) and 5.88 dB extracted
       (.ci/run on a clean clone of commit 22d6793).
     - ``nf`` at every corner on the extracted stack, with the schematic
       estimate at ss_hot beside it in the README; ``stab`` at every corner
   * - 13
     - The iq row's 40 samples have an rms phase error of 1.3 degrees, so the
       3 degree limit sits near 2.3 sigma and about one part in fifty misses,
       while the fixed seeds pass at 2.80 degrees.
     - hides an iq_phase miss
     - Mismatch confined to one block at a time showed the divider sets the
       spread, and the divider was resized for it (rms 0.77 degrees over the
       row's 40 samples on commit 738a23b). With the stronger LO buffer that
       followed, ``make iq100`` on commit ae62b3e gives an rms of 0.716
       degrees over 200 samples (0.747 at ss_hot, 0.684 at ss_cold) and 2.23
       degrees worst, with no sample over 3 degrees (stack extracted).
       Cutting the divider's current to 2.56 mA for its power budget spread
       the phase to 0.857 degrees rms (``make iq100`` on commit 835582c), so
       its converter tail stays at 1:30 (3.17 mA), which gives 0.743 degrees
       rms and 1.79 degrees worst (``make iq100`` on commit 872e583).
     - ``iq`` in 20 samples at ss_cold and ss_hot in CI; ``make iq100``
       (100 samples at each, doc/iq_mismatch.md)
   * - 14
     - The rx bench's image window started 20 ns after the wanted tone was
       cancelled, and the wanted tone's tail was still in it, so the bench
       read 35.2 dB at tt and 32.8 dB at ss_hot against 37.4 and 34.0 dB
       from the image tone settled alone.
     - hides irr margin
     - The image window starts 60 ns after the switch, and each projection
       fits a straight line alongside the tone to remove the output's slow
       drift.
     - ``make image-check`` (doc/image_window.md): rx against the image tone
       settled 300 ns, within 0.3 dB at tt and ss_hot;
       ``tests/test_fourier.tcl``
   * - 15
     - The locked corners pair slow transistors with worst-case passives and
       fast ones with best-case passives, so a part is never run at a
       crossing such as fast and hot at the low supply, or slow transistors
       with low capacitors.
     - may hide a corner miss
     - Every configuration's rows run at four crossings with `make crossed`
       (benches/crossed, doc/crossed_corners.md, generated by doc/crossed.tcl). Slow transistors
       with best-case passives at 1.08 V and 85 C (ss_passive_bcs) give the
       worst conversion gain and S11 of all. There the noise figure
       estimate missed its row on the extracted stack (7.63 dB, commit
       738a23b), because the LO buffer's swing fell to 0.47 V and the quad
       no longer switched fully; with the LO buffer at 0.6 V and the quieter
       baseband it is 6.40 dB, and the other crossings give 4.01 to 5.48 dB
       (signoff sim on commit ae62b3e, stack extracted). On the drawn
       receiver (make crossed on commit 4ab43b7) ss_passive_bcs gives
       6.91 dB (row 20), and there the drawn baseband amplifier's own row
       reads 11.75 dB against its 12 dB and the divider's stalls, as at the
       slow corners.
     - ``make crossed`` (doc/crossed_corners.md), outside CI
   * - 16
     - The plan's intercept cascade (-17 dBm from -10 dBm for the stack and
       -16 dBm for the IF and baseband stages together) left the baseband
       amplifier's share to a guess. Its two-tone bench read 0.30 V per tone
       at its input at ss_hot with the 0.4 um pair, -19 dBm referred to the
       port through the 15.7 dB ahead of it, and with the stack at -10.3 dBm
       and the IF mixers near -11 dBm the model read -20.4 dBm (a model card
       assembled from the block benches at ss_hot on commit a338681).
     - misses iip3
     - The pair and its replica at L 0.55 um (0.52 V per tone at the input at
       ss_hot for 1.1 dB of gain, schematic, iip3 bench in the CI run of
       commit 22d6793), after narrower pairs at the same current
       gave no better intercept. The model reads -18.27 dBm at ss_cold and
       -16.64 dBm at ss_hot (.ci/run on a clean clone of commit 22d6793,
       stack extracted), with the baseband amplifiers at -16.0 and -14.0
       dBm referred to the port. Outside the row's corners the model reads
       -19.92 dBm at tt and -19.27 dBm at ff_cold (``make linearity`` on
       commit 3c6aeba), where the gain ahead of the amplifiers is 2 dB
       higher; with the 1:20 divider of commit 835582c tt read -20.08 dBm.
     - ``iip3`` at ss_cold and ss_hot; the fault bb_amp_bias_ratio, caught
       by iip3; ``make linearity`` (doc/linearity.md)
   * - 17
     - The startup bench took the final supply current as its mean at 2.9 to
       3.0 us, while each 9 pF baseband coupling capacitor settles with
       about 23 us through its 1.6 Mohm and 1 Mohm bias resistors. Held
       200 us, the outputs reached their level only after about 160 us, so
       the printed 1474 ns was not a settling time.
     - blocks startup (read as met)
     - The startup bench runs 200 us with the LO idle and takes each
       settled value as the mean of the last 10 us (row 23). On the landed
       circuit it reads 139.7 us at tt and 148.0 us at ss_cold (commit
       70ce3b4 with the cells of commit db77127). The coupling capacitors
       are now precharged on every wake and power-up (row 22).
     - ``startup`` and ``wake`` at every corner; ``tests/test_startup.tcl``
   * - 18
     - The model's RF and IF gains were read from a run of the whole
       receiver, the circuit that model_cg compares the model with, so the
       row could not fail; with the LO2 polarity fault both would read
       about -7 dB.
     - artefact in model_cg
     - Every gain comes from a bench of its block alone with fixed stand-ins
       for its next stage (model/rf_block.sp, model/if_block.sp, values from
       benches/blocks/rf_load.sp). model_cg now reads 0.017 to 0.712 dB over
       the corners, and with the LO2 polarity fault the model reads -19.25 dB
       against the receiver's -12.57 dB, 6.68 dB apart (model bench at tt,
       run by hand on commit f4ef224).
     - ``model`` at every corner; the LO2 polarity record in the README
       (section Model), run outside CI
   * - 19
     - The stab bench read Re Zin at the pin, outside the gate coil's
       11.3 ohm, so its +6.3 ohm minimum left the core itself at about
       -5 ohm near 1.9 GHz at ff_cold. A gate inductor of higher Q would
       make the input negative.
     - erodes stab
     - The stab bench reads the core's own impedance at its gate nodes,
       inside the gate coils, over every drive of the two gates. The LNA's
       neutralising capacitors went from 0.10 to 0.14 pF, 0.05 pF sits across
       each source coil to restore the match's real part, and the gate
       damping went from 4.9 to 4.2 kohm. Before the change the core read
       -4.38 ohm at 1.93 GHz at ff_cold; after it it reads +5.67 ohm at ff_cold and +7.04 to +8.35 ohm at
       the other corners (.ci/run on a clean clone of commit 872aba4, stack extracted), with nf at ss_hot 0.05 dB
       lower on the same netlists. A resistor in
       series with the trap capacitors and heavier gate damping were tried
       and cost 0.3 to 0.45 dB of noise figure at ss_hot (doc/failures.md).
     - ``stab`` at every corner, measured at the core's gate nodes from
       0.5 to 3 GHz
   * - 20
     - The noise figure at slow transistors with best-case passives
       (ss_passive_bcs) read 6.60 dB on the landed receiver, stack
       extracted, against 5.88 dB at ss_hot, which leaves little room for
       the extraction of the other blocks.
     - erodes nf
     - Not held: 6.91 dB at ss_passive_bcs with five cells extracted and
       div2 schematic (make crossed on commit 4ab43b7), under 7 dB but
       0.41 dB short of the 0.5 dB margin, and listed in signoff/pending
       (nf_crossed_margin); it was 6.63 dB with the stack alone extracted.
       At ss_hot it reads 5.97 dB (.ci/run on a clean clone of commit
       4ab43b7).
     - ``make crossed`` (benches/crossed/ferit.toml, nf at ss_passive_bcs)
   * - 21
     - The divider drew 3.83 mW against a 0.5 mW share, with its tail biased
       by a resistor from vdd, while the IF switch gates need about
       0.19 mW.
     - erodes the power budget
     - The divider takes 20 uA from the bias cell (ib_div) into 1:12
       converter tails and has lighter latches and clock drivers: 2.64 mW at
       tt (model bench split in .ci/run on a clean clone of commit 872aba4). Four cuts
       between 1.48 and 1.78 mW failed the I/Q rows or spread the phase past
       its share (doc/failures.md), so the 1.5 mW share of the plan's first
       power step is missed and listed in signoff/pending (power_budget_step),
       with the receiver at 11.53 mW against 10.5 mW.
     - ``power`` at tt; ``make div2-power``; ``make iq100``
   * - 22
     - A switch across bb_amp's gate resistor alone sets the gate in 0.2 us,
       but the baseband node then falls below vss and recovers through the
       if_mixer's 1 Mohm, and the 0.6 V left on the capacitor lifts the
       gate when the switch opens; outputs would settle only after about
       140 us. Precharging from the 10 uA mirrors leaves 0.12 V after 1 us.
     - blocks startup and wake
     - Each bb_amp holds both plates on their bias nodes for about 1.2 us
       after en rises (and after power-up, since en follows the supply):
       pull-downs of about 100 uA bring both plates below their levels for
       0.2 us, then the replica, now at 40 uA, and a source follower on vb
       bring them up. A DC-coupled amplifier settled in 1.1 us but lost
       10 dB of gain, because the switches then sit near 0.6 V (doc/failures.md).
       In .ci/run on a clean clone of commit 872aba4 start-up takes 136 to 222 ns after the supply ramp
       and wake 467 to 739 ns after en rises, over the four corners.
     - ``startup`` and ``wake`` at every corner
   * - 23
     - An exponential tail moves by less than 0.1% per microsecond while it
       is still 0.1% times its time constant away, so a 23 us tail passes a
       slope test with 13 mV of the outputs still to go.
     - artefact in startup and wake
     - The benches run 200 us with the LO idle, take the settled value as
       the mean of the last 10 us, print a failing figure when any signal
       moves by more than a tenth of its band there, and report the last
       time outside 5% (current) or 10 mV (outputs).
     - ``tests/test_startup.tcl``: a 23 us tail over 200 us reads its true
       97 us, and one still moving in the last 10 us fails
   * - 24
     - At 0.2 dB rms the 0.5 dB limit is 2.5 sigma, so one of 40 samples
       misses with about 39% odds, and the divider's phase share had been
       budgeted as if the other blocks added nothing.
     - erodes iq_phase and iq_gain
     - The whole receiver is held to 0.93 degree and 0.155 dB rms over
       200 samples, the divider taking what the IF mixers and baseband
       amplifiers leave. Missed on this receiver: ``make iq100`` on commit
       90d1d24 gives 1.068 degrees and 0.227 dB rms, 3.49 degrees and
       0.604 dB worst, and 7 of 200 samples over a limit, after the lighter
       divider and LO buffer (0.743 degrees rms before); listed in
       signoff/pending (iq_budget).
     - ``iq`` in 20 samples at each slow corner in CI; ``make iq100``
       (doc/iq_mismatch.md)
   * - 25
     - A 1 mW divider leaves its logic 37% of today's area, which raises its
       own mismatch to 0.86 to 1.22 degree rms, and a self-biased inverter
       converter draws crossbar current and rests at mid-rail.
     - erodes the I/Q margin
     - The divider is held to 1.5 mW with its converter's standing current
       budgeted and its rest state kept (row 21).
     - ``make div2-power``; ``make iq100``; ``startup`` checks the rest state
   * - 26
     - Once if_mixer and bb_amp are drawn, the receiver simulates their
       extractions, and faults that patch only the schematics would no
       longer reach it.
     - breaks CI (once cells are drawn)
     - Each circuit fault patches the cell's schematic and layout/CELL.tcl
       alike, as the slip would be drawn, so that LVS still matches, and its
       build step (make netlists merged) redraws, extracts and merges the
       cell: lo2_polarity in if_mixer and bb_amp_bias_ratio in bb_amp, both
       of which the receiver simulates from their merged extractions. Each
       patch was applied to a copy and checked with LVS and its cell's row
       (if_gain fell to about -80 dB, bb_gain to 6.6 to 8.8 dB).
     - the faults of signoff/ferit.toml on the drawn receiver (.ci/run on a
       clean clone of commit 085ae18)
