# Ground inductance sweep

Written by `make grounds` through scripts/sweep_note.py, at commit db0b306-dirty
on 2026-12-24, from `signoff sim` of the sparam and steps benches at the four corners,
with atten, lna_core and bias from their extraction.
Each ground bond is swept alone from 0 to 0.5 nH with the others at the benches' package
(VSS 0.1 nH, VSSA, VSSB and VSSC 0.3 nH each). Each cell is the worst over the six states;
a miss of the specification's limit is marked.

## VSS swept

| Run | s21_db | s11_db | rollett_k | atten_step_db | atten_total_db |
|---|---|---|---|---|---|
| tt bond_vss=0.0 | 16.6 | -14.1 | 109 | 6.15 | 30.3 |
| tt bond_vss=0.1n | 16.4 | -14.6 | 110 | 6.12 | 30.1 |
| tt bond_vss=0.2n | 16.3 | -15 | 96.2 | 5.86 | 30 |
| tt bond_vss=0.3n | 16.1 | -15.3 | 80.3 | 5.85 | 29.9 |
| tt bond_vss=0.4n | 16 | -15.4 | 62.9 | 5.83 | 29.8 |
| tt bond_vss=0.5n | 15.9 | -15.5 | 52.4 | 5.82 | 29.7 |
| ss_hot bond_vss=0.0 | 15.2 | -13.3 | 230 | 6.68 | 30.2 |
| ss_hot bond_vss=0.1n | 15.1 | -13.4 | 220 | 6.64 | 30.1 |
| ss_hot bond_vss=0.2n | 15 | -13.6 | 133 | 6.61 | 30 |
| ss_hot bond_vss=0.3n | 14.9 | -13.7 | 89.6 | 6.58 | 29.9 |
| ss_hot bond_vss=0.4n | 14.8 | -13.8 | 69.7 | 6.56 | 29.8 |
| ss_hot bond_vss=0.5n | 14.8 | -13.9 | 58.3 | 6.54 | 29.7 |
| ss_cold bond_vss=0.0 | 15.3 | -14 | 186 | 6.33 | 30.9 |
| ss_cold bond_vss=0.1n | 15.2 | -14.4 | 180 | 6.31 | 30.7 |
| ss_cold bond_vss=0.2n | 15.1 | -14.6 | 140 | 6.29 | 30.6 |
| ss_cold bond_vss=0.3n | 15 | -14.8 | 93.5 | 6.27 | 30.5 |
| ss_cold bond_vss=0.4n | 15 | -15 | 72.4 | 6.26 | 30.5 |
| ss_cold bond_vss=0.5n | 14.9 | -15.1 | 60.4 | 6.25 | 30.4 |
| ff_cold bond_vss=0.0 | 18.5 | -13.4 | 40.7 | 5.46 | 30.8 |
| ff_cold bond_vss=0.1n | 18.3 | -13.9 | 41.5 | 5.39 | 30.6 |
| ff_cold bond_vss=0.2n | 18.1 | -14.3 | 37.9 | 5.33 | 30.5 |
| ff_cold bond_vss=0.3n | 18 | -14.5 | 32.6 | 5.28 | 30.3 |
| ff_cold bond_vss=0.4n | 17.8 | -14.5 | 27.7 | 5.23 | 30.2 |
| ff_cold bond_vss=0.5n | 17.7 | -14.2 | 23.9 | 5.2 | 30.1 |

Cells outside the specification's limits: 0.

Runs that gave no figure:
none

## VSSA swept

