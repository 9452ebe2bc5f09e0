# Crossings of the ranges

Written by `make crossings` through scripts/sweep_note.py, at commit ba36378-dirty
on 2026-12-25, from `signoff sim signoff/crossings.toml`, with the chain on
the macro's extraction. Each block's shortest bench ran once at every crossing: steps
for the attenuator and its drivers, noise for the LNA core, compress for the buffer and
startup for the bias. ss_cold_low_rc is ss at 1.62 V and -40 C with low resistors and
capacitors, and ff_hot_high_rc is ff at 1.62 V and 85 C with high ones. ss_hot_low_rc is
ss at 1.62 V and 85 C with low passives, and ff_cold_high_rc is ff at 1.98 V and -40 C
with high ones, each with VSSA, VSSB and VSSC at 0.1 nH (ret100p) and at 0.5 nH
(ret500p). CI judges the compress and startup rows at the first two only. A miss of the
specification's limit is marked.

| Run | atten_step_db | atten_total_db | atten_monotonic | nf_db | p1db_dbm | bias_settle_pct |
|---|---|---|---|---|---|---|
| ss_cold_low_rc | 5.87 | 29.8 | 5.87 | 2.93 | -16.4 | 0.000572 |
| ff_hot_high_rc | 6.38 | 30.4 | 5.9 | 4.02 | -15.5 | 0.00179 |
| ss_hot_low_rc_ret100p | 5.33 | 28.3 | 5.33 | 4.29 | -16 | 0.000334 |
| ss_hot_low_rc_ret500p | 5.55 | 29.7 | 5.55 | 4.37 | -16 | 0.000334 |
| ff_cold_high_rc_ret100p | 6.6 | 30.9 | 5.46 | 2.03 | -20.4 | 0.00192 |
| ff_cold_high_rc_ret500p | 6.72 | 32.1 | 5.52 | 2.06 | -20.4 | 0.00192 |

Cells outside the specification's limits: 0.

Runs that gave no figure:
none
