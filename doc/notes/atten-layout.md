# Drawing the attenuator

layout/atten.tcl draws from xschem/atten_values.json, so a change of the table
redraws the cell. Two failures were met on the way to a clean `signoff run
signoff/atten.toml`.

| Failure | Cause | Fix |
|---|---|---|
| the script stopped on its own check, a shunt arm ending among the control tracks | a longer arm (7.3 um) put its far via pad among the tracks | such an arm rises on metal 1 under the tracks to a pad beyond them |
| P3, P4 and P5 shorted in LVS with a 6 um line | the lower arms' metal 2 pads landed on the lower control tracks | the same metal 1 rise serves both sides, and the line stays 10 um wide |

The extraction adds 604 fF of wiring, 341 fF of it to the substrate, and costs
about 0.16 dB of state-0 available loss at ss_hot. Magic writes each finger as
its own transistor, without the diffusion squares (nrd, nrs) that the
schematic's devices carry, and the kit's model gives fifty single fingers less
junction loss than one device of fifty fingers. On the extraction the state-0
loss at ss_hot is 1.20 dB; the schematic's devices with the extracted wiring
give 1.59 dB. The row of signoff/atten.toml judges the extraction.
