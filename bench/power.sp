Eskarn power bench
* ==============================================================================
* power.sp: supply power after power-up, enabled, 0 dB state
* ==============================================================================

.param state=0
.include $ROOT/bench/fixture.spice

* ------------------------------------------------------------------------------
* Device and supply
* ------------------------------------------------------------------------------
Xdut rfin rfout att1 att2 att3 att4 att5 en vdd vss vssa vssb vssc 0 eskarn
Xpkg supply vdd vss vssa vssb vssc 0 package
Xctl att1 att2 att3 att4 att5 controls
Vsup supply 0 pwl(0 0 1u {vdd})
Ren  supply en 100

* ------------------------------------------------------------------------------
* Ports, quiet
* ------------------------------------------------------------------------------
Rsource rfin 0 50
Rload   rfout vss 50

.control
save v(supply) i(vsup)
tran 5n 5u
let supply_power = -v(supply) * i(vsup)
meas tran power_w avg supply_power from=4u to=5u
let power_mw = power_w * 1e3
echo "power_mw = $&power_mw"
.endc
.end
