# Receive-off records

Written by `make protect` through scripts/sweep_note.py, at commit ba36378
on 2026-12-25, from `signoff sim signoff/eskarn.toml` of the protect and receive_off
benches at the four corners, with the chain on the macro's extraction. EN is low. The protect
bench steps a 2.45 GHz tone from +10 to +16 dBm available at RFIN, and each peak is the
largest magnitude of M1's gate-to-source or gate-to-drain voltage over the last 8 periods
of its level, beside the supply current averaged over the same periods. A miss of a
row's limit is marked, and the +16 dBm figures and the currents are judged by no row.

## Pins at state 0

| Run | vgs_peak_10dbm_v | vgd_peak_10dbm_v | vgs_peak_16dbm_v | vgd_peak_16dbm_v | vdd_current_10dbm_ma | vdd_current_16dbm_ma |
|---|---|---|---|---|---|---|
| tt | 0.178 | 1.34 | 0.245 | 1.38 | -0.000124 | 0.00173 |
| ss_hot | 0.0904 | 1.3 | 0.152 | 1.32 | 0.000517 | 0.00298 |
| ss_cold | 0.345 | 0.877 | 0.407 | 0.919 | -3.36e-05 | 0.00135 |
| ff_cold | 0.292 | 1.34 | 0.359 | 1.39 | -0.000106 | 0.00104 |

Cells outside the specification's limits or without a figure: 0.

Runs that gave no figure:
none

## Pins at state 5

| Run | vgs_peak_10dbm_v | vgd_peak_10dbm_v | vgs_peak_16dbm_v | vgd_peak_16dbm_v | vdd_current_10dbm_ma | vdd_current_16dbm_ma |
|---|---|---|---|---|---|---|
| tt | 0.178 | 1.34 | 0.245 | 1.38 | -0.000375 | 0.00193 |
| ss_hot | 0.0904 | 1.3 | 0.152 | 1.32 | 0.000534 | 0.00312 |
| ss_cold | 0.345 | 0.877 | 0.407 | 0.919 | -0.000248 | 0.00125 |
| ff_cold | 0.292 | 1.34 | 0.359 | 1.39 | 0.000163 | 0.00123 |

Cells outside the specification's limits or without a figure: 0.

Runs that gave no figure:
none

## Switches at RFIN, pins at state 0

Peak gate-to-drain and gate-to-source voltages of the bypass's input half (bypass),
section 1's series switch (series) and its input shunt (shunt), drain on RFIN's side.

| Run | bypass_vgd_10dbm_v | bypass_vgs_10dbm_v | series_vgd_10dbm_v | series_vgs_10dbm_v | shunt_vgd_10dbm_v | shunt_vgs_10dbm_v | bypass_vgd_16dbm_v | bypass_vgs_16dbm_v | series_vgd_16dbm_v | series_vgs_16dbm_v | shunt_vgd_16dbm_v | shunt_vgs_16dbm_v |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 0.565 | 0.496 | 0.376 | 0.0506 | 1.86 | 1.92 | 1.13 | 0.802 | 0.739 | 0.254 | 1.93 | 2.03 |
| ss_hot | 0.641 | 0.56 | 0.418 | 0.0622 | 1.71 | 1.76 | 1.31 | 0.886 | 0.854 | 0.383 | 1.8 | 1.9 |
| ss_cold | 0.584 | 0.51 | 0.403 | 0.0502 | 1.68 | 1.74 | 1.17 | 0.891 | 0.78 | 0.258 | 1.77 | 1.85 |
| ff_cold | 0.5 | 0.432 | 0.341 | 0.0309 | 2.02 | 2.07 | 0.95 | 0.708 | 0.642 | 0.138 | 2.05 | 2.16 |

Cells outside the specification's limits or without a figure: 0.

Runs that gave no figure:
none

## Switches at RFIN, pins at state 5

Peak gate-to-drain and gate-to-source voltages of the bypass's input half (bypass),
section 1's series switch (series) and its input shunt (shunt), drain on RFIN's side.

