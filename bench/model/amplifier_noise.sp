Eskarn model bench: amplifier alone, noise and compression
* ==============================================================================
* amplifier_noise.sp: LNA and buffer noise and compression at 2.45 GHz
* ==============================================================================

* The stage as the chain has it, with the whole package and a 50 ohm load from
* RFOUT to VSS. The noise runs take the output noise of the stage alone, with
* a noiseless source of four impedances (25, 50 and 100 ohm, and 50 ohm with
* 3.248 nH, which is 50 ohm of reactance at 2.45 GHz), and the EMF's gain to
* the output at each. The compress bench's stepped tone then runs from 50 ohm,
* from -32 dBm available in 13 steps of 2 dB and 6 ns.

* The tone's levels, dwell and time step stand ahead of the header, so that a
* parameter given by --at overrides them and restores the long form (make
* long-forms).
.param first_dbm=-32 step_db=2 levels=13 dwell=6n max_step=8p
.csparam tran_stop={levels * dwell}
.csparam tran_step={max_step}

.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.param state=0 source_ohm=50 source_henry=1e-15
.include $ROOT/bench/fixture.spice

* ------------------------------------------------------------------------------
* Amplifier and supply
* ------------------------------------------------------------------------------
Xamp in rfout en vdd vss 0 amplifier
Xpkg supply vdd vss vssa vssb vssc 0 package
Vsup supply 0 {vdd}
Ven  enable 0 {vdd}
Ren  enable en 100 noisy=0

* ------------------------------------------------------------------------------
* Source and load
* ------------------------------------------------------------------------------
Benvelope envelope 0 V = sqrt(0.4 * pwr(10, ({first_dbm} + {step_db} * floor(time / {dwell})) / 10))
Bemf      emf 0 V = v(envelope) * sin(2 * 3.14159265358979 * 2.45e9 * time)
Vsource   drive emf dc 0 ac 1
Rsource   drive series {source_ohm} noisy=0
Lsource   series in {source_henry}
Rload     rfout vss 50 noisy=0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=12

* ------------------------------------------------------------------------------
* Noise at four source impedances
* ------------------------------------------------------------------------------
ac lin 1 2.45g 2.45g
let transfer = v(rfout) - v(vss)
wrdata amplifier_gain_1.dat transfer
noise v(rfout,vss) vsource lin 1 2.45g 2.45g
wrdata amplifier_noise_1.dat onoise_spectrum

alterparam source_ohm = 25
reset
ac lin 1 2.45g 2.45g
let transfer = v(rfout) - v(vss)
wrdata amplifier_gain_2.dat transfer
noise v(rfout,vss) vsource lin 1 2.45g 2.45g
wrdata amplifier_noise_2.dat onoise_spectrum

alterparam source_ohm = 100
reset
ac lin 1 2.45g 2.45g
let transfer = v(rfout) - v(vss)
wrdata amplifier_gain_3.dat transfer
noise v(rfout,vss) vsource lin 1 2.45g 2.45g
wrdata amplifier_noise_3.dat onoise_spectrum

alterparam source_ohm = 50
alterparam source_henry = 3.248e-9
reset
ac lin 1 2.45g 2.45g
let transfer = v(rfout) - v(vss)
wrdata amplifier_gain_4.dat transfer
noise v(rfout,vss) vsource lin 1 2.45g 2.45g
wrdata amplifier_noise_4.dat onoise_spectrum

* ------------------------------------------------------------------------------
* Stepped tone
* ------------------------------------------------------------------------------
alterparam source_henry = 1e-15
reset
save v(envelope) v(emf) v(rfout) v(vss)
tran $&tran_step $&tran_stop 0 $&tran_step
let output = v(rfout) - v(vss)
wrdata amplifier_compress.dat v(envelope) v(emf) output
.endc
.end
