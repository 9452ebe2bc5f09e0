# Ground inductance sweep

Written by `make grounds` through scripts/sweep_note.py, at commit e244e8e-dirty
on 2026-12-25, from `signoff sim` of the sparam and steps benches at the four corners,
with the chain on the macro's extraction.
Each ground bond is swept alone from 0 to 0.5 nH with the others at the benches' package
(VSS 0.1 nH, VSSA, VSSB and VSSC 0.3 nH each). Each cell is the worst over the six states;
a miss of the specification's limit is marked.

## VSS swept

| Run | s21_db | s11_db | rollett_k | atten_step_db | atten_total_db |
|---|---|---|---|---|---|
| tt bond_vss=0.0 | 16.6 | -14.4 | 110 | 6.21 | 30.7 |
| tt bond_vss=0.1n | 16.5 | -15.2 | 112 | 6.18 | 30.5 |
| tt bond_vss=0.2n | 16.3 | -16 | 99.6 | 6.15 | 30.4 |
| tt bond_vss=0.3n | 16.2 | -16.6 | 83.7 | 6.13 | 30.3 |
| tt bond_vss=0.4n | 16.1 | -17.2 | 66.4 | 6.12 | 30.2 |
| tt bond_vss=0.5n | 16 | -17.6 | 54.6 | 6.1 | 30.1 |
| ss_hot bond_vss=0.0 | 15.1 | -13.5 | 230 | 6.57 | 30.8 |
| ss_hot bond_vss=0.1n | 14.9 | -13.7 | 225 | 6.53 | 30.7 |
| ss_hot bond_vss=0.2n | 14.8 | -13.8 | 148 | 6.51 | 30.5 |
| ss_hot bond_vss=0.3n | 14.7 | -14 | 95.2 | 6.48 | 30.5 |
| ss_hot bond_vss=0.4n | 14.7 | -14.1 | 72.7 | 6.47 | 30.4 |
| ss_hot bond_vss=0.5n | 14.6 | -14.2 | 60.2 | 6.45 | 30.3 |
| ss_cold bond_vss=0.0 | 15.2 | -13.9 | 183 | 6.37 | 31.2 |
| ss_cold bond_vss=0.1n | 15.1 | -14.4 | 182 | 6.35 | 31.1 |
| ss_cold bond_vss=0.2n | 15 | -14.9 | 154 | 6.33 | 31 |
| ss_cold bond_vss=0.3n | 14.9 | -15.3 | 98.9 | 6.31 | 30.9 |
| ss_cold bond_vss=0.4n | 14.8 | -15.7 | 75.1 | 6.3 | 30.8 |
| ss_cold bond_vss=0.5n | 14.8 | -16 | 62 | 6.28 | 30.7 |
| ff_cold bond_vss=0.0 | 18.7 | -14.3 | 41.1 | 6.48 | 31 |
| ff_cold bond_vss=0.1n | 18.4 | -15.4 | 42.4 | 6.44 | 30.8 |
| ff_cold bond_vss=0.2n | 18.2 | -16.3 | 39.1 | 6.41 | 30.6 |
| ff_cold bond_vss=0.3n | 18.1 | -17 | 33.9 | 5.54 | 30.5 |
| ff_cold bond_vss=0.4n | 17.9 | -17.5 | 28.9 | 5.5 | 30.4 |
| ff_cold bond_vss=0.5n | 17.8 | -17.8 | 25 | 5.46 | 30.2 |

Cells outside the specification's limits: 0.

Runs that gave no figure:
none

## VSSA swept

