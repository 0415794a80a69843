# Linearity of the receiver model

The receiver model (model/ferit_rx.va) was swept in power at each corner with the parameters that the iip3 bench's block benches wrote at that corner, in make linearity on commit 3c6aeba. The intercept is the iip3 bench's own fit over -55 to -43 dBm per tone (tones at 2.408 and 2.410 GHz, worst of I, Q and both products). Input 1 dB compression is that of one tone at 2.408 GHz, the lower of I and Q, interpolated between 2 dB steps. Every figure here comes from the model. You can repeat the record with `make linearity`.

The iip3 row holds at ss_cold and ss_hot, as the specification states. The other two corners are recorded against the same -20 dBm for information.

| corner | IIP3 (dBm) | input P1dB (dBm) | small-signal gain (dB) | status |
|---|---|---|---|---|
| tt | -19.92 | -29.3 | 31.59 | met (at least -20 dBm) |
| ss_cold | -18.27 | -27.7 | 31.21 | met (at least -20 dBm) |
| ss_hot | -16.64 | -25.9 | 28.72 | met (at least -20 dBm) |
| ff_cold | -19.27 | -28.6 | 30.90 | met (at least -20 dBm) |

## tt

Two tones, I output, outputs in dBm referred to 100 ohm.

| input per tone (dBm) | fundamental (dBm) | third order (dBm) |
|---|---|---|
| -60 | -28.41 | -107.42 |
| -55 | -23.41 | -93.43 |
| -50 | -18.43 | -78.71 |
| -45 | -13.48 | -63.87 |
| -40 | -8.66 | -49.10 |
| -35 | -4.18 | -34.75 |
| -30 | -0.70 | -21.74 |
| -25 | 0.83 | -12.28 |
| -20 | 0.95 | -8.37 |
| -15 | -9.25 | -0.57 |
| -10 | 175.15 | 172.45 |

One tone, gain against input.

| input (dBm) | gain (dB) |
|---|---|
| -60 | 31.59 |
| -58 | 31.59 |
| -56 | 31.59 |
| -54 | 31.59 |
| -52 | 31.59 |
| -50 | 31.58 |
| -48 | 31.58 |
| -46 | 31.57 |
| -44 | 31.56 |
| -42 | 31.54 |
| -40 | 31.51 |
| -38 | 31.46 |
| -36 | 31.38 |
| -34 | 31.25 |
| -32 | 31.06 |
| -30 | 30.75 |
| -28 | 30.27 |
| -26 | 29.51 |
| -24 | 28.34 |
| -22 | 26.58 |
| -20 | 24.10 |
| -18 | 21.00 |
| -16 | 17.84 |
| -14 | 15.15 |
| -12 | 12.89 |
| -10 | 7.14 |
| -8 | 24.98 |
| -6 | 132.25 |
| -4 | 202.92 |
| -2 | 264.23 |

## ss_cold

Two tones, I output, outputs in dBm referred to 100 ohm.

| input per tone (dBm) | fundamental (dBm) | third order (dBm) |
|---|---|---|
| -60 | -28.79 | -110.69 |
| -55 | -23.79 | -96.52 |
| -50 | -18.80 | -81.75 |
| -45 | -13.84 | -66.89 |
| -40 | -8.96 | -52.08 |
| -35 | -4.33 | -37.58 |
| -30 | -0.41 | -24.07 |
| -25 | 1.91 | -13.29 |
| -20 | 2.56 | -7.60 |
| -15 | -21.92 | 2.01 |
| -10 | 173.35 | 170.44 |

One tone, gain against input.

