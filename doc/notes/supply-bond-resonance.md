# Supply bond resonance and the tank's gain

With 20 pF of decoupling in the top cell, the sparam bench at ff_cold (`signoff
sim signoff/eskarn.toml sparam --corner ff_cold`) gave a least Rollett K of
-0.50 near 1.15 GHz and 0.51 near 2.8 GHz in state 0. The 1 nH supply bond and
the decoupling form a parallel resonance near 1.1 GHz with only the bond's 0.5
ohm to damp it, and the tank, the cascode gate and the follower all return to
VDD. Near 2.8 GHz the LNA simply had too much gain (18.8 dB at ff_cold) for its
reverse isolation.

Fix: a second 20 pF bank sits behind 2 ohm of res_generic_po to damp the bond
resonance, and the tank's de-Q resistor was lowered from 485 to 314 ohm. In the
signoff run of the README the least K is 1.18 at ff_cold and 2.74 at tt, and
S21 at tt fell from 17.0 to 15.6 dB.