| Run | s21_db | s11_db | rollett_k | atten_step_db | atten_total_db |
|---|---|---|---|---|---|
| tt bond_vssa=0.0 | 16.5 | -15.2 | 112 | 6.19 | 30.5 |
| tt bond_vssa=0.1n | 16.5 | -15.2 | 112 | 6.18 | 30.5 |
| tt bond_vssa=0.2n | 16.5 | -15.2 | 112 | 6.18 | 30.5 |
| tt bond_vssa=0.3n | 16.5 | -15.2 | 112 | 6.18 | 30.5 |
| tt bond_vssa=0.4n | 16.5 | -15.2 | 112 | 6.17 | 30.5 |
| tt bond_vssa=0.5n | 16.5 | -15.2 | 112 | 6.17 | 30.5 |
| ss_hot bond_vssa=0.0 | 14.9 | -13.4 | 225 | 6.47 | 30.6 |
| ss_hot bond_vssa=0.1n | 14.9 | -13.5 | 225 | 6.49 | 30.6 |
| ss_hot bond_vssa=0.2n | 14.9 | -13.6 | 225 | 6.51 | 30.6 |
| ss_hot bond_vssa=0.3n | 14.9 | -13.7 | 225 | 6.53 | 30.7 |
| ss_hot bond_vssa=0.4n | 14.9 | -13.8 | 225 | 6.56 | 30.7 |
| ss_hot bond_vssa=0.5n | 14.9 | -13.9 | 225 | 6.58 | 30.6 |
| ss_cold bond_vssa=0.0 | 15.1 | -14.5 | 182 | 6.35 | 31 |
| ss_cold bond_vssa=0.1n | 15.1 | -14.5 | 182 | 6.35 | 31.1 |
| ss_cold bond_vssa=0.2n | 15.1 | -14.4 | 182 | 6.35 | 31.1 |
| ss_cold bond_vssa=0.3n | 15.1 | -14.4 | 182 | 6.35 | 31.1 |
| ss_cold bond_vssa=0.4n | 15.1 | -14.4 | 182 | 6.34 | 31.1 |
| ss_cold bond_vssa=0.5n | 15.1 | -14.4 | 182 | 6.34 | 31 |
| ff_cold bond_vssa=0.0 | 18.4 | -15.3 | 42.4 | 6.49 | 30.9 |
| ff_cold bond_vssa=0.1n | 18.4 | -15.4 | 42.4 | 6.5 | 30.9 |
| ff_cold bond_vssa=0.2n | 18.4 | -15.4 | 42.4 | 6.48 | 30.9 |
| ff_cold bond_vssa=0.3n | 18.4 | -15.4 | 42.4 | 6.44 | 30.8 |
| ff_cold bond_vssa=0.4n | 18.4 | -15.4 | 42.4 | 6.36 | 30.7 |
| ff_cold bond_vssa=0.5n | 18.4 | -15.4 | 42.4 | 5.69 | 30.6 |

Cells outside the specification's limits: 0.

Runs that gave no figure:
none

## VSSB swept

| Run | s21_db | s11_db | rollett_k | atten_step_db | atten_total_db |
|---|---|---|---|---|---|
| tt bond_vssb=0.0 | 16.4 | -15.3 | 112 | 5.61 | 29.5 |
| tt bond_vssb=0.1n | 16.5 | -15.3 | 112 | 5.75 | 29.9 |
| tt bond_vssb=0.2n | 16.5 | -15.3 | 112 | 6.14 | 30.2 |
| tt bond_vssb=0.3n | 16.5 | -15.2 | 112 | 6.18 | 30.5 |
| tt bond_vssb=0.4n | 16.5 | -15.1 | 112 | 6.28 | 30.8 |
| tt bond_vssb=0.5n | 16.5 | -15.1 | 112 | 6.35 | 31.1 |
| ss_hot bond_vssb=0.0 | 14.9 | -13.9 | 225 | 6.55 | 29.5 |
| ss_hot bond_vssb=0.1n | 14.9 | -13.8 | 225 | 6.54 | 29.9 |
| ss_hot bond_vssb=0.2n | 14.9 | -13.8 | 225 | 6.54 | 30.2 |
| ss_hot bond_vssb=0.3n | 14.9 | -13.7 | 225 | 6.53 | 30.7 |
| ss_hot bond_vssb=0.4n | 14.9 | -13.6 | 225 | 6.53 | 31.1 |
| ss_hot bond_vssb=0.5n | 14.9 | -13.5 | 225 | 6.52 | 31.5 |
| ss_cold bond_vssb=0.0 | 15.1 | -14.7 | 182 | 5.69 | 30 |
| ss_cold bond_vssb=0.1n | 15.1 | -14.6 | 182 | 6.19 | 30.3 |
| ss_cold bond_vssb=0.2n | 15.1 | -14.5 | 182 | 6.22 | 30.7 |
| ss_cold bond_vssb=0.3n | 15.1 | -14.4 | 182 | 6.35 | 31.1 |
| ss_cold bond_vssb=0.4n | 15.1 | -14.3 | 182 | 6.48 | 31.4 |
| ss_cold bond_vssb=0.5n | 15.1 | -14.2 | 182 | 6.59 | 31.8 |
| ff_cold bond_vssb=0.0 | 18.4 | -15.3 | 42.4 | 6.44 | 30 |
| ff_cold bond_vssb=0.1n | 18.4 | -15.3 | 42.4 | 6.44 | 30.3 |
| ff_cold bond_vssb=0.2n | 18.4 | -15.3 | 42.4 | 6.44 | 30.6 |
| ff_cold bond_vssb=0.3n | 18.4 | -15.4 | 42.4 | 6.44 | 30.8 |
| ff_cold bond_vssb=0.4n | 18.4 | -15.4 | 42.4 | 6.44 | 31 |
| ff_cold bond_vssb=0.5n | 18.4 | -15.4 | 42.4 | 6.51 | 31.1 |

