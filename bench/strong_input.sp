Eskarn strong input bench
* ==============================================================================
* strong_input.sp: compression at RFIN in the 30 dB state
* ==============================================================================

* The compress bench's stepped tone, raised to +16 dBm at RFIN so that it passes
* the clamp of the line's junctions. The levels are written in braces so that
* signoff sim --at can move them, which the compress bench's own source can't.
* With esd=1 the fixture's diode strings sit on RFIN, and their peak current
* is read at +10 and +16 dBm.

.param state=5
.param first_dbm=-6 step_db=1 dwell=10n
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
* Stepped tone, 50 ohm source and load
* ------------------------------------------------------------------------------
Benvelope envelope 0 V = sqrt(0.4 * pwr(10, ({first_dbm} + {step_db} * floor(time / {dwell})) / 10))
Bemf      emf 0 V = v(envelope) * sin(2 * 3.14159265358979 * 2.45e9 * time)
Rsource   emf rfin 50
Rload     rfout vss 50
Xesd      rfin vss rfin_esd

.control
set wr_singlescale
set wr_vecnames
option numdgt=12
save v(envelope) v(emf) v(rfin) v(rfout) v(vss) i(v.xesd.vsense)
tran 4p 230n 0 4p
let output = v(rfout) - v(vss)

* RFIN's swing at +10 dBm and at +16 dBm, the default levels' 17th and last steps
meas tran rfin_high_10dbm_v max v(rfin) from=160n to=170n
meas tran rfin_low_10dbm_v min v(rfin) from=160n to=170n
meas tran rfin_high_16dbm_v max v(rfin) from=220n to=230n
meas tran rfin_low_16dbm_v min v(rfin) from=220n to=230n
let esd = abs(i(v.xesd.vsense))
meas tran esd_10 max esd from=160n to=170n
meas tran esd_16 max esd from=220n to=230n
let esd_peak_10dbm_ma = esd_10 * 1e3
let esd_peak_16dbm_ma = esd_16 * 1e3
echo "esd_peak_10dbm_ma = $&esd_peak_10dbm_ma"
echo "esd_peak_16dbm_ma = $&esd_peak_16dbm_ma"
wrdata compress.dat v(envelope) v(emf) output
.endc
.end