| Run | s21_db | s11_db | rollett_k | atten_step_db | atten_total_db |
|---|---|---|---|---|---|
| tt bond_vssa=0.0 | 16.4 | -14.6 | 110 | 6.13 | 30.1 |
| tt bond_vssa=0.1n | 16.4 | -14.6 | 110 | 6.13 | 30.1 |
| tt bond_vssa=0.2n | 16.4 | -14.6 | 110 | 6.12 | 30.1 |
| tt bond_vssa=0.3n | 16.4 | -14.6 | 110 | 6.12 | 30.1 |
| tt bond_vssa=0.4n | 16.4 | -14.6 | 110 | 5.86 | 30.1 |
| tt bond_vssa=0.5n | 16.4 | -14.6 | 110 | 5.82 | 30 |
| ss_hot bond_vssa=0.0 | 15.1 | -13.2 | 220 | 6.6 | 30 |
| ss_hot bond_vssa=0.1n | 15.1 | -13.3 | 220 | 6.61 | 30 |
| ss_hot bond_vssa=0.2n | 15.1 | -13.4 | 220 | 6.63 | 30.1 |
| ss_hot bond_vssa=0.3n | 15.1 | -13.4 | 220 | 6.64 | 30.1 |
| ss_hot bond_vssa=0.4n | 15.1 | -13.5 | 220 | 6.66 | 30.1 |
| ss_hot bond_vssa=0.5n | 15.1 | -13.6 | 220 | 6.67 | 30.1 |
| ss_cold bond_vssa=0.0 | 15.2 | -14.4 | 180 | 6.31 | 30.7 |
| ss_cold bond_vssa=0.1n | 15.2 | -14.4 | 180 | 6.31 | 30.7 |
| ss_cold bond_vssa=0.2n | 15.2 | -14.4 | 180 | 6.31 | 30.7 |
| ss_cold bond_vssa=0.3n | 15.2 | -14.4 | 180 | 6.31 | 30.7 |
| ss_cold bond_vssa=0.4n | 15.2 | -14.4 | 180 | 6.3 | 30.7 |
| ss_cold bond_vssa=0.5n | 15.2 | -14.4 | 180 | 6.3 | 30.7 |
| ff_cold bond_vssa=0.0 | 18.3 | -13.9 | 41.5 | 5.34 | 30.7 |
| ff_cold bond_vssa=0.1n | 18.3 | -13.9 | 41.5 | 5.35 | 30.7 |
| ff_cold bond_vssa=0.2n | 18.3 | -13.9 | 41.5 | 5.37 | 30.7 |
| ff_cold bond_vssa=0.3n | 18.3 | -13.9 | 41.5 | 5.39 | 30.6 |
| ff_cold bond_vssa=0.4n | 18.3 | -13.9 | 41.5 | 5.4 | 30.6 |
| ff_cold bond_vssa=0.5n | 18.3 | -14 | 41.5 | 5.41 | 30.5 |

Cells outside the specification's limits: 0.

Runs that gave no figure:
none

## VSSB swept

| Run | s21_db | s11_db | rollett_k | atten_step_db | atten_total_db |
|---|---|---|---|---|---|
| tt bond_vssb=0.0 | 16.4 | -14.4 | 110 | 5.59 | 29.2 |
| tt bond_vssb=0.1n | 16.4 | -14.5 | 110 | 5.71 | 29.5 |
| tt bond_vssb=0.2n | 16.4 | -14.6 | 110 | 5.84 | 29.8 |
| tt bond_vssb=0.3n | 16.4 | -14.6 | 110 | 6.12 | 30.1 |
| tt bond_vssb=0.4n | 16.4 | -14.7 | 110 | 6.2 | 30.4 |
| tt bond_vssb=0.5n | 16.4 | -14.8 | 110 | 6.25 | 30.6 |
| ss_hot bond_vssb=0.0 | 15.1 | -13.6 | 220 | 6.64 | 29 |
| ss_hot bond_vssb=0.1n | 15.1 | -13.5 | 220 | 6.64 | 29.3 |
| ss_hot bond_vssb=0.2n | 15.1 | -13.5 | 220 | 6.64 | 29.7 |
| ss_hot bond_vssb=0.3n | 15.1 | -13.4 | 220 | 6.64 | 30.1 |
| ss_hot bond_vssb=0.4n | 15.1 | -13.4 | 220 | 6.64 | 30.4 |
| ss_hot bond_vssb=0.5n | 15.1 | -13.3 | 220 | 6.64 | 30.8 |
| ss_cold bond_vssb=0.0 | 15.2 | -14.2 | 180 | 5.69 | 29.7 |
| ss_cold bond_vssb=0.1n | 15.2 | -14.3 | 180 | 5.82 | 30 |
| ss_cold bond_vssb=0.2n | 15.2 | -14.3 | 180 | 6.22 | 30.4 |
| ss_cold bond_vssb=0.3n | 15.2 | -14.4 | 180 | 6.31 | 30.7 |
| ss_cold bond_vssb=0.4n | 15.2 | -14.4 | 180 | 6.42 | 31.1 |
| ss_cold bond_vssb=0.5n | 15.2 | -14.5 | 180 | 6.5 | 31.4 |
| ff_cold bond_vssb=0.0 | 18.3 | -13.7 | 41.5 | 5.39 | 29.9 |
| ff_cold bond_vssb=0.1n | 18.3 | -13.8 | 41.5 | 5.39 | 30.2 |
| ff_cold bond_vssb=0.2n | 18.3 | -13.9 | 41.5 | 5.39 | 30.4 |
| ff_cold bond_vssb=0.3n | 18.3 | -13.9 | 41.5 | 5.39 | 30.6 |
| ff_cold bond_vssb=0.4n | 18.3 | -14 | 41.5 | 5.38 | 30.8 |
| ff_cold bond_vssb=0.5n | 18.3 | -14.1 | 41.5 | 5.38 | 30.9 |

