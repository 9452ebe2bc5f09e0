Eskarn noise bench
* ==============================================================================
* noise.sp: spot noise figure at 2.45 GHz
* ==============================================================================

* The source resistor is noiseless and its 290 K noise is added back from the
* AC gain, because a resistor's temp= does not set its noise temperature in
* ngspice. The load resistor is noiseless too.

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
ac lin 1 2.45g 2.45g
let transfer = mag(v(rfout) - v(vss))
let source_density = 4 * 1.380649e-23 * 290 * 50 * transfer^2
set source_density = "$&source_density"

noise v(rfout,vss) vsource lin 1 2.45g 2.45g
setplot noise1
let total_density = onoise_spectrum^2 + $source_density
let nf_db = 10 * log10(total_density / $source_density)
echo "nf_db = $&nf_db"
.endc
.end
