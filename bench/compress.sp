Eskarn compress bench
* ==============================================================================
* compress.sp: input 1 dB compression from a stepped single tone
* ==============================================================================

* The tone's EMF steps up by 2 dB every 6 ns through 13 levels, from -32 dBm
* available at the first. The budget code takes the fundamental over the last
* whole periods of each step, so the gain at every level comes from one
* transient. A step settles to 0.02 dB within 3 ns at tt, even in compression.
* The levels, dwell and time step are in braces so that --at can restore the
* long form (make long-forms).

.param state=0
.param first_dbm=-32 step_db=2 levels=13 dwell=6n max_step=10p
.csparam tran_stop={levels * dwell}
.csparam tran_step={max_step}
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

.control
set wr_singlescale
set wr_vecnames
option numdgt=12
save v(envelope) v(emf) v(rfout) v(vss)
tran $&tran_step $&tran_stop 0 $&tran_step
let output = v(rfout) - v(vss)
wrdata compress.dat v(envelope) v(emf) output
.endc
.end
