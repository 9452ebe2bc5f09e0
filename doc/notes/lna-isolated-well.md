# Isolated p-well of the LNA core

M1, M3 and their dummies sit in one p-well over a deep n-well. The p-well is
tapped by a ring on SRC, an n-well ring on DNW encloses it, and the substrate
ring on VSS surrounds both rows. R4 (res_high_po, 0.35 x 20 um, about 21 kohm)
ties DNW to VDD, so the deep n-well floats at RF and its two junctions sit in
series between SRC and VSS. The resistor also limits the collector current of
the vertical npn that any forward-biased n+ junction in the well would form.
The junctions are in the `lna` wiring of spice/eskarn.spice, sized from the
drawn wells.

## 1 Drawn wells

The diodes take the sizes below from layout/lna_core.tcl.

| Junction | Drawn outline | Area | Perimeter |
|---|---|---|---|
| p-well to deep n-well (pw2dn) | inside of the n-well ring, 106.8 x 7.8 um | 833.04 um2 | 229.2 um |
| deep n-well to substrate (ps2dn) | outside of the n-well ring, 110 x 11 um | 1210 um2 | 242 um |

Magic's extraction also reports linear well capacitance, 126 fF from DNW to
SRC and 165 fF from DNW to VSS (`signoff extract signoff/lna_core.toml
lna_core`), so the extracted chain holds both these and the diodes.

## 2 Failures met

Each item below was met while the well went in.

| Failure | Run | Cause | Fix |
|---|---|---|---|
| nwell.6 (KLayout) and nwell.5a (Magic) at the four sides of the ring | `signoff run signoff/lna_core.toml -j 2`, build/try/core1 | the n-well ring overlapped the deep n-well by 0.8 um inside, against 1.03 um | 1.1 um inside and 0.5 um outside |
| current_ratio 75.32 at ff_cold, against at most 75 | the same run | the replica's source had moved to SRC too, so the few millivolts that M1's current drops across Ls's loss no longer lowered M1's gate drive against M3's (73.75 on the schematic against 70.65 with the source on VSS, `signoff sim signoff/lna_core.toml lna_core --schematic --corner ff_cold`) | M3's source stays on VSS, with its body on SRC in M1's well; the ratios are 55.5 (tt), 48.6 (ss_hot), 46.3 (ss_cold) and 72.1 (ff_cold), as before |
| S11 of -9.58 dB at ff_cold with VSS at 0.5 nH, with the bodies on SRC | `signoff sim signoff/package.toml sparam --samples 0 -j 2 --schematic` with the attenuator proxy patch, build/try/pkg_b | the cascode gate was decoupled to VSS, so M1's Cgd still brought the VSS bounce to the gate | the four cascode-gate MIM units return to SRC; -13.56 dB in the same run (build/try/pkg_e) |

## 3 Cost in noise figure

The noise figure of the chain with the drawn cells rose from 3.21 to 3.31 dB
at tt and from 4.52 to 4.65 dB at ss_hot (`signoff sim signoff/eskarn.toml
sparam noise --samples 0 -j 2`, build/try/chain_ext_base against
build/try/chain_ext, both without the proxy patch). In a copy of the tt noise
deck of the second run, returning the cascode-gate MIM units to VSS gave 3.26
against 3.32 dB, so the cascode gate's return on SRC accounts for about
0.06 dB. The well diodes and Magic's well capacitance account for under
0.01 dB.
