# Crossings of the ranges

Written by `make crossings` through scripts/sweep_note.py, at commit db0b306
on 2026-12-24, from `signoff sim signoff/crossings.toml`, with atten, lna_core and
bias from their extraction. Each block's shortest bench
ran once: steps for the attenuator and its drivers, noise for the LNA core, compress for
the buffer and startup for the bias. ss_cold_low_rc is ss at 1.62 V and -40 C with low
resistors and capacitors; ff_hot_high_rc is ff at 1.62 V and 85 C with high ones. A miss
of the specification's limit is marked.

| Run | atten_step_db | atten_total_db | nf_db | p1db_dbm | bias_settle_pct |
|---|---|---|---|---|---|
| ss_cold_low_rc | 5.69 | 29.1 | 2.77 | -15.8 | 0.00297 |
| ff_hot_high_rc | 6.44 | 29.9 | 3.87 | -15.3 | 0.00552 |

Cells outside the specification's limits: 0.

Runs that gave no figure:
none
