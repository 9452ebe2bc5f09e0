* ==============================================================================
* eskarn.spice: receive front end, the macro with inductors and well junctions
* ==============================================================================

* ------------------------------------------------------------------------------
* Isolated well junctions
* ------------------------------------------------------------------------------
* Magic extracts no junction diode, so the wells that the layout draws are
* placed here as the kit's diodes (area in um2, perimeter in um). Magic does
* extract the wells' area capacitance, so the extraction with these diodes
* counts the junctions' capacitance about 1.6 times. junction_share scales
* every diode's area and perimeter to show what that costs.
.param junction_share=1

* Attenuator, summed per node as layout/atten.tcl prints them. A p-well is the
* hole in its n-well ring, and a ring's junction to the substrate takes the
* outer edge of its n-well.
.subckt atten_wells PWIN DNA DNB VSSA VSSB VSSC VSS
XDpwin PWIN DNA sky130_fd_pr__model__parasitic__diode_pw2dn area={393.0*junction_share}  perim={161.7*junction_share}
XDpwa  VSSA DNA sky130_fd_pr__model__parasitic__diode_pw2dn area={191.2*junction_share}  perim={95.8*junction_share}
XDpwb  VSSB DNB sky130_fd_pr__model__parasitic__diode_pw2dn area={637.5*junction_share}  perim={286.9*junction_share}
XDpwc  VSSC DNB sky130_fd_pr__model__parasitic__diode_pw2dn area={191.2*junction_share}  perim={95.8*junction_share}
XDdna  VSS  DNA sky130_fd_pr__model__parasitic__diode_ps2dn area={1009.7*junction_share} perim={337.6*junction_share}
XDdnb  VSS  DNB sky130_fd_pr__model__parasitic__diode_ps2dn area={1466.0*junction_share} perim={508.5*junction_share}
.ends atten_wells

* LNA input row of layout/lna_core.tcl. The p-well is the inside of the n-well
* ring, 106.8 x 7.8 um. The deep n-well meets the substrate over the outside of
* that ring, 110 x 11 um, and R4 in the core ties it to VDD.
.subckt lna_wells SRC DNW VSS
Xpw SRC DNW sky130_fd_pr__model__parasitic__diode_pw2dn area={833.04*junction_share} perim={229.2*junction_share}
Xps VSS DNW sky130_fd_pr__model__parasitic__diode_ps2dn area={1210*junction_share}   perim={242*junction_share}
.ends lna_wells

* ------------------------------------------------------------------------------
* Receive front end
* ------------------------------------------------------------------------------
* The macro with Lg, Ls and Ld. VSSRF is the package ground that the LNA
* source's down-bonds reach, so it is the far end of Ls. In eskarn_open the
* attenuator's output ATTOUT and Lg's outer end LGIN are apart, so the model
* bench can excite the macro at its Lg pins.
.subckt eskarn_open RFIN ATTOUT LGIN RFOUT ATT1 ATT2 ATT3 ATT4 ATT5 EN VDD VSS VSSA VSSB VSSC
+ VSSRF
Xcore RFIN ATTOUT lnain src tank RFOUT ATT1 ATT2 ATT3 ATT4 ATT5 EN VDD VSS VSSA VSSB VSSC
+ pwin dna dnb dnw eskarn_core
Xlg   LGIN lnain inductor l=5.1n q={q_lg}
Xls   src  VSSRF inductor l={l_s}
Xld   VDD  tank  inductor l=3.2n
Xwa   pwin dna dnb VSSA VSSB VSSC VSS atten_wells
Xwl   src dnw VSS lna_wells
.ends eskarn_open

.subckt eskarn RFIN RFOUT ATT1 ATT2 ATT3 ATT4 ATT5 EN VDD VSS VSSA VSSB VSSC VSSRF
Xopen RFIN attout attout RFOUT ATT1 ATT2 ATT3 ATT4 ATT5 EN VDD VSS VSSA VSSB VSSC VSSRF
+ eskarn_open
.ends eskarn

* ------------------------------------------------------------------------------
* Cells' own benches
* ------------------------------------------------------------------------------
* The attenuator with its drivers, and the LNA core with its inductors, wired
* as in the macro for the benches of the leaf cells.
.subckt attenuator RFIN OUT ATT1 ATT2 ATT3 ATT4 ATT5 EN VDD VSS VSSA VSSB VSSC
Xdrv1 ATT1 EN s1 p1 VDD VSS sw_driver
Xdrv2 ATT2 EN s2 p2 VDD VSS sw_driver
Xdrv3 ATT3 EN s3 p3 VDD VSS sw_driver
Xdrv4 ATT4 EN s4 p4 VDD VSS sw_driver
Xdrv5 ATT5 EN s5 p5 VDD VSS sw_driver
Xatt  RFIN OUT s1 s2 s3 s4 s5 p1 p2 p3 p4 p5 VSSA VSSB VSSC VSS VDD pwin dna dnb atten
Xwa   pwin dna dnb VSSA VSSB VSSC VSS atten_wells
.ends attenuator

.subckt lna IN RETURN OUT IBIAS VDD VSS
Xlg   IN    gate inductor l=5.1n q={q_lg}
Xcore gate  src  OUT IBIAS VDD VSS dnw lna_core
Xls   src   RETURN inductor l={l_s}
Xld   VDD   OUT  inductor l=3.2n
Xwl   src dnw VSS lna_wells
.ends lna
