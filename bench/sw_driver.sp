Eskarn switch driver bench
* ==============================================================================
* sw_driver.sp: driver edges into driver 1's gate resistors
* ==============================================================================

* Driver 1 carries the heaviest load in the attenuator, so it stands for all
* five. The switches' drains, sources and bodies are put on VSS, because the
* p-wells and returns of the attenuator are not part of this bench.

.param dwell=30n
.csparam supply={vdd}
.csparam dwell_time={dwell}
.csparam stop={7*dwell}

* ------------------------------------------------------------------------------
* Driver and supply
* ------------------------------------------------------------------------------
Xdut in en ser shu vdd vss sw_driver
Vdd vdd 0 {vdd}
Vss vss 0 0

* ------------------------------------------------------------------------------
* Inputs, 1 ns edges through 100 ohm
* ------------------------------------------------------------------------------
* codes (EN IN) in turn: 10, 11, 10, 00, 01, 00, 10
Vin in_drive 0 pwl(0 0  {dwell} 0  {dwell+1n} {vdd}  {2*dwell} {vdd}  {2*dwell+1n} 0
+                  {4*dwell} 0  {4*dwell+1n} {vdd}  {5*dwell} {vdd}  {5*dwell+1n} 0)
Ven en_drive 0 pwl(0 {vdd}  {3*dwell} {vdd}  {3*dwell+1n} 0  {6*dwell} 0  {6*dwell+1n} {vdd})
Rin in_drive in 100
Ren en_drive en 100

* ------------------------------------------------------------------------------
* SER load: bypass halves and section 1's series switch
* ------------------------------------------------------------------------------
Xr_bypass_in    ser gate_bypass_in   vss sky130_fd_pr__res_high_po w=0.35 l=24
Xr_bypass_out   ser gate_bypass_out  vss sky130_fd_pr__res_high_po w=0.35 l=24
Xr_series1      ser gate_series1     vss sky130_fd_pr__res_high_po w=0.35 l=24

Xm_bypass_in    vss gate_bypass_in   vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=250 nf=50
+ ad=36.25 as=37.7  pd=264.5 ps=275.08
Xm_bypass_out   vss gate_bypass_out  vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=250 nf=50
+ ad=36.25 as=37.7  pd=264.5 ps=275.08
Xm_series1      vss gate_series1     vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=75  nf=15
+ ad=11.6  as=11.6  pd=84.64 ps=84.64

* ------------------------------------------------------------------------------
* SHU load: bypass shunt and section 1's shunt switches
* ------------------------------------------------------------------------------
Xr_bypass_shunt shu gate_bypass_shunt vss sky130_fd_pr__res_high_po w=0.35 l=24
Xr_shunt1_in    shu gate_shunt1_in    vss sky130_fd_pr__res_high_po w=0.35 l=24
Xr_shunt1_out   shu gate_shunt1_out   vss sky130_fd_pr__res_high_po w=0.35 l=24

Xm_bypass_shunt vss gate_bypass_shunt vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=20 nf=4
+ ad=2.9   as=4.35  pd=21.16 ps=31.74
Xm_shunt1_in    vss gate_shunt1_in    vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=20 nf=4
+ ad=2.9   as=4.35  pd=21.16 ps=31.74
Xm_shunt1_out   vss gate_shunt1_out   vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=20 nf=4
+ ad=2.9   as=4.35  pd=21.16 ps=31.74

.control
save v(en) v(ser) v(shu)
tran 5p $&stop 0 10p

* thresholds and edge times
let low       = 0.1 * supply
let high      = 0.9 * supply
let t_in_rise = 1 * dwell_time
let t_in_fall = 2 * dwell_time
let t_en_fall = 3 * dwell_time
let t_en_rise = 6 * dwell_time

* IN toggling, EN high
meas tran ser_fall_in trig v(ser) val=$&high td=$&t_in_rise fall=1 targ v(ser) val=$&low  td=$&t_in_rise fall=1
meas tran shu_rise_in trig v(shu) val=$&low  td=$&t_in_rise rise=1 targ v(shu) val=$&high td=$&t_in_rise rise=1
meas tran ser_rise_in trig v(ser) val=$&low  td=$&t_in_fall rise=1 targ v(ser) val=$&high td=$&t_in_fall rise=1
meas tran shu_fall_in trig v(shu) val=$&high td=$&t_in_fall fall=1 targ v(shu) val=$&low  td=$&t_in_fall fall=1

