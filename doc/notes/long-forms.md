# Long forms of the transient benches

Written by `make long-forms` through scripts/long_forms.py, at commit 398ca27
on 2026-12-24, from `signoff sim signoff/eskarn.toml` at tt, with atten,
lna_core and bias from their extraction, one core a run.

Each shortened transient keeps its method and is read by the same budget code. The forms are as follows.

| Bench | Long form | Short form |
|---|---|---|
| compress | 16 levels of 10 ns from -34 dBm, 4 ps steps, 160 ns | 13 levels of 6 ns from -32 dBm, 8 ps steps, 78 ns |
| function | state 0 for 30 ns, each other state for 25 ns, 4 ps steps, 155 ns | state 0 for 8 ns, state 1 for 22 ns, each later state for 16 ns, 8 ps steps, 94 ns |
| model | amplifier's tone in 14 levels of 10 ns from -32 dBm, 4 ps steps, 140 ns | amplifier's tone in 13 levels of 6 ns from -32 dBm, 8 ps steps, 78 ns |

The table below gives the CPU time of each run, including the cells' extraction, and each figure of the two forms at tt. Where a figure has a value for each state, the column holds the largest.

| Bench | Figure | Long form | Short form | Short less long |
|---|---|---|---|---|
| compress | CPU time (s) | 314 | 82 | -232 |
| compress | p1db_dbm | -15.8836 | -15.8652 | +0.0184 |
| compress | gain_db | 16.3640 | 16.3507 | -0.0133 |
| function | CPU time (s) | 274 | 89 | -185 |
| function | gain_db | 16.3711 | 16.3628 | -0.0083 |
| function | state1_gain_db | 10.4793 | 10.4770 | -0.0023 |
| function | state2_gain_db | 4.3833 | 4.3828 | -0.0005 |
| function | state3_gain_db | -1.7430 | -1.7435 | -0.0006 |
| function | state4_gain_db | -7.9423 | -7.9425 | -0.0002 |
| function | state5_gain_db | -14.2070 | -14.2059 | +0.0011 |
| model | CPU time (s) | 149 | 83 | -67 |
| model | s21_error_db | 0.0184 | 0.0184 | +0.0000 |
| model | iip3_dbm | -7.0851 | -7.0746 | +0.0105 |
| model | vsat_v | 0.5206 | 0.5212 | +0.0006 |
| model | amplifier_p1db_dbm | -15.3127 | -15.3024 | +0.0103 |

The commands were as follows, each at the corner above.

- compress, long form: `signoff sim signoff/eskarn.toml compress --corner tt --samples 0 -j 1 --at first_dbm=-34 --at levels=16 --at dwell=10n --at max_step=4p`
- compress, short form: `signoff sim signoff/eskarn.toml compress --corner tt --samples 0 -j 1`
- function, long form: `signoff sim signoff/eskarn.toml function --corner tt --samples 0 -j 1 --at first_edge=30n --at bypass_dwell=25n --at dwell=25n --at max_step=4p`
- function, short form: `signoff sim signoff/eskarn.toml function --corner tt --samples 0 -j 1`
- model, long form: `signoff sim signoff/eskarn.toml model --corner tt --samples 0 -j 1 --at first_dbm=-32 --at levels=14 --at dwell=10n --at max_step=4p`
- model, short form: `signoff sim signoff/eskarn.toml model --corner tt --samples 0 -j 1`
