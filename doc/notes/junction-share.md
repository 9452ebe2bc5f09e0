# Well junctions counted twice

Written by `make junctions` through scripts/sweep_note.py, at commit e244e8e-dirty
on 2026-12-25, from `signoff sim signoff/eskarn.toml` of the sparam and noise benches
in state 0 at the four corners, with the chain on the macro's extraction. junction_share
scales the area and perimeter of every well diode in the top netlist: 1 as signed, 0.5
halved. S11 is the worst over 2.4 to 2.5 GHz. A miss of the specification's limit is marked.

| Run | nf_db | s21_db | s11_db | rollett_k |
|---|---|---|---|---|
| tt junction_share=1.0 | 3.29 | 16.5 | -15.2 | 112 |
| tt junction_share=0.5 | 3.27 | 16.5 | -15.2 | 114 |
| ss_hot junction_share=1.0 | 4.63 | 14.9 | -14.6 | 225 |
| ss_hot junction_share=0.5 | 4.6 | 15 | -14.8 | 229 |
| ss_cold junction_share=1.0 | 3.17 | 15.1 | -14.4 | 182 |
| ss_cold junction_share=0.5 | 3.15 | 15.1 | -14.5 | 185 |
| ff_cold junction_share=1.0 | 1.95 | 18.4 | -15.4 | 42.4 |
| ff_cold junction_share=0.5 | 1.95 | 18.4 | -15.2 | 44 |

Cells outside the specification's limits: 0.

Runs that gave no figure:
none
