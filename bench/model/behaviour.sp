Eskarn model bench: behavioural model, small signal
* ==============================================================================
* behaviour.sp: the model's S21 and S11 in six states and its noise figure
* ==============================================================================

* Six model chains, one a state, side by side, each with the benches' VSS bond
* and RFOUT's load returned to VSS. The source resistor of the noise run is
* noiseless and its 290 K noise is added back from the AC gain, as in the
* noise bench. The amplifier alone then takes the compress bench's stepped
* tone, from -34 dBm in 2 dB steps of 10 ns, with the card's trial tanh limit.

.param first_dbm=-34 step_db=2 dwell=10n
.include $ROOT/bench/fixture.spice
.include model_cards.spice
.include $ROOT/model/eskarn_model.spice

* ------------------------------------------------------------------------------
* Six chains
* ------------------------------------------------------------------------------
Vemf0 emf0 0 dc 0 ac 2
Rsrc0 emf0 in0 50 noisy=0
Xmod0 in0 out0 vss0 0 eskarn_model state=0
Lvss0 vss0 0 {bond_vss}
Rld0  out0 vss0 50 noisy=0

Vemf1 emf1 0 dc 0 ac 2
Rsrc1 emf1 in1 50 noisy=0
Xmod1 in1 out1 vss1 0 eskarn_model state=1
Lvss1 vss1 0 {bond_vss}
Rld1  out1 vss1 50 noisy=0

Vemf2 emf2 0 dc 0 ac 2
Rsrc2 emf2 in2 50 noisy=0
Xmod2 in2 out2 vss2 0 eskarn_model state=2
Lvss2 vss2 0 {bond_vss}
Rld2  out2 vss2 50 noisy=0

Vemf3 emf3 0 dc 0 ac 2
Rsrc3 emf3 in3 50 noisy=0
Xmod3 in3 out3 vss3 0 eskarn_model state=3
Lvss3 vss3 0 {bond_vss}
Rld3  out3 vss3 50 noisy=0

Vemf4 emf4 0 dc 0 ac 2
Rsrc4 emf4 in4 50 noisy=0
Xmod4 in4 out4 vss4 0 eskarn_model state=4
Lvss4 vss4 0 {bond_vss}
Rld4  out4 vss4 50 noisy=0

Vemf5 emf5 0 dc 0 ac 2
Rsrc5 emf5 in5 50 noisy=0
Xmod5 in5 out5 vss5 0 eskarn_model state=5
Lvss5 vss5 0 {bond_vss}
Rld5  out5 vss5 50 noisy=0

* ------------------------------------------------------------------------------
* Amplifier alone
* ------------------------------------------------------------------------------
Benvelope envelope 0 V = sqrt(0.4 * pwr(10, (first_dbm + step_db * floor(time / dwell)) / 10))
Bemf      emf 0 V = v(envelope) * sin(2 * 3.14159265358979 * 2.45e9 * time)
Rsource   emf in 50
Namp      in out vss 0 eskarn_amplifier_card
Lvss      vss 0 {bond_vss}
Rload     out vss 50

.control
pre_osdi $OSDI
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=12

ac lin 1 2.45g 2.45g
let s21_0 = v(out0) - v(vss0)
let s21_1 = v(out1) - v(vss1)
let s21_2 = v(out2) - v(vss2)
let s21_3 = v(out3) - v(vss3)
let s21_4 = v(out4) - v(vss4)
let s21_5 = v(out5) - v(vss5)
wrdata behaviour.dat s21_0 s21_1 s21_2 s21_3 s21_4 s21_5 v(in0) v(in1) v(in2) v(in3) v(in4) v(in5)

* ------------------------------------------------------------------------------
* Noise figure, state 0
* ------------------------------------------------------------------------------
let transfer = mag(s21_0) / 2
let source_density = 4 * 1.380649e-23 * 290 * 50 * transfer^2
set source_density = "$&source_density"
noise v(out0,vss0) vemf0 lin 1 2.45g 2.45g
let nf_db = 10 * log10((onoise_spectrum^2 + $source_density) / $source_density)
echo "model_nf_db = $&nf_db"

* ------------------------------------------------------------------------------
* Amplifier alone, stepped tone
* ------------------------------------------------------------------------------
save v(envelope) v(emf) v(out) v(vss)
tran 2p 220n 0 2p
let output = v(out) - v(vss)
wrdata behaviour_amplifier.dat v(envelope) v(emf) output
.endc
.end