Cells outside the specification's limits: 0.

Runs that gave no figure:
none

## VSSC swept

| Run | s21_db | s11_db | rollett_k | atten_step_db | atten_total_db |
|---|---|---|---|---|---|
| tt bond_vssc=0.0 | 16.5 | -15.2 | 112 | 6.18 | 30.4 |
| tt bond_vssc=0.1n | 16.5 | -15.2 | 112 | 6.18 | 30.5 |
| tt bond_vssc=0.2n | 16.5 | -15.2 | 112 | 6.18 | 30.5 |
| tt bond_vssc=0.3n | 16.5 | -15.2 | 112 | 6.18 | 30.5 |
| tt bond_vssc=0.4n | 16.5 | -15.2 | 112 | 6.18 | 30.5 |
| tt bond_vssc=0.5n | 16.5 | -15.2 | 112 | 6.18 | 30.6 |
| ss_hot bond_vssc=0.0 | 14.9 | -13.7 | 225 | 6.54 | 30.6 |
| ss_hot bond_vssc=0.1n | 14.9 | -13.7 | 225 | 6.54 | 30.6 |
| ss_hot bond_vssc=0.2n | 14.9 | -13.7 | 225 | 6.54 | 30.6 |
| ss_hot bond_vssc=0.3n | 14.9 | -13.7 | 225 | 6.53 | 30.7 |
| ss_hot bond_vssc=0.4n | 14.9 | -13.7 | 225 | 6.53 | 30.7 |
| ss_hot bond_vssc=0.5n | 14.9 | -13.7 | 225 | 6.53 | 30.7 |
| ss_cold bond_vssc=0.0 | 15.1 | -14.5 | 182 | 6.35 | 31 |
| ss_cold bond_vssc=0.1n | 15.1 | -14.5 | 182 | 6.35 | 31 |
| ss_cold bond_vssc=0.2n | 15.1 | -14.4 | 182 | 6.35 | 31 |
| ss_cold bond_vssc=0.3n | 15.1 | -14.4 | 182 | 6.35 | 31.1 |
| ss_cold bond_vssc=0.4n | 15.1 | -14.4 | 182 | 6.35 | 31.1 |
| ss_cold bond_vssc=0.5n | 15.1 | -14.4 | 182 | 6.35 | 31.1 |
| ff_cold bond_vssc=0.0 | 18.4 | -15.4 | 42.4 | 6.44 | 30.7 |
| ff_cold bond_vssc=0.1n | 18.4 | -15.4 | 42.4 | 6.44 | 30.8 |
| ff_cold bond_vssc=0.2n | 18.4 | -15.4 | 42.4 | 6.44 | 30.8 |
| ff_cold bond_vssc=0.3n | 18.4 | -15.4 | 42.4 | 6.44 | 30.8 |
| ff_cold bond_vssc=0.4n | 18.4 | -15.4 | 42.4 | 6.44 | 30.8 |
| ff_cold bond_vssc=0.5n | 18.4 | -15.4 | 42.4 | 6.44 | 30.9 |

Cells outside the specification's limits: 0.

Runs that gave no figure:
none
