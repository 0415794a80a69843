# Design failures

Each entry says what failed and where it showed, the cause, and the fix. Every figure here is from the named bench on the transistor schematics, run while the cells were designed, except where an entry says that the drawn stack was simulated from its extraction (the other blocks are always schematic).

## Centre-tapped IF coil coupled with the wrong sign
- Failed: the IF tank of lna_mixer sat near 1.2 GHz with a differential Q of 2.7 in the lna_mixer_s11 block bench.
- Cause: coil_ct placed the dot of its second half at the outer end, so differential current saw l(1-k) and the loss of l(1+k).
- Fix: the second half now runs from the centre tap to b, and a differential check gives 8.0 nH per half and Q 8.0 at 810 MHz.

## Stack current low with a plain diode replica
- Failed: lna_mixer_gain showed 1.1 to 1.35 mA per side against 1.5 mA.
- Cause: the replica's drain sat at 0.5 V against about 0.2 V in the LNA, and its degeneration was sized for the wrong coil resistance.
- Fix: a quad-scaled device stacks on the replica with its gate at the quad bias, the quad bias moved to 0.9 vdd, and the rsil is 75 times the resistance of Ls plus Lt.

## Image rejection short with a wide LNA pair
- Failed: lna_mixer_gain showed irr of 25.7 to 28 dB with 300 um devices and a 24 nH trap coil.
- Cause: Rp fT was too low, because fT is only about 11 GHz at 5 uA/um.
- Fix: 200 um devices (fT about 15 GHz) and a 40 nH trap coil, with S11 still at least 4.6 dB inside its row at every corner.

## IF mixer load far too lossy
- Failed: if_mixer_tran showed each mixer loading its IF node like 1.1 kohm with 0.4 pF coupling capacitors, and two mixers cut the IF voltage by 6 dB.
- Cause: commutating a charged coupling capacitor costs energy in every LO half period, and the loss grows with the capacitor.
- Fix: 0.12 pF coupling capacitors, which load each IF node with about 91 fF and 3.7 kohm per mixer.

## IM3 bins that grew linearly with level
- Failed: bb_amp_ip3 gave third-order products that rose 1:1 with the input, so no IIP3 could be fitted.
- Cause: the input coupling capacitor against the gate capacitance leaves a start transient that decays over about 600 ns and leaks into the 5 and 11 MHz bins.
- Fix: the bench runs a second bb_amp at half level and subtracts twice its response, which cancels the transient.

## bb_amp linearity short at the cold corner
- Failed: bb_amp_ip3 gave 0.35 to 0.45 V peak at ss_cold with rppd source degeneration.
- Cause: the output side limits, with the pMOS drain only about 0.4 V from its source at 1.08 V.
- Fix: output DC lowered to 0.51 V, L 0.6 um and no source resistor, which gives 0.51 V peak at ss_cold.

## Bias mirrors reading high
- Failed: bias_op showed mirror outputs 7 to 10% high.
- Cause: weak-inversion devices at L 2 um with 0.3 to 0.4 V of drain voltage difference between diode and output.
- Fix: L 4 um (nMOS 2 um wide, pMOS 8 um wide), within 6% at every corner and load.

## Converter too slow for 1.6 GHz
- Failed: the first div2 converter (a hysteresis pair with diode and cross-coupled pMOS loads) did not follow the clock in div2_start.
- Cause: its nodes carried about 40 fF at 30 uA each.
- Fix: AC-coupled class-B input devices with a weak cross-coupled keeper that sets the hysteresis.

## Systematic I/Q phase error in the divider
- Failed: div2_iq showed 4.5 degrees at tt without mismatch.
- Cause: the master latch reads from sb, which loaded sb and m more than mb and s.
- Fix: dummy clocked inverters on mb and s balance the loads, which gives 0.25 degrees.

## Clock phases overlapping at the slow cold corner
- Failed: div2_iq showed 6.6 degrees at ss_cold, with both clock phases at 55% duty.
- Cause: the two single-ended clock paths had no coupling, so their crossings drifted apart.
- Fix: a cross-coupled pair between the clock phases, and the dummies above, which give 1.35 degrees.

## Divider settling slowed by a parked LO
- Failed: div2_start showed 21 to 22 ns at ss.
- Cause: the LO level parked during power-up stepped through the coupling capacitors when the LO started.
- Fix: the bench parks the LO only during power-up and starts it from 0 V.

## Negative input resistance below the band
- Failed: lna_mixer_zin showed -183 ohm differential and -196 ohm common mode per side near 1.26 GHz.
- Cause: above its resonance the trap makes the source degeneration capacitive, and capacitive degeneration turns gm into negative resistance.
- Fix: the trap capacitors meet at a node that goes to vss through 1 kohm (which opens the trap in common mode), 0.1 pF cross-coupled gate-to-drain capacitors, and 5 kohm across the gates. The stab bench reads +11 to +18 ohm at every corner.

## Resistive gate damping too costly
- Failed: a plain shunt at each rf pin needed about 1.6 kohm per side and cost about 2.5 dB of gain.
- Cause: the gate is a high-impedance node in band.
- Fix: neutralize first with the cross-coupled capacitors, then use a milder 2.5 kohm per side.

## IF tank detuned by the real mixer load
- Failed: the tank sat at 828.5 MHz in lna_mixer_s11, and gain fell 1.4 dB.
- Cause: the two mixers load each IF node with 0.2 pF and 1.85 kohm, not the 0.4 pF first assumed.
- Fix: the IF tank capacitor rose to 2.29 pF, and the receiver's IF coil to 5.25 nH per half, which puts the tank at 812 MHz at tt in the s11 bench.

## Image rejection at the slow corners after damping
- Failed: lna_mixer_gain showed 30.4 dB at ss_hot.
- Cause: the trap sat at 749 MHz at ss, well below the 792 MHz image.
- Fix: Ct 0.94 pF centres the trap at 816 MHz at tt, which gives 33.7 dB at ss in the block bench.

## False operating point after the noise bench's transient
- Failed: the nf bench gave 14.6 dB at ss_cold and 8.3 dB at ff_cold.
- Cause: the .op that follows the gain transient converged to a false state, with the IF nodes at 3.8 to 9.8 V at the slow corners and the stack off at ff_cold.
- Fix: a reset between the transient and the .op, after which the nf bench reads 4.5 to 6.0 dB.

