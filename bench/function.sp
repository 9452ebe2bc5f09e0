Eskarn function bench
* ==============================================================================
* function.sp: -40 dBm tone through the six states, set by the pins
* ==============================================================================

* The control pins step the attenuator from state 0 to state 5 with 1 ns
* edges, one bit every 25 ns, through the drivers and gate resistors. The
* budget code takes the tone gain over the last whole periods of each state.

.param state=0
.include $ROOT/bench/fixture.spice

* ------------------------------------------------------------------------------
* Device and supply
* ------------------------------------------------------------------------------
Xdut rfin rfout att1 att2 att3 att4 att5 en vdd vss vssa vssb vssc 0 eskarn
Xpkg supply vdd vss vssa vssb vssc 0 package
Vsup supply 0 {vdd}
Ven  enable 0 {vdd}
Ren  enable en 100

* ------------------------------------------------------------------------------
* Control pins, thermometer order
* ------------------------------------------------------------------------------
Vatt1 drive1 0 pwl(0 0  30n 0  31n {vdd})
Vatt2 drive2 0 pwl(0 0  55n 0  56n {vdd})
Vatt3 drive3 0 pwl(0 0  80n 0  81n {vdd})
Vatt4 drive4 0 pwl(0 0 105n 0 106n {vdd})
Vatt5 drive5 0 pwl(0 0 130n 0 131n {vdd})
Ratt1 drive1 att1 100
Ratt2 drive2 att2 100
Ratt3 drive3 att3 100
Ratt4 drive4 att4 100
Ratt5 drive5 att5 100

* ------------------------------------------------------------------------------
* -40 dBm tone, 50 ohm source and load
* ------------------------------------------------------------------------------
Vsource emf 0 sin(0 6.32456m 2.45g)
Rsource emf rfin 50
Rload   rfout vss 50

.control
set wr_singlescale
set wr_vecnames
option numdgt=12
save v(emf) v(rfout) v(vss) v(att1) v(att2) v(att3) v(att4) v(att5)
tran 4p 155n 0 4p
let output = v(rfout) - v(vss)
wrdata function.dat v(emf) output v(att1) v(att2) v(att3) v(att4) v(att5)
.endc
.end
