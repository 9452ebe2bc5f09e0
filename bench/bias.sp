Eskarn bias bench
* ==============================================================================
* bias.sp: bias currents and the replica's gm
* ==============================================================================

* The bias cell feeds its own loads in the chain: ILNA into the replica diode of
* lna_core and IBUF into the mirror diode of buffer, both with their lumped
* inductors. VDD comes through the package bond, so the LNA and follower
* currents lower it as they do in the chain. Once the currents settle, a 4 uA
* step into the replica's diode gives its gm, which M1 copies fifty times.

.param state=0
.include $ROOT/bench/fixture.spice
.include $ROOT/build/xschem/lna_core.spice
.include $ROOT/build/xschem/buffer.spice

* ------------------------------------------------------------------------------
* Bias cell and its loads
* ------------------------------------------------------------------------------
Xbias en ilna_out ibuf_out vdd vss bias
Vilna ilna_out ilna 0
Vibuf ibuf_out ibuf 0

Xlna source 0 tank ilna vdd vss lna
Xbuf tank rfout ibuf vdd vss buffer

* ------------------------------------------------------------------------------
* Supply, ports and the gm step
* ------------------------------------------------------------------------------
Xpkg supply vdd vss vssa vssb vssc 0 package
Vsup supply 0 pwl(0 0 1u {vdd})
Ren  supply en 100
Rsource source 0 50
Rload   rfout vss 50
Istep   vss ilna pwl(0 0 5u 0 5.1u 4u)

.option reltol=1e-5
.control
save i(vilna) i(vibuf) v(ilna) v(vss)
tran 5n 7u
meas tran ilna_amps avg i(vilna) from=4u to=5u
meas tran ibuf_amps avg i(vibuf) from=4u to=5u
meas tran vlow avg v(ilna) from=4u to=5u
meas tran vhigh avg v(ilna) from=6u to=7u
let ilna_ua = ilna_amps * 1e6
let ibuf_ua = ibuf_amps * 1e6
let replica_gm_ms = 4e-6 / (vhigh - vlow) * 1e3
echo "ilna_ua = $&ilna_ua"
echo "ibuf_ua = $&ibuf_ua"
echo "replica_gm_ms = $&replica_gm_ms"
.endc
.end
