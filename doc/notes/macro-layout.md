# Drawing the front end macro

## 1 Floorplan

layout/eskarn_core.tcl reads the five leaf GDS files from build/layout, places them and draws the
wiring and the supply decoupling of the macro's netlist. Every position is taken at run time from a
leaf's bounding box and its labels, so a leaf that changes size moves the wiring with it. The
macro is 449.08 x 317.74 um (142,691 um2, the LVS area figure).

The inductors face the south edge. The attenuator sits on that edge with its line running west to
east, the LNA core beside it and the buffer, turned so that its top edge faces the LNA, at the east
end. The five switch drivers abut in a row west of the attenuator, in the order 5, 4, 3, 2, 1 from
west to east, so that each SER pin drops to its own S track without crossing another. The S tracks
leave the attenuator on metal2, and the P tracks drop down their metal3 risers and leave under the
VSSA strap's foot on metal4. The bias cell hangs over the LNA under the supply trunks. The VSS
trunk (metal4) and the VDD trunk (metal5) run along the top of the cell row, and the decoupling
bank above them holds 64 MIM units of 30 x 30 um in 13 columns by 5 rows over one metal3 bottom
plate on VSS. Row 0 holds the four units on VDD and the 2.4 ohm res_generic_po (w = 20 um,
l = 1 um) to vdamp. The leaves' own substrate taps are the only ones, all on VSS.

RFIN and ATTOUT leave the line's ends straight down on metal5. LNAIN rises from the DC block's
top-plate bar and runs down over the block's own top plates. TANK runs from the LNA's OUT strap
east to the gap before the buffer, down the gap to its pin and up to the follower's gate.

## 2 Pins

Every pin is labelled on metal5 at the macro's edge. The offsets below are the pin's extent along
its edge, measured from the macro's lower left corner.

| Pin | Side | Layer | Offset (um) |
|---|---|---|---|
| VSSA | south | metal5 | 56.75 to 58.75 |
| RFIN | south | metal5 | 67.75 to 73.75 |
| ATTOUT | south | metal5 | 163.35 to 168.35 |
| VSSC | south | metal5 | 171.75 to 173.35 |
| VSSB | south | metal5 | 175.15 to 176.75 |
| DNB | south | metal5 | 183.80 to 185.40 |
| LNAIN | south | metal5 | 202.96 to 207.96 |
| SRC | south | metal5 | 291.92 to 315.92 |
| DNW | south | metal5 | 389.28 to 390.88 |
| TANK | south | metal5 | 393.88 to 396.88 |
| EN | west | metal5 | 27.07 to 29.17 |
| ATT1 | west | metal5 | 30.87 to 32.97 |
| ATT2 | west | metal5 | 34.67 to 36.77 |
| ATT3 | west | metal5 | 38.47 to 40.56 |
| ATT4 | west | metal5 | 42.27 to 44.36 |
| ATT5 | west | metal5 | 46.07 to 48.16 |
| PWIN | west | metal5 | 84.43 to 86.53 |
| DNA | west | metal5 | 90.43 to 92.53 |
| RFOUT | east | metal5 | 102.08 to 105.08 |
| VSS | east | metal5 | 143.94 to 145.84 |
| VDD | east | metal5 | 147.44 to 151.94 |

PWIN, DNA, DNB and DNW are well-bias nodes that the user leaves open. `make lef` writes
build/layout/eskarn_core.lef, CLASS BLOCK, with each pin on its net's metal5 and the rest as
obstruction.

## 3 Wiring capacitance

The table gives each RF net's total capacitance in the macro's extraction, the same net's total in
the leaves' own extractions, and their difference, which is the macro's wiring.

| Net | Macro (fF) | Leaves (fF) | Wiring (fF) |
|---|---|---|---|
| RFIN | 90.8 | 79.7 | 11.1 |
| ATTOUT | 87.4 | 77.3 | 10.2 |
| LNAIN | 240.8 | 235.5 | 5.3 |
| SRC | 724.1 | 719.9 | 4.2 |
| TANK | 193.9 | 182.4 | 11.6 |
| RFOUT | 390.1 | 388.9 | 1.2 |

The chain simulated on the macro's extraction is compared below with the chain on the leaves'
extractions joined by the netlist alone, both at tt in state 0 with the same leaves.

| Figure | Leaves | Macro |
|---|---|---|
| s21_db | 16.480 | 16.459 |
| s11_db | -15.502 | -15.213 |
| nf_db | 3.267 | 3.286 |
| total_db | 30.536 | 30.521 |
| off_error_db | 0.0008 | 0.0008 |

`signoff run signoff/eskarn_core.toml -j 2` ends SIGNOFF PASS (DRC in KLayout and Magic, LVS, pex,
LEF), and its row gives S21 of 16.46, 14.93, 15.09 and 18.44 dB at tt, ss_hot, ss_cold and
ff_cold. The leaf figures come from `signoff sim signoff/eskarn.toml` and the macro's from the same
command on a copy of that configuration that lists eskarn_core with its layout. Every figure here
is from the uncommitted tree on top of 54ab104, with the attenuator as drawn in that tree.

## 4 Failures and traps

Each item below was met while the script was brought to a clean run.

| Item | Cause | Fix |
|---|---|---|
| LNA and attenuator both define sky130_fd_pr__res_high_po_0p35_B746E7, with different contents | each leaf script's generator names its cells in the same sequence | `gds unique yes` renames the second on reading |
| no label position from Magic in batch | findlabel needs a layout window | the labels and pin boxes are read from the GDS stream in Tcl |
| "Resistor length must be >= 1.650 um" for the damping resistor | the netlist's l = 1 um is under the generator's least length | lmin is lowered to 1 um, and both DRC decks accept it; w = 33 um, l = 1.65 um would give the same 2.41 ohm inside the generator's range |
| met2.2 at the foot of every driver pin | the driver row sat off the 5 nm grid, so the pin extensions stopped 5 nm short | placements snap to the grid, and extensions overlap the pins by 0.3 um |
| met5.4 at the west pins' via stacks | 1.8 um pads are 3.24 um2, under the 4 um2 least area | fifth-metal pads are 2.1 um |

## 5 Open points

The area over the LNA beside the bias cell is empty, about 100 x 75 um, because the turned buffer
sets the row's height. VSSB and VSSC come out between ATTOUT and LNAIN, so Lg's two pins are 35 um
apart. The script relies on a few fixed offsets inside the leaves: a P label sits 0.3 um west of its
riser's centre line, the LNA's IBIAS track runs at least 16 um east of its label, the LNA's
substrate ring runs 8 um up its west side from its label, and the bias cell's VSS rail and VDD ring
reach 44.5 um and 90 um from their labels.
