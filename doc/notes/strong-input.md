# Strong input

Written by `make strong-input` through scripts/sweep_note.py, at commit 7cdc96f-dirty
on 2026-12-24, from `signoff sim` of the strong_input bench in state 5 at the four
corners, with atten, lna_core and bias from their extraction. The bench is the compress
bench's stepped tone, 1 dB every 10 ns from -6 to +16 dBm available at RFIN. p1db_dbm is
the available input power at which the gain first falls 1 dB below gain_db, the mean of
the two lowest steps. The rfin columns are the extremes of RFIN's voltage over the
steps at +10 and +16 dBm. No row of the specification covers these figures, so only
runs without a figure are marked.

| Run | p1db_dbm | gain_db | rfin_high_10dbm_v | rfin_low_10dbm_v | rfin_high_16dbm_v | rfin_low_16dbm_v |
|---|---|---|---|---|---|---|
| tt | 10.3 | -14.2 | 0.996 | -0.829 | 2.01 | -0.954 |
| ss_hot | 8.56 | -15.2 | 1.1 | -0.78 | 2.25 | -0.897 |
| ss_cold | 10.6 | -15.8 | 1.03 | -0.907 | 2.11 | -1.03 |
| ff_cold | 11.8 | -13 | 0.885 | -0.852 | 1.77 | -1.01 |

Cells outside the specification's limits or without a figure: 0.

Runs that gave no figure:
none
