Eskarn steps bench
* ==============================================================================
* steps.sp: gain of the six attenuator states at 2.45 GHz
* ==============================================================================

* The six states run in one deck by alterparam and reset, so a mismatch sample
* keeps its draw across them. Each gain is kept in a shell variable because a
* reset starts a new plot.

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
Vsource emf 0 dc 0 ac 2
Rsource emf rfin 50
Rload   rfout vss 50

.control
save v(rfout) v(vss)

* ------------------------------------------------------------------------------
* Six states
* ------------------------------------------------------------------------------
alterparam state = 0
reset
ac lin 1 2.45g 2.45g
let gain = db(v(rfout) - v(vss))
set gain0 = "$&gain"

alterparam state = 1
reset
ac lin 1 2.45g 2.45g
let gain = db(v(rfout) - v(vss))
set gain1 = "$&gain"

alterparam state = 2
reset
ac lin 1 2.45g 2.45g
let gain = db(v(rfout) - v(vss))
set gain2 = "$&gain"

alterparam state = 3
reset
ac lin 1 2.45g 2.45g
let gain = db(v(rfout) - v(vss))
set gain3 = "$&gain"

alterparam state = 4
reset
ac lin 1 2.45g 2.45g
let gain = db(v(rfout) - v(vss))
set gain4 = "$&gain"

alterparam state = 5
reset
ac lin 1 2.45g 2.45g
let gain = db(v(rfout) - v(vss))
set gain5 = "$&gain"

* ------------------------------------------------------------------------------
* Steps
* ------------------------------------------------------------------------------
let step1 = $gain0 - $gain1
let step2 = $gain1 - $gain2
let step3 = $gain2 - $gain3
let step4 = $gain3 - $gain4
let step5 = $gain4 - $gain5
compose steps values $&step1 $&step2 $&step3 $&step4 $&step5
let total_db = $gain0 - $gain5
let min_step_db = vecmin(steps)

echo "state0_gain_db = $gain0"
echo "step_db = $&step1"
echo "step_db = $&step2"
echo "step_db = $&step3"
echo "step_db = $&step4"
echo "step_db = $&step5"
echo "total_db = $&total_db"
echo "min_step_db = $&min_step_db"
.endc
.end
