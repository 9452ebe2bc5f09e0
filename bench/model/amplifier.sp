Eskarn model bench: amplifier alone, small signal
* ==============================================================================
* amplifier.sp: LNA and buffer three-port at 2.45 GHz
* ==============================================================================

* The whole front end in the chain's package, with ports at LGIN, RFOUT and
* VSS, each referred to the board ground. As in the attenuator's run, the
* package's VSS bond ends on a spare node, since VSS is a terminal of the
* model, and a 1 H bias tee carries the stage's supply current from VSS to the
* board.

* This run keeps the amplifier's paths to the board: the ports, VSSRF, EN and
* the supply bond, which carries part of the tank's signal current. The
* attenuator's pins (RFIN, ATTOUT, VSSA, VSSB, VSSC and the control pins, low
* in state 0) are tied to VSS and the package's bonds for them end on spare
* nodes, so the attenuator and its drivers move with VSS.

.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.param state=0
.include $ROOT/bench/fixture.spice

* ------------------------------------------------------------------------------
* Front end and supply
* ------------------------------------------------------------------------------
Xdut vss vss in rfout vss vss vss vss vss en vdd vss vss vss vss 0 eskarn_open
Xpkg supply vdd spare spare_a spare_b spare_c 0 package
Vsup supply 0 {vdd}
Ven  enable 0 {vdd}
Ren  enable en 100

* ------------------------------------------------------------------------------
* Ports
* ------------------------------------------------------------------------------
Vport1 emf1 0 dc 0 ac 2
Rport1 emf1 in 50
Vport2 emf2 0 dc 0 ac 0
Rport2 emf2 rfout 50
Vport3 emf3 0 dc 0 ac 0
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

alter vport1 acmag = 0
alter vport2 acmag = 2
ac lin 1 2.45g 2.45g
wrdata amplifier_port2.dat v(in) v(rfout) v(vss)

alter vport2 acmag = 0
alter vport3 acmag = 2
ac lin 1 2.45g 2.45g
wrdata amplifier_port3.dat v(in) v(rfout) v(vss)
.endc
.end
