Eskarn model bench: behavioural model, large signal
* ==============================================================================
* behaviour_tone.sp: the model's compression and two-tone runs, state 0
* ==============================================================================

* Two model chains in state 0, each with the benches' VSS bond and RFOUT's load
* returned to VSS. One takes the compress bench's stepped tone, from -34 dBm in
* 2 dB steps of 10 ns. The other takes two tones of tone_dbm each, 5 MHz either
* side of 2.45 GHz, so that the tones and their third-order products all
* repeat in 200 ns.

.param first_dbm=-34 step_db=2 dwell=10n
.param tone_dbm=-30 low_hz=2.445g high_hz=2.455g
.include $ROOT/bench/fixture.spice
.include model_cards.spice
.include $ROOT/model/eskarn_model.spice

* ------------------------------------------------------------------------------
* Stepped tone
* ------------------------------------------------------------------------------
Benvelope envelope 0 V = sqrt(0.4 * pwr(10, (first_dbm + step_db * floor(time / dwell)) / 10))
Bemf      emf 0 V = v(envelope) * sin(2 * 3.14159265358979 * 2.45e9 * time)
Rsource   emf in 50
Xstep     in out vss 0 eskarn_model state=0
Lvss      vss 0 {bond_vss}
Rload     out vss 50

* ------------------------------------------------------------------------------
* Two tones
* ------------------------------------------------------------------------------
Vlow     emf2 mid2 sin(0 {sqrt(0.4 * pwr(10, tone_dbm / 10))} {low_hz})
Vhigh    mid2 0    sin(0 {sqrt(0.4 * pwr(10, tone_dbm / 10))} {high_hz})
Rsource2 emf2 in2 50
Xtwo     in2 out2 vss2 0 eskarn_model state=0
Lvss2    vss2 0 {bond_vss}
Rload2   out2 vss2 50

.control
pre_osdi $OSDI
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=12
save v(envelope) v(emf) v(out) v(vss) v(emf2) v(out2) v(vss2)
tran 2p 220n 0 2p
let output = v(out) - v(vss)
wrdata behaviour_compress.dat v(envelope) v(emf) output
let output = v(out2) - v(vss2)
wrdata behaviour_twotone.dat v(emf2) output
.endc
.end
