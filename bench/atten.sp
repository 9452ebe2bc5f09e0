Eskarn attenuator two-port bench
* ==============================================================================
* atten.sp: attenuator and drivers alone, for the LNA's target
* ==============================================================================

* The attenuator's own two-port in a state, with its drivers and the package
* grounds as in the top. The budget code turns it into the output impedance
* that the LNA must conjugate.

.param state=0
.include $ROOT/bench/fixture.spice

* ------------------------------------------------------------------------------
* Attenuator with its drivers
* ------------------------------------------------------------------------------
Xdrv1 att1 s1 p1 vdd vss sw_driver
Xdrv2 att2 s2 p2 vdd vss sw_driver
Xdrv3 att3 s3 p3 vdd vss sw_driver
Xdrv4 att4 s4 p4 vdd vss sw_driver
Xdrv5 att5 s5 p5 vdd vss sw_driver
Xatt  rfin rfout s1 s2 s3 s4 s5 p1 p2 p3 p4 p5 vssa vss atten
Xw    rfin rfout s1 s2 s3 s4 s5 p1 p2 p3 p4 p5 vss wires_atten
Xpkg  supply vdd vss vssa 0 package
Xctl  att1 att2 att3 att4 att5 controls
Vsup  supply 0 {vdd}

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
wrdata port1.dat v(rfin) v(rfout)

alter @vport1[acmag] = 0
alter @vport2[acmag] = 2
ac lin 3 2.4g 2.5g
wrdata port2.dat v(rfin) v(rfout)
.endc
.end
