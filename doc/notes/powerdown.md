# Power-down current

Written by `make powerdown` through scripts/sweep_note.py, at commit 25e3af7
on 2026-12-24, from `signoff sim` of the powerdown bench in state 0 at the four
corners, with atten, lna_core and bias from their extraction. The supply ramps to the
corner's VDD in 1 us with EN low, and the supply current is averaged in a transient
over 0.4 to 0.5 s (disabled_early_na) and 0.9 to 1 s (disabled_na). EN then rises,
and enabled_ma is the average 0.1 to 0.2 ms later. No row of the specification covers
these figures, so only runs without a figure are marked.

| Run | disabled_na | disabled_early_na | enabled_ma |
|---|---|---|---|
| tt | 14.1 | 14.1 | 12.7 |
| ss_hot | 19.2 | 19.2 | 11.1 |
| ss_cold | 4.43 | 4.43 | 7.91 |
| ff_cold | 17.2 | 17.2 | 15.4 |

Cells outside the specification's limits or without a figure: 0.

Runs that gave no figure:
none
