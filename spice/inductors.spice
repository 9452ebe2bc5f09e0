* ==============================================================================
* inductors.spice: lumped Lg, Ls and Ld with Q = 10
* ==============================================================================

* Series loss sets Q = 10 at 2.45 GHz, and the resistor keeps its thermal noise
* so the inductors count in the noise figure.
.subckt ind_q10 a b l=1n
L1 a mid {l}
R1 mid b {2*3.14159265*2.45e9*l/10}
.ends ind_q10
