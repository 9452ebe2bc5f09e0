* ==============================================================================
* eskarn_core.spice: the drawn macro, cells with their wiring and decoupling
* ==============================================================================

* ------------------------------------------------------------------------------
* Macro
* ------------------------------------------------------------------------------
* layout/eskarn_core.tcl draws this netlist. Lg, Ls and Ld and the well
* junctions are the level above, so ATTOUT, LNAIN, SRC and TANK are the
* inductors' pins and PWIN, DNA, DNB and DNW the wells' nodes.
.subckt eskarn_core RFIN ATTOUT LNAIN SRC TANK RFOUT ATT1 ATT2 ATT3 ATT4 ATT5 EN
+ VDD VSS VSSA VSSB VSSC PWIN DNA DNB DNW

* Attenuator with its switch drivers
* Section 1 is at RFIN, and driver 1 also switches the state-0 bypass. EN low
* makes every driver insert its section whatever its pin says, so the receiver
* sits in state 5 while it is off.
Xdrv1 ATT1 EN s1 p1 VDD VSS sw_driver
Xdrv2 ATT2 EN s2 p2 VDD VSS sw_driver
Xdrv3 ATT3 EN s3 p3 VDD VSS sw_driver
Xdrv4 ATT4 EN s4 p4 VDD VSS sw_driver
Xdrv5 ATT5 EN s5 p5 VDD VSS sw_driver
Xatt  RFIN ATTOUT s1 s2 s3 s4 s5 p1 p2 p3 p4 p5 VSSA VSSB VSSC VSS VDD PWIN DNA DNB atten

* LNA, buffer and bias
Xlna  LNAIN SRC TANK ilna VDD VSS DNW lna_core
Xbuf  TANK RFOUT ibuf VDD VSS buffer
Xbias EN ilna ibuf VDD VSS bias

* Supply decoupling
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

.ends eskarn_core
