# Drawing the isolated switch wells

Each switch of layout/atten.tcl sits in its own p-well hole inside a deep n-well
with the kit's n-well ring. The first `signoff run signoff/atten.toml` after the
wells were added failed DRC and LVS. Every failure below was fixed in the
script, and the same command then ended SIGNOFF PASS.

The failures and their fixes are listed in the table below.

| Failure | Cause | Fix |
|---|---|---|
| LVS: the bodies of the five series switches and of MBYP1, MBYP2 and MBYPSH on floating wells (port VSSB lacks 4 nfet_01v8 body, PWIN 2, VSSA 1, VSSC 1) | the nfet generator's guard is bare local interconnect on the bypass's lower side and on a series switch's far side, so the via stack of the tie touched no first metal | a local-interconnect contact under every such tie (guard_tap) |
| DRC: 381 poly.9 errors with rpm, licon and varactor errors at the bypass's upper edge | the kit's n-tap runs on all four sides of each deep n-well, and the bypass gate resistors lay on its upper side | the gate resistor rows start beyond the n-well ring |
| DRC: met1.2 at the bypass shunt's tie | three via1 pads 0.4 um apart | 0.5 um apart |
| DRC: met2.2 beside section 1's shunt switches | the PWIN tap's pad 0.12 um from the arm's return strap | pad moved 0.1 um out |
| DRC: met3.6 at every third-metal via point | a 0.46 um square pad is under the 0.24 um2 minimum | via points drawn 0.5 um square |

Magic does extract the well capacitance. The kit's tech file gives dnwell an
area capacitance to the substrate and the isolated p-well one to the deep
n-well, so the extraction of the final cell holds 198 fF from DNB to VSS,
133 fF from DNA to VSS, 87 fF from DNB to VSSB and 65 fF from DNA to PWIN. The
diodes of the top's wiring come on top of these, so the extracted chain counts
each junction about 1.6 times. That errs on the side of more junction
capacitance, and the diodes stay at the drawn sizes.