* EN toggling, IN low
meas tran ser_fall_en trig v(ser) val=$&high td=$&t_en_fall fall=1 targ v(ser) val=$&low  td=$&t_en_fall fall=1
meas tran shu_rise_en trig v(shu) val=$&low  td=$&t_en_fall rise=1 targ v(shu) val=$&high td=$&t_en_fall rise=1
meas tran ser_rise_en trig v(ser) val=$&low  td=$&t_en_rise rise=1 targ v(ser) val=$&high td=$&t_en_rise rise=1
meas tran shu_fall_en trig v(shu) val=$&high td=$&t_en_rise fall=1 targ v(shu) val=$&low  td=$&t_en_rise fall=1

* delays from EN's mid-point, for the datasheet's EN edges
let middle = 0.5 * supply
meas tran en_fall_ser trig v(en) val=$&middle td=$&t_en_fall fall=1 targ v(ser) val=$&middle td=$&t_en_fall fall=1
meas tran en_fall_shu trig v(en) val=$&middle td=$&t_en_fall fall=1 targ v(shu) val=$&middle td=$&t_en_fall rise=1
meas tran en_rise_ser trig v(en) val=$&middle td=$&t_en_rise rise=1 targ v(ser) val=$&middle td=$&t_en_rise rise=1
meas tran en_rise_shu trig v(en) val=$&middle td=$&t_en_rise rise=1 targ v(shu) val=$&middle td=$&t_en_rise fall=1

* levels at the end of each code
let t_10 = 1 * dwell_time - 1n
let t_11 = 2 * dwell_time - 1n
let t_00 = 4 * dwell_time - 1n
let t_01 = 5 * dwell_time - 1n
meas tran ser_en1_in0_v find v(ser) at=$&t_10
meas tran shu_en1_in0_v find v(shu) at=$&t_10
meas tran ser_en1_in1_v find v(ser) at=$&t_11
meas tran shu_en1_in1_v find v(shu) at=$&t_11
meas tran ser_en0_in0_v find v(ser) at=$&t_00
meas tran shu_en0_in0_v find v(shu) at=$&t_00
meas tran ser_en0_in1_v find v(ser) at=$&t_01
meas tran shu_en0_in1_v find v(shu) at=$&t_01

* edges in ns and the worst
let ser_fall_in_ns = ser_fall_in * 1e9
let shu_rise_in_ns = shu_rise_in * 1e9
let ser_rise_in_ns = ser_rise_in * 1e9
let shu_fall_in_ns = shu_fall_in * 1e9
let ser_fall_en_ns = ser_fall_en * 1e9
let shu_rise_en_ns = shu_rise_en * 1e9
let ser_rise_en_ns = ser_rise_en * 1e9
let shu_fall_en_ns = shu_fall_en * 1e9
compose edges values $&ser_fall_in_ns $&shu_rise_in_ns $&ser_rise_in_ns $&shu_fall_in_ns $&ser_fall_en_ns $&shu_rise_en_ns $&ser_rise_en_ns $&shu_fall_en_ns
let edge_ns = vecmax(edges)
compose delays values $&en_fall_ser $&en_fall_shu $&en_rise_ser $&en_rise_shu
let en_delay_ns = vecmax(delays) * 1e9

echo "ser_fall_in_ns = $&ser_fall_in_ns"
echo "shu_rise_in_ns = $&shu_rise_in_ns"
echo "ser_rise_in_ns = $&ser_rise_in_ns"
echo "shu_fall_in_ns = $&shu_fall_in_ns"
echo "ser_fall_en_ns = $&ser_fall_en_ns"
echo "shu_rise_en_ns = $&shu_rise_en_ns"
echo "ser_rise_en_ns = $&ser_rise_en_ns"
echo "shu_fall_en_ns = $&shu_fall_en_ns"
echo "edge_ns = $&edge_ns"
echo "en_delay_ns = $&en_delay_ns"
.endc
.end