## Divider timing moved by mismatch
- Failed: iq in the first full run reached 5.8 degrees and 1.09 dB, and div2_iq alone 5.9 to 6.5 degrees in 20 samples at ss.
- Cause: each class-B converter input was compared with its own threshold on a swing of about 0.24 V, so its edges took about 150 ps at ss and current mismatch moved them.
- Fix: two differential amplifiers that switch at the lo_p and lo_n crossings, and wider clock drivers and latches, which give 2.8 to 3.6 degrees in div2_iq.

## Converter tail without headroom
- Failed: the first replica bias left the converter's tail node near 0.04 V at ss_cold, with its current short.
- Cause: the replica tail device was driven harder than its resistor's 12 uA allowed and sat in triode, so the input common mode came out low.
- Fix: the replica pair device sits on an rppd, which raises the input common mode to 0.79 V.

## Longer channels in the divider
- Failed: L of 0.2 um through the clock and latch path moved the phase spread only from 0.97 to 0.89 degrees sigma, and L of 0.25 um stopped the division at ss_cold.
- Cause: threshold spread in the small latch and driver devices dominates the length error, and the longer devices doubled the gate load at the same drive.
- Fix: the 0.13 um path is kept, and gate area goes into the latches and drivers instead.

## I/Q gain mismatch from the divider
- Failed: iq in 20 mismatch samples gave 0.509 dB at ss_hot (sample 7) against 0.5 dB, with the phase of that sample only 0.3 degrees off.
- Cause: i_p and i_n (and q_p and q_n) come from separate driver chains, so mismatch leaves a gap or an overlap between the two phases of one mixer, which changes that mixer's gain.
- Fix: weak cross-coupled inverters between the first driver stages of each output pair make the pair cross together, which gives 0.215 dB worst and 1 dB more conversion gain.

## Wider divider latches and drivers
- Failed: latches, dummies and output drivers at twice the width (and a variant with one driver stage fewer) gave 2.89 and 3.54 degrees worst of 20 in div2_iq at ss_cold, against 2.82 degrees before.
- Cause: the worst samples are not set by the latch thresholds alone, since their parts interact rather than add.
- Fix: the committed sizes were kept, and the output pairs were aligned with cross-coupled inverters instead.

## Stability figure not printed
- Failed: the stab bench reported its row as not measured.
- Cause: the second .ac run starts a new plot, so the differential measures were out of reach when the minimum was taken.
- Fix: the bench keeps the name of the differential plot and reads its measure from there.

## No per-device noise in the noise bench
- Failed: the nf post-processing found no device entries in the .noise reports.
- Cause: ngspice writes per-device contributions only when the noise command is given a points-per-summary argument.
- Fix: every noise command in the nf bench ends with 1.

## Baseband termination not following its formula
- Failed: the nf bench terminated each baseband node with 700 ohm, a value left from the first guess of a 1 pF coupling capacitor.
- Cause: the if_mixer coupling capacitors came out at 0.12 pF, which gives 1/(2 f_LO2 C_c) of 5.2 kohm.
- Fix: the bench computes the termination from the coupling capacitance and the switch resistance.

## Image window read the wanted tone's tail
- Failed: the rx bench gave 35.2 dB of image rejection at tt and 32.8 dB at ss_hot, against 37.5 and 34.1 dB from the image tone run alone after 300 ns of settling.
- Cause: once the wanted tone is cancelled the baseband output decays with a time constant of about 5 ns, and 20 ns after the switch the tail was still 41% of the image output on Q. A slow drift of the output level (coupling capacitors still charging) added up to 4% more.
- Fix: the image window starts 60 ns after the switch, and each projection fits a straight line alongside the tone, which leaves the tail under 0.1% of the image and the rx figure within 0.01 dB of the settled run (doc/image_window.md).

## Input damping moved to a larger source coil
- Failed: with 7.5 kohm across the gates, 0.115 pF neutralization capacitors and Ls raised from 5.45 to 7.45 nH, the front end's F fell by 0.1 at ss_hot, but the nf bench read 8.0 dB, with the IF gain 2.0 dB lower.
- Cause: the larger source coil lowers the stage's transconductance, which raises every term after the LNA by 1.6 times.
- Fix: Ls stays at 5.45 nH.

## Input damping traded for neutralization
- Failed: 7.5 kohm across the gates with 0.115 pF neutralization capacitors and Ls unchanged gave 1.1 dB more LNA gain and 0.13 less front-end F at ss_hot, but S11 of -6.0 dB and a real part of only +2.7 ohm at ff_cold in a hand deck.
- Cause: the neutralization scales the degeneration term equally below and in the band, so every ohm of in-band real part that the gate resistor stops giving is lost to the match.
- Fix: the gate resistor stays at 5 kohm, because the match and stability margins at ff_cold are worth more than 0.13 of F.

## Input damping as feedback resistors
- Failed: 5 kohm from each gate to its own drain in place of the gate resistor gave the same front-end F (1.84 against 1.85 at tt) with S11 of -8.0 dB.
- Cause: the LNA drain is the quad's low-impedance source node, so the feedback resistor sees a gain near 1 and acts like a shunt of the same noise.
- Fix: none kept; the noise margin is taken from the baseband stages instead.


## Stack current raised by a third
- Failed: a replica ratio a third higher (about 4 mA in the stack) moved the nf estimate at ss_hot only from 7.19 to 7.10 dB on the stack schematic without wire loads, and S11 at ff_cold fell to -4.1 dB.
- Cause: the LNA pair at 7.5 uA/um is near weak inversion, so gm and the gain after it grow slowly with current, while the higher fT lifts the input's real part well above 50 ohm at the fast corner.
- Fix: the stack stays at 3.0 mA, and the noise margin is taken from the baseband stages.

