Eskarn model bench: amplifier alone, stepped tone
* ==============================================================================
* amplifier_tone.sp: LNA and buffer compression at 2.45 GHz
* ==============================================================================

* The whole front end with the attenuator's pins on VSS, as in the amplifier's
* three-port run, but with the VSS bond to the board and a 50 ohm load from
* RFOUT to VSS, as in the amplifier's noise run. The compress bench's stepped
* tone runs from 50 ohm, from -32 dBm available in 13 steps of 2 dB and 6 ns.

* The tone's levels, dwell and time step stand ahead of the header, so that a
* parameter given by --at overrides them and restores the long form (make
* long-forms).
.param first_dbm=-32 step_db=2 levels=13 dwell=6n max_step=10p
.csparam tran_stop={levels * dwell}
.csparam tran_step={max_step}

.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.param state=0
.include $ROOT/bench/fixture.spice

* ------------------------------------------------------------------------------
* Front end and supply
* ------------------------------------------------------------------------------
Xdut vss vss in rfout vss vss vss vss vss en vdd vss vss vss vss 0 eskarn_open
Xpkg supply vdd vss spare_a spare_b spare_c 0 package
Vsup supply 0 {vdd}
Ven  enable 0 {vdd}
Ren  enable en 100

* ------------------------------------------------------------------------------
* Source and load
* ------------------------------------------------------------------------------
Benvelope envelope 0 V = sqrt(0.4 * pwr(10, ({first_dbm} + {step_db} * floor(time / {dwell})) / 10))
Bemf      emf 0 V = v(envelope) * sin(2 * 3.14159265358979 * 2.45e9 * time)
Rsource   emf in 50
Rload     rfout vss 50

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=12
save v(envelope) v(emf) v(rfout) v(vss)
tran $&tran_step $&tran_stop 0 $&tran_step
let output = v(rfout) - v(vss)
wrdata amplifier_compress.dat v(envelope) v(emf) output
.endc
.end