| input (dBm) | gain (dB) |
|---|---|
| -60 | 31.21 |
| -58 | 31.21 |
| -56 | 31.21 |
| -54 | 31.21 |
| -52 | 31.21 |
| -50 | 31.21 |
| -48 | 31.21 |
| -46 | 31.20 |
| -44 | 31.19 |
| -42 | 31.18 |
| -40 | 31.16 |
| -38 | 31.12 |
| -36 | 31.07 |
| -34 | 30.98 |
| -32 | 30.85 |
| -30 | 30.63 |
| -28 | 30.30 |
| -26 | 29.79 |
| -24 | 29.02 |
| -22 | 27.87 |
| -20 | 26.26 |
| -18 | 24.16 |
| -16 | 21.62 |
| -14 | 18.42 |
| -12 | 13.57 |
| -10 | 0.52 |
| -8 | 11.00 |
| -6 | 121.04 |
| -4 | 191.88 |
| -2 | 253.49 |

## ss_hot

Two tones, I output, outputs in dBm referred to 100 ohm.

| input per tone (dBm) | fundamental (dBm) | third order (dBm) |
|---|---|---|
| -60 | -31.28 | -115.29 |
| -55 | -26.28 | -102.24 |
| -50 | -21.29 | -87.51 |
| -45 | -16.32 | -72.74 |
| -40 | -11.40 | -57.90 |
| -35 | -6.65 | -43.27 |
| -30 | -2.40 | -29.35 |
| -25 | 0.61 | -17.46 |
| -20 | 1.81 | -9.81 |
| -15 | -32.02 | 1.27 |
| -10 | 154.36 | 151.45 |

One tone, gain against input.

| input (dBm) | gain (dB) |
|---|---|
| -60 | 28.72 |
| -58 | 28.72 |
| -56 | 28.72 |
| -54 | 28.72 |
| -52 | 28.72 |
| -50 | 28.72 |
| -48 | 28.72 |
| -46 | 28.71 |
| -44 | 28.71 |
| -42 | 28.70 |
| -40 | 28.68 |
| -38 | 28.66 |
| -36 | 28.62 |
| -34 | 28.56 |
| -32 | 28.47 |
| -30 | 28.33 |
| -28 | 28.10 |
| -26 | 27.75 |
| -24 | 27.21 |
| -22 | 26.38 |
| -20 | 25.17 |
| -18 | 23.47 |
| -16 | 21.20 |
| -14 | 18.24 |
| -12 | 14.09 |
| -10 | 4.26 |
| -8 | 21.68 |
| -6 | 101.11 |
| -4 | 172.68 |
| -2 | 234.18 |

## ff_cold

Two tones, I output, outputs in dBm referred to 100 ohm.

| input per tone (dBm) | fundamental (dBm) | third order (dBm) |
|---|---|---|
| -60 | -29.10 | -110.39 |
| -55 | -24.10 | -96.11 |
| -50 | -19.12 | -81.21 |
| -45 | -14.16 | -66.35 |
| -40 | -9.31 | -51.53 |
| -35 | -4.77 | -37.02 |
| -30 | -1.15 | -23.53 |
| -25 | 0.20 | -12.98 |
| -20 | -0.52 | -9.42 |
| -15 | -20.82 | -0.91 |
| -10 | 172.74 | 170.02 |

One tone, gain against input.

| input (dBm) | gain (dB) |
|---|---|
| -60 | 30.90 |
| -58 | 30.90 |
| -56 | 30.90 |
| -54 | 30.90 |
| -52 | 30.90 |
| -50 | 30.89 |
| -48 | 30.89 |
| -46 | 30.88 |
| -44 | 30.87 |
| -42 | 30.86 |
| -40 | 30.83 |
| -38 | 30.79 |
| -36 | 30.72 |
| -34 | 30.62 |
| -32 | 30.45 |
| -30 | 30.19 |
| -28 | 29.78 |
| -26 | 29.15 |
| -24 | 28.18 |
| -22 | 26.74 |
| -20 | 24.70 |
| -18 | 22.10 |
| -16 | 19.42 |
| -14 | 16.03 |
| -12 | 12.23 |
| -10 | 9.85 |
| -8 | 5.48 |
| -6 | 126.65 |
| -4 | 194.68 |
| -2 | 252.37 |
