# ==============================================================================
# lna_core.tcl: cascode LNA core, placed and wired
# ==============================================================================

drc off
units internal
snap internal
load lna_core

# ------------------------------------------------------------------------------
# Drawing helpers
# ------------------------------------------------------------------------------

source layout/draw.tcl

# Stack from metal1 up to the given metal, centred on x y
proc stack {x y top} {
    set cuts [dict get {m3 {via1 via2} m4 {via1 via2 via3}} $top]
    foreach cut $cuts {
        via $cut [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    }
}

# Closed ring of tap lines through the corners x1 y1 and x2 y2
proc tap_ring {x1 y1 x2 y2 {diffusion psd}} {
    tap_line $x1 $y1 $x2 $y1 $diffusion
    tap_line $x1 $y2 $x2 $y2 $diffusion
    tap_line $x1 $y1 $x1 $y2 $diffusion
    tap_line $x2 $y1 $x2 $y2 $diffusion
}

# ------------------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------------------

# a 5 um by 0.15 um nfet finger: pitch, strip half width, gate pad rows
set pitch      0.48
set strip      0.115
set pad_y      2.775
set pad_half   0.115
set bar_top    2.89

set y_m1       0.0
set y_m2       8.5
set x_m1_end   [expr {200 * $pitch / 2.0}]
set x_m2_end   [expr {100 * $pitch / 2.0}]
set x_join     [expr {$x_m1_end + 0.6}]
set x_m3       [expr {$x_m1_end + 1.2 + $pitch}]
set x_dummy    [expr {$x_m3 + 4 * $pitch}]

# p-well taps (SRC), n-well ring (DNW) and substrate ring (VSS), centre lines
set x_ring     53.0
set y_ring     3.6
set x_nwell    54.2
set y_nwell    4.7
set x_sub      55.45
set y_sub_low  -5.85
set y_sub_top  12.1
set y_src_low  -12.0

# deep n-well edge, and the n-well ring's edges either side of it
set x_dnw      54.5
set y_dnw      5.0
set nwell_in   1.1
set nwell_out  0.5

set x_dc       -88.46
set y_dc       15.05
set x_r1       -57.8
set y_r1       15.0
set y_bank     15.5
set x_right    59.5
set y_r2       23.0
set x_c9       73.73
set y_c9       12.0
set y_r4       10.0
set y_dnw_run  -8.0

# 25 um MIM units: metal3 plate, column pitch and top plate centre in a column
set mim_plate  26.86
set mim_pitch  28.06
set mim_top    12.7

# metal3 half width of the 20 um MIM unit, and R4 beyond it
set c9_half    10.93
set x_r4       [expr {$x_c9 + $c9_half + 3.5}]

# contact column k of a finger array centred on x
proc column {x fingers k} {
    global pitch
    return [expr {$x - $fingers * $pitch / 2.0 + $k * $pitch}]
}

# left edge of column k of a MIM array centred on x
proc mim_left {x count k} {
    global mim_plate mim_pitch
    return [expr {$x - ($count * $mim_pitch - ($mim_pitch - $mim_plate)) / 2.0 + $k * $mim_pitch}]
}

# ------------------------------------------------------------------------------
# Input row: dummy, M3 half, M1, M3 half, dummy
# ------------------------------------------------------------------------------

set fet {w 5 l 0.15 guard 0}

device DL  nfet_01v8 [expr {-$x_dummy}] $y_m1 {*}$fet nf 2
device M3A nfet_01v8 [expr {-$x_m3}]    $y_m1 {*}$fet nf 2
device M1  nfet_01v8 0.0                $y_m1 {*}$fet nf 200
device M3B nfet_01v8 $x_m3              $y_m1 {*}$fet nf 2
device DR  nfet_01v8 $x_dummy           $y_m1 {*}$fet nf 2

# M1 gate bars, joined round both ends
rect m1 [expr {-$x_join - $pad_half}] [expr {$y_m1 + 2.66}] [expr {$x_join + $pad_half}] [expr {$y_m1 + $bar_top}]
rect m1 [expr {-$x_join - $pad_half}] [expr {$y_m1 - $bar_top}] [expr {$x_join + $pad_half}] [expr {$y_m1 - 2.66}]
foreach side {-1 1} {
    set x [expr {$side * $x_join}]
    rect m1 [expr {$x - $pad_half}] [expr {$y_m1 - $bar_top}] [expr {$x + $pad_half}] [expr {$y_m1 + $bar_top}]
}

# M1 sources, the even columns, down to the SRC strap
for {set k 0} {$k <= 200} {incr k 2} {
    foreach dy {-2.1 -1.5 -0.9} {
        via1 [column 0.0 200 $k] [expr {$y_m1 + $dy}]
    }
}

# M1 drains, the odd columns, up to the CASC strap
for {set k 1} {$k < 200} {incr k 2} {
    foreach dy {0.9 1.5 2.1} {
        via1 [column 0.0 200 $k] [expr {$y_m1 + $dy}]
    }
}

# SRC strap
set x_src [expr {$x_m1_end + 0.13}]
rect m2 [expr {-$x_src}] [expr {$y_m1 - 2.4}] $x_src [expr {$y_m1 - 0.6}]
rect m3 [expr {-$x_src}] $y_src_low $x_src [expr {$y_m1 - 0.6}]
via via2 [expr {-$x_src + 0.3}] [expr {$y_m1 - 2.2}] [expr {$x_src - 0.3}] [expr {$y_m1 - 0.8}]

# CASC strap
set x_casc [expr {$x_m1_end - $pitch + 0.13}]
rect m2 [expr {-$x_casc}] [expr {$y_m1 + 0.6}] $x_casc [expr {$y_m1 + 2.4}]
rect m3 [expr {-$x_casc}] [expr {$y_m1 + 0.6}] $x_casc [expr {$y_m1 + 2.4}]
via via2 [expr {-$x_casc + 0.3}] [expr {$y_m1 + 0.8}] [expr {$x_casc - 0.3}] [expr {$y_m1 + 2.2}]

# GATE tracks over both bars
set x_gate_track [expr {$x_m1_end + 0.5}]
rect m2 [expr {-$x_gate_track}] [expr {$y_m1 + 2.595}] $x_gate_track [expr {$y_m1 + 3.5}]
rect m2 [expr {-$x_gate_track}] [expr {$y_m1 - 3.5}] $x_gate_track [expr {$y_m1 - 2.595}]
for {set x [expr {-$x_m1_end + 1.0}]} {$x < $x_m1_end} {set x [expr {$x + 2.0}]} {
    via1 $x [expr {$y_m1 + $pad_y}]
    via1 $x [expr {$y_m1 - $pad_y}]
}

# ------------------------------------------------------------------------------
# Replica halves and dummies
# ------------------------------------------------------------------------------

set y_ibias 4.45
foreach side {-1 1} {
    set c1 [expr {$side * $x_m3}]
    set c0 [expr {$c1 - $pitch}]
    set c2 [expr {$c1 + $pitch}]

    # diode: drain strip to both gate pads
    rect m1 [expr {$c1 - $strip}] [expr {$y_m1 - $bar_top}] [expr {$c1 + $strip}] [expr {$y_m1 + $bar_top}]
    rect m1 [expr {$c1 - $strip}] [expr {$y_m1 + 2.66}] [expr {$c1 + 0.385}] [expr {$y_m1 + $bar_top}]
    rect m1 [expr {$c1 - 0.385}] [expr {$y_m1 - $bar_top}] [expr {$c1 + $strip}] [expr {$y_m1 - 2.66}]

    # drain up to the IBIAS track
    via1 $c1 [expr {$y_m1 + 2.0}]
    rect m2 [expr {$c1 - 0.13}] [expr {$y_m1 + 1.82}] [expr {$c1 + 0.13}] [expr {$y_ibias + 0.25}]

    # sources joined on metal2 and run out to the VSS ring over the wells
    set outer [expr {$side > 0 ? $c2 : $c0}]
    via1 $c0 [expr {$y_m1 - 1.5}]
    via1 $c2 [expr {$y_m1 - 1.5}]
    via1 [expr {$side * $x_sub}] [expr {$y_m1 - 1.5}]
    rect m2 [expr {$c0 - 0.13}] [expr {$y_m1 - 1.68}] [expr {$c2 + 0.13}] [expr {$y_m1 - 1.32}]
    rect m2 [expr {min($outer, $side * $x_sub)}] [expr {$y_m1 - 1.68}] \
            [expr {max($outer, $side * $x_sub)}] [expr {$y_m1 - 1.32}]

    # dummy shorted to the p-well tap, SRC
    set d [expr {$side * $x_dummy}]
    set dummy_in  [expr {$d - $side * ($pitch + $strip)}]
    set dummy_out [expr {$d + $side * ($pitch + $strip)}]
    rect m1 [expr {min($dummy_in, $dummy_out)}] [expr {$y_m1 - $bar_top}] \
            [expr {max($dummy_in, $dummy_out)}] [expr {$y_m1 + $bar_top}]
    rect m1 [expr {min($dummy_out, $side * $x_ring)}] [expr {$y_m1 - 0.3}] \
            [expr {max($dummy_out, $side * $x_ring)}] [expr {$y_m1 + 0.3}]
}

# IBIAS track from R1 to both replica drains
rect m2 [expr {$x_r1 - 0.13}] [expr {$y_ibias - 0.25}] [expr {$x_m3 + 0.13}] [expr {$y_ibias + 0.25}]

# ------------------------------------------------------------------------------
# Cascode row
# ------------------------------------------------------------------------------

device M2 nfet_01v8 0.0 $y_m2 {*}$fet nf 100

# CG bars, joined round both ends
set x_cg_join [expr {$x_m2_end + 0.6}]
rect m1 [expr {-$x_cg_join - $pad_half}] [expr {$y_m2 + 2.66}] [expr {$x_cg_join + $pad_half}] [expr {$y_m2 + $bar_top}]
rect m1 [expr {-$x_cg_join - $pad_half}] [expr {$y_m2 - $bar_top}] [expr {$x_cg_join + $pad_half}] [expr {$y_m2 - 2.66}]
foreach side {-1 1} {
    set x [expr {$side * $x_cg_join}]
    rect m1 [expr {$x - $pad_half}] [expr {$y_m2 - $bar_top}] [expr {$x + $pad_half}] [expr {$y_m2 + $bar_top}]
}

# M2 sources (CASC) on the even columns, drains (OUT) on the odd ones
for {set k 0} {$k <= 100} {incr k} {
    set offsets [expr {$k % 2 == 0 ? {-2.1 -1.5 -0.9} : {0.9 1.5 2.1}}]
    foreach dy $offsets {
        via1 [column 0.0 100 $k] [expr {$y_m2 + $dy}]
    }
}

# CASC strap and riser from the M1 strap
set x_casc2 [expr {$x_m2_end + 0.13}]
rect m2 [expr {-$x_casc2}] [expr {$y_m2 - 2.4}] $x_casc2 [expr {$y_m2 - 0.6}]
rect m3 [expr {-$x_casc2}] [expr {$y_m1 + 0.6}] $x_casc2 [expr {$y_m2 - 0.6}]
via via2 [expr {-$x_casc2 + 0.3}] [expr {$y_m2 - 2.2}] [expr {$x_casc2 - 0.3}] [expr {$y_m2 - 0.8}]

# OUT strap, run out to the tank
set x_out [expr {$x_m2_end - $pitch + 0.13}]
set x_out_end [expr {$x_c9 - $c9_half - 1.4}]
rect m2 [expr {-$x_out}] [expr {$y_m2 + 0.6}] $x_out [expr {$y_m2 + 2.4}]
rect m3 [expr {-$x_out}] [expr {$y_m2 + 0.6}] $x_out_end [expr {$y_m2 + 2.4}]
via via2 [expr {-$x_out + 0.3}] [expr {$y_m2 + 0.8}] [expr {$x_out - 0.3}] [expr {$y_m2 + 2.2}]

# ------------------------------------------------------------------------------
# Isolated p-well of M1 and M3, SRC
# ------------------------------------------------------------------------------

# The input row sits in its own p-well over a deep n-well, with its body on
# SRC, so the VSS bond carries no signal into M1 through the substrate.
tap_ring [expr {-$x_ring}] [expr {-$y_ring}] $x_ring $y_ring

# p-well taps up to the SRC strap on metal3
rect m3 [expr {-$x_ring - 0.3}] [expr {$y_m1 - 2.0}] [expr {$x_ring + 0.3}] [expr {$y_m1 - 0.6}]
foreach side {-1 1} {
    set x [expr {$side * $x_ring}]
    rect m3 [expr {$x - 0.3}] [expr {$y_m1 - 2.0}] [expr {$x + 0.3}] [expr {$y_m1 + 1.3}]
    stack $x [expr {$y_m1 + 1.0}] m3
}

# deep n-well and its n-well ring, DNW
rect dnwell [expr {-$x_dnw}] [expr {-$y_dnw}] $x_dnw $y_dnw
rect nwell [expr {-$x_dnw - $nwell_out}] [expr {-$y_dnw - $nwell_out}] [expr {$x_dnw + $nwell_out}] [expr {-$y_dnw + $nwell_in}]
rect nwell [expr {-$x_dnw - $nwell_out}] [expr {$y_dnw - $nwell_in}] [expr {$x_dnw + $nwell_out}] [expr {$y_dnw + $nwell_out}]
rect nwell [expr {-$x_dnw - $nwell_out}] [expr {-$y_dnw - $nwell_out}] [expr {-$x_dnw + $nwell_in}] [expr {$y_dnw + $nwell_out}]
rect nwell [expr {$x_dnw - $nwell_in}] [expr {-$y_dnw - $nwell_out}] [expr {$x_dnw + $nwell_out}] [expr {$y_dnw + $nwell_out}]
tap_ring [expr {-$x_nwell}] [expr {-$y_nwell}] $x_nwell $y_nwell nsd

# ------------------------------------------------------------------------------
# Substrate ring, VSS
# ------------------------------------------------------------------------------

tap_ring [expr {-$x_sub}] $y_sub_low $x_sub $y_sub_top

# ------------------------------------------------------------------------------
# DC block and R1
# ------------------------------------------------------------------------------

device CDC cap_mim_m3_1 $x_dc $y_dc w 25 l 25 nx 2 ny 2

# bottom plates (GATE) joined on metal3
set x_dc_left  [mim_left $x_dc 2 0]
set x_dc_right [expr {2 * $x_dc - $x_dc_left}]
rect m3 $x_dc_left [expr {$y_dc - 26.0}] $x_dc_right [expr {$y_dc + 26.0}]

# top plates (IN) joined above the array
set y_in [expr {$y_dc + 26.6}]
foreach k {0 1} {
    set x [expr {[mim_left $x_dc 2 $k] + $mim_top}]
    rect m4 [expr {$x - 0.26}] $y_in [expr {$x + 0.26}] [expr {$y_in + 1.5}]
}
rect m4 [expr {$x_dc_left + $mim_top - 0.26}] [expr {$y_in + 0.5}] \
        [expr {[mim_left $x_dc 2 1] + $mim_top + 0.26}] [expr {$y_in + 1.5}]

device R1 res_high_po_0p35 $x_r1 $y_r1 l 25 guard 0

# IBIAS end
via1 $x_r1 [expr {$y_r1 - 13.5}]
rect m2 [expr {$x_r1 - 0.13}] [expr {$y_r1 - 13.68}] [expr {$x_r1 + 0.13}] [expr {$y_ibias + 0.25}]

# GATE end to the bottom plates
set y_gate [expr {$y_r1 + 13.5}]
via1 $x_r1 $y_gate
rect m2 [expr {$x_r1 - 2.4}] [expr {$y_gate - 0.18}] [expr {$x_r1 + 0.13}] [expr {$y_gate + 0.18}]
via via2 [expr {$x_r1 - 2.3}] [expr {$y_gate - 0.2}] [expr {$x_r1 - 1.9}] [expr {$y_gate + 0.2}]
rect m3 [expr {$x_dc_right - 0.5}] [expr {$y_gate - 0.3}] [expr {$x_r1 - 1.8}] [expr {$y_gate + 0.3}]

# GATE from the lower bar track to the bottom plates
set x_gate_via [expr {$x_dc_right - 1.46}]
rect m2 [expr {$x_gate_via - 0.1}] [expr {$y_m1 - 3.5}] [expr {-$x_gate_track}] [expr {$y_m1 - 2.595}]
via via2 $x_gate_via [expr {$y_m1 - 3.4}] [expr {$x_gate_via + 1.2}] [expr {$y_m1 - 2.7}]

# ------------------------------------------------------------------------------
# Cascode gate decoupling and R2
# ------------------------------------------------------------------------------

set y_cg_bank [expr {$y_bank + 13.3}]
device CCG cap_mim_m3_1 0.0 $y_cg_bank w 25 l 25 nx 4 ny 1

# Bottom plates joined on metal3 and taken down to the SRC strap beside the
# input row. The cascode gate is grounded on M1's own return, so the VSS bond
# stays out of the input match.
set x_bank [expr {-[mim_left 0.0 4 0]}]
rect m3 [expr {-$x_bank}] [expr {$y_cg_bank - 12.7}] $x_bank [expr {$y_cg_bank + 12.7}]
rect m3 [expr {-$x_ring + 0.3}] [expr {$y_m1 - 2.0}] [expr {-$x_ring + 2.3}] [expr {$y_bank + 1.0}]

# top plates (CG) on a bar below the bank
set y_cg_bar [expr {$y_bank - 1.0}]
for {set k 0} {$k < 4} {incr k} {
    set x [expr {[mim_left 0.0 4 $k] + $mim_top}]
    rect m4 [expr {$x - 0.26}] [expr {$y_cg_bar + 0.5}] [expr {$x + 0.26}] [expr {$y_cg_bank - 12.1}]
}
rect m4 [expr {-$x_bank + $mim_top - 0.26}] [expr {$y_cg_bar - 0.5}] [expr {$x_right + 0.5}] [expr {$y_cg_bar + 0.5}]

# CG from the cascode gate bars up to the bar
set x_cg [expr {-$x_cg_join}]
via1 $x_cg [expr {$y_m2 + $pad_y}]
rect m2 [expr {$x_cg - 0.13}] [expr {$y_m2 + $pad_y}] [expr {$x_cg + 0.13}] [expr {$y_cg_bar - 0.8}]
via via2 [expr {$x_cg - 0.2}] [expr {$y_cg_bar - 1.2}] [expr {$x_cg + 0.2}] [expr {$y_cg_bar - 0.8}]
via via3 [expr {$x_cg - 0.2}] [expr {$y_cg_bar - 0.5}] [expr {$x_cg + 0.2}] [expr {$y_cg_bar - 0.1}]
rect m3 [expr {$x_cg - 0.3}] [expr {$y_cg_bar - 1.3}] [expr {$x_cg + 0.3}] [expr {$y_cg_bar}]

device R2 res_high_po_0p35 $x_right $y_r2 l 10 guard 0

# CG end down to the bar
set y_r2_cg [expr {$y_r2 - 6.0}]
stack $x_right $y_r2_cg m4
rect m4 [expr {$x_right - 0.5}] [expr {$y_cg_bar - 0.5}] [expr {$x_right + 0.5}] [expr {$y_r2_cg + 0.3}]

# ------------------------------------------------------------------------------
# Tank trim and de-Q
# ------------------------------------------------------------------------------

device C9 cap_mim_m3_1 $x_c9 $y_c9 w 20 l 20
device R3 res_high_po_2p85 $x_right $y_c9 w 2.85 l 1.5 guard 0

# OUT: R3 lower end and C9 top plate
via via1 [expr {$x_right - 1.2}] [expr {$y_c9 - 2.5}] [expr {$x_right - 0.2}] [expr {$y_c9 - 1.0}]
via via2 [expr {$x_right + 0.2}] [expr {$y_c9 - 2.7}] [expr {$x_right + 1.2}] [expr {$y_c9 - 1.3}]
rect m2 [expr {$x_right - 1.3}] [expr {$y_c9 - 2.8}] [expr {$x_right + 1.3}] [expr {$y_c9 - 0.9}]
via via3 [expr {$x_out_end - 1.3}] [expr {$y_m2 + 0.8}] [expr {$x_out_end - 0.2}] [expr {$y_m2 + 2.2}]
rect m4 [expr {$x_out_end - 1.4}] [expr {$y_m2 + 0.6}] [expr {$x_c9 - $c9_half + 1.4}] [expr {$y_m2 + 2.4}]

# VDD: R3 upper end, R2 upper end and C9 bottom plate
via via1 [expr {$x_right - 1.2}] [expr {$y_c9 + 1.0}] [expr {$x_right - 0.2}] [expr {$y_c9 + 2.5}]
via via2 [expr {$x_right + 0.2}] [expr {$y_c9 + 1.1}] [expr {$x_right + 1.2}] [expr {$y_c9 + 2.4}]
rect m2 [expr {$x_right - 1.3}] [expr {$y_c9 + 0.9}] [expr {$x_right + 1.3}] [expr {$y_c9 + 2.6}]
rect m3 $x_right [expr {$y_c9 + 0.8}] [expr {$x_c9 - $c9_half + 1.0}] [expr {$y_c9 + 2.7}]

set y_r2_vdd [expr {$y_r2 + 6.0}]
stack $x_right $y_r2_vdd m3
rect m3 [expr {$x_right - 0.3}] [expr {$y_r2_vdd - 0.4}] [expr {$x_c9 - $c9_half + 1.4}] [expr {$y_r2_vdd + 0.4}]
rect m3 [expr {$x_c9 - $c9_half + 0.4}] [expr {$y_c9 + 9.0}] [expr {$x_c9 - $c9_half + 1.4}] [expr {$y_r2_vdd + 0.4}]

# ------------------------------------------------------------------------------
# Deep n-well tie
# ------------------------------------------------------------------------------

# R4 ties DNW to VDD, so the deep n-well floats at RF
device R4 res_high_po_0p35 $x_r4 $y_r4 l 20 guard 0

# VDD end to C9's bottom plate
set y_r4_vdd [expr {$y_r4 + 11.0}]
stack $x_r4 $y_r4_vdd m3
rect m3 [expr {$x_c9 + $c9_half - 1.0}] [expr {$y_r4_vdd - 0.4}] [expr {$x_r4 + 0.3}] [expr {$y_r4_vdd + 0.4}]

# DNW end along the bottom edge to the n-well ring
set y_r4_dnw [expr {$y_r4 - 11.0}]
set x_dnw_drop 50.0
via1 $x_r4 $y_r4_dnw
via1 $x_dnw_drop [expr {-$y_nwell}]
rect m2 [expr {$x_r4 - 0.13}] [expr {$y_dnw_run - 0.2}] [expr {$x_r4 + 0.13}] $y_r4_dnw
rect m2 [expr {$x_dnw_drop - 0.13}] [expr {$y_dnw_run - 0.2}] [expr {$x_dnw_drop + 0.13}] [expr {-$y_nwell}]
rect m2 [expr {$x_dnw_drop - 0.13}] [expr {$y_dnw_run - 0.2}] [expr {$x_r4 + 0.13}] [expr {$y_dnw_run + 0.2}]

# ------------------------------------------------------------------------------
# Pins and output
# ------------------------------------------------------------------------------

pin IN    m4 [expr {$x_dc - 10.0}] [expr {$y_in + 1.0}]
pin SRC   m3 0.0 [expr {$y_src_low + 1.0}]
pin OUT   m3 36.0 [expr {$y_m2 + 1.5}]
pin IBIAS m2 [expr {$x_r1 + 1.0}] $y_ibias
pin VDD   m3 [expr {$x_right + 2.0}] $y_r2_vdd
pin VSS   m1 [expr {-$x_sub + 0.12}] $y_m1
pin DNW   m2 [expr {$x_r4 - 2.0}] $y_dnw_run

# M1's gate and drain, named for the receive-off probes
net_label GATE m2 0.0 [expr {$y_m1 + 3.0}]
net_label CASC m3 0.0 [expr {$y_m1 + 0.7}]

select top cell
file mkdir build/layout
gds write build/layout/lna_core.gds
quit -noprompt
