* ==============================================================================
* inductors.spice: lumped Lg, Ls and Ld with their series loss
* ==============================================================================

* Series loss sets Q (10 by default) at 2.45 GHz, and the resistor keeps its
* thermal noise so the inductors count in the noise figure. Lg and Ls are the
* integrator's, so Lg's Q and Ls's value are parameters.
.param q_lg=10 l_s=0.2n
.subckt inductor a b l=1n q=10
L1 a mid {l}
R1 mid b {2*3.14159265*2.45e9*l/q}
.ends inductor
