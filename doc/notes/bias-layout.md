# Drawing the bias cell

Each item below was met while layout/bias.tcl was brought to a clean
`signoff run signoff/bias.toml`.

| Failure | Cause | Fix |
|---|---|---|
| Units of W = 10 and nf = 2 extracted as W = 20 | the kit's generator takes `w` per finger | units are placed with w = 5 and nf = 2 |
| via1 spacing errors on the small devices | Tcl integer division (`$w / 2` with w = 1 gives 0) put gate vias over the diffusion | every half size divides by 2.0 |
| mcon.2 at the corners of a guard ring | a ring with contacts on two sides (viagt and viagr) puts corner contacts 0.08 um apart | the small devices use viagr alone |
| met1.6 on one-finger devices | the unused gate contact has 0.067 um2 of metal1 | it is padded to 0.36 x 0.26 um |
| LVS split nets on the cascode row | metal2 tracks stopped at the end units' centres and missed their outer drain vias | the tracks run 0.6 um past the end units |

The extraction reads 0.6 to 1.6 % less current than the schematic, because the
model gives a W = 80, nf = 16 device more current than sixteen separate fingers
of 5 um, which is how the layout extracts.
