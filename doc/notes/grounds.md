# Ground inductance sweep

Written by `make grounds` through scripts/sweep_note.py, at commit f409ac3
on 2026-12-24, from `signoff sim` of the sparam and steps benches at tt and ff_cold.
Each ground bond is swept alone from 0 to 0.5 nH with the others at the benches' package
(VSS 0.1 nH, VSSA and VSSB 0.3 nH each). Each cell is the worst over the six states;
a miss of the specification's limit is marked.

## VSS swept

| Run | s21_db | s11_db | rollett_k | atten_step_db | atten_total_db |
|---|---|---|---|---|---|
| tt bond_vss=0.0 | 17.1 | -10.7 | 87.9 | 6.52 | 31.2 |
| tt bond_vss=0.1n | 16.4 | -14.1 | 33.8 | 6.17 | 30 |
| tt bond_vss=0.2n | 15.7 | -17.6 | 13.1 | 5.77 | 28.9 |
| tt bond_vss=0.3n | 15.1 | -18.5 | 5.56 | 5.49 | 28 |
| tt bond_vss=0.4n | 14.6 | -17.8 | 1.85 | 5.19 | **27.3 (miss)** |
| tt bond_vss=0.5n | 14.2 | -16 | **-0.297 (miss)** | **4.93 (miss)** | **26.6 (miss)** |
| ff_cold bond_vss=0.0 | 19.3 | **-9.41 (miss)** | 35.6 | 6.59 | 31.7 |
| ff_cold bond_vss=0.1n | 18.3 | -13 | 12.6 | 5.46 | 30.6 |
| ff_cold bond_vss=0.2n | 17.4 | -15 | 1.34 | 5.25 | 29.7 |
| ff_cold bond_vss=0.3n | 16.7 | -13.9 | **-2.49 (miss)** | 5.11 | 29 |
| ff_cold bond_vss=0.4n | 16 | -12.8 | **-4.27 (miss)** | 5.02 | 28.4 |
| ff_cold bond_vss=0.5n | 15.5 | -11.8 | **-5.24 (miss)** | **4.96 (miss)** | **27.9 (miss)** |

Cells outside the specification's limits: 10.

Runs that gave no figure:
none

## VSSA swept

| Run | s21_db | s11_db | rollett_k | atten_step_db | atten_total_db |
|---|---|---|---|---|---|
| tt bond_vssa=0.0 | 16.4 | -14.1 | 33.8 | 6.18 | 30.1 |
| tt bond_vssa=0.1n | 16.4 | -14.1 | 33.8 | 6.18 | 30.1 |
| tt bond_vssa=0.2n | 16.4 | -14.1 | 33.8 | 6.18 | 30 |
| tt bond_vssa=0.3n | 16.4 | -14.1 | 33.8 | 6.17 | 30 |
| tt bond_vssa=0.4n | 16.4 | -14.1 | 33.8 | 6.17 | 29.9 |
| tt bond_vssa=0.5n | 16.4 | -14.1 | 33.8 | 5.78 | 29.8 |
| ff_cold bond_vssa=0.0 | 18.3 | -13 | 12.6 | 5.46 | 30.8 |
| ff_cold bond_vssa=0.1n | 18.3 | -13 | 12.6 | 5.46 | 30.8 |
| ff_cold bond_vssa=0.2n | 18.3 | -13 | 12.6 | 5.46 | 30.7 |
| ff_cold bond_vssa=0.3n | 18.3 | -13 | 12.6 | 5.46 | 30.6 |
| ff_cold bond_vssa=0.4n | 18.3 | -13 | 12.6 | 5.46 | 30.5 |
| ff_cold bond_vssa=0.5n | 18.3 | -13 | 12.6 | 5.46 | 30.4 |

Cells outside the specification's limits: 0.

Runs that gave no figure:
none

## VSSB swept

| Run | s21_db | s11_db | rollett_k | atten_step_db | atten_total_db |
|---|---|---|---|---|---|
| tt bond_vssb=0.0 | 16.4 | -14.1 | 33.8 | 6.5 | 30.2 |
| tt bond_vssb=0.1n | 16.4 | -14.1 | 33.8 | 6.6 | 30.4 |
| tt bond_vssb=0.2n | 16.4 | -14.1 | 33.8 | 6.49 | 30.3 |
| tt bond_vssb=0.3n | 16.4 | -14.1 | 33.8 | 6.17 | 30 |
| tt bond_vssb=0.4n | 16.4 | -14.1 | 33.8 | 5.7 | 29.5 |
| tt bond_vssb=0.5n | 16.4 | -14.1 | 33.8 | 5.13 | 28.8 |
| ff_cold bond_vssb=0.0 | 18.3 | -13 | 12.6 | 6.99 | 31.4 |
| ff_cold bond_vssb=0.1n | 18.3 | -13 | 12.6 | **7.04 (miss)** | 31.5 |
| ff_cold bond_vssb=0.2n | 18.3 | -13 | 12.6 | 6.72 | 31.3 |
| ff_cold bond_vssb=0.3n | 18.3 | -13 | 12.6 | 5.46 | 30.6 |
| ff_cold bond_vssb=0.4n | 18.3 | -13 | 12.6 | 5.33 | 29.7 |
| ff_cold bond_vssb=0.5n | 18.3 | -13 | 12.6 | **4.53 (miss)** | 28.8 |

Cells outside the specification's limits: 2.

Runs that gave no figure:
none
