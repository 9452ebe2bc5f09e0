Eskarn LNA core bench
* ==============================================================================
* lna_core.sp: M1 current against the replica current ILNA
* ==============================================================================

* The core sits among its neighbours in the chain: ILNA from the bias cell, the
* lumped Lg, Ls and Ld, and the buffer on OUT with its 50 ohm load. VDD comes
* through the package bond, and EN is tied high with the supply. Zero-volt
* sources read M1's current where Ls meets ground and ILNA where it enters IBIAS.

.param state=0
.include $ROOT/bench/fixture.spice
.include $ROOT/build/xschem/bias.spice
.include $ROOT/build/xschem/buffer.spice

* ------------------------------------------------------------------------------
* LNA core and its neighbours
* ------------------------------------------------------------------------------
Xbias en ilna ibuf vdd vss bias
Vilna ilna ibias 0

Xlna source src_return tank ibias vdd vss lna
Vsrc src_return 0 0
Xbuf tank rfout ibuf vdd vss buffer

* ------------------------------------------------------------------------------
* Supply and ports
* ------------------------------------------------------------------------------
Xpkg supply vdd vss vssa vssb vssc 0 package
Vsup supply 0 pwl(0 0 1u {vdd})
Ren  supply en 100
Rsource source 0 50
Rload   rfout vss 50

.control
save i(vilna) i(vsrc)
tran 5n 5u
meas tran ilna avg i(vilna) from=4u to=5u
meas tran im1 avg i(vsrc) from=4u to=5u
let current_ratio = im1 / ilna
let ilna_ua = ilna * 1e6
let m1_ma = im1 * 1e3
echo "current_ratio = $&current_ratio"
echo "ilna_ua = $&ilna_ua"
echo "m1_ma = $&m1_ma"
.endc
.end
