Eskarn protect bench
* ==============================================================================
* protect.sp: M1's gate oxide with EN low and a strong tone at RFIN
* ==============================================================================

* A transmitter sharing the antenna puts up to +16 dBm on RFIN while the
* receiver is off. The tone's EMF steps from +10 to +16 dBm available, and at
* each level the peaks of M1's gate-to-source and gate-to-drain voltages and
* the supply current are read over whole periods at the end of the level. A
* clamping junction over a deep n-well would draw from VDD, so the supply
* current is averaged as well. The switches that RFIN reaches (the bypass's
* input half, section 1's series switch and its input shunt) get the same
* peaks, read on the macro's extracted nets. With esd=1 the fixture's diode
* strings sit on RFIN, and their peak current is read too. The level times
* and the time step are in braces so that --at can restore the long form.

.param state=0
.param ramp=1n dwell=10n periods=8 max_step=10p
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
Xesd      rfin vss rfin_esd

.control
save v(xdut.xopen.xcore.xlna_gate) v(xdut.xopen.xcore.xlna_casc) v(xdut.xopen.src) i(vsup)
save v(rfin) v(vssa) i(v.xesd.vsense)
save v(xdut.xopen.xcore.xatt_gate_byp1) v(xdut.xopen.xcore.xatt_bypass)
save v(xdut.xopen.xcore.xatt_gate_ser1) v(xdut.xopen.xcore.xatt_line1)
save v(xdut.xopen.xcore.xatt_gate_shu1_in) v(xdut.xopen.xcore.xatt_arm1_in)
tran $&tran_step $&tran_stop 0 $&tran_step

* ------------------------------------------------------------------------------
* Peaks and supply current at each level
* ------------------------------------------------------------------------------
let gate_source = abs(v(xdut.xopen.xcore.xlna_gate) - v(xdut.xopen.src))
let gate_drain = abs(v(xdut.xopen.xcore.xlna_gate) - v(xdut.xopen.xcore.xlna_casc))
let supply = -i(vsup) * 1e3
let esd = abs(i(v.xesd.vsense)) * 1e3

* switches at RFIN, drain on the RFIN side
let bypass_gate_drain = abs(v(xdut.xopen.xcore.xatt_gate_byp1) - v(rfin))
let bypass_gate_source = abs(v(xdut.xopen.xcore.xatt_gate_byp1) - v(xdut.xopen.xcore.xatt_bypass))
let series_gate_drain = abs(v(xdut.xopen.xcore.xatt_gate_ser1) - v(rfin))
let series_gate_source = abs(v(xdut.xopen.xcore.xatt_gate_ser1) - v(xdut.xopen.xcore.xatt_line1))
let shunt_gate_drain = abs(v(xdut.xopen.xcore.xatt_gate_shu1_in) - v(xdut.xopen.xcore.xatt_arm1_in))
let shunt_gate_source = abs(v(xdut.xopen.xcore.xatt_gate_shu1_in) - v(vssa))

* Each measure is named as its figure, since signoff reads the lines that
* meas prints. Currents are in mA.
let start_10dbm = end_10dbm - window
let start_16dbm = end_16dbm - window

* +10 dBm
meas tran vgs_peak_10dbm_v max gate_source from=$&start_10dbm to=$&end_10dbm
meas tran vgd_peak_10dbm_v max gate_drain from=$&start_10dbm to=$&end_10dbm
meas tran vdd_current_10dbm_ma avg supply from=$&start_10dbm to=$&end_10dbm
meas tran rfin_high_10dbm_v max v(rfin) from=$&start_10dbm to=$&end_10dbm
meas tran rfin_low_10dbm_v min v(rfin) from=$&start_10dbm to=$&end_10dbm
meas tran esd_peak_10dbm_ma max esd from=$&start_10dbm to=$&end_10dbm
meas tran bypass_vgd_10dbm_v max bypass_gate_drain from=$&start_10dbm to=$&end_10dbm
meas tran bypass_vgs_10dbm_v max bypass_gate_source from=$&start_10dbm to=$&end_10dbm
meas tran series_vgd_10dbm_v max series_gate_drain from=$&start_10dbm to=$&end_10dbm
meas tran series_vgs_10dbm_v max series_gate_source from=$&start_10dbm to=$&end_10dbm
meas tran shunt_vgd_10dbm_v max shunt_gate_drain from=$&start_10dbm to=$&end_10dbm
meas tran shunt_vgs_10dbm_v max shunt_gate_source from=$&start_10dbm to=$&end_10dbm

* +16 dBm
meas tran vgs_peak_16dbm_v max gate_source from=$&start_16dbm to=$&end_16dbm
meas tran vgd_peak_16dbm_v max gate_drain from=$&start_16dbm to=$&end_16dbm
meas tran vdd_current_16dbm_ma avg supply from=$&start_16dbm to=$&end_16dbm
meas tran rfin_high_16dbm_v max v(rfin) from=$&start_16dbm to=$&end_16dbm
meas tran rfin_low_16dbm_v min v(rfin) from=$&start_16dbm to=$&end_16dbm
meas tran esd_peak_16dbm_ma max esd from=$&start_16dbm to=$&end_16dbm
meas tran bypass_vgd_16dbm_v max bypass_gate_drain from=$&start_16dbm to=$&end_16dbm
meas tran bypass_vgs_16dbm_v max bypass_gate_source from=$&start_16dbm to=$&end_16dbm
meas tran series_vgd_16dbm_v max series_gate_drain from=$&start_16dbm to=$&end_16dbm
meas tran series_vgs_16dbm_v max series_gate_source from=$&start_16dbm to=$&end_16dbm
meas tran shunt_vgd_16dbm_v max shunt_gate_drain from=$&start_16dbm to=$&end_16dbm
meas tran shunt_vgs_16dbm_v max shunt_gate_source from=$&start_16dbm to=$&end_16dbm
.endc
.end
