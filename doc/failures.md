# Design failures

Each entry says what failed and where it showed, the cause, and the fix.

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
