Eskarn attenuator two-port bench
* ==============================================================================
* atten.sp: attenuator and drivers alone, for the LNA's target
* ==============================================================================

* The attenuator's own two-port in a state, with its drivers and the package
* grounds as in the chain. Port 2 is referred to the board ground, where Ls
* returns the LNA's input loop. The budget code turns the two-port into the
* load that matches RFIN.

.param state=0
.include $ROOT/bench/fixture.spice

* ------------------------------------------------------------------------------
* Attenuator with its drivers
* ------------------------------------------------------------------------------
* EN on the supply, so the pins set the state
Xatt rfin rfout att1 att2 att3 att4 att5 vdd vdd vss vssa vssb vssc attenuator
Xpkg supply vdd vss vssa vssb vssc 0 package
Xctl att1 att2 att3 att4 att5 controls
Vsup supply 0 {vdd}

* ------------------------------------------------------------------------------
* Ports
* ------------------------------------------------------------------------------
Vport1 emf1 0 dc 0 ac 2
Rport1 emf1 rfin 50
Vport2 emf2 0 dc 0 ac 0
Rport2 emf2 rfout 50

.control
set wr_singlescale
set wr_vecnames
option numdgt=12
save v(rfin) v(rfout)

ac lin 3 2.4g 2.5g
let port2 = v(rfout)
wrdata port1.dat v(rfin) port2

alter @vport1[acmag] = 0
alter @vport2[acmag] = 2
ac lin 3 2.4g 2.5g
let port2 = v(rfout)
wrdata port2.dat v(rfin) port2
.endc
.end
