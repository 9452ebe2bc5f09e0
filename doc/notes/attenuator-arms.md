# Shunt arms that track the series arms

The shunt arms were first made body-dominated in res_high_po, as parallel
copies of 5.73 um width and a few um of length, so that the kit's end
resistance (which rises by about 30 ohm at res "high") would matter less. With
two copies an arm still rose about 20 % against the series arms' 11 %, and four
copies added so much poly over the substrate that the state-0 available loss
rose from 1.49 to 1.67 dB at ss_hot (`signoff sim signoff/eskarn.toml atten`
at each corner and state, on a scratch copy of the section table).

Fix: every arm, series and shunt, is res_generic_po of 5 um width, whose model
is all body with no end and no substrate capacitance. Each pad then keeps its
ratio between res corners, and the state-0 loss fell to 1.43 dB at ss_hot.
