# Model records

Written by `make model-records` through scripts/model_records.py, at commit 94e3ca4-dirty on 2026-12-24, from the model bench's cards of `signoff sim` at tt, ss_hot, ss_cold, ff_cold.
Every figure comes from the behavioural model in state 0, with the cards that the model
bench took from the block runs at each corner. The model's attenuator is linear, so the
line's junctions, which clamp near +4 dBm at RFIN, are not in these records.

The table gives the model's input 1 dB compression point and its output power at +10 dBm
in from the stepped tone, and the IIP3 from lines of slope 1 and 3 through the two-tone
levels from -40 to -25 dBm a tone.

| Corner | Small-signal gain (dB) | P1dB (dBm) | Output at +10 dBm in (dBm) | IIP3 (dBm) |
|---|---|---|---|---|
| tt | 16.41 | -16.34 | 4.76 | -7.24 |
| ss_hot | 15.09 | -16.58 | 3.43 | -7.45 |
| ss_cold | 15.24 | -18.01 | 2.08 | -8.91 |
| ff_cold | 18.31 | -18.17 | 4.39 | -9.04 |