## Input match lost on the first extraction
- Failed: the stack bench read S11 of -3.3 to -3.7 dB at every corner on the first drawn lna_mixer.
- Cause: each gate net carried about 85 fF (the 3 pF DC block's bottom plate, gate rails beside the source rails, long stubs) against the 15 fF that the schematic estimated, which pulled the input resonance down.
- Fix: gate rails kept apart and nearest the row, a shorter row, and 1.28 pF DC blocks, which in series with Lg tune the wiring out again (-8.55 dB worst).

## Stack current high with wide LNA fingers
- Failed: rx on the extracted stack gave a stack current of 3.29 mA at tt and 3.62 mA at ss_hot with 5 um fingers.
- Cause: the mirror ratio depends on the finger width, and the replica is one 3 um finger.
- Fix: 72 fingers of 2.78 um each side, which gives 3.02 and 3.33 mA.

## Quad sources open in LVS
- Failed: LVS of the drawn stack showed the quad sources open.
- Cause: the drawn extension stopped 15 nm short of the generator's shortened metal2 strip.
- Fix: the extension overlaps the strip by 0.2 um.

## Extracted stack four times slower
- Failed: rx on the extracted stack took 647 CPU-seconds at tt against 156 on the schematic, which put a landing over its 150 CPU-minute budget.
- Cause: Magic extracts every finger as a device of its own, 186 MOS in all.
- Fix: the receiver simulates the extraction with its parallel fingers merged (layout/merge_fingers.tcl, nine MOS), which gives the same cg, irr and stack current to five digits in 245 CPU-seconds.

## Bias bench blind at low resistor corners
- Failed: bias_op stopped with 'the measure t_vb found nothing' at ss with best-case resistors.
- Cause: the bench timed vb against a fixed 0.225 V, and vb settles at 0.213 V there.
- Fix: vb is timed to 90% of its own final value.

## Noise figure at the crossed corner ss_passive_bcs
- Failed: the nf bench read 7.63 dB at ss, 1.08 V, 85 C with best-case passives on the extracted stack (commit 738a23b), against 6.76 dB at ss_hot.
- Cause: the low capacitors put the IF tank at 852 MHz and the trap at 860 MHz while gm is lowest, so the IF gain falls to 10.4 dB against 10.9 dB at ss_hot, and the IF and baseband terms grow.
- Fix: the LO buffer swing is raised to the top of the plan's window and the baseband bias made quieter (next entries); the estimate there is 6.40 dB on commit fd66baf.

## Noise figure up after the divider was widened
- Failed: the nf estimate at ss_hot on the extracted stack rose from 6.43 to 6.76 dB when the divider was widened for its phase spread, with the IF gain 0.5 dB lower.
- Cause: not isolated. The LO buffer drives the quad and the divider, and its rise time at tt went from 107 to 143 ps with the wider divider behind it (lo_buffer_tran), and slower LO1 edges at the quad cost conversion gain and add quad noise.
- Fix: the LO buffer carries 2.55 mA into 230 ohm loads (0.60 V swing and 119 ps rise at tt, against 0.54 V and 143 ps), which with the baseband changes below gives 5.67 dB at ss_hot on commit fd66baf.

## LO swing short at the low-resistor corners
- Failed: at ss_passive_bcs the LO buffer gave 0.47 V per side (lo_buffer_tran, schematic, make crossed on commit 2ce57f0), and the nf bench on the extracted stack read an IF gain of 10.37 dB against 10.93 dB at ss_hot (commit ce720ea, whose cells are those of 738a23b).
- Cause: the buffer's swing is its tail current times rppd loads, and with best-case resistors and the slow tail it fell under the plan's 0.5 V, so the quad no longer switched fully and both switches of a pair conducted for longer in each LO period.
- Fix: tail mirror 1:118 and 230 ohm loads, 0.60 V at tt and 0.49 V at ss_passive_bcs (make crossed on commit f27fdcf), which gives 11.16 dB of IF gain there on the extracted stack (commit fd66baf).

## LO swing alone not enough at ss_passive_bcs
- Failed: the 0.6 V LO buffer with bb_amp's gate bias resistors at 1.6 Mohm, and bb_amp still at 350 uA per side, read 6.95 dB at ss_passive_bcs on the extracted stack, 0.05 dB inside the row (hand variant of commit ce720ea).
- Cause: the bb_amp pair was still 45% of the baseband noise there, and its load and gain fall with the best-case rppd.
- Fix: bb_amp at 520 uA per side (520 um pair, 1.1 kohm loads, 9 pF coupling), 6.40 dB there on the extracted stack (commit fd66baf); the receiver draws 14.47 mW at tt against the 16 mW row.

## Larger if_mixer bias resistors
- Failed: the if_mixer's baseband bias resistors at four times their length (4 Mohm, 7680 um of rppd each) moved the estimate at ss_passive_bcs on the extracted stack only from 7.63 to 7.54 dB (hand variant of commit ce720ea).
- Cause: they were 12% of the baseband noise, and the bb_amp pair and its own gate bias carried most of the rest.
- Fix: not kept; four such resistors would take about 15000 um2, near the area of the whole drawn stack.

## Start-up slower with the quieter baseband bias
- Failed: nothing missed, but the startup bench's supply settling at ss_cold on the extracted stack grew from 463 ns (CI run of commit 738a23b) to 1014 ns (commit fd66baf) against the 2000 ns row.
- Cause (likely, not isolated): bb_amp's gate settles through its 1.6 Mohm bias resistor against 9 pF of coupling, and bb_amp now carries nearly a fifth of the supply current, so its drift stays outside the 5% window longer.
- Fix: none needed within the row; a shorter bias time constant would give back the noise margin.


## Baseband block bench blind to its low corner
- Failed: make crossed counted bb_amp_ac as failed at six of eight corners after the gate bias went to 1.6 Mohm (commit 4654b5d).
- Cause: the bench's sweep started at 10 kHz, and the low corner moved to about 7 to 8 kHz, so the measure of f_low found no crossing.
- Fix: the sweep starts at 100 Hz (f_low 8.4 kHz at tt).

## Image check without the drawn stack
- Failed: make image-check on a fresh clone stopped with every run failed, 'there is no file build/merged/lna_mixer.spice' (commit 833c0a6).
- Cause: the target depended on the netlists alone, while the receiver benches simulate the extracted stack, which make layout and make merged build.
- Fix: image-check depends on layout and merged, as iq100 and crossed do.

## Stale junction areas on the LO buffer tail
- Failed: reading the change again showed the LO buffer's tail device widened to 48 fingers (commit fd66baf) with the source and drain areas and perimeters of its former 36.
- Cause: w and ng were edited without the as, ad, ps and pd that go with them, and no check compares them.
- Fix: areas and perimeters for 48 fingers of 4.9 um; lo_buffer_tran moved by 0.1 ps at most (tt, ss_passive_bcs, ff_passive_wcs, schematic).

## I/Q record marking its own page as a change
- Failed: make iq100 in a clone of commit ae62b3e wrote that the run was made 'with uncommitted changes', and written again from the same results after the clone's other generated pages were restored, it still did.
- Cause: benches/iq_sweep.tcl opened doc/iq_mismatch.md for writing before it asked git for the tree's state, so the emptied page counted as a change.
- Fix: the commit is read before the page is opened; the page of that run was written again from its results with the output outside the tree, which names ae62b3e alone.

## Two-tone products on second-order bins
- Failed: the first IF-mixer two-tone bench read a third-order slope near 1 at the baseband, and its lower product was a third of the fundamental (model/if_block.sp, IF tones at 816 and 824 MHz, ss_hot, cells of commit a338681 with the stack extracted).
- Cause: with baseband tones at 16 and 24 MHz, 2 f1 - f2 falls on f2 - f1 (8 MHz) and 2 f2 - f1 on 2 f1 (32 MHz), so second-order products sat in the third-order bins.
- Fix: baseband tones at 24 and 32 MHz (IF 824 and 832 MHz, RF 2.424 and 2.432 GHz), which give every product a bin of its own.

## Drift fit leaking a strong tone into a weak one
- Failed: the baseband amplifier's two-tone bench read a third-order slope of 1.0, with the 16 MHz bin at a third of the 8 MHz tone in a window that held the 8 MHz tone alone (model/bb_block.sp at ss_hot, schematic, working tree after commit a338681).
- Cause: fourier::project_detrended fits a line beside one tone, and a line is not orthogonal to the other tones in the window, so the strong tone reached every other bin through the fitted line.
- Fix: fourier::project_tones fits the drift against every tone of the window at once (with tests), and the block benches project with it.

## Intercept fit dividing integers
- Failed: the model's two-tone sweep at -47 to -35 dBm read a fundamental slope of 0.935 where its own points rose 3.9 to 4.0 dB per 4 dB step (model, a card assembled from the ss_hot block benches on the working tree after commit a338681).
- Cause: ip3fit::line summed the mean of the levels as x / count, and Tcl divides two integers as integers, which moved the mean of whole-dB levels.
- Fix: the count is a double; a test with whole-dB levels and exact lines checks both slopes and the intercept to 1e-9.

## IF mixers measured inside the receiver
- Failed: with a test current injected into the IF nodes of the whole receiver, the IF mixers' third-order products did not grow as the cube of the level (ratios of 0.2 to 6 between 5 dB steps at ss_hot, stack extracted, working tree after commit a338681), whatever the level and at reltol 1e-3 and 1e-4 alike.
- Cause (most likely, not isolated): the LO1 quad folds every IF current to 1.6 GHz less its frequency, so the IF nodes carried tones at 768 and 776 MHz whose products land on the third-order bins.
- Fix: the IF-mixer bench drives the mixers from a source of the tank's resonant impedance, with the stack running beside it as lo_buffer's load on an IF coil of its own.

## Level steps leaving tails in later windows
- Failed: the first window after the one-tone gain window of the IF-mixer bench held an 8 MHz remainder of about 1% of the tone (ss_hot, stack extracted, working tree after commit a338681).
- Cause: the baseband nodes settle with about 7 ns (1/(2 f_LO2 C_c) against the amplifier's input), and the window started 20 ns after the step.
- Fix: 60 ns between each level step and its window in the IF-mixer bench, 40 ns in the RF bench.

## Numerical floor of the model's two-tone test
- Failed: the model's third-order products at -55 dBm per tone lay above the cubic line (slope 2.5), and with every cubic of the model switched off the bins still held -96 to -118 dBm (model, a card assembled from the ss_hot block benches on the working tree after commit a338681).
- Cause: integration error of the steep tanh switching at a 5 ps step.
- Fix: reltol 1e-5 with a 1 ps step and gentler switching (tanh over 0.15 V for LO1 and 0.3 V for LO2, which changes the LO fundamental by less than 0.03 dB), which puts the floor near -94 dBc of the tones, and levels of -55 to -43 dBm per tone, about 25 dB under the cascade's intercept at the top.

## Baseband amplifier's intercept too low for the iip3 row
- Failed: with the block parameters of ss_hot (RF section -10.3 dBm, IF mixers about -11 dBm and baseband amplifier -19 dBm, each referred to the port), the model's two-tone sweep read -20.4 dBm against the -20 dBm row (model card assembled from the block benches of commit a338681 before the whole iip3 bench ran).
- Cause: the amplifier's third-order term came from the curvature of the output conductance of its 0.4 um pair, which grows with the gain, not from its transconductance; a pair at half or a quarter of the width with the same current gave no better intercept.
- Fix: the pair and its replica at L 0.55 um, 0.52 V per tone at the input at ss_hot (0.30 V before) for 1.1 dB of gain (bb_block at all four corners, schematic, hand variants of the cells of commit a338681; 0.52 V again in the CI run of commit 22d6793); 0.6 um sat on a null of the third-order term that moved with the corner.

## IF mixers' gain from a resistive source
- Failed: the IF-mixer bench driven from 235 ohm per side reads the mixers' gain 0.13 dB (ss_hot) and 0.45 dB (ss_cold) above what the same mixers give when the IF tank drives them inside the receiver (a_if_resistive_db against a_if_db, CI run of commit 835582c). A first reading of 1.6 dB compared the two-tone windows at 24 MHz with the one-tone gain at 8 MHz and was not like for like.
- Cause (most likely, not isolated): a passive mixer's baseband impedance, and so its gain, depends on the source impedance at the harmonics of LO2, where the tank is a short and the resistor is not.
- Fix: the model takes the mixers' gain from the RF bench, where the real tank drives them, and the IF bench gives their intercept and the power split.

## IF mixers' products off the cubic slope
- Failed: the IF-mixer bench's third-order products grew by 3 to 17 dB per 5 dB step at ss_hot and ss_cold, from a resistive source as inside the receiver, and the slope check stopped the iip3 bench.
- Cause: below about 100 mV per tone the mixers' own cubic lies under other products of similar size in the same bins, and near 300 mV the switches clip, so no range of levels gives a clean cubic.
- Fix: where the slope check fails, the bench takes the lowest intercept that any single level implies (tests/test_blocks.tcl), which overstates the mixers' share, and iip3 prints if_from_slopes = 0.

## Command decks without ROOT
- Failed: the noise deck inside the iip3 and model benches stopped with 'Cannot read environmental variable ROOT'.
- Cause: benches/nf.sp includes port.spice, which includes receiver.spice through $ROOT, and only the top level of the deck had $ROOT replaced by the runner.
- Fix: the runner sets ROOT in the environment of every ngspice it starts.

## Divider converter tail at 1:15
- Failed: div2_iq gave 2.55 degrees worst of 20 at ss_cold (sigma 0.72) against 1.56 degrees (0.49) at 1:60, while the divider's current was being cut.
- Cause: at 0.39 mA per amplifier the converter's output edges took 160 to 210 ps (20-80%) at ss_cold against 57 ps, so threshold mismatch further on moved the clock edges more, and the clock cross-coupled pair's contention rose from 25 to 108 uA.
- Fix: the tail went to 1:20 with the 16 um pair kept, which gave 1.74 and 2.01 degrees worst of 20 in iq at ss_cold and ss_hot (receiver, stack extracted, with the bb_amp of commit ac3de52 at L 0.4 um); it is now at 1:30 ('Divider cut past its I/Q spread').

## Divider latches at half width
- Failed: latches, dummies and the second clock stage at half width gave 5.1 to 26 degrees in div2_iq at ss_cold, with q_p at 59% duty and q_n at 37%.
- Cause (likely, not isolated): the half-width latch outputs still carried the full gate load of the output drivers, about four times their own, so the slave's edges split.
- Fix: the latch, dummy and clock-driver sizes are kept.

## Systematic I/Q gain error from a smaller converter pair
- Failed: a converter pair and mirror at half width (8 um and 16 um) with the 1:20 tail gave 0.318 dB of I/Q gain error worst of 20 at ss_hot, and 0.105 dB at tt without mismatch, against 0.198 dB and about 0.03 dB with the 16 um pair.
- Cause: not traced; the smaller pair leaves a fixed gain error between the I and Q mixers.
- Fix: the 16 um pair and 32 um mirror are kept for 0.1 mA more (2.56 against 2.46 mA at tt).

## RF section's lowest two-tone level near other products
- Failed: in the first CI run with the model benches (commit 6022c95), the RF section's upper third-order product at -40 dBm per tone read 6 dB under the cubic line at ss_hot (slope 3.5), which stopped the iip3 and model benches there.
- Cause: at -40 dBm the product lay about 60 dB under the tones, within a few dB of other products in its bin, which partly cancelled it.
- Fix: four levels 3 dB apart from -39 to -30 dBm, whose fits read slopes of 2.84 to 3.07 at all four corners (rf_block on that commit's cells).

## Divider cut past its I/Q spread
- Failed: make iq100 on commit 835582c, with the divider's converter tail at 1:20 and its output drivers lightened (2.56 mA at tt), read 0.857 degrees rms over 200 samples (0.780 at ss_cold, 0.928 at ss_hot) and 2.20 degrees worst, against 0.716 degrees on commit ae62b3e and the 0.75 degrees aimed at for the phase spread; every sample still met the rows.
- Cause (likely, not isolated): the converter's slower edges and the weaker output pairs let mismatch move the LO2 edges further.
- Fix: the converter tail at 1:30 with the original output drivers (3.17 mA at tt, `make div2-power` on commit 872e583), which gives 0.743 degrees rms and 1.79 degrees worst over 200 samples (make iq100 on commit 872e583).

## Baseband bench reading its input's own products as linearity
- Failed: the baseband amplifier's intercept first read 0.74 V per tone at its input at ss_hot, and after the joint projection the fit failed its slope check (2.19), because the third-order products at the output rose and fell between levels (model/bb_block.sp, schematic, working tree after commit a338681).
- Cause: the amplifier's nonlinear input loads the 5.4 kohm source, so the input node carries its own third-order products, which pass to the output in anti-phase with those the amplifier makes and partly cancel them.
- Fix: each output product has the input's product at that frequency, passed at the tone's gain, subtracted first (blocks::deembed, tests/test_blocks.tcl), which gives 0.30 V with the 0.4 um pair and clean slopes of 3.0 to 3.1.

## Bench measures that named no vector
- Failed: the baseband bench's output admittance came back as 'indexing a scalar', and the IF-mixer bench's power split as 'no such vector', which stopped the iip3 and model benches (working trees after commits a338681 and ef7a615).
- Cause: `ac lin 2` gave one point, and `vdd_$block#branch` in a foreach read '$block#branch' as one variable name.
- Fix: `ac lin 47 8e6 100e6` with its first and last points, and five measure lines written out.

## Linearity record without its corners
- Failed: the first `make linearity` (commit 835582c) wrote doc/linearity.md with every corner failed, 'Could not find include file build/linearity/spec/iip3/tt/header.spice'.
- Cause: the record pointed the deck runner at the run folder by a path relative to the project, and ngspice runs in each deck's own folder.
- Fix: model/linearity.tcl normalizes the folder first; the record was written again from the same runs.

## Start-up read at a fixed time
- Failed: the startup bench took the final supply current as its mean at 2.9 to 3.0 us and printed 1474 ns at ss_cold, while the baseband outputs were still far from their level. Read over 200 us with the LO idle (benches/startup.sp, commit 70ce3b4 on the circuits of commit db77127), the outputs came within 10 mV of their settled value only after 139.7 us at tt and 148.0 us at ss_cold.
- Cause: each 9 pF baseband coupling capacitor sits between bb_amp's gate (1.6 Mohm to its replica) and the if_mixer's baseband node (1 Mohm to vb), a loop of about 23 us, and the bench never looked that far.
- Fix: the bench runs 200 us, takes each settled value as the mean of the last 10 us and fails when anything still moves there (benches/startup.tcl, tests/test_startup.tcl); the coupling is precharged on wake (next notes).

## Baseband amplifier DC-coupled to the IF mixer
- Failed: with the coupling capacitors removed and each if_mixer's baseband node biased through 100 kohm from the amplifier's replica, the outputs settled in 1.1 us but cg fell from 31.57 to 21.34 dB at tt (rx, a private copy of commit db77127's netlists).
- Cause: the switches' sources then sit at the pMOS gate level near 0.6 V, so LO2 at 1.2 V leaves them a gate overdrive of about 0.2 V and they no longer commutate.
- Fix: the capacitors stay, and both plates are precharged instead.

## Precharge window inside the supply ramp
- Failed: the first precharge (a window from a 2.5 uA copy of the replica current into 4 pF) left the outputs 80 mV off after a supply ramp and 10 mV off after a wake (dbg copies of the startup and wake benches at tt, working tree after commit 70ce3b4).
- Cause: the window opened and closed during the ramp, vb rose past its level while its follower could not pull it down, and the gates' pull-down fought the replica's pull-up; the wake window was 0.65 us, too short for the replica's 10 uA to finish the gates.
- Fix: a 300 kohm and 4 pF delay from en, which follows the supply, a pull-down on vb as well as on the gates while the window opens, so both plates finish from below where their drivers are strong.

## Follower gate capacitor slowing the wake
- Failed: a 2 pF capacitor on the vb follower's gate let vb fall to -0.29 V at wake, and the outputs ended 45 mV off (dbg wake bench at tt, same working tree).
- Cause: in power-down the follower's gate is pulled to vss, and 2 pF behind the 10 uA reference took 140 ns to recover, the time in which the gates' pull-down drags the input plates through the coupling capacitors.
- Fix: the capacitor was removed.

## Replica too weak to finish the gates in the window
- Failed: with the window at 1.2 us the gates still ended 5 mV under their level at tt, 39 mV at the outputs (dbg wake bench, same working tree).
- Cause: at 10 uA the replica's gm of about 0.27 mS charges the gates, their Miller capacitance and the coupling capacitors with about 220 ns, so the last millivolts were not reached.
- Fix: the replica runs at 40 uA (four fingers, 1:13), which settles the gates to 0.1 mV at tt for 72 uW more.

## Large time steps hiding the wake window
- Failed: the first wake debug run showed the window's nodes changing only every 0.9 us.
- Cause: `tran 20n 200u` without a maximum step lets ngspice take steps of (tstop - tstart)/50 once the LO is idle, which jumps over a 1 us window.
- Fix: the startup and wake decks give 20 ns as the maximum step.

## Switches near threshold at ss_cold
- Failed: at ss_cold the startup bench read 107 us (outputs), and the gates stayed 20 mV above the replica through the whole window (startup and its debug copy, working tree after commit 2d34439).
- Cause: at 1.08 V and -20 C the replica sits near 0.56 V, which leaves both halves of a 4 um transmission gate within tens of millivolts of threshold; the bias cell's pass switch between the reference diode and the nMOS gate line had the same problem and settled that line with about 1 us.
- Fix: the gate switches are 16 um per half, and the pass switch was removed; in power-down the gate line is pulled to vss directly, and the reference current flows there.

## Precharge phase too long at the low supply
- Failed: with one delay node for both phases, the pull-down phase ended at 0.8 us at ss_cold and left 0.3 us for the gates to settle (wake debug bench at ss_cold).
- Cause: the NOR's and the hold inverter's trip points move differently with supply and temperature, so their ratio set the split.
- Fix: each phase has its own RC from en (300 kohm with 1 pF and with 4 pF) and a gate of balanced trip, so the split follows the capacitor ratio.

## Stability hidden behind the gate coil
- Failed: measured inside the gate coils, the core's input resistance read -4.38 ohm at 1.93 GHz at ff_cold and -2.27 ohm at tt (stab at the gate nodes, stack extracted, cells of commit 97ab391), while the pin read +6.3 ohm.
- Cause: the trap makes the source degeneration capacitive between its resonance and the band, and the gate coil's 11.3 ohm covered the negative part.
- Fix: neutralising capacitors at 0.14 pF (from 0.10), 0.05 pF across each source coil, gate damping at 4.2 kohm and DC blocks at 1.11 pF, which give +5.67 ohm worst (ff_cold) with nf at ss_hot 0.05 dB lower.

## Trap resistance and heavier damping for stability
- Failed: about 4 ohm of rsil in series with each Ct reached only -1.6 ohm at ff_cold and took nf at ss_hot to 6.28 dB; gate damping at 4 kohm alone gave -1.5 ohm and 6.14 dB, at 3.5 kohm 6.33 dB (nf and stab by hand on stack variants).
- Cause: both add loss where the input's noise is set, and neither removes the capacitive degeneration.
- Fix: not kept; the neutralisation and source-coil capacitors above.

## Neutralisation alone, and a large capacitor across Ls
- Failed: 0.15 pF neutralisation took S11 to -6.4 dB at ss_cold, and 0.2 to 0.3 pF across each source coil cut the IF gain by 5 dB and took nf at ss_hot to 9.1 dB (stack variants by hand).
- Cause: the neutralisation removes in-band real part of the input, and a large capacitor across Ls resonates it too close to the band.
- Fix: 0.14 pF neutralisation with 0.05 pF across Ls, which raises the coil's in-band reactance by about 7% and restores the match.

## Ideal resistors outside the noise bench's front end
- Failed: a variant with an ideal 4 kohm gate damping read nf 5.78 dB at ss_hot, too low.
- Cause: the nf bench's front-end group picks kit devices of lna_mixer by their nets, so an ideal resistor fell outside every term.
- Fix: variants are built with rppd instances.

## Layout slips of the power-down devices
- Failed: DRC found pSD.i, M2.b and LU.b errors, and LVS open gates, on the first layouts with the power-down devices (signoff run of signoff/lna_mixer.toml on private copies).
- Cause: a pMOS drawn without its lower gate contact, the device's centre shifting with the dropped contact so that routes missed their pads, and new nMOS devices more than 20 um from a substrate tie.
- Fix: the contact restored with its pad extended, routes placed from the contact positions, and a tap beside each new device.

## Divider at 1.78 mW with slow converter edges
- Failed: a first divider cut with 1:8 tails, devices at half area and NAND gates in the output stage for power-down drew 1.78 mW at tt, but its LO-to-clock delay grew from 221 to 332 ps at ss_hot and a 10-sample block mismatch run spread the phase to 1.35 degrees sd against 0.85 for the landed divider (div2 block benches, working tree after commit db77127).
- Cause: slow converter output edges and the series stacks of the NAND outputs.
- Fix: one shared enable footer under the output drivers' first stages instead of the NAND stacks, and lighter loads on the converter outputs.

## Divider at 1.48 and 1.74 mW failing the I/Q rows
- Failed: a 1.48 mW divider read 1.43 degrees rms and 3.22 degrees worst over 20 samples at ss_hot, with three samples over 0.5 dB of gain error (iq in the receiver); a 1.74 mW variant read 1.47 degrees rms over 10 samples and 1.18 degrees with no mismatch at all, against 0.06 degrees for the landed divider.
- Cause: the weak cross-coupled clock pair let the slow mirror edge of each converter amplifier set one clock edge, which skews the clock's duty cycle.
- Fix: the clock pair at 4 um and 8 um (0.12 degrees with no mismatch) and 1:12 tails, which brought the divider to 2.64 mW at tt. The 1.5 mW share is not reached; a converter whose two clock edges both come from fast edges would remove most of the 0.64 mA of crossbar current in the clock pair and first clock stage.

## Dummy latches held off
- Failed: with the dummy latches' clock devices held off, the phase error fell to 0 but the I/Q gain error at ss_hot rose to 0.22 dB without mismatch.
- Cause: the dummies load ck and ckb as the real latches do, and without their switching the two clock phases saw different loads.
- Fix: the dummies stay clocked.

## Divider power-down through a floating common mode
- Failed: with only the top of its common-mode divider opened, the divider drew 0.19 uA in power-down at tt with the LO running; with the switch at the bottom it drew 68 uA (div2_pd).
- Cause: the floating input common mode let the LO turn the converter pair on through its floating tail, and with vcm at vdd the held mirror gate fought the keeper.
- Fix: the top switch opened and vcm held at vss, 0.065 uA at tt in that cut, and a footer under every tail for fast and hot.

## LO buffer tail starved at 1.08 V
- Failed: the first sizing of the lower-power LO buffer (16 um pair, gates at 0.69 vdd) drew 1.51 mA at ss_hot against 1.92 mA at tt, for 0.49 V per side (lo_buffer_tran, working tree after commit db77127).
- Cause: the pair sits near triode with its drain at vdd minus the swing, so the tail node falls to about 0.17 V, where the 0.5 um tail mirror gives 13% less current.
- Fix: gates at 0.80 vdd, a 20 um pair and a 4 um diode, 0.57 to 0.63 V per side over the four corners.

## LO buffer bench read before its loads settled
- Failed: lo_buffer_tran read its levels from 5 ns, while its loads' coupling settles in about 40 ns, so 14 mV of swing and 23 uA of supply were still moving; its divider's reference input was left open.
- Cause: a fixed read time, and a divider that now needs its 20 uA from the bias cell.
- Fix: the LO starts from its 0 V mean, the levels are read over 40 to 50 ns against 30 to 40 ns with the drift printed, and the real bias cell feeds every ib.

## LO buffer leaking through its tail in power-down
- Failed: 2.48 uA at ff_cold and 85 C in power-down with the LO running (93 nA with the LO idle); 4 um gate switches reached 1.73 uA (lo_buffer_pd).
- Cause: the LO's 0.3 V pulses on the gates charge the tail to about 37 mV through the pair, and the 380 um tail leaks at that drain voltage.
- Fix: 16 um switches hold the gates at vss, which leaves 0.1 V spikes and 0.196 uA.

## LO buffer loads and the noise figure
- Failed: 297 ohm loads raised nf at ss_hot by 0.105 to 0.16 dB, over the 0.1 dB allowance (nf on the working trees of 17:22 and 18:45).
- Cause: the quad's IF gain follows the LO swing at ss_hot (267 ohm 6.27 dB, 297 ohm 6.05 dB, 326 ohm 5.92 dB).
- Fix: 326 ohm loads, 2.33 mW at tt.

## I/Q gain mismatch grown with the lighter divider and LO buffer
- Failed: the 40 samples of the iq row read 0.449 dB of gain mismatch worst (ss_cold sample 4) and 2.30 degrees, against 0.21 dB and 1.79 degrees in the CI run of commit 22d6793; both rows are met (.ci/run on a clean clone of commit 872aba4).
- Cause: not isolated. The divider's own mismatch runs (1.48 to 2.64 mW cuts) and the LO buffer's before-and-after runs both moved the spread, and they landed together.
- Fix: none yet. The row holds with 0.05 dB to spare in these samples, but `make iq100` on commit 90d1d24 reads 1.068 degrees and 0.227 dB rms with 7 of 200 samples over a limit (doc/iq_mismatch.md), against the plan's 0.93 degree and 0.155 dB.

## RF block bench intercept read through an integration floor
- Failed: once the RF section's block bench ran the stack alone into a linear stand-in for the IF mixers, its third-order products fell by 4.5, 6.9 and 8.7 dB per 3 dB step and the slope check stopped the model bench at tt (slope 2.24, `signoff sim signoff/ferit.toml model --corner tt` on the first cut of this bench, before commit f4ef224). Reltol 1e-4 changed nothing.
- Cause: at steps of at most 20 ps (about 20 points per period at 2.43 GHz) the trapezoidal error left a floor about -78 dB below 1 V in the third-order bins, 7 dB over the lowest level's product. The real switching mixers had masked it with products of their own.
- Fix: steps of at most 10 ps in model/rf_block.sp, where the slopes read 3.0 (the same run at tt by hand). The IF mixers' bench at 10 ps still reads a third-order slope of 2.40, so their slope failure is theirs and not the integration's.

## bb_amp layout: metal2 rules at the resistor heads and gate taps
- Failed: DRC of the first bb_amp layout gave 162 M2.d errors (the kit rppd's 0.36 x 0.37 um metal2 head pad where no via lands), M2.b notches under the pMOS gate bars, M2.b at the generator's gate pads of the 0.5 um nMOS and the L = 4 um pMOS in bias, and Cnt.c at the ends of the n-well tap strip once the row grew under the bias-ratio fault (signoff run signoff/bb_amp.toml and bias.toml while the cells were drawn).
- Cause: pads and strips drawn at the generator's minimum, and contact cuts that Magic moves along a strip as it grows.
- Fix: every head padded to 0.36 x 0.5 um, a flat metal2 strip under each gate bar, `viagate 0` with the via1 off the device, and diffusion 0.3 um past the tap contacts.

## Receiver slowed by the resistor joints of the drawn bb_amp and if_mixer
- Failed: with bb_amp extracted, rx at tt did not finish in its 20 minutes (schematic about 8 minutes on the shared machine), and with if_mixer extracted rx ran three times slower (25 against 8.3 s per 10 ns).
- Cause: the long rppd resistors are series segments (32 of 96 um for each 1.6 Mohm gate resistor), and every joint and every resistor body is a net of its own, coupled to its neighbours by wiring capacitance (bb_amp's bench: 3.5 s schematic, 33.8 s extracted, 6.1 s with the joints' capacitors only to vss).
- Fix: layout/merge_fingers.tcl folds each series chain into one resistor of the summed length and takes the joints' and bodies' capacitors to the nearer end (6.8 s, 93% of the wiring capacitance kept; rx at tt in under 5 minutes with bb_amp and bias drawn). if_mixer's resistors were also drawn as 8 segments of 240 um instead of 24 of 80 um.

## if_mixer bench slowed by the SPARSE solver, and its keys lost
- Failed: the if_mixer bench timed out after 5 minutes at tt and ss_hot, and once gave no value ('&t_a: no such variable').
- Cause: about 350 coupling capacitors on the resistor joints made each step ten times slower with SPARSE, and the keys were echoed after `linearize`, which opens a new plot.
- Fix: `.options klu` in the bench, and the keys written before `linearize`.

## lo_buffer and if_mixer layout rules
- Failed: DRC M2.b notches at if_mixer's switch gate taps; pSD.i at lo_buffer's pMOS gate ends; M1.b, V1.b and M2.b at the 0.3 and 0.5 um devices M6 and M8; 49 M2.b errors at the tail mirror's source strips; small-pad and via-spacing errors; LVS gave M6 W = 0.305 against 0.3 (signoff run of both cells while drawn).
- Cause: a 0.2 um gate riser between the generator's via pads, pMOS drawn with one gate contact, the generator's gate contact crowding narrow devices, a poly extension overlapping the active by 0.1 um, and a gate bar painted too close to the strips.
- Fix: a 0.71 um riser, both gate contacts, narrow devices drawn with a poly contact of their own 0.12 um above the active, the bar trimmed to 0.285 um with its vias below it. A snake rppd for the bias resistors failed DRC at its terminals and extracted no resistor, so straight segments in series were kept.

## div2 layout: wiring on the clock and converter nets
- Failed: the first extracted divider read 1.05 degrees of quadrature error at tt and stalled at ss_cold and ss_hot; the receiver's I/Q gain error read 0.29 dB at tt; DRC M2.c1 at the pMOS via stubs and M4.b notches at the edge columns (signoff run signoff/div2.toml while drawn).
- Cause: nets crossing rows on long edge columns (25 to 55 fF on ap, an, ck and the latch nets), a first mirror that paired m with sb, stubs that stopped at their via's centre, and 0.4 um via pads on 0.26 um columns.
- Fix: shared centre columns, the tail row beside the converter and the dummy latches crossed, so that m/s and mb/sb mirror (16.3/18.0 and 26.5/26.0 fF, 0.18 dB at tt); stubs 0.15 um past the via and 0.4 um edge columns.

## Drawn divider stalls at the slow corners
- Failed: the extracted div2 stops dividing at ss_cold and ss_hot (div2_quad 20.1 and 78.4 degrees, lock ratio 0.12 and 0), and the receiver with it drawn read -63.9 dB of conversion gain at ss_hot; the schematic reads 0.05 to 0.37 degrees (signoff run signoff/div2.toml and rx with div2 extracted, on the working tree before commit f64e4bd).
- Cause: the extraction puts about 12 fF on ckx/ckbx and about 20 fF on ap/an, which the schematic never carried, and the clock inverters MA1/MB1 then no longer flip the cross-coupled pair MC; removing either set of capacitors by hand restores toggling. Three layouts brought ckx from 15.5 to 11.8 fF and ap from 27.8 to 19.7 fF, and hand runs on the extraction still stalled at both slow corners, every one with a lock ratio near 0.12: MA1n/MB1n at twice and three times their width, both MA1 and MB1 inverters at twice, and the MC pair at half its width. A probe of the extraction at ss_hot shows the converter toggling (ap and an between 0.14 and 1.03 V) while ckx stays between 0.58 and 1.09 V and ckbx reaches only 0.57 V, so ck and ckb never move; that no clock-stage sizing moves the lock ratio leaves the cause not isolated.
- Fix: none yet. The receiver keeps div2's schematic, and the divider's row stands in signoff/pending until the stall's cause is found.

## Start-up stopped at the drawn bias cell's reference node
- Failed: with the bias cell drawn, the startup bench stopped with a timestep too small at node iref, 0.61 us into the supply ramp at ss_cold (.ci/run on a clean clone of commit 085ae18); a 1e12 ohm shunt alone moved the stop to ss_hot at 0.46 us.
- Cause: a numerical stall of gear at reltol 1e-3 while the reference diode turns on under the ramping current, with the extraction's coupling from en, enb and vb on that node; the schematic never stalled.
- Fix: reltol 1e-4 with the 1e12 ohm shunt in the startup and wake decks; start-up then reads 167 to 225 ns at the slow corners, within 20 ns of the other settings tried (10 ns steps with and without the shunt).

## Baseband amplifier's intercept slope lost on the drawn amplifier
- Failed: the iip3 and model benches stopped at ss_cold and ss_hot with a third-order slope of 2.16 and 2.06 in the baseband block bench, so iip3 and model_cg were not measured and the bias-ratio fault could not be judged (.ci/run on a clean clone of commit 085ae18).
- Cause: the amplifier's products lie 60 to 90 dB under its tones, near the integration's floor, and on the extraction the lowest level's product sits above the cubic line.
- Fix: the same single-level bound as the IF mixers where the slope check fails (bb_from_slopes = 0); iip3 reads -17.69 and -16.93 dBm, and the bias-ratio fault takes ss_cold to -21.93 dBm (signoff sim by hand, before the commit that carries this note).

## Documents that said more than the runs held
- Failed: the README and the datasheet marked cg, irr, iq_phase and iq_gain as met at every corner and said that every row was met, though those figures come from the receiver with div2's schematic and the drawn divider gives no LO2 at ss_cold and ss_hot. They said that the supply coming up with en high runs the same start-up, though only the startup bench's 1 us ramp was simulated, and an en tied to a supply ramping over about 100 us leaves the outputs unsettled well past 2 us. They gave the start-up figure without the reference's ramp, and the stab row without its frequency range, though the core's input resistance turns negative above the 0.5 to 3 GHz that the bench reads.
- Cause: each statement was written from the conditions of one bench, the receiver's configuration with div2's schematic, and not narrowed to them.
- Fix: doc/rows.tcl gives both generated tables a note beside cg, irr, iq_phase, iq_gain, startup and stab with those conditions. The README and signoff/pending name the drawn divider's failing rows, the README and the datasheet's template narrow start-up to the 1 us ramp, and both pin tables tell you to raise en after the supply has settled.

## Cell benches timed out beside the receiver
- Failed: if_mixer's bench gave no value at three corners after its 5-minute time-out, so signoff/if_mixer.toml ended SIGNOFF FAIL, and div2's quad bench gave none at any corner after 10 minutes, hidden behind its pending row (.ci/run on a clean clone of commit 914bb15, 58.9 minutes in all). The same benches had passed in the CI run of commit 4ab43b7.
- Cause: make signoff starts all seven configurations at once, each with as many jobs as cores, so a cell's run waits for a core behind the receiver's. Alone at tt the if_mixer bench takes 1.2 minutes and the quad bench 4.5 (signoff sim on the same clone after the run, extracted), and the receiver's rx and startup benches ran to about two thirds of their time-outs in the same run.
- Fix: the time-outs of if_mixer's and the quad bench, whose runs timed out there, are now 15 and 30 minutes, over six times their time alone, and those of bb_amp (10), lo_buffer (15), rx (30), startup (20), iip3 and model (45) are at least twice their longest run in that CI run. The time-outs only catch a hung simulation, and no limit moved.
