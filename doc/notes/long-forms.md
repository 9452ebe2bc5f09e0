# Long forms of the transient benches

Written by `scripts/long_forms.py --reuse`, as committed with this note, from the run folders of
`make long-forms` at commit 5e0a9ba on 2026-12-25, whose script stopped on a parse error after
every run had ended. The runs
are `signoff sim signoff/eskarn.toml` at tt, with the chain on the macro's extraction, one core
a run. The script then read the same folders again and simulated nothing, so no CPU time is
given here (doc/notes/ci-time.md, section 7, gives the short forms' CPU). The long form of protect
stopped in state 5 at the step to +16 dBm, so its long figures are those of state 0 alone.

Each shortened transient keeps its method and is read by the same code. The forms are as follows.

| Bench | Long form | Short form |
|---|---|---|
| compress | 16 levels of 10 ns from -34 dBm, 4 ps steps, 160 ns | 13 levels of 6 ns from -32 dBm, 10 ps steps, 78 ns |
| function | state 0 for 30 ns, each other state for 25 ns, 4 ps steps, 155 ns | state 0 for 8 ns, state 1 for 22 ns, each later state for 16 ns, 10 ps steps, 94 ns |
| model | amplifier's tone in 14 levels of 10 ns from -32 dBm, 4 ps steps, 140 ns | amplifier's tone in 13 levels of 6 ns from -32 dBm, 10 ps steps, 78 ns |
| protect | +10 and +16 dBm for 40 ns each, 4 ps steps, 80 ns | +10 and +16 dBm for 10 ns each, 10 ps steps, 20 ns |
| startup | final currents at 40 us, 40 us | final currents at 16 us, 16 us |

The table below gives the CPU time of each run, including the cells' extraction, and each figure of the two forms at tt. Where a figure has a value for each state, the column holds the largest.

| Bench | Figure | Long form | Short form | Short less long |
|---|---|---|---|---|
| compress | CPU time (s) | not measured | not measured | |
| compress | p1db_dbm | -16.4564 | -16.4263 | +0.0301 |
| compress | gain_db | 16.4493 | 16.4300 | -0.0193 |
| function | CPU time (s) | not measured | not measured | |
| function | gain_db | 16.4521 | 16.4437 | -0.0084 |
| function | state1_gain_db | 10.3929 | 10.3920 | -0.0009 |
| function | state2_gain_db | 4.2889 | 4.2856 | -0.00333 |
| function | state3_gain_db | -1.7660 | -1.7735 | -0.00751 |
| function | state4_gain_db | -7.9573 | -7.9640 | -0.00666 |
| function | state5_gain_db | -14.0865 | -14.1006 | -0.0141 |
| model | CPU time (s) | not measured | not measured | |
| model | s21_error_db | 0.0325 | 0.0325 | +0.0000 |
| model | iip3_dbm | -7.6421 | -7.6569 | -0.0148 |
| model | vsat_v | 0.8428 | 0.8413 | -0.00146 |
| model | amplifier_p1db_dbm | -15.6168 | -15.6319 | -0.0151 |
| protect | CPU time (s) | not measured | not measured | |
| protect | vgs_peak_10dbm_v | 0.1786 | 0.1784 | -0.000238 |
| protect | vgd_peak_10dbm_v | 1.3401 | 1.3401 | -3.5e-05 |
| protect | vgs_peak_16dbm_v | 0.2441 | 0.2450 | +0.000939 |
| protect | vgd_peak_16dbm_v | 1.3805 | 1.3818 | +0.00126 |
| protect | vdd_current_10dbm_ma | 0.000143 | 1.1e-05 | -0.000132 |
| protect | vdd_current_16dbm_ma | 0.000522 | 0.00182 | +0.0013 |
| startup | CPU time (s) | not measured | not measured | |
| startup | settle_error_pct | 4.52e-05 | 4.52e-05 | +0.0000 |
| startup | supply_error_pct | 0.0000 | 0.0000 | +0.0000 |
| startup | lna_error_pct | 4.52e-05 | 4.52e-05 | +0.0000 |
| startup | buffer_error_pct | 0.0000 | 0.0000 | +0.0000 |

Runs that gave no figure:
- protect, long form: protect tt dwell=40n max_step=4p state=5: ngspice: doAnalyses: TRAN:  Timestep too small; time = 4e-08, timestep = 5e-24: trouble with node "vss", tran simulation(s) aborted and 1 more; see build/long-forms/protect_long/spec/protect/tt_dwell_40n_max_step_4p_state_5/run.log

The commands were as follows, each at the corner above.

- compress, long form: `signoff sim signoff/eskarn.toml compress --corner tt --samples 0 -j 1 --at first_dbm=-34 --at levels=16 --at dwell=10n --at max_step=4p`
- compress, short form: `signoff sim signoff/eskarn.toml compress --corner tt --samples 0 -j 1`
- function, long form: `signoff sim signoff/eskarn.toml function --corner tt --samples 0 -j 1 --at first_edge=30n --at bypass_dwell=25n --at dwell=25n --at max_step=4p`
- function, short form: `signoff sim signoff/eskarn.toml function --corner tt --samples 0 -j 1`
- model, long form: `signoff sim signoff/eskarn.toml model --corner tt --samples 0 -j 1 --at first_dbm=-32 --at levels=14 --at dwell=10n --at max_step=4p`
- model, short form: `signoff sim signoff/eskarn.toml model --corner tt --samples 0 -j 1`
- protect, long form: `signoff sim signoff/eskarn.toml protect --corner tt --samples 0 -j 1 --at dwell=40n --at max_step=4p`
- protect, short form: `signoff sim signoff/eskarn.toml protect --corner tt --samples 0 -j 1`
- startup, long form: `signoff sim signoff/eskarn.toml startup --corner tt --samples 0 -j 1 --at final_time=40u`
- startup, short form: `signoff sim signoff/eskarn.toml startup --corner tt --samples 0 -j 1`
