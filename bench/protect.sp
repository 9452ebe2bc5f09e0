Eskarn protect bench
* ==============================================================================
* protect.sp: M1's gate oxide with EN low and a strong tone at RFIN
* ==============================================================================

* A transmitter sharing the antenna puts up to +16 dBm on RFIN while the
* receiver is off. The tone's EMF steps from +10 to +16 dBm available, and at
* each level the peaks of M1's gate-to-source and gate-to-drain voltages and
* the supply current are read over whole periods at the end of the level. A
* clamping junction over a deep n-well would draw from VDD, so the supply
* current is averaged as well. The level times and the time step are in
* braces so that --at can restore the long form.

.param state=0
.param ramp=1n dwell=10n periods=8 max_step=8p
.param amplitude_10dbm={sqrt(0.4 * pwr(10, 10 / 10))}
.param amplitude_16dbm={sqrt(0.4 * pwr(10, 16 / 10))}
.csparam tran_stop={2 * dwell}
.csparam tran_step={max_step}
.csparam end_10dbm={dwell}
.csparam end_16dbm={2 * dwell}
.csparam window={periods / 2.45e9}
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
* Stepped tone, 50 ohm source and load
* ------------------------------------------------------------------------------
Venvelope envelope 0 pwl(0 0 {ramp} {amplitude_10dbm} {dwell} {amplitude_10dbm}
+                        {dwell + ramp} {amplitude_16dbm} {2 * dwell} {amplitude_16dbm})
Bemf      emf 0 V = v(envelope) * sin(2 * 3.14159265358979 * 2.45e9 * time)
Rsource   emf rfin 50
Rload     rfout vss 50

.control
save v(xdut.xamp.xlna.xcore.gate) v(xdut.xamp.xlna.xcore.casc) v(xdut.xamp.xlna.src) i(vsup)
tran $&tran_step $&tran_stop 0 $&tran_step

* ------------------------------------------------------------------------------
* Peaks and supply current at each level
* ------------------------------------------------------------------------------
let gate_source = abs(v(xdut.xamp.xlna.xcore.gate) - v(xdut.xamp.xlna.src))
let gate_drain = abs(v(xdut.xamp.xlna.xcore.gate) - v(xdut.xamp.xlna.xcore.casc))
let supply = -i(vsup)

let start_10dbm = end_10dbm - window
let start_16dbm = end_16dbm - window
meas tran vgs_10 max gate_source from=$&start_10dbm to=$&end_10dbm
meas tran vgd_10 max gate_drain from=$&start_10dbm to=$&end_10dbm
meas tran idd_10 avg supply from=$&start_10dbm to=$&end_10dbm
meas tran vgs_16 max gate_source from=$&start_16dbm to=$&end_16dbm
meas tran vgd_16 max gate_drain from=$&start_16dbm to=$&end_16dbm
meas tran idd_16 avg supply from=$&start_16dbm to=$&end_16dbm

let vdd_current_10dbm_ma = idd_10 * 1e3
let vdd_current_16dbm_ma = idd_16 * 1e3
echo "vgs_peak_10dbm_v = $&vgs_10"
echo "vgd_peak_10dbm_v = $&vgd_10"
echo "vdd_current_10dbm_ma = $&vdd_current_10dbm_ma"
echo "vgs_peak_16dbm_v = $&vgs_16"
echo "vgd_peak_16dbm_v = $&vgd_16"
echo "vdd_current_16dbm_ma = $&vdd_current_16dbm_ma"
.endc
.end
