# I/Q balance over mismatch

`make iq100` runs the iq bench with 100 mismatch samples at ss_hot and at ss_cold and replaces this page with the worst and the rms of the phase error and of the gain mismatch, listing every sample that misses 3 degrees or 0.5 dB (benches/iq_sweep.tcl writes it).

The 100-sample run has not been made on the landed design. A start on commit 738a23b with six runs at once finished 12 of the 200 samples in seven minutes while other runs shared the machine, which put the whole run near two hours, so it was stopped and nothing of it is kept here.

Until it runs, the record is the iq row's own 40 samples (20 at each corner) from .ci/run on a clean clone of commit 738a23b, on the extracted stack:

| corner | samples | rms phase error | worst phase error | worst gain mismatch |
|---|---|---|---|---|
| ss_hot | 20 | 0.75 deg | 2.00 deg (sample 9) | 0.196 dB (sample 1) |
| ss_cold | 20 | 0.78 deg | 2.04 deg (sample 9) | 0.172 dB (sample 7) |
| both | 40 | 0.77 deg | 2.04 deg | 0.196 dB |

The rms is taken over the magnitudes that the bench prints, so it holds any mean error too. 0.75 degrees rms was the aim, and 0.77 is just above it.
