# Power-down current

Written by `make powerdown` through scripts/sweep_note.py, at commit 94e3ca4-dirty
on 2026-12-24, from `signoff sim` of the powerdown bench in state 0 at the four
corners, with atten, lna_core and bias from their extraction. The supply ramps to the
corner's VDD in 1 us with EN low, and the supply current is averaged in a transient
over 0.4 to 0.5 s (disabled_early_na) and 0.9 to 1 s (disabled_na). EN then rises,
and enabled_ma is the average 0.1 to 0.2 ms later. No row of the specification covers
these figures, so only runs without a figure are marked.

| Run | disabled_na | disabled_early_na | enabled_ma |
|---|---|---|---|
| tt | 14.5 | 14.5 | 14.2 |
| ss_hot | 20.9 | 20.9 | 12.5 |
| ss_cold | 4.77 | 4.77 | 8.99 |
| ff_cold | no figure | no figure | no figure |

Cells outside the specification's limits or without a figure: 3.

Runs that gave no figure:
- ff_cold: ngspice: doAnalyses: TRAN:  Timestep too small; time = 1.76164e-07, timestep = 6.25e-15: trouble with node "xdut.xatt.s1", tran simulation(s) aborted and 1 more; see build/powerdown/spec/powerdown/ff_cold/run.log
