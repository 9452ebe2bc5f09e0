* ==============================================================================
* fixture.spice: package, supply feed and control pins
* ==============================================================================

* ------------------------------------------------------------------------------
* Device under test
* ------------------------------------------------------------------------------
* eskarn_core is a listed cell, which signoff supplies to every run from the
* macro's extraction, so it is not included here.
.include $ROOT/spice/inductors.spice
.include $ROOT/spice/eskarn.spice

* ------------------------------------------------------------------------------
* Package
* ------------------------------------------------------------------------------
* VDD arrives through one bond wire, VSS through three or more down-bonds and
* VSSA, VSSB and VSSC through one or two each. The ground sweep and the
* package configuration change the four inductances. The bond's loss is kept noiseless because it is the bench's,
* not the IP's.
.param bond_vss=0.1n bond_vssa=0.3n bond_vssb=0.3n bond_vssc=0.3n
.subckt package supply VDD VSS VSSA VSSB VSSC ground
Lbond supply bond 1n
Rbond bond   VDD  0.5 noisy=0
Lvss  VSS    ground {bond_vss}
Lvssa VSSA   ground {bond_vssa}
Lvssb VSSB   ground {bond_vssb}
Lvssc VSSC   ground {bond_vssc}
.ends package

* ------------------------------------------------------------------------------
* Attenuator control pins at a static state
* ------------------------------------------------------------------------------
* Pin k is high when state >= k, so state n inserts the first n sections.
.subckt controls ATT1 ATT2 ATT3 ATT4 ATT5
Vatt1 drive1 0 {vdd*(state>=1)}
Vatt2 drive2 0 {vdd*(state>=2)}
Vatt3 drive3 0 {vdd*(state>=3)}
Vatt4 drive4 0 {vdd*(state>=4)}
Vatt5 drive5 0 {vdd*(state>=5)}
Ratt1 drive1 ATT1 100 noisy=0
Ratt2 drive2 ATT2 100 noisy=0
Ratt3 drive3 ATT3 100 noisy=0
Ratt4 drive4 ATT4 100 noisy=0
Ratt5 drive5 ATT5 100 noisy=0
.ends controls

* ------------------------------------------------------------------------------
* ESD at RFIN
* ------------------------------------------------------------------------------
* The chip that places the macro provides RFIN's ESD. The benches that judge
* strong tones can place one such protection, two strings of three of the
* kit's p+ to n-well ESD diodes (20 x 10 um each) from RFIN to VSS, one for each
* polarity. Three in series stay off at 1.2 V peak at 85 C. The strings are
* joined to VSS only with esd=1, and otherwise float on RFIN.
.param esd=0
.subckt rfin_esd RFIN VSS
XDup1   RFIN  up1   sky130_fd_pr__diode_pd2nw_05v5_esd area=200 perim=60
XDup2   up1   up2   sky130_fd_pr__diode_pd2nw_05v5_esd area=200 perim=60
XDup3   up2   ret   sky130_fd_pr__diode_pd2nw_05v5_esd area=200 perim=60
XDdown1 ret   down1 sky130_fd_pr__diode_pd2nw_05v5_esd area=200 perim=60
XDdown2 down1 down2 sky130_fd_pr__diode_pd2nw_05v5_esd area=200 perim=60
XDdown3 down2 RFIN  sky130_fd_pr__diode_pd2nw_05v5_esd area=200 perim=60
Vsense ret   tie   0
Rtie   tie   VSS   {esd > 0 ? 1e-3 : 1e9}
.ends rfin_esd
