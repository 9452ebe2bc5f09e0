* ==============================================================================
* wireloads.spice: estimated wire capacitance between blocks
* ==============================================================================

* One group a block, on the nets that leave it, to the substrate (VSS). A group is
* removed from the top once its block is drawn and extracted.

* ------------------------------------------------------------------------------
* Attenuator: RF line ends and control lines
* ------------------------------------------------------------------------------
.subckt wires_atten in out s1 s2 s3 s4 s5 p1 p2 p3 p4 p5 vss
Cin   in  vss 40f
Cout  out vss 30f
Cs1   s1  vss 3f
Cs2   s2  vss 3f
Cs3   s3  vss 3f
Cs4   s4  vss 3f
Cs5   s5  vss 3f
Cp1   p1  vss 3f
Cp2   p2  vss 3f
Cp3   p3  vss 3f
Cp4   p4  vss 3f
Cp5   p5  vss 3f
.ends wires_atten

* ------------------------------------------------------------------------------
* Switch drivers: control pin routing
* ------------------------------------------------------------------------------
.subckt wires_sw_driver att1 att2 att3 att4 att5 vss
Catt1 att1 vss 10f
Catt2 att2 vss 10f
Catt3 att3 vss 10f
Catt4 att4 vss 10f
Catt5 att5 vss 10f
.ends wires_sw_driver

* ------------------------------------------------------------------------------
* LNA core: gate feed, source pad and tank
* ------------------------------------------------------------------------------
.subckt wires_lna_core in src tank vss
Cin   in   vss 20f
Csrc  src  vss 30f
Ctank tank vss 30f
.ends wires_lna_core

* ------------------------------------------------------------------------------
* Bias: mirror outputs and enable
* ------------------------------------------------------------------------------
.subckt wires_bias en ilna ibuf vss
Cen   en   vss 10f
Cilna ilna vss 20f
Cibuf ibuf vss 20f
.ends wires_bias

* ------------------------------------------------------------------------------
* Buffer: output to the pad
* ------------------------------------------------------------------------------
.subckt wires_buffer out vss
Cout  out vss 40f
.ends wires_buffer
