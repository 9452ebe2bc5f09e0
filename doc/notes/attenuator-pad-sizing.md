# Attenuator pads and the VSSA return

Pads sized for 6.3 dB gave steps near 5.5 dB, because each section's own series
switch loses about 0.6 dB in bypass. In state 5 the ten shunt arms share the
0.1 nH VSSA return, and the signal that leaks round section 5 through it cost
about 1.5 dB of step 5 (shown by making VSSA ideal). The first draft's section
5 arm was also 0.46 um long, below the kit's 0.5 um minimum.

Fix: sections 1 to 4 are sized for 6.8 to 7.0 dB and section 5 for 9.0 dB,
whose 106 ohm arms are two resistors in parallel to keep each above the minimum
length. The leak depends on the resistor corner, so step 5 runs from 6.0 dB at
ff_cold to 7.65 dB at ss_hot. That is still open and stands in signoff/pending.
