* ==============================================================================
* eskarn.spice: receive front end top level
* ==============================================================================

* Pins: RF in and out, thermometer attenuator control, enable, supply and the
* three grounds. VSSRF is the package ground that the LNA source's down-bonds
* reach; Ls below models those bonds, so the pin is the far end of Ls.
.subckt eskarn RFIN RFOUT ATT1 ATT2 ATT3 ATT4 ATT5 EN VDD VSS VSSA VSSRF

* ------------------------------------------------------------------------------
* Switch drivers, one a section
* ------------------------------------------------------------------------------
Xdrv1 ATT1 s1 p1 VDD VSS sw_driver
Xdrv2 ATT2 s2 p2 VDD VSS sw_driver
Xdrv3 ATT3 s3 p3 VDD VSS sw_driver
Xdrv4 ATT4 s4 p4 VDD VSS sw_driver
Xdrv5 ATT5 s5 p5 VDD VSS sw_driver

* ------------------------------------------------------------------------------
* Attenuator, section 1 at RFIN
* ------------------------------------------------------------------------------
Xatt RFIN attout s1 s2 s3 s4 s5 p1 p2 p3 p4 p5 VSSA VSS atten

* ------------------------------------------------------------------------------
* LNA with its lumped inductors
* ------------------------------------------------------------------------------
Xlg  attout lnain ind_q10 l=4.7n
Xlna lnain lnasrc tank ilna VDD VSS lna_core
Xls  lnasrc VSSRF ind_q10 l=0.15n
Xld  VDD tank     ind_q10 l=3.2n

* ------------------------------------------------------------------------------
* Output buffer and bias
* ------------------------------------------------------------------------------
Xbuf  tank RFOUT ibuf VDD VSS buffer
Xbias EN ilna ibuf VDD VSS bias

* ------------------------------------------------------------------------------
* Supply decoupling
* ------------------------------------------------------------------------------
* Eleven MIM units of 30 x 30 um (about 20 pF) hold VDD against the supply bond,
* which would otherwise return part of the tank and follower current in series
* with the tank. With a 1 nH bond they resonate near 1.1 GHz, so a second bank
* of the same size sits behind 2 ohm to damp that resonance.
XCdec1  VDD   VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCdec2  VDD   VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCdec3  VDD   VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCdec4  VDD   VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCdec5  VDD   VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCdec6  VDD   VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCdec7  VDD   VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCdec8  VDD   VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCdec9  VDD   VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCdec10 VDD   VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCdec11 VDD   VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30

XRdamp   VDD   vdamp sky130_fd_pr__res_generic_po w=20 l=0.8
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

* ------------------------------------------------------------------------------
* Estimated wire loads, one group a block
* ------------------------------------------------------------------------------
Xw_att  RFIN attout s1 s2 s3 s4 s5 p1 p2 p3 p4 p5 VSS wires_atten
Xw_drv  ATT1 ATT2 ATT3 ATT4 ATT5 VSS             wires_sw_driver
Xw_lna  lnain lnasrc tank VSS                     wires_lna_core
Xw_bias EN ilna ibuf VSS                          wires_bias
Xw_buf  RFOUT VSS                                 wires_buffer

.ends eskarn
