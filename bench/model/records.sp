Eskarn model records: compression and two-tone sweeps
* ==============================================================================
* records.sp: the model's full compression curve and a two-tone sweep, state 0
* ==============================================================================

* Records too long for CI, on the model with one corner's cards from the model
* bench. One chain takes a stepped tone from -40 dBm in 2 dB steps of 10 ns up
* to +10 dBm. Seven chains take two tones each, 5 MHz either side of 2.45 GHz,
* from -40 to -10 dBm a tone in 5 dB steps, so that the tones and their
* third-order products all repeat in 200 ns.

.param first_dbm=-40 step_db=2 dwell=10n
.param low_hz=2.445g high_hz=2.455g
.include $ROOT/bench/fixture.spice
.include model_cards.spice
.include $ROOT/model/eskarn_model.spice

.subckt two_tone_chain emf out vss tone_dbm=-30
Vlow  emf  mid  sin(0 {sqrt(0.4 * pwr(10, tone_dbm / 10))} {low_hz})
Vhigh mid  0    sin(0 {sqrt(0.4 * pwr(10, tone_dbm / 10))} {high_hz})
Rsrc  emf  in   50
Xmod  in   out  vss 0 eskarn_model state=0
Lvss  vss  0    {bond_vss}
Rld   out  vss  50
.ends two_tone_chain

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
* Two tones at seven levels
* ------------------------------------------------------------------------------
Xtone40 emf40 out40 vss40 two_tone_chain tone_dbm=-40
Xtone35 emf35 out35 vss35 two_tone_chain tone_dbm=-35
Xtone30 emf30 out30 vss30 two_tone_chain tone_dbm=-30
Xtone25 emf25 out25 vss25 two_tone_chain tone_dbm=-25
Xtone20 emf20 out20 vss20 two_tone_chain tone_dbm=-20
Xtone15 emf15 out15 vss15 two_tone_chain tone_dbm=-15
Xtone10 emf10 out10 vss10 two_tone_chain tone_dbm=-10

.control
pre_osdi $OSDI
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=12
save v(envelope) v(emf) v(out) v(vss)
+ v(emf40) v(out40) v(vss40) v(emf35) v(out35) v(vss35) v(emf30) v(out30) v(vss30)
+ v(emf25) v(out25) v(vss25) v(emf20) v(out20) v(vss20) v(emf15) v(out15) v(vss15)
+ v(emf10) v(out10) v(vss10)
tran 2p 260n 0 2p
let output = v(out) - v(vss)
wrdata records_compress.dat v(envelope) v(emf) output
let output40 = v(out40) - v(vss40)
let output35 = v(out35) - v(vss35)
let output30 = v(out30) - v(vss30)
let output25 = v(out25) - v(vss25)
let output20 = v(out20) - v(vss20)
let output15 = v(out15) - v(vss15)
let output10 = v(out10) - v(vss10)
wrdata records_two_tone.dat v(emf40) output40 v(emf35) output35 v(emf30) output30 v(emf25) output25 v(emf20) output20 v(emf15) output15 v(emf10) output10
.endc
.end
