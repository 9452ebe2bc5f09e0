# Noise figure at ss_hot

The chain's noise figure is 5.17 dB at tt but 7.25 dB at ss_hot, against 6 dB
(noise bench in the signoff run of the README). In a copy of the tt noise deck
that prints each device's output noise, the noise that the chain adds at its
output splits roughly as follows: M1 26 %, Lg's loss 25 %, the five series
switches of the attenuator 31 %, and the rest in the cascode, the buffer and
the pads' resistors. The attenuator's available loss in state 0, from the atten
bench of ``make target``, is 2.94 dB at tt and 3.97 dB at ss_hot, against 1.2
and 1.6 dB in the plan's budget, because five 4.5 ohm switches in series are
already about 1.5 dB and the junctions are lossy in the kit's model.

Fix: not found yet. A sweep of the series switch width from 100 to 300 um, in a
block bench kept outside the project, gave the least loss near 200 um. Sizing
runs of the chain with M1 wider than 1 mm at the same current gave a higher
noise figure. The row stands in signoff/pending for the corner work.
