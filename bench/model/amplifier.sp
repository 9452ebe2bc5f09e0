Eskarn model bench: amplifier alone, small signal
* ==============================================================================
* amplifier.sp: LNA and buffer three-port at 2.45 GHz
* ==============================================================================

* Everything after the attenuator, in the chain's package, with ports at the
* LNA's input, RFOUT and VSS, each referred to the board ground. As in the
* attenuator's run, the package's VSS bond ends on a spare node, since VSS is
* a terminal of the model. A 1 H bias tee carries the stage's supply current
* from VSS to the board and is open at 2.45 GHz.

.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.param state=0 drive1=2 drive2=0 drive3=0
.include $ROOT/bench/fixture.spice

* ------------------------------------------------------------------------------
* Amplifier and supply
* ------------------------------------------------------------------------------
Xamp in rfout en vdd vss 0 amplifier
Xpkg supply vdd spare vssa vssb vssc 0 package
Vsup supply 0 {vdd}
Ven  enable 0 {vdd}
Ren  enable en 100

* ------------------------------------------------------------------------------
* Ports
* ------------------------------------------------------------------------------
Vport1 emf1 0 dc 0 ac {drive1}
Rport1 emf1 in 50
Vport2 emf2 0 dc 0 ac {drive2}
Rport2 emf2 rfout 50
Vport3 emf3 0 dc 0 ac {drive3}
Rport3 emf3 vss 50
Ltee   vss 0 1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=12
save v(in) v(rfout) v(vss)

ac lin 1 2.45g 2.45g
wrdata amplifier_port1.dat v(in) v(rfout) v(vss)

alterparam drive1 = 0
alterparam drive2 = 2
reset
ac lin 1 2.45g 2.45g
wrdata amplifier_port2.dat v(in) v(rfout) v(vss)

alterparam drive2 = 0
alterparam drive3 = 2
reset
ac lin 1 2.45g 2.45g
wrdata amplifier_port3.dat v(in) v(rfout) v(vss)
.endc
.end
