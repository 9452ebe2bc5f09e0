# Model records

Written by `make model-records` through scripts/model_records.py, at commit 7cdc96f on 2026-12-24, from the model bench's cards of `signoff sim` at tt, ss_hot, ss_cold, ff_cold.
Every figure comes from the behavioural model in state 0, with the cards that the model
bench took from the block runs at each corner. The model's attenuator is linear, so the
line's junctions, which clamp near +4 dBm at RFIN, are not in these records.

The table gives the model's input 1 dB compression point and its output power at +10 dBm
in from the stepped tone, and the IIP3 from lines of slope 1 and 3 through the two-tone
levels from -40 to -25 dBm a tone.

| Corner | Small-signal gain (dB) | P1dB (dBm) | Output at +10 dBm in (dBm) | IIP3 (dBm) |
|---|---|---|---|---|
| tt | 16.39 | -15.96 | 4.45 | -7.12 |
| ss_hot | 14.88 | -16.06 | 3.20 | -6.63 |
| ss_cold | 15.09 | -17.67 | 2.22 | -8.28 |
| ff_cold | 18.23 | -17.83 | 4.29 | -9.30 |
