Eskarn model bench: amplifier alone, noise
* ==============================================================================
* amplifier_noise.sp: LNA and buffer noise at 2.45 GHz
* ==============================================================================

* The whole front end with the attenuator's pins on VSS, as in the amplifier's
* three-port run, but with the VSS bond to the board and a 50 ohm load from
* RFOUT to VSS. The noise runs take the output noise of the stage alone, with a
* noiseless source of four impedances (25, 50 and 100 ohm, and 50 ohm with
* 3.248 nH, which is 50 ohm of reactance at 2.45 GHz), and the EMF's gain to
* the output at each.

.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.param state=0 source_ohm=50 source_henry=1e-15
.include $ROOT/bench/fixture.spice

* ------------------------------------------------------------------------------
* Front end and supply
* ------------------------------------------------------------------------------
Xdut vss vss in rfout vss vss vss vss vss en vdd vss vss vss vss 0 eskarn_open
Xpkg supply vdd vss spare_a spare_b spare_c 0 package
Vsup supply 0 {vdd}
Ven  enable 0 {vdd}
Ren  enable en 100 noisy=0

* ------------------------------------------------------------------------------
* Source and load
* ------------------------------------------------------------------------------
Vsource   drive 0 dc 0 ac 1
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

alter rsource = 25
ac lin 1 2.45g 2.45g
let transfer = v(rfout) - v(vss)
wrdata amplifier_gain_2.dat transfer
noise v(rfout,vss) vsource lin 1 2.45g 2.45g
wrdata amplifier_noise_2.dat onoise_spectrum

alter rsource = 100
ac lin 1 2.45g 2.45g
let transfer = v(rfout) - v(vss)
wrdata amplifier_gain_3.dat transfer
noise v(rfout,vss) vsource lin 1 2.45g 2.45g
wrdata amplifier_noise_3.dat onoise_spectrum

alter rsource = 50
alter lsource = 3.248e-9
ac lin 1 2.45g 2.45g
let transfer = v(rfout) - v(vss)
wrdata amplifier_gain_4.dat transfer
noise v(rfout,vss) vsource lin 1 2.45g 2.45g
wrdata amplifier_noise_4.dat onoise_spectrum
.endc
.end
