* ==============================================================================
* fixture.spice: package, supply feed and control pins
* ==============================================================================

* ------------------------------------------------------------------------------
* Device under test
* ------------------------------------------------------------------------------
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
