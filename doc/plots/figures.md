# Datasheet figures

Written by `make plots` through scripts/plots.py at commit 94e3ca4 on 2026-12-24, from the
`signoff sim signoff/eskarn.toml` runs in build/plots/ (sparam, noise_sweep, compress and steps),
with atten, lna_core and bias from their extraction and buffer and sw_driver from their
schematics. The plots in this folder show the same runs.

## 1 S-parameters

The sparam bench gives S21 at 2.45 GHz, the worst S11 over 2.4 to 2.5 GHz and the least
Rollett K over 0.5 to 10 GHz in each state.

| Corner | State | S21 (dB) | Worst S11 (dB) | Least K |
|---|---|---|---|---|
| tt | 0 | 16.41 | -14.62 | 110 |
| tt | 1 | 10.40 | -18.19 | 1074 |
| tt | 2 | 4.52 | -24.81 | 3114 |
| tt | 3 | -1.45 | -23.26 | 3921 |
| tt | 4 | -7.58 | -22.82 | 3591 |
| tt | 5 | -13.70 | -22.73 | 4106 |
| ff_cold | 0 | 18.31 | -13.94 | 41.5 |
| ff_cold | 1 | 12.93 | -31.15 | 666 |
| ff_cold | 2 | 6.63 | -19.50 | 2354 |
| ff_cold | 3 | 0.36 | -18.07 | 6378 |
| ff_cold | 4 | -5.96 | -17.85 | 6478 |
| ff_cold | 5 | -12.32 | -17.82 | 8716 |

## 2 Noise figure

The noise figure in state 0 is read from the noise_sweep bench at the band's edges and centre.

| Corner | 2.4 GHz (dB) | 2.45 GHz (dB) | 2.5 GHz (dB) |
|---|---|---|---|
| tt | 3.08 | 3.12 | 3.18 |
| ss_hot | 4.33 | 4.40 | 4.49 |
| ss_cold | 2.95 | 3.01 | 3.09 |
| ff_cold | 1.81 | 1.83 | 1.87 |

## 3 Gain steps

The steps bench gives each step at 2.45 GHz and the gain of state 0 less that of state 5,
all in dB.

| Corner | Step 1 | Step 2 | Step 3 | Step 4 | Step 5 | Total |
|---|---|---|---|---|---|---|
| tt | 6.00 | 5.88 | 5.97 | 6.12 | 6.12 | 30.10 |
| ss_hot | 6.64 | 5.60 | 5.79 | 6.04 | 5.99 | 30.07 |
| ss_cold | 6.09 | 5.96 | 6.10 | 6.31 | 6.29 | 30.74 |
| ff_cold | 5.39 | 6.30 | 6.27 | 6.32 | 6.36 | 30.63 |

## 4 Compression

The compress bench's stepped tone at 2.45 GHz in state 0 gives the small-signal gain and the
input 1 dB compression point.

| Corner | Small-signal gain (dB) | Input P1dB (dBm) |
|---|---|---|
| tt | 16.39 | -15.92 |
| ss_hot | 15.07 | -16.37 |
| ss_cold | 15.19 | -17.82 |
| ff_cold | 18.28 | -17.63 |
