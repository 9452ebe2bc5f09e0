Eskarn receive-off bench
* ==============================================================================
* receive_off.sp: attenuation to the LNA input with EN low
* ==============================================================================

* With EN low every driver inserts its section whatever its pin says, so the
* gain from RFIN to the LNA input must be that of state 5 with the pins at
* state 0 too. The protect peaks would still pass with one of drivers 2 to 5
* ignoring EN, so this difference is what holds the whole attenuation.

.param state=0
.include $ROOT/bench/fixture.spice

* ------------------------------------------------------------------------------
* Device and supply, EN low
* ------------------------------------------------------------------------------
Xdut rfin rfout att1 att2 att3 att4 att5 en vdd vss vssa vssb vssc 0 eskarn
Xpkg supply vdd vss vssa vssb vssc 0 package
Xctl att1 att2 att3 att4 att5 controls
Vsup supply 0 {vdd}
Ven  enable 0 0
Ren  enable en 100

* ------------------------------------------------------------------------------
* Ports
* ------------------------------------------------------------------------------
Vsource emf 0 dc 0 ac 2
Rsource emf rfin 50
Rload   rfout vss 50

.control
save v(xdut.attout)

* ------------------------------------------------------------------------------
* Pins at state 0, then at state 5
* ------------------------------------------------------------------------------
alterparam state = 0
reset
ac lin 1 2.45g 2.45g
let gain = db(v(xdut.attout))
set gain0 = "$&gain"

alterparam state = 5
reset
ac lin 1 2.45g 2.45g
let gain = db(v(xdut.attout))
set gain5 = "$&gain"

* ------------------------------------------------------------------------------
* Difference
* ------------------------------------------------------------------------------
let off_error_db = abs($gain0 - $gain5)
echo "off_gain_state0_db = $gain0"
echo "off_gain_state5_db = $gain5"
echo "off_error_db = $&off_error_db"
.endc
.end