Cells outside the specification's limits: 0.

Runs that gave no figure:
none

## VSSC swept

| Run | s21_db | s11_db | rollett_k | atten_step_db | atten_total_db |
|---|---|---|---|---|---|
| tt bond_vssc=0.0 | 16.4 | -14.6 | 110 | 6.12 | 30 |
| tt bond_vssc=0.1n | 16.4 | -14.6 | 110 | 6.12 | 30 |
| tt bond_vssc=0.2n | 16.4 | -14.6 | 110 | 6.12 | 30.1 |
| tt bond_vssc=0.3n | 16.4 | -14.6 | 110 | 6.12 | 30.1 |
| tt bond_vssc=0.4n | 16.4 | -14.6 | 110 | 6.14 | 30.1 |
| tt bond_vssc=0.5n | 16.4 | -14.6 | 110 | 6.16 | 30.1 |
| ss_hot bond_vssc=0.0 | 15.1 | -13.5 | 220 | 6.64 | 30 |
| ss_hot bond_vssc=0.1n | 15.1 | -13.4 | 220 | 6.64 | 30 |
| ss_hot bond_vssc=0.2n | 15.1 | -13.4 | 220 | 6.64 | 30 |
| ss_hot bond_vssc=0.3n | 15.1 | -13.4 | 220 | 6.64 | 30.1 |
| ss_hot bond_vssc=0.4n | 15.1 | -13.4 | 220 | 6.64 | 30.1 |
| ss_hot bond_vssc=0.5n | 15.1 | -13.4 | 220 | 6.64 | 30.1 |
| ss_cold bond_vssc=0.0 | 15.2 | -14.4 | 180 | 6.31 | 30.7 |
| ss_cold bond_vssc=0.1n | 15.2 | -14.4 | 180 | 6.31 | 30.7 |
| ss_cold bond_vssc=0.2n | 15.2 | -14.4 | 180 | 6.31 | 30.7 |
| ss_cold bond_vssc=0.3n | 15.2 | -14.4 | 180 | 6.31 | 30.7 |
| ss_cold bond_vssc=0.4n | 15.2 | -14.4 | 180 | 6.31 | 30.8 |
| ss_cold bond_vssc=0.5n | 15.2 | -14.4 | 180 | 6.34 | 30.8 |
| ff_cold bond_vssc=0.0 | 18.3 | -13.9 | 41.5 | 5.39 | 30.5 |
| ff_cold bond_vssc=0.1n | 18.3 | -13.9 | 41.5 | 5.39 | 30.6 |
| ff_cold bond_vssc=0.2n | 18.3 | -13.9 | 41.5 | 5.39 | 30.6 |
| ff_cold bond_vssc=0.3n | 18.3 | -13.9 | 41.5 | 5.39 | 30.6 |
| ff_cold bond_vssc=0.4n | 18.3 | -13.9 | 41.5 | 5.38 | 30.7 |
| ff_cold bond_vssc=0.5n | 18.3 | -13.9 | 41.5 | 5.38 | 30.7 |

Cells outside the specification's limits: 0.

Runs that gave no figure:
none
