Eskarn function bench
* ==============================================================================
* function.sp: -40 dBm tone through the six states, set by the pins
* ==============================================================================

* The control pins step the attenuator from state 0 to state 5 with 1 ns
* edges, one bit at a time, through the drivers and gate resistors. The budget
* code takes the tone gain over the last whole periods of each state. State 0
* starts from the operating point and is read after 8 ns. State 1 turns the
* bypass off through its 26 kohm gate resistor and settles last, within 0.01 dB
* about 15 ns after its edge at tt, so it is held 22 ns. Each later state is
* held 16 ns, which leaves two bypass gate time constants before its window.
* The times and the time step are in braces so that --at can restore the long
* form (make long-forms).

.param state=0
.param first_edge=8n bypass_dwell=22n dwell=16n max_step=10p
.csparam tran_stop={first_edge + bypass_dwell + 4 * dwell}
.csparam tran_step={max_step}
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
Vatt1 drive1 0 pwl(0 0 {first_edge}                          0 {first_edge + 1n}                          {vdd})
Vatt2 drive2 0 pwl(0 0 {first_edge + bypass_dwell}           0 {first_edge + bypass_dwell + 1n}           {vdd})
Vatt3 drive3 0 pwl(0 0 {first_edge + bypass_dwell + dwell}   0 {first_edge + bypass_dwell + dwell + 1n}   {vdd})
Vatt4 drive4 0 pwl(0 0 {first_edge + bypass_dwell + 2*dwell} 0 {first_edge + bypass_dwell + 2*dwell + 1n} {vdd})
Vatt5 drive5 0 pwl(0 0 {first_edge + bypass_dwell + 3*dwell} 0 {first_edge + bypass_dwell + 3*dwell + 1n} {vdd})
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
tran $&tran_step $&tran_stop 0 $&tran_step
let output = v(rfout) - v(vss)
wrdata function.dat v(emf) output v(att1) v(att2) v(att3) v(att4) v(att5)
.endc
.end
