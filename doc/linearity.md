# Linearity of the receiver model

The receiver model (model/ferit_rx.va) was swept in power at each corner with the parameters that the iip3 bench's block benches wrote at that corner, in make linearity on commit 835582c. The intercept is the iip3 bench's own fit over -55 to -43 dBm per tone (tones at 2.408 and 2.410 GHz, worst of I, Q and both products). Input 1 dB compression is that of one tone at 2.408 GHz, the lower of I and Q, interpolated between 2 dB steps. Every figure here comes from the model. You can repeat the record with `make linearity`.

The iip3 row holds at ss_cold and ss_hot, as the specification states. The other two corners are recorded against the same -20 dBm for information.

| corner | IIP3 (dBm) | input P1dB (dBm) | small-signal gain (dB) | status |
|---|---|---|---|---|
| tt | -20.08 | -29.5 | 31.57 | missed (at least -20 dBm) |
| ss_cold | -17.74 | -27.2 | 30.88 | met (at least -20 dBm) |
| ss_hot | -16.60 | -25.9 | 28.94 | met (at least -20 dBm) |
| ff_cold | -19.01 | -28.3 | 30.49 | met (at least -20 dBm) |

## tt

Two tones, I output, outputs in dBm referred to 100 ohm.

| input per tone (dBm) | fundamental (dBm) | third order (dBm) |
|---|---|---|
| -60 | -28.43 | -107.69 |
| -55 | -23.43 | -93.04 |
| -50 | -18.45 | -78.40 |
| -45 | -13.51 | -63.55 |
| -40 | -8.69 | -48.80 |
| -35 | -4.23 | -34.50 |
| -30 | -0.78 | -21.61 |
| -25 | 0.76 | -12.37 |
| -20 | 0.86 | -8.35 |
| -15 | -12.26 | -0.12 |
| -10 | 182.04 | 179.33 |

One tone, gain against input.

| input (dBm) | gain (dB) |
|---|---|
| -60 | 31.57 |
| -58 | 31.57 |
| -56 | 31.57 |
| -54 | 31.57 |
| -52 | 31.57 |
| -50 | 31.56 |
| -48 | 31.56 |
| -46 | 31.55 |
| -44 | 31.54 |
| -42 | 31.52 |
| -40 | 31.48 |
| -38 | 31.43 |
| -36 | 31.35 |
| -34 | 31.22 |
| -32 | 31.02 |
| -30 | 30.70 |
| -28 | 30.20 |
| -26 | 29.42 |
| -24 | 28.23 |
| -22 | 26.46 |
| -20 | 24.00 |
| -18 | 20.99 |
| -16 | 17.85 |
| -14 | 15.11 |
| -12 | 13.00 |
| -10 | 4.93 |
| -8 | 18.01 |
| -6 | 140.14 |
| -4 | 209.66 |
| -2 | 270.56 |

## ss_cold

Two tones, I output, outputs in dBm referred to 100 ohm.

| input per tone (dBm) | fundamental (dBm) | third order (dBm) |
|---|---|---|
| -60 | -29.12 | -111.67 |
| -55 | -24.12 | -97.76 |
| -50 | -19.13 | -83.05 |
| -45 | -14.16 | -68.22 |
| -40 | -9.27 | -53.39 |
| -35 | -4.60 | -38.82 |
| -30 | -0.58 | -25.11 |
| -25 | 1.90 | -13.85 |
| -20 | 2.57 | -7.66 |
| -15 | -26.60 | 2.15 |
| -10 | 165.91 | 163.00 |

One tone, gain against input.

