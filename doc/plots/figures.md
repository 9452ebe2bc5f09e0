# Datasheet figures

Written by `make plots` through scripts/plots.py at commit 7cdc96f-dirty on 2026-12-24, from the
`signoff sim signoff/eskarn.toml` runs in build/plots/ (sparam, noise_sweep, compress and steps),
with atten, lna_core and bias from their extraction and buffer and sw_driver from their
schematics. The plots in this folder show the same runs.

## 1 S-parameters

The sparam bench gives S21 at 2.45 GHz, the worst S11 over 2.4 to 2.5 GHz and the least
Rollett K over 0.5 to 10 GHz in each state.

| Corner | State | S21 (dB) | Worst S11 (dB) | Least K |
|---|---|---|---|---|
| tt | 0 | 16.38 | -14.16 | 33.1 |
| tt | 1 | 10.48 | -16.52 | 139 |
| tt | 2 | 4.38 | -20.99 | 459 |
| tt | 3 | -1.75 | -20.02 | 1140 |
| tt | 4 | -7.95 | -19.76 | 2445 |
| tt | 5 | -14.22 | -19.72 | 4901 |
| ff_cold | 0 | 18.22 | -13.01 | 12.6 |
| ff_cold | 1 | 12.86 | -26.23 | 117 |
| ff_cold | 2 | 6.24 | -19.33 | 450 |
| ff_cold | 3 | -0.29 | -17.74 | 1278 |
| ff_cold | 4 | -6.82 | -17.52 | 2979 |
| ff_cold | 5 | -12.95 | -17.53 | 3145 |

## 2 Noise figure

The noise figure in state 0 is read from the noise_sweep bench at the band's edges and centre.

| Corner | 2.4 GHz (dB) | 2.45 GHz (dB) | 2.5 GHz (dB) |
|---|---|---|---|
| tt | 3.18 | 3.21 | 3.27 |
| ss_hot | 4.47 | 4.53 | 4.61 |
| ss_cold | 3.03 | 3.08 | 3.15 |
| ff_cold | 1.89 | 1.91 | 1.94 |

## 3 Gain steps

The steps bench gives each step at 2.45 GHz and the gain of state 0 less that of state 5,
all in dB.

| Corner | Step 1 | Step 2 | Step 3 | Step 4 | Step 5 | Total |
|---|---|---|---|---|---|---|
| tt | 5.90 | 6.10 | 6.13 | 6.20 | 6.27 | 30.59 |
| ss_hot | 6.41 | 5.73 | 5.83 | 5.94 | 6.22 | 30.13 |
| ss_cold | 5.91 | 6.16 | 6.20 | 6.27 | 6.39 | 30.93 |
| ff_cold | 5.36 | 6.63 | 6.53 | 6.53 | 6.13 | 31.17 |

## 4 Compression

The compress bench's stepped tone at 2.45 GHz in state 0 gives the small-signal gain and the
input 1 dB compression point.

| Corner | Small-signal gain (dB) | Input P1dB (dBm) |
|---|---|---|
| tt | 16.36 | -15.88 |
| ss_hot | 14.85 | -16.13 |
| ss_cold | 15.06 | -17.73 |
| ff_cold | 18.20 | -17.59 |
