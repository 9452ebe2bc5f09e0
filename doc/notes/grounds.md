# Ground inductance sweep

Written by `make grounds` through scripts/sweep_note.py, at commit 7cdc96f-dirty
on 2026-12-24, from `signoff sim` of the sparam and steps benches at tt and ff_cold,
with atten, lna_core and bias from their extraction.
Each ground bond is swept alone from 0 to 0.5 nH with the others at the benches' package
(VSS 0.1 nH, VSSA and VSSB 0.3 nH each). Each cell is the worst over the six states;
a miss of the specification's limit is marked.

## VSS swept

| Run | s21_db | s11_db | rollett_k | atten_step_db | atten_total_db |
|---|---|---|---|---|---|
| tt bond_vss=0.0 | 17.1 | -10.7 | 92.9 | 6.61 | 31.8 |
| tt bond_vss=0.1n | 16.4 | -14.2 | 33.1 | 6.27 | 30.6 |
| tt bond_vss=0.2n | 15.7 | -17.5 | 13 | 5.7 | 29.5 |
| tt bond_vss=0.3n | 15.1 | -18.4 | 5.48 | 5.56 | 28.6 |
| tt bond_vss=0.4n | 14.6 | -17.7 | 1.79 | 5.25 | **27.8 (miss)** |
| tt bond_vss=0.5n | 14.1 | -15.8 | **-0.341 (miss)** | **4.98 (miss)** | **27.1 (miss)** |
| ff_cold bond_vss=0.0 | 19.2 | **-9.42 (miss)** | 35.7 | 6.79 | 32.3 |
| ff_cold bond_vss=0.1n | 18.2 | -13 | 12.6 | 5.36 | 31.2 |
| ff_cold bond_vss=0.2n | 17.3 | -14.9 | 1.3 | 5.15 | 30.3 |
| ff_cold bond_vss=0.3n | 16.6 | -13.8 | **-2.53 (miss)** | 5.01 | 29.6 |
| ff_cold bond_vss=0.4n | 15.9 | -12.7 | **-4.3 (miss)** | **4.92 (miss)** | 29 |
| ff_cold bond_vss=0.5n | 15.4 | -11.7 | **-5.28 (miss)** | **4.87 (miss)** | 28.5 |

Cells outside the specification's limits: 10.

Runs that gave no figure:
none

## VSSA swept

| Run | s21_db | s11_db | rollett_k | atten_step_db | atten_total_db |
|---|---|---|---|---|---|
| tt bond_vssa=0.0 | 16.4 | -14.2 | 33.1 | 6.28 | 30.7 |
| tt bond_vssa=0.1n | 16.4 | -14.2 | 33.1 | 6.27 | 30.7 |
| tt bond_vssa=0.2n | 16.4 | -14.2 | 33.1 | 6.27 | 30.6 |
| tt bond_vssa=0.3n | 16.4 | -14.2 | 33.1 | 6.27 | 30.6 |
| tt bond_vssa=0.4n | 16.4 | -14.2 | 33.1 | 6.26 | 30.5 |
| tt bond_vssa=0.5n | 16.4 | -14.2 | 33.1 | 6.26 | 30.4 |
| ff_cold bond_vssa=0.0 | 18.2 | -13 | 12.6 | 6.72 | 31.3 |
| ff_cold bond_vssa=0.1n | 18.2 | -13 | 12.6 | 6.71 | 31.3 |
| ff_cold bond_vssa=0.2n | 18.2 | -13 | 12.6 | 6.68 | 31.3 |
| ff_cold bond_vssa=0.3n | 18.2 | -13 | 12.6 | 5.36 | 31.2 |
| ff_cold bond_vssa=0.4n | 18.2 | -13 | 12.6 | 5.36 | 31.1 |
| ff_cold bond_vssa=0.5n | 18.2 | -13 | 12.6 | 5.35 | 30.9 |

Cells outside the specification's limits: 0.

Runs that gave no figure:
none

## VSSB swept

| Run | s21_db | s11_db | rollett_k | atten_step_db | atten_total_db |
|---|---|---|---|---|---|
| tt bond_vssb=0.0 | 16.4 | -14.2 | 33.1 | 6.66 | 30.8 |
| tt bond_vssb=0.1n | 16.4 | -14.2 | 33.1 | 6.76 | 31 |
| tt bond_vssb=0.2n | 16.4 | -14.2 | 33.1 | 6.63 | 30.9 |
| tt bond_vssb=0.3n | 16.4 | -14.2 | 33.1 | 6.27 | 30.6 |
| tt bond_vssb=0.4n | 16.4 | -14.2 | 33.1 | 5.73 | 30 |
| tt bond_vssb=0.5n | 16.4 | -14.2 | 33.1 | 5.1 | 29.3 |
| ff_cold bond_vssb=0.0 | 18.2 | -13 | 12.6 | **7.16 (miss)** | 32.1 |
| ff_cold bond_vssb=0.1n | 18.2 | -13 | 12.6 | **7.22 (miss)** | 32.3 |
| ff_cold bond_vssb=0.2n | 18.2 | -13 | 12.6 | 6.84 | 31.9 |
| ff_cold bond_vssb=0.3n | 18.2 | -13 | 12.6 | 5.36 | 31.2 |
| ff_cold bond_vssb=0.4n | 18.2 | -13 | 12.6 | 5.27 | 30.2 |
| ff_cold bond_vssb=0.5n | 18.2 | -13 | 12.6 | **4.41 (miss)** | 29.1 |

Cells outside the specification's limits: 3.

Runs that gave no figure:
none
