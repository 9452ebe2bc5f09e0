# Lg's quality factor

Written by `make lg-q` through scripts/sweep_note.py, at commit e244e8e-dirty
on 2026-12-25, from `signoff sim signoff/eskarn.toml` of the sparam and noise benches
in state 0 at tt and ss_hot, with the chain on the macro's extraction. q_lg is Lg's Q at
2.45 GHz (10 in every other run), and l_s is Ls (0.2 nH in every other run). A miss of
the specification's limit is marked.

## Lg's Q, Ls at 0.2 nH

| Run | nf_db | s21_db | s11_db |
|---|---|---|---|
| tt q_lg=10.0 | 3.29 | 16.5 | -15.2 |
| tt q_lg=20.0 | 2.6 | 17.3 | -13 |
| tt q_lg=40.0 | 2.22 | 17.8 | -11.5 |
| ss_hot q_lg=10.0 | 4.63 | 14.9 | -14.6 |
| ss_hot q_lg=20.0 | 3.82 | 15.8 | -13.4 |
| ss_hot q_lg=40.0 | 3.37 | 16.3 | -12.2 |

Cells outside the specification's limits: 0.

## Ls at a higher Q

| Run | nf_db | s21_db | s11_db |
|---|---|---|---|
| tt l_s=0.25n q_lg=20.0 | 2.64 | 16.9 | -15.1 |
| tt l_s=0.25n q_lg=40.0 | 2.26 | 17.3 | -13.6 |
| tt l_s=0.3n q_lg=20.0 | 2.68 | 16.5 | -17.6 |
| tt l_s=0.3n q_lg=40.0 | 2.31 | 16.9 | -16 |
| tt l_s=0.35n q_lg=20.0 | 2.73 | 16.1 | -20.3 |
| tt l_s=0.35n q_lg=40.0 | 2.35 | 16.5 | -19 |
| ss_hot l_s=0.25n q_lg=20.0 | 3.87 | 15.5 | -14.6 |
| ss_hot l_s=0.25n q_lg=40.0 | 3.42 | 16 | -13.5 |
| ss_hot l_s=0.3n q_lg=20.0 | 3.92 | 15.2 | -15.8 |
| ss_hot l_s=0.3n q_lg=40.0 | 3.47 | 15.7 | -15 |
| ss_hot l_s=0.35n q_lg=20.0 | 3.97 | 14.9 | -16.9 |
| ss_hot l_s=0.35n q_lg=40.0 | 3.53 | 15.3 | -16.5 |

Cells outside the specification's limits: 0.

Runs that gave no figure:
none
