# Strong input

Written by `make strong-input` through scripts/sweep_note.py, at commit db0b306-dirty
on 2026-12-24, from `signoff sim` of the strong_input bench in state 5 at the four
corners, with atten, lna_core and bias from their extraction. The bench is the compress
bench's stepped tone, 1 dB every 10 ns from -6 to +16 dBm available at RFIN. p1db_dbm is
the available input power at which the gain first falls 1 dB below gain_db, the mean of
the two lowest steps. The rfin columns are the extremes of RFIN's voltage over the
steps at +10 and +16 dBm. No row of the specification covers these figures, so only
runs without a figure are marked.

| Run | p1db_dbm | gain_db | rfin_high_10dbm_v | rfin_low_10dbm_v | rfin_high_16dbm_v | rfin_low_16dbm_v |
|---|---|---|---|---|---|---|
| tt | 13.9 | -13.7 | 0.987 | -0.98 | 1.91 | -1.65 |
| ss_hot | 13.3 | -14.9 | 1.09 | -1.07 | 2.14 | -1.75 |
| ss_cold | 12.9 | -15.5 | 1.03 | -1.02 | 1.99 | -1.77 |
| ff_cold | 13 | -12.3 | 0.88 | -0.877 | 1.67 | -1.55 |

Cells outside the specification's limits or without a figure: 0.

Runs that gave no figure:
none
