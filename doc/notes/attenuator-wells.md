# Attenuator switch wells

## 1 Design

Every switch of the attenuator (the bypass halves MBYP1 and MBYP2, the bypass
shunt MBYPSH, the series switches MSERk and the shunt switches MSHUk_IN and
MSHUk_OUT) sits in a p-well hole of its own, inside a small deep n-well with the
kit's n-well ring. Each hole clears the nfet generator's guard by 0.52 um, so
the p-wells stay compact. The deep n-wells of one return are joined on metal
into one ring node, DNA for the sections on VSSA and DNB for those on VSSB and
VSSC. Each ring node is tied to VDD through a res_high_po of 0.35 x 20 um
(about 20 kohm), so the ring's p-well junctions sit in series with its much
smaller junction to the substrate, and a ring can draw at most about 0.1 mA of
collector current from VDD.

The p-well ties are listed in the table below.

| Switches | Return | p-well tie | Ring |
|---|---|---|---|
| MBYP1, MSER1, MSHU1_IN, MSHU1_OUT | VSSA | PWIN, through RPWIN (0.35 x 20 um, about 20 kohm) to VSSA | DNA |
| MSER2, MSHU2_IN, MSHU2_OUT | VSSA | VSSA | DNA |
| MSER3, MSER4, MSHU3_x, MSHU4_x, MBYPSH, MBYP2 | VSSB | VSSB | DNB |
| MSER5, MSHU5_IN, MSHU5_OUT | VSSC | VSSC | DNB |

RFIN's swing reaches the junctions of MBYP1 and of section 1, so their p-well
follows the line through RPWIN and their drain junctions neither clamp RFIN
nor inject into the deep n-well. Section 5 shares DNB with sections 3 and 4,
because the coupling from VSSB to VSSC through two p-well junctions in series
is thousands of ohms against a return of a few ohms.

## 2 Junction diodes

Magic extracts no junction diode, so the attenuator's wiring in
spice/eskarn.spice carries the kit's diodes, sized from the wells that
layout/atten.tcl draws and prints. A p-well diode takes its hole, and a ring's
diode to the substrate takes the outer edge of its n-well. The sizes are listed
in the table below.

| Diode | Model | Anode | Cathode | Area (um2) | Perimeter (um) |
|---|---|---|---|---|---|
| XDpwin | pw2dn | PWIN | DNA | 373.5 | 156.9 |
| XDpwa | pw2dn | VSSA | DNA | 156.0 | 87.2 |
| XDpwb | pw2dn | VSSB | DNB | 567.2 | 269.6 |
| XDpwc | pw2dn | VSSC | DNB | 156.0 | 87.2 |
| XDdna | ps2dn | VSS | DNA | 935.8 | 324.1 |
| XDdnb | ps2dn | VSS | DNB | 1323.4 | 482.6 |

The extraction also holds Magic's own area capacitance of the wells (see
atten-well-drawing.md), so the extracted chain carries somewhat more junction
capacitance than the schematic.

## 3 Results

The figures below come from the final section table, with atten, lna_core and
bias extracted unless a row says otherwise.

| Command | Figure |
|---|---|
| `signoff run signoff/atten.toml` | SIGNOFF PASS; state-0 available loss 0.48 to 1.04 dB (ss_hot), against 1.20 dB with the bodies on VSS |
| `signoff sim signoff/package.toml sparam steps --samples 0 -j 3` | least K 5.02 (ff_cold_vss500p, state 0), worst S11 in states 1 to 5 of -12.86 dB (ss_hot_vss0), steps 5.41 to 6.59 dB, total at least 29.20 dB |
| `signoff sim signoff/eskarn.toml steps --samples 0 -j 3` | steps 5.47 to 6.56 dB, total at least 29.99 dB |
| `signoff sim signoff/crossings.toml steps --samples 0 -j 3` | steps 5.70 to 6.36 dB, total at least 29.43 dB |
| `signoff sim signoff/eskarn.toml strong_input --corner tt --at state=5 --samples 0 -j 1` | RFIN from -0.980 to +0.987 V at +10 dBm and from -1.65 to +1.91 V at +16 dBm, state-5 input P1dB 13.6 dBm |

With the bodies on VSS (commit 9fed5a0, extracted), the same package command
gave a least K of -5.28 at ff_cold_vss500p. The junctions of the bypass and of
section 1 no longer load the line to ground, so the state-0 loss fell and the
attenuator's state-0 output impedance moved (`signoff sim signoff/eskarn.toml atten`): at tt from
22.5 - j25.3 to 28.1 - j25.9 ohm, and the LNA's target from 17.5 + j23.7 to
23.6 + j24.1 ohm. S11 in state 0 therefore reaches -7.40 dB at
ff_cold_vss500p until the LNA is retuned to the new target.

With the resistive tie on MBYP1 and section 1, RFIN's swing at +10 dBm in
state 5 is symmetric at tt, where the strong-input record of the bodies on VSS
(doc/notes/strong-input.md) shows a low of -0.829 V against a high of
+0.996 V. The state-5 compression point at tt rose from 10.3 to 13.6 dBm.

The LNA was then retuned to the new target with Ls at 0.2 nH
(doc/notes/lna-input-match.md, section 4). In the clean-clone CI run of commit
979438d, signoff/package.toml holds every row at its fifteen corners, with a
worst S11 of -13.28 dB (ss_hot with VSS at 0, state 1) and a least K of 23.9
(ff_cold with VSS at 0.5 nH).