| input (dBm) | gain (dB) |
|---|---|
| -60 | 30.88 |
| -58 | 30.88 |
| -56 | 30.88 |
| -54 | 30.88 |
| -52 | 30.88 |
| -50 | 30.88 |
| -48 | 30.88 |
| -46 | 30.87 |
| -44 | 30.86 |
| -42 | 30.85 |
| -40 | 30.83 |
| -38 | 30.80 |
| -36 | 30.75 |
| -34 | 30.68 |
| -32 | 30.56 |
| -30 | 30.37 |
| -28 | 30.07 |
| -26 | 29.61 |
| -24 | 28.90 |
| -22 | 27.84 |
| -20 | 26.30 |
| -18 | 24.20 |
| -16 | 21.54 |
| -14 | 18.21 |
| -12 | 13.93 |
| -10 | 5.54 |
| -8 | 21.63 |
| -6 | 113.46 |
| -4 | 184.48 |
| -2 | 245.92 |

## ss_hot

Two tones, I output, outputs in dBm referred to 100 ohm.

| input per tone (dBm) | fundamental (dBm) | third order (dBm) |
|---|---|---|
| -60 | -31.06 | -117.22 |
| -55 | -26.07 | -101.67 |
| -50 | -21.07 | -87.33 |
| -45 | -16.10 | -72.56 |
| -40 | -11.18 | -57.71 |
| -35 | -6.43 | -43.06 |
| -30 | -2.19 | -29.09 |
| -25 | 0.80 | -17.11 |
| -20 | 1.93 | -9.51 |
| -15 | -24.89 | 1.30 |
| -10 | 148.68 | 145.78 |

One tone, gain against input.

| input (dBm) | gain (dB) |
|---|---|
| -60 | 28.94 |
| -58 | 28.94 |
| -56 | 28.94 |
| -54 | 28.94 |
| -52 | 28.93 |
| -50 | 28.93 |
| -48 | 28.93 |
| -46 | 28.93 |
| -44 | 28.92 |
| -42 | 28.91 |
| -40 | 28.90 |
| -38 | 28.87 |
| -36 | 28.84 |
| -34 | 28.78 |
| -32 | 28.69 |
| -30 | 28.54 |
| -28 | 28.32 |
| -26 | 27.97 |
| -24 | 27.42 |
| -22 | 26.59 |
| -20 | 25.36 |
| -18 | 23.61 |
| -16 | 21.26 |
| -14 | 18.24 |
| -12 | 14.31 |
| -10 | 0.91 |
| -8 | 15.94 |
| -6 | 93.99 |
| -4 | 166.99 |
| -2 | 228.85 |

## ff_cold

Two tones, I output, outputs in dBm referred to 100 ohm.

| input per tone (dBm) | fundamental (dBm) | third order (dBm) |
|---|---|---|
| -60 | -29.51 | -110.93 |
| -55 | -24.52 | -97.07 |
| -50 | -19.53 | -82.09 |
| -45 | -14.57 | -67.23 |
| -40 | -9.71 | -52.41 |
| -35 | -5.15 | -37.91 |
| -30 | -1.44 | -24.43 |
| -25 | 0.23 | -13.86 |
| -20 | 0.04 | -9.78 |
| -15 | -23.90 | -0.48 |
| -10 | 174.27 | 171.55 |

One tone, gain against input.

| input (dBm) | gain (dB) |
|---|---|
| -60 | 30.49 |
| -58 | 30.48 |
| -56 | 30.48 |
| -54 | 30.48 |
| -52 | 30.48 |
| -50 | 30.48 |
| -48 | 30.47 |
| -46 | 30.47 |
| -44 | 30.46 |
| -42 | 30.44 |
| -40 | 30.42 |
| -38 | 30.38 |
| -36 | 30.32 |
| -34 | 30.22 |
| -32 | 30.06 |
| -30 | 29.82 |
| -28 | 29.43 |
| -26 | 28.84 |
| -24 | 27.95 |
| -22 | 26.63 |
| -20 | 24.79 |
| -18 | 22.50 |
| -16 | 20.11 |
| -14 | 16.99 |
| -12 | 12.79 |
| -10 | 10.25 |
| -8 | 7.73 |
| -6 | 128.57 |
| -4 | 196.13 |
| -2 | 253.72 |
