# I/Q balance in 100 mismatch samples

The iq bench was run with 100 fixed-seed mismatch samples at each slow corner on commit fd66baf with uncommitted changes, on 2026-12-20, with each block simulated as signoff/ferit.toml gives it. Every device of the receiver carries its mismatch, as in the iq_phase and iq_gain rows, whose limits are 3 degrees and 0.5 dB. Samples 1 to 20 of each corner are the samples of those rows. You can repeat the run with `make iq100`.

| corner | samples | phase error rms (deg) | worst (deg) | at | gain mismatch rms (dB) | worst (dB) | at |
|---|---|---|---|---|---|---|---|
| ss_cold | 100 | 0.697 | 1.972 | ss_cold sample 23 | 0.1091 | 0.2558 | ss_cold sample 50 |
| ss_hot | 100 | 0.746 | 2.251 | ss_hot sample 23 | 0.1163 | 0.3192 | ss_hot sample 98 |
| both | 200 | 0.722 | 2.251 | ss_hot sample 23 | 0.1127 | 0.3192 | ss_hot sample 98 |

No sample misses 3 degrees or 0.5 dB.
