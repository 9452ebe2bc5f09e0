* ==============================================================================
* wireloads.spice: estimated wire capacitance between blocks
* ==============================================================================

* One group a block, on the nets that leave it, to the substrate (VSS). A group is
* removed from the top once its block is drawn and extracted.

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
* Buffer: output to the pad
* ------------------------------------------------------------------------------
.subckt wires_buffer out vss
Cout  out vss 40f
.ends wires_buffer
