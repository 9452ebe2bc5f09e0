Eskarn noise sweep bench
* ==============================================================================
* noise_sweep.sp: noise figure from 1.5 to 3.5 GHz
* ==============================================================================

* The method of noise.sp over a 10 MHz grid. The source resistor is noiseless
* and its 290 K noise is added back from the AC gain at each frequency, because
* a resistor's temp= does not set its noise temperature in ngspice.

.param state=0
.include $ROOT/bench/fixture.spice

* ------------------------------------------------------------------------------
* Device and supply
* ------------------------------------------------------------------------------
Xdut rfin rfout att1 att2 att3 att4 att5 en vdd vss vssa vssb vssc 0 eskarn
Xpkg supply vdd vss vssa vssb vssc 0 package
Xctl att1 att2 att3 att4 att5 controls
Vsup supply 0 {vdd}
Ven  enable 0 {vdd}
Ren  enable en 100 noisy=0

* ------------------------------------------------------------------------------
* Source and load
* ------------------------------------------------------------------------------
Vsource emf 0 dc 0 ac 1
Rsource emf rfin 50 noisy=0
Rload   rfout vss 50 noisy=0

.control
set wr_singlescale
set wr_vecnames
option numdgt=12

ac lin 201 1.5g 3.5g
set gain_plot = $curplot
let transfer = mag(v(rfout) - v(vss))
let source_density = 4 * 1.380649e-23 * 290 * 50 * transfer^2

noise v(rfout,vss) vsource lin 201 1.5g 3.5g
setplot noise1
let total_density = onoise_spectrum^2 + {$gain_plot}.source_density
let nf_db = 10 * log10(total_density / {$gain_plot}.source_density)
wrdata noise_sweep.dat nf_db onoise_spectrum

* ------------------------------------------------------------------------------
* Spot figures at the band's edges and centre
* ------------------------------------------------------------------------------
let nf_2g40_db = nf_db[90]
let nf_2g45_db = nf_db[95]
let nf_2g50_db = nf_db[100]
echo "nf_2g40_db = $&nf_2g40_db"
echo "nf_2g45_db = $&nf_2g45_db"
echo "nf_2g50_db = $&nf_2g50_db"
.endc
.end
