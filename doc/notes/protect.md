# Receive-off records

Written by `make protect` through scripts/sweep_note.py, at commit 8095874-dirty
on 2026-12-25, from `signoff sim signoff/eskarn.toml` of the protect and receive_off
benches at the four corners, with every cell from its extraction. EN is low. The protect
bench steps a 2.45 GHz tone from +10 to +16 dBm available at RFIN, and each peak is the
largest magnitude of M1's gate-to-source or gate-to-drain voltage over the last 8 periods
of its level, beside the supply current averaged over the same periods. A miss of a
row's limit is marked, and the +16 dBm figures and the currents are judged by no row.

## Pins at state 0

| Run | vgs_peak_10dbm_v | vgd_peak_10dbm_v | vgs_peak_16dbm_v | vgd_peak_16dbm_v | vdd_current_10dbm_ma | vdd_current_16dbm_ma |
|---|---|---|---|---|---|---|
| tt | 0.183 | 1.34 | 0.253 | 1.38 | 5.41e-05 | 0.00193 |
| ss_hot | 0.0964 | 1.3 | 0.166 | 1.33 | 0.000411 | 0.00273 |
| ss_cold | 0.349 | 0.88 | 0.418 | 0.924 | -4.08e-05 | 0.00112 |
| ff_cold | 0.294 | 1.34 | 0.364 | 1.39 | 0.000289 | 0.00117 |

Cells outside the specification's limits or without a figure: 0.

Runs that gave no figure:
none

## Pins at state 5

| Run | vgs_peak_10dbm_v | vgd_peak_10dbm_v | vgs_peak_16dbm_v | vgd_peak_16dbm_v | vdd_current_10dbm_ma | vdd_current_16dbm_ma |
|---|---|---|---|---|---|---|
| tt | 0.183 | 1.34 | 0.253 | 1.38 | 0.000146 | 0.00189 |
| ss_hot | 0.0964 | 1.3 | 0.166 | 1.33 | 0.000156 | 0.0028 |
| ss_cold | 0.349 | 0.88 | 0.418 | 0.924 | -5.59e-06 | 0.00128 |
| ff_cold | 0.294 | 1.34 | 0.364 | 1.39 | 0.000285 | 0.000773 |

Cells outside the specification's limits or without a figure: 0.

Runs that gave no figure:
none

## Gain to the LNA input, pins at state 0 against state 5

| Run | off_gain_state0_db | off_gain_state5_db | off_error_db |
|---|---|---|---|
| tt | -40 | -40 | 0.0007 |
| ss_hot | -40.1 | -40.1 | 0.0009 |
| ss_cold | -40.9 | -40.9 | 0.0006 |
| ff_cold | -40.3 | -40.3 | 0.0006 |

Cells outside the specification's limits or without a figure: 0.

Runs that gave no figure:
none
