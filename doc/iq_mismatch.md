# I/Q balance in 100 mismatch samples

The iq bench was run with 100 fixed-seed mismatch samples at each slow corner on commit 90d1d24, on 2026-12-20, with lna_mixer from its extraction and bias, lo_buffer, div2, if_mixer and bb_amp from their schematics. Every device of the receiver carries its mismatch, as in the iq_phase and iq_gain rows, whose limits are 3 degrees and 0.5 dB. Samples 1 to 20 of each corner are the samples of those rows. You can repeat the run with `make iq100`.

| corner | samples | phase error rms (deg) | worst (deg) | at | gain mismatch rms (dB) | worst (dB) | at |
|---|---|---|---|---|---|---|---|
| ss_cold | 100 | 1.116 | 3.486 | ss_cold sample 93 | 0.2512 | 0.6040 | ss_cold sample 94 |
| ss_hot | 100 | 1.017 | 3.217 | ss_hot sample 93 | 0.2004 | 0.4875 | ss_hot sample 74 |
| both | 200 | 1.068 | 3.486 | ss_cold sample 93 | 0.2272 | 0.6040 | ss_cold sample 94 |

7 samples miss 3 degrees or 0.5 dB:

| corner | sample | phase error (deg) | gain mismatch (dB) |
|---|---|---|---|
| ss_cold | 44 | 1.345 | 0.5150 |
| ss_cold | 65 | 1.662 | 0.5415 |
| ss_cold | 74 | 0.748 | 0.5628 |
| ss_cold | 93 | 3.486 | 0.5838 |
| ss_cold | 94 | 0.742 | 0.6040 |
| ss_cold | 95 | 0.495 | 0.6022 |
| ss_hot | 93 | 3.217 | 0.3923 |
