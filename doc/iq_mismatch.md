# I/Q balance in 100 mismatch samples

The iq bench was run with 100 fixed-seed mismatch samples at each slow corner on commit ae62b3e, on 2026-12-20, with lna_mixer from its extraction and bias, lo_buffer, div2, if_mixer and bb_amp from their schematics. Every device of the receiver carries its mismatch, as in the iq_phase and iq_gain rows, whose limits are 3 degrees and 0.5 dB. Samples 1 to 20 of each corner are the samples of those rows. You can repeat the run with `make iq100`.

| corner | samples | phase error rms (deg) | worst (deg) | at | gain mismatch rms (dB) | worst (dB) | at |
|---|---|---|---|---|---|---|---|
| ss_cold | 100 | 0.684 | 1.833 | ss_cold sample 23 | 0.1073 | 0.2472 | ss_cold sample 50 |
| ss_hot | 100 | 0.747 | 2.232 | ss_hot sample 23 | 0.1184 | 0.3254 | ss_hot sample 98 |
| both | 200 | 0.716 | 2.232 | ss_hot sample 23 | 0.1130 | 0.3254 | ss_hot sample 98 |

No sample misses 3 degrees or 0.5 dB.
