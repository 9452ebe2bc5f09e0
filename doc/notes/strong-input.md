# Strong input

Written by `make strong-input` through scripts/sweep_note.py, at commit e244e8e-dirty
on 2026-12-25, from `signoff sim` of the strong_input bench in state 5 at the four
corners, with the chain on the macro's extraction. The bench is the compress
bench's stepped tone, 1 dB every 10 ns from -6 to +16 dBm available at RFIN. p1db_dbm is
the available input power at which the gain first falls 1 dB below gain_db, the mean of
the two lowest steps. The rfin columns are the extremes of RFIN's voltage over the
steps at +10 and +16 dBm. No row of the specification covers these figures, so only
runs without a figure are marked.

| Run | p1db_dbm | gain_db | rfin_high_10dbm_v | rfin_low_10dbm_v | rfin_high_16dbm_v | rfin_low_16dbm_v |
|---|---|---|---|---|---|---|
| tt | 13.9 | -14.1 | 0.987 | -0.981 | 1.9 | -1.7 |
| ss_hot | 13.7 | -15.7 | 1.09 | -1.07 | 2.12 | -1.8 |
| ss_cold | 12.9 | -16 | 1.03 | -1.02 | 1.98 | -1.82 |
| ff_cold | 12.5 | -12.4 | 0.883 | -0.88 | 1.67 | -1.59 |

Cells outside the specification's limits or without a figure: 0.

Runs that gave no figure:
none

## With ESD diode strings at RFIN

The same bench with the fixture's two strings of three p+ to n-well ESD diodes from
RFIN to VSS (esd=1). esd_peak is the largest current through the strings, whose
junction capacitance carries most of it.

| Run | p1db_dbm | gain_db | rfin_high_10dbm_v | rfin_low_10dbm_v | esd_peak_10dbm_ma | rfin_high_16dbm_v | rfin_low_16dbm_v | esd_peak_16dbm_ma |
|---|---|---|---|---|---|---|---|---|
| tt esd=1.0 | 13.9 | -14.1 | 0.98 | -0.974 | 2.4 | 1.9 | -1.7 | 4.92 |
| ss_hot esd=1.0 | 13.7 | -15.7 | 1.07 | -1.06 | 3.01 | 2.09 | -1.81 | 6.16 |
| ss_cold esd=1.0 | 12.8 | -16 | 1.02 | -1.01 | 2.43 | 1.98 | -1.81 | 4.9 |
| ff_cold esd=1.0 | 12.5 | -12.4 | 0.88 | -0.877 | 1.83 | 1.67 | -1.59 | 3.68 |

Cells outside the specification's limits or without a figure: 0.

Runs that gave no figure:
none
