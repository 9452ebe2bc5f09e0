# Start-up ramp with the well diodes at ff_cold

With the isolated wells merged, the startup bench stopped at ff_cold about
0.1 to 0.2 us into the supply ramp, with "Timestep too small" on a control node
(`signoff sim signoff/eskarn.toml startup --corner ff_cold`, extracted core).
The powerdown bench stopped the same way at ff_cold (`make powerdown`, note
Power-down current). tt, ss_hot and ss_cold ran.

Cause: copies of the ff_cold startup deck converged once the kit's p-well to
deep n-well diode of PWIN (XDpwin in the attenuator's wiring) was left out, and
failed with any other diode group left out, so the trouble is the junction
between the resistively tied p-well PWIN and the deep n-well ring DNA, which
are both held only through about 20 kohm while the supply is a few hundred mV.
Gear integration with the bench's free time step, KLU, gmin of 1e-10, rshunt,
reltol and abstol changes still failed on the first microsecond. Trapezoidal
integration with the time step held to 5 ns ran the whole 40 us at ff_cold in
about 60 s of one core.

Fix: the startup bench uses `.option method=trap` and `tran 10n 40u 0 5n`.
With it the bench gives a settling error of 0.0015 % at tt, 0.00074 % at
ss_hot, 0.00071 % at ss_cold and 0.0016 % at ff_cold, against 0.0028 % at tt
with gear before the change (`signoff sim signoff/eskarn.toml startup
--samples 0`). The diodes stay in the wiring as drawn.

Open: the powerdown bench runs 1 s of transient and is not fixed. Its ff_cold
run still gives no figure (doc/notes/powerdown.md), since a 5 ns ceiling over
1 s is out of reach. No row uses it.
