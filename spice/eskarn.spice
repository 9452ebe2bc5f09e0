* ==============================================================================
* eskarn.spice: receive front end top level
* ==============================================================================

* ------------------------------------------------------------------------------
* Attenuator with its switch drivers
* ------------------------------------------------------------------------------
* One wiring for the chain and for the attenuator's own bench. Section 1 is at
* RFIN, and driver 1 also switches the state-0 bypass. EN low makes every
* driver insert its section whatever its pin says, so the receiver sits in
* state 5 while it is off.
.subckt attenuator RFIN OUT ATT1 ATT2 ATT3 ATT4 ATT5 EN VDD VSS VSSA VSSB VSSC
Xdrv1 ATT1 EN s1 p1 VDD VSS sw_driver
Xdrv2 ATT2 EN s2 p2 VDD VSS sw_driver
Xdrv3 ATT3 EN s3 p3 VDD VSS sw_driver
Xdrv4 ATT4 EN s4 p4 VDD VSS sw_driver
Xdrv5 ATT5 EN s5 p5 VDD VSS sw_driver
Xatt  RFIN OUT s1 s2 s3 s4 s5 p1 p2 p3 p4 p5 VSSA VSSB VSSC VSS VDD pwin dna dnb atten

* Isolated well junctions
* Magic extracts no junction diode, so the wells that layout/atten.tcl draws
* are summed here per node, as its log prints them. A p-well is the hole in its
* n-well ring (area in um2, perimeter in um). A ring's junction to the
* substrate takes the outer edge of its n-well.
XDpwin pwin dna  sky130_fd_pr__model__parasitic__diode_pw2dn area=373.5  perim=156.9
XDpwa  VSSA dna  sky130_fd_pr__model__parasitic__diode_pw2dn area=156.0  perim=87.2
XDpwb  VSSB dnb  sky130_fd_pr__model__parasitic__diode_pw2dn area=567.2  perim=269.6
XDpwc  VSSC dnb  sky130_fd_pr__model__parasitic__diode_pw2dn area=156.0  perim=87.2
XDdna  VSS  dna  sky130_fd_pr__model__parasitic__diode_ps2dn area=935.8  perim=324.1
XDdnb  VSS  dnb  sky130_fd_pr__model__parasitic__diode_ps2dn area=1323.4 perim=482.6

.ends attenuator

* ------------------------------------------------------------------------------
* LNA core with its lumped inductors
* ------------------------------------------------------------------------------
* One wiring for the chain and for the benches of the drawn LNA core and bias.
* RETURN is the far end of Ls, and OUT the tank that Ld feeds from VDD.
.subckt lna IN RETURN OUT IBIAS VDD VSS
Xlg   IN    gate ind_q10 l=5.1n
Xcore gate  src  OUT IBIAS VDD VSS dnw lna_core
Xls   src   RETURN ind_q10 l=0.2n
Xld   VDD   OUT  ind_q10 l=3.2n

* Well junctions of the input row
* Magic extracts no well junction, so both are placed here from the drawn wells
* of layout/lna_core.tcl (um2 and um). The p-well is the inside of the n-well
* ring, 106.8 x 7.8 um. The deep n-well meets the substrate over the outside of
* that ring, 110 x 11 um, and R4 in the core ties it to VDD.
Xpw   src   dnw  sky130_fd_pr__model__parasitic__diode_pw2dn area=833.04 perim=229.2
Xps   VSS   dnw  sky130_fd_pr__model__parasitic__diode_ps2dn area=1210 perim=242
.ends lna

* ------------------------------------------------------------------------------
* Amplifier: LNA, buffer, bias and supply decoupling
* ------------------------------------------------------------------------------
* Everything of the chain after the attenuator, so that the model bench can
* simulate it alone. VSSRF is the package ground that the LNA source's
* down-bonds reach. Ls in lna models those bonds, so the pin is the far end of
* Ls.
.subckt amplifier IN RFOUT EN VDD VSS VSSRF

Xlna IN VSSRF tank ilna VDD VSS lna

* ------------------------------------------------------------------------------
* Output buffer and bias
* ------------------------------------------------------------------------------
Xbuf  tank RFOUT ibuf VDD VSS buffer
Xbias EN ilna ibuf VDD VSS bias

* ------------------------------------------------------------------------------
* Supply decoupling
* ------------------------------------------------------------------------------
* The supply bond and the decoupling resonate below 1 GHz, and the chain's
* current returns through the VSS bond that the attenuator's junctions also
* sit on, so an undamped resonance closes a loop round the LNA. Most of the
* decoupling (sixty 30 x 30 um MIM units, about 110 pF) therefore sits behind
* 2.4 ohm, and only four units hold VDD directly at 2.45 GHz.
XCdec1  VDD   VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCdec2  VDD   VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCdec3  VDD   VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCdec4  VDD   VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30

XRdamp   VDD   vdamp sky130_fd_pr__res_generic_po w=20 l=1
XCdamp1  vdamp VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCdamp2  vdamp VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCdamp3  vdamp VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCdamp4  vdamp VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCdamp5  vdamp VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCdamp6  vdamp VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCdamp7  vdamp VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCdamp8  vdamp VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCdamp9  vdamp VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCdamp10 vdamp VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCdamp11 vdamp VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCdamp12 vdamp VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCdamp13 vdamp VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCdamp14 vdamp VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCdamp15 vdamp VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCdamp16 vdamp VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCdamp17 vdamp VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCdamp18 vdamp VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCdamp19 vdamp VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCdamp20 vdamp VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCdamp21 vdamp VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCdamp22 vdamp VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCdamp23 vdamp VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCdamp24 vdamp VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCdamp25 vdamp VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCdamp26 vdamp VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCdamp27 vdamp VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCdamp28 vdamp VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCdamp29 vdamp VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCdamp30 vdamp VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCdamp31 vdamp VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCdamp32 vdamp VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCdamp33 vdamp VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCdamp34 vdamp VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCdamp35 vdamp VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCdamp36 vdamp VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCdamp37 vdamp VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCdamp38 vdamp VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCdamp39 vdamp VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCdamp40 vdamp VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCdamp41 vdamp VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCdamp42 vdamp VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCdamp43 vdamp VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCdamp44 vdamp VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCdamp45 vdamp VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCdamp46 vdamp VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCdamp47 vdamp VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCdamp48 vdamp VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCdamp49 vdamp VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCdamp50 vdamp VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCdamp51 vdamp VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCdamp52 vdamp VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCdamp53 vdamp VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCdamp54 vdamp VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCdamp55 vdamp VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCdamp56 vdamp VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCdamp57 vdamp VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCdamp58 vdamp VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCdamp59 vdamp VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCdamp60 vdamp VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30

.ends amplifier

* ------------------------------------------------------------------------------
* Receive front end
* ------------------------------------------------------------------------------
.subckt eskarn RFIN RFOUT ATT1 ATT2 ATT3 ATT4 ATT5 EN VDD VSS VSSA VSSB VSSC VSSRF
Xatt RFIN attout ATT1 ATT2 ATT3 ATT4 ATT5 EN VDD VSS VSSA VSSB VSSC attenuator
Xamp attout RFOUT EN VDD VSS VSSRF amplifier
.ends eskarn
