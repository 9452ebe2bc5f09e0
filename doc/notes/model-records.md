# Model records

Written by `make model-records` through scripts/model_records.py, at commit 1f38244-dirty on 2026-12-24, from the model bench's cards of `signoff sim` at tt, ss_hot, ss_cold, ff_cold.
Every figure comes from the behavioural model in state 0, with the cards that the model
bench took from the block runs at each corner. The model's attenuator is linear, so the
line's junctions, which clamp near +4 dBm at RFIN, are not in these records.

The table gives the model's input 1 dB compression point and its output power at +10 dBm
in from the stepped tone, and the IIP3 from lines of slope 1 and 3 through the two-tone
levels from -40 to -25 dBm a tone.

| Corner | Small-signal gain (dB) | P1dB (dBm) | Output at +10 dBm in (dBm) | IIP3 (dBm) |
|---|---|---|---|---|
| tt | 16.40 | -17.47 | 3.17 | -8.61 |
| ss_hot | 14.90 | -17.13 | 2.47 | -7.63 |
| ss_cold | 15.03 | -19.27 | 1.04 | -9.95 |
| ff_cold | 18.30 | -19.33 | 2.99 | -10.81 |