| Run | bypass_vgd_10dbm_v | bypass_vgs_10dbm_v | series_vgd_10dbm_v | series_vgs_10dbm_v | shunt_vgd_10dbm_v | shunt_vgs_10dbm_v | bypass_vgd_16dbm_v | bypass_vgs_16dbm_v | series_vgd_16dbm_v | series_vgs_16dbm_v | shunt_vgd_16dbm_v | shunt_vgs_16dbm_v |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 0.566 | 0.496 | 0.376 | 0.0506 | 1.86 | 1.92 | 1.13 | 0.801 | 0.739 | 0.253 | 1.93 | 2.03 |
| ss_hot | 0.64 | 0.56 | 0.417 | 0.0606 | 1.71 | 1.76 | 1.3 | 0.882 | 0.852 | 0.381 | 1.8 | 1.9 |
| ss_cold | 0.584 | 0.509 | 0.403 | 0.05 | 1.68 | 1.74 | 1.17 | 0.889 | 0.78 | 0.256 | 1.77 | 1.85 |
| ff_cold | 0.502 | 0.432 | 0.342 | 0.0294 | 2.02 | 2.07 | 0.95 | 0.705 | 0.642 | 0.137 | 2.05 | 2.16 |

Cells outside the specification's limits or without a figure: 0.

Runs that gave no figure:
none

## With ESD diode strings at RFIN, pins at state 0

The fixture's two strings of three p+ to n-well ESD diodes from RFIN to VSS (esd=1).
esd_peak is the largest current through the strings, most of it their junctions'
charging current.

| Run | rfin_high_10dbm_v | rfin_low_10dbm_v | esd_peak_10dbm_ma | vgs_peak_10dbm_v | vgd_peak_10dbm_v | rfin_high_16dbm_v | rfin_low_16dbm_v | esd_peak_16dbm_ma | vgs_peak_16dbm_v | vgd_peak_16dbm_v |
|---|---|---|---|---|---|---|---|---|---|---|
| tt esd=1.0 | 0.979 | -0.972 | 2.4 | 0.178 | 1.34 | 1.91 | -1.71 | 4.95 | 0.245 | 1.38 |
| ss_hot esd=1.0 | 1.07 | -1.06 | 3.04 | 0.0903 | 1.3 | 2.1 | -1.82 | 6.14 | 0.152 | 1.33 |
| ss_cold esd=1.0 | 1.02 | -1.01 | 2.43 | 0.345 | 0.877 | 1.99 | -1.81 | 4.89 | 0.407 | 0.92 |
| ff_cold esd=1.0 | 0.878 | -0.877 | 1.82 | 0.292 | 1.34 | 1.68 | -1.57 | 3.72 | 0.36 | 1.39 |

Cells outside the specification's limits or without a figure: 0.

Runs that gave no figure:
none

## With ESD diode strings at RFIN, pins at state 5

The fixture's two strings of three p+ to n-well ESD diodes from RFIN to VSS (esd=1).
esd_peak is the largest current through the strings, most of it their junctions'
charging current.

| Run | rfin_high_10dbm_v | rfin_low_10dbm_v | esd_peak_10dbm_ma | vgs_peak_10dbm_v | vgd_peak_10dbm_v | rfin_high_16dbm_v | rfin_low_16dbm_v | esd_peak_16dbm_ma | vgs_peak_16dbm_v | vgd_peak_16dbm_v |
|---|---|---|---|---|---|---|---|---|---|---|
| tt esd=1.0 | 0.979 | -0.973 | 2.39 | 0.178 | 1.34 | 1.91 | -1.71 | 4.96 | 0.245 | 1.38 |
| ss_hot esd=1.0 | 1.07 | -1.06 | 3.04 | 0.0902 | 1.3 | 2.1 | -1.82 | 6.14 | 0.152 | 1.33 |
| ss_cold esd=1.0 | 1.02 | -1.01 | 2.43 | 0.345 | 0.877 | 1.99 | -1.81 | 4.89 | 0.407 | 0.92 |
| ff_cold esd=1.0 | 0.878 | -0.877 | 1.82 | 0.292 | 1.34 | 1.67 | -1.57 | 3.73 | 0.36 | 1.39 |

Cells outside the specification's limits or without a figure: 0.

Runs that gave no figure:
none

## Gain to the LNA input, pins at state 0 against state 5

| Run | off_gain_state0_db | off_gain_state5_db | off_error_db |
|---|---|---|---|
| tt | -40.3 | -40.3 | 0.0008 |
| ss_hot | -40.7 | -40.7 | 0.0009 |
| ss_cold | -41.2 | -41.2 | 0.0006 |
| ff_cold | -40.4 | -40.4 | 0.0006 |

Cells outside the specification's limits or without a figure: 0.

Runs that gave no figure:
none
