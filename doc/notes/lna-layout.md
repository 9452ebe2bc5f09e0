# Drawing the LNA core

Each item below was met while layout/lna_core.tcl was brought to a clean
`signoff run signoff/lna_core.toml`.

| Failure | Cause | Fix |
|---|---|---|
| difftap.1 and li.1 at the tap ring's corners | each side of the ring stopped at the other side's centre | each side runs on by half its width |
| capm.2b_a and capm.11 at C9 | the OUT run on metal 3 ended 0.5 um from C9's bottom plate | it ends 1.4 um away and steps up to metal 4 for the top plate |
| capm.8 in the DC block | the GATE via2 sat inside the MIM area | it moved to the plate margin |
| met1.2 at the cascode gate | the via1 pad left a 0.03 um gap under the gate bar | the via is centred on the bar |
| six cascode-gate capacitors in LVS where three were expected | the 4 x 1 MIM array has no top-plate stubs | metal 4 stubs join each top plate to the bar |

The extraction adds about 160 fF to the tank node OUT, mostly from M2's own
finger strips, against the 30 fF that a wire-load estimate had once assumed.
No estimate is left in the netlists. In the macro's extraction the tank net
TANK holds 193.9 fF, of which 11.6 fF is the macro's own wiring to the buffer
and the pin (the note "Drawing the front end macro", section 3).

## Drawn well

M1, M3 and their dummies sit in one isolated p-well, 106.8 x 7.8 um inside its
n-well ring, tapped by a ring on SRC. The deep n-well under it and the n-well
ring form the node DNW, which R4 (res_high_po, 0.35 x 20 um, about 21 kohm)
ties to VDD, so the well floats at RF and its two junctions sit in series
between SRC and VSS. A substrate ring on VSS, the cell's only substrate tap,
surrounds the row. M1's gate and drain are labelled GATE (metal2) and CASC
(metal3), so the extraction keeps their names for the protect bench.

Magic extracts no junction diode, so the p-well to deep n-well junction
(833.04 um2, 229.2 um) and the deep n-well to substrate junction (1210 um2,
242 um, the outside of the n-well ring, 110 x 11 um) are placed as the kit's
diodes in `lna_wells` of spice/eskarn.spice. Magic does extract the wells'
area capacitance (126 fF from DNW to SRC and 165 fF from DNW to VSS), so the
junctions are counted about 1.6 times. The note "Well junctions counted twice"
gives what that costs in S11 and NF.
