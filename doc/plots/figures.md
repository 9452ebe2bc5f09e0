# Datasheet figures

Written by `make plots` through scripts/plots.py at commit 3393e75 on 2026-12-24, from the
`signoff sim signoff/eskarn.toml` runs in build/plots/ (sparam, noise_sweep, compress and steps),
with atten, lna_core and bias from their extraction and buffer and sw_driver from their
schematics. The plots in this folder show the same runs.

## 1 S-parameters

The sparam bench gives S21 at 2.45 GHz, the worst S11 over 2.4 to 2.5 GHz and the least
Rollett K over 0.5 to 10 GHz in each state.

| Corner | State | S21 (dB) | Worst S11 (dB) | Least K |
|---|---|---|---|---|
| tt | 0 | 16.39 | -14.14 | 33.8 |
| tt | 1 | 10.49 | -16.50 | 144 |
| tt | 2 | 4.39 | -20.97 | 472 |
| tt | 3 | -1.74 | -20.02 | 1162 |
| tt | 4 | -7.94 | -19.76 | 2474 |
| tt | 5 | -14.21 | -19.72 | 4880 |
| ff_cold | 0 | 18.29 | -13.00 | 12.6 |
| ff_cold | 1 | 12.93 | -26.17 | 121 |
| ff_cold | 2 | 6.31 | -19.33 | 464 |
| ff_cold | 3 | -0.22 | -17.74 | 1305 |
| ff_cold | 4 | -6.76 | -17.52 | 3014 |
| ff_cold | 5 | -12.89 | -17.53 | 3095 |

## 2 Noise figure

The noise figure in state 0 is read from the noise_sweep bench at the band's edges and centre.

| Corner | 2.4 GHz (dB) | 2.45 GHz (dB) | 2.5 GHz (dB) |
|---|---|---|---|
| tt | 3.17 | 3.21 | 3.26 |
| ss_hot | 4.46 | 4.53 | 4.61 |
| ss_cold | 3.03 | 3.08 | 3.15 |
| ff_cold | 1.89 | 1.91 | 1.94 |

## 3 Gain steps

The steps bench gives each step at 2.45 GHz and the gain of state 0 less that of state 5,
all in dB.

| Corner | Step 1 | Step 2 | Step 3 | Step 4 | Step 5 | Total |
|---|---|---|---|---|---|---|
| tt | 5.89 | 6.10 | 6.13 | 6.20 | 6.27 | 30.59 |
| ss_hot | 6.40 | 5.73 | 5.84 | 5.93 | 6.22 | 30.13 |
| ss_cold | 5.91 | 6.16 | 6.20 | 6.28 | 6.39 | 30.93 |
| ff_cold | 5.36 | 6.63 | 6.53 | 6.53 | 6.13 | 31.18 |

## 4 Compression

The compress bench's stepped tone at 2.45 GHz in state 0 gives the small-signal gain and the
input 1 dB compression point.

| Corner | Small-signal gain (dB) | Input P1dB (dBm) |
|---|---|---|
| tt | 16.37 | -17.40 |
| ss_hot | 14.87 | -17.13 |
| ss_cold | 15.00 | -19.35 |
| ff_cold | 18.26 | -19.22 |
