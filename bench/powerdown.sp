Eskarn power-down bench
* ==============================================================================
* powerdown.sp: supply current with EN low, then with EN high
* ==============================================================================

* The supply ramps in 1 us with EN held low, and EN rises at 1 s. The current
* is averaged over the last 0.1 s of the disabled phase, and over 0.4 to 0.5 s
* to show that it has settled, since the gates of M1 and its replica drift up
* on leakage for tens of ms. The enabled figure is taken 0.1 to 0.2 ms after EN
* rises. No operating point is used, because one that fails to converge is
* quietly replaced by a transient of its own.

.param state=0
.include $ROOT/bench/fixture.spice

* ------------------------------------------------------------------------------
* Device and supply
* ------------------------------------------------------------------------------
Xdut rfin rfout att1 att2 att3 att4 att5 en vdd vss vssa vssb vssc 0 eskarn
Xpkg supply vdd vss vssa vssb vssc 0 package
Xctl att1 att2 att3 att4 att5 controls
Vsup supply 0 pwl(0 0 1u {vdd})
Ven  enable 0 pwl(0 0 1 0 1.0000001 {vdd})
Ren  enable en 100

* ------------------------------------------------------------------------------
* Ports, quiet
* ------------------------------------------------------------------------------
Rsource rfin 0 50
Rload   rfout vss 50

* Gear integration, because the trapezoidal rule rings on the supply bond by
* tens of nA, which is more than the disabled current.
.option method=gear

.control
save v(supply) i(vsup)
tran 1u 1.0002 0 5m
let supply = -i(vsup)

meas tran early avg supply from=0.4 to=0.5
meas tran late avg supply from=0.9 to=1
meas tran on avg supply from=1.0001 to=1.0002
let disabled_early_na = early * 1e9
let disabled_na = late * 1e9
let enabled_ma = on * 1e3
echo "disabled_early_na = $&disabled_early_na"
echo "disabled_na = $&disabled_na"
echo "enabled_ma = $&enabled_ma"
.endc
.end
