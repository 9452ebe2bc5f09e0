# MIM multiplier is ignored

The LNA's DC block was first given as one cap_mim_m3_1 instance with a
multiplier of 4. The chain's input match came out far from the hand figures,
because the kit's cap_mim_m3_1 subcircuit uses neither MF nor mult in its
capacitance (mult enters only its mismatch term), so the block was 1.25 pF and
not 5 pF.

Fix: every bank of MIM capacitors is drawn as repeated instances (the DC block,
the cascode gate capacitor, the buffer's output block and the supply
decoupling).
