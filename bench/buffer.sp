Eskarn buffer bench
* ==============================================================================
* buffer.sp: follower output reflection at 2.45 GHz
* ==============================================================================

* The buffer sits in the chain's wiring: IBUF from the bias cell, the LNA with
* its lumped inductors driving the tank, and the package on VDD and VSS. RFIN
* is terminated in 50 ohm. Each port is driven in turn by a 2 V EMF behind
* 50 ohm, so the incident wave is 1 V and S22 is the port voltage less one.
* lna_core is not a cell of this configuration, so its schematic is included.

.param state=0
.include $ROOT/bench/fixture.spice
.include $ROOT/build/xschem/bias.spice
.include $ROOT/build/xschem/lna_core.spice

* ------------------------------------------------------------------------------
* Buffer and its neighbours
* ------------------------------------------------------------------------------
Xbias en ilna ibuf_out vdd vss bias
Vibuf ibuf_out ibuf 0

Xlna rfin 0 tank ilna vdd vss lna
Xbuf tank rfout ibuf vdd vss buffer

* ------------------------------------------------------------------------------
* Supply and ports
* ------------------------------------------------------------------------------
Xpkg supply vdd vss vssa vssb vssc 0 package
Vsup supply 0 {vdd}
Ren  supply en 100

Vport1 emf1 0 dc 0 ac 0
Rport1 emf1 rfin 50
Vport2 emf2 vss dc 0 ac 2
Rport2 emf2 rfout 50

.control
save v(rfout) v(vss) v(tank) i(vibuf)
op
let ibuf_ua = i(vibuf) * 1e6
echo "ibuf_ua = $&ibuf_ua"

ac lin 1 2.45g 2.45g
let s22_db = db(v(rfout) - v(vss) - 1)
echo "s22_db = $&s22_db"

alter @vport1[acmag] = 2
alter @vport2[acmag] = 0
ac lin 1 2.45g 2.45g
let follower_gain_db = db((v(rfout) - v(vss)) / (v(tank) - v(vss)))
echo "follower_gain_db = $&follower_gain_db"
.endc
.end
