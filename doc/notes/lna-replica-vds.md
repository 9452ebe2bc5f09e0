# M1's current against its replica

The replica M3 is a diode, so its Vds is its Vgs, about 0.72 V at tt. M1's
drain sits one Vgs below the cascode gate, which is held at VDD, so M1 runs at
0.91 V at tt and 1.11 V at ff_cold (1.98 V). At L = 0.15 um that extra Vds
raises M1's current above fifty times ILNA. `signoff run signoff/lna_core.toml`
on the drawn core gave ratios of 55.5 (tt), 48.6 (ss_hot), 46.3 (ss_cold) and
72.1 (ff_cold), and the schematic gave the same within 1.5.

Two replicas that copy M1's Vds were tried on a scratch copy of the schematic
(`signoff sim signoff/lna_core.toml lna_core --schematic` at the four corners):

| Attempt | Ratio, tt / ss_hot / ss_cold / ff_cold | ILNA at ss_cold | Chain at the worst corner |
|---|---|---|---|
| M4 (40 um) stacked on M3, cascode gate from its drain | 46.5 / 47.5 / 48.0 / 45.9 | 47 uA | not run: the bias's output leaves saturation at 1.62 V |
| 6.6 kohm of res_high_po on M3, cascode gate from its top | 50.6 / 48.2 / 42.5 / 49.9 | 80 uA | S21 13.7 dB and NF 4.96 dB at ss_hot, S11 -11.0 dB at ff_cold |

Both cost the slow corners more than the ratio gains at the fast one, since the
stack above the replica eats the headroom of the bias's pMOS output at 1.62 V.
The cascode gate therefore stays at VDD. The cell's row takes the ratio from
45 to 75, which covers the design value of 50 and the 1.98 V corner, where the
chain still meets every row.
