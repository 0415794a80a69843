# I/Q balance in 100 mismatch samples

The iq bench was run with 100 fixed-seed mismatch samples at each slow corner on commit 872e583, on 2026-12-20, with lna_mixer from its extraction and bias, lo_buffer, div2, if_mixer and bb_amp from their schematics. Every device of the receiver carries its mismatch, as in the iq_phase and iq_gain rows, whose limits are 3 degrees and 0.5 dB. Samples 1 to 20 of each corner are the samples of those rows. You can repeat the run with `make iq100`.

| corner | samples | phase error rms (deg) | worst (deg) | at | gain mismatch rms (dB) | worst (dB) | at |
|---|---|---|---|---|---|---|---|
| ss_cold | 100 | 0.756 | 1.774 | ss_cold sample 18 | 0.1047 | 0.2492 | ss_cold sample 98 |
| ss_hot | 100 | 0.731 | 1.793 | ss_hot sample 18 | 0.1116 | 0.2489 | ss_hot sample 90 |
| both | 200 | 0.743 | 1.793 | ss_hot sample 18 | 0.1082 | 0.2492 | ss_cold sample 98 |

No sample misses 3 degrees or 0.5 dB.
