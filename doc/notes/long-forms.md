# Long forms of the transient benches

Written by `make long-forms` through scripts/long_forms.py, at commit c0352d5
on 2026-12-25, from `signoff sim signoff/eskarn.toml` at tt, with every
cell from its extraction, one core a run.

Each shortened transient keeps its method and is read by the same code. The forms are as follows.

| Bench | Long form | Short form |
|---|---|---|
| compress | 16 levels of 10 ns from -34 dBm, 4 ps steps, 160 ns | 13 levels of 6 ns from -32 dBm, 8 ps steps, 78 ns |
| function | state 0 for 30 ns, each other state for 25 ns, 4 ps steps, 155 ns | state 0 for 8 ns, state 1 for 22 ns, each later state for 16 ns, 8 ps steps, 94 ns |
| model | amplifier's tone in 14 levels of 10 ns from -32 dBm, 4 ps steps, 140 ns | amplifier's tone in 13 levels of 6 ns from -32 dBm, 8 ps steps, 78 ns |
| protect | +10 and +16 dBm for 40 ns each, 4 ps steps, 80 ns | +10 and +16 dBm for 10 ns each, 8 ps steps, 20 ns |

The table below gives the CPU time of each run, including the cells' extraction, and each figure of the two forms at tt. Where a figure has a value for each state, the column holds the largest.

| Bench | Figure | Long form | Short form | Short less long |
|---|---|---|---|---|
| compress | CPU time (s) | 750 | 230 | -520 |
| compress | p1db_dbm | -16.4515 | -16.3937 | +0.0578 |
| compress | gain_db | 16.4286 | 16.4087 | -0.0199 |
| function | CPU time (s) | 745 | 269 | -476 |
| function | gain_db | 16.4393 | 16.4260 | -0.0133 |
| function | state1_gain_db | 10.4268 | 10.4273 | +0.0005 |
| function | state2_gain_db | 4.5673 | 4.5724 | +0.0051 |
| function | state3_gain_db | -1.4125 | -1.4168 | -0.0043 |
| function | state4_gain_db | -7.5448 | -7.5515 | -0.0066 |
| function | state5_gain_db | -13.6594 | -13.6686 | -0.0092 |
| model | CPU time (s) | 326 | 145 | -181 |
| model | s21_error_db | 0.0263 | 0.0263 | +0.0000 |
| model | iip3_dbm | -7.6269 | -7.6156 | +0.0112 |
| model | vsat_v | 0.8486 | 0.8497 | +0.0011 |
| model | amplifier_p1db_dbm | -15.6583 | -15.6468 | +0.0115 |
| protect | CPU time (s) | 1049 | 154 | -895 |
| protect | vgs_peak_10dbm_v | 0.1832 | 0.1832 | +0.0000 |
| protect | vgd_peak_10dbm_v | 1.3433 | 1.3436 | +0.0002 |
| protect | vgs_peak_16dbm_v | 0.2510 | 0.2534 | +0.0023 |
| protect | vgd_peak_16dbm_v | 1.3809 | 1.3846 | +0.0037 |
| protect | vdd_current_10dbm_ma | 0.0001 | 0.0001 | +0.0000 |
| protect | vdd_current_16dbm_ma | 0.0008 | 0.0019 | +0.0012 |

The commands were as follows, each at the corner above.

- compress, long form: `signoff sim signoff/eskarn.toml compress --corner tt --samples 0 -j 1 --at first_dbm=-34 --at levels=16 --at dwell=10n --at max_step=4p`
- compress, short form: `signoff sim signoff/eskarn.toml compress --corner tt --samples 0 -j 1`
- function, long form: `signoff sim signoff/eskarn.toml function --corner tt --samples 0 -j 1 --at first_edge=30n --at bypass_dwell=25n --at dwell=25n --at max_step=4p`
- function, short form: `signoff sim signoff/eskarn.toml function --corner tt --samples 0 -j 1`
- model, long form: `signoff sim signoff/eskarn.toml model --corner tt --samples 0 -j 1 --at first_dbm=-32 --at levels=14 --at dwell=10n --at max_step=4p`
- model, short form: `signoff sim signoff/eskarn.toml model --corner tt --samples 0 -j 1`
- protect, long form: `signoff sim signoff/eskarn.toml protect --corner tt --samples 0 -j 1 --at dwell=40n --at max_step=4p`
- protect, short form: `signoff sim signoff/eskarn.toml protect --corner tt --samples 0 -j 1`
