Eskarn sparam bench
* ==============================================================================
* sparam.sp: whole-chain S-parameters, 0.5 to 10 GHz
* ==============================================================================

* Both ports are excited in turn by a 2 V EMF behind 50 ohm, so each port's
* incident wave is 1 V and the budget code reads S directly from the port
* voltages. Port 2 is referred to VSS, the return of the mixer on the same die,
* and the grid is 10 MHz so that K can't step over a narrow resonance.

.param state=0
.include $ROOT/bench/fixture.spice

* ------------------------------------------------------------------------------
* Device and supply
* ------------------------------------------------------------------------------
Xdut rfin rfout att1 att2 att3 att4 att5 en vdd vss vssa vssb vssc 0 eskarn
Xpkg supply vdd vss vssa vssb vssc 0 package
Xctl att1 att2 att3 att4 att5 controls
Vsup supply 0 {vdd}
Ven  enable 0 {vdd}
Ren  enable en 100

* ------------------------------------------------------------------------------
* Ports
* ------------------------------------------------------------------------------
Vport1 emf1 0 dc 0 ac 2
Rport1 emf1 rfin 50
Vport2 emf2 vss dc 0 ac 0
Rport2 emf2 rfout 50

.control
set wr_singlescale
set wr_vecnames
option numdgt=12
save v(rfin) v(rfout) v(vss)

ac lin 951 0.5g 10g
let port2 = v(rfout) - v(vss)
wrdata port1.dat v(rfin) port2

alter @vport1[acmag] = 0
alter @vport2[acmag] = 2
ac lin 951 0.5g 10g
let port2 = v(rfout) - v(vss)
wrdata port2.dat v(rfin) port2
.endc
.end
