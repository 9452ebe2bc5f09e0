# ==============================================================================
# buffer.tcl: source follower output buffer, placed and wired
# ==============================================================================

drc off
units internal
snap internal
load buffer

# ------------------------------------------------------------------------------
# Drawing helpers
# ------------------------------------------------------------------------------

source layout/draw.tcl

# ------------------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------------------

# contact pitch of the 0.5 um and 0.15 um fingers, strip half width, gate pads
set pitch_long  0.79
set pitch_short 0.48
set strip       0.115
set pad_half    0.23
set pad_low     2.66
set bar_top     2.89
set pad_y       2.775

# contact columns: M2, M3 and M1 from left to right on one row at y = 0
set x_m3        0.0
set x_m3_first  [expr {$x_m3 - 40 * $pitch_long}]
set x_m3_last   [expr {$x_m3 + 40 * $pitch_long}]
set x_m2        [expr {$x_m3_first - 1.5 - $pitch_long}]
set x_m1_first  [expr {$x_m3_last + 2.0}]
set x_m1        [expr {$x_m1_first + 12 * $pitch_short}]
set x_m1_last   [expr {$x_m1 + 12 * $pitch_short}]

# gate joiners beside the outer columns
set x_ibias     [expr {$x_m2 - $pitch_long - 0.6}]
set x_in_left   [expr {$x_m1_first - 0.6}]
set x_in_right  [expr {$x_m1_last + 0.6}]
set x_in_riser  46.35

# substrate ring (VSS), supply edge and source strap
set x_ring_left  -36.4
set x_ring_right 46.7
set y_ring       3.6
set y_top        7.0
set y_source_low -5.0

# R1, turned so that its ends face left (SOURCE) and right (SERIES)
set x_r1         52.1
set y_r1         -2.8

# output MIM line, with the generator's offsets within a 30 um unit
set mim_pitch    33.06
set y_mim        -22.5
set x_mim_first  [expr {$x_ring_left - 0.1 + 15.93}]
set capm_offset  -0.73
set plate_half_x 15.93
set plate_half_y 15.2
set top_plate_y  14.805
set y_series     [expr {$y_mim + 16.6}]

proc column_long {x k} {
    global pitch_long
    return [expr {$x + ($k - 40) * $pitch_long}]
}

proc column_short {k} {
    global x_m1 pitch_short
    return [expr {$x_m1 + ($k - 12) * $pitch_short}]
}

# ------------------------------------------------------------------------------
# Devices
# ------------------------------------------------------------------------------

device M2 nfet_01v8 $x_m2 0.0 w 4 l 0.5 nf 2 guard 0
device M3 nfet_01v8 $x_m3 0.0 w 5 l 0.5 nf 80 guard 0
device M1 nfet_01v8 $x_m1 0.0 w 5 l 0.15 nf 24 guard 0

# ------------------------------------------------------------------------------
# IBIAS: mirror gates and the diode
# ------------------------------------------------------------------------------

# M2's gate pads sit 0.5 um nearer the row than M3's, so the bars step down
# over M2 to reach them.
set x_bar_left  [expr {$x_ibias - $strip}]
set x_bar_right [expr {$x_m3_last - $pitch_long / 2.0 + $pad_half}]
foreach side {1 -1} {
    rect m1 $x_bar_left [expr {$side * $pad_low}] $x_bar_right [expr {$side * $bar_top}]
    rect m1 [expr {$x_m2 - $pitch_long / 2.0 - $pad_half}] [expr {$side * 2.16}] \
            [expr {$x_m2 + $pitch_long / 2.0 + $pad_half}] [expr {$side * $bar_top}]
}
vbar m1 $x_ibias [expr {-$bar_top}] $bar_top [expr {2 * $strip}]

# diode: M2's middle strip to both bars
vbar m1 $x_m2 [expr {-$bar_top}] $bar_top [expr {2 * $strip}]

# IBIAS out to the left edge
via1 $x_ibias 0.0
hbar m2 0.0 [expr {$x_ring_left - 1.0}] [expr {$x_ibias + 0.13}] 0.5

# ------------------------------------------------------------------------------
# IN: follower gates
# ------------------------------------------------------------------------------

foreach side {1 -1} {
    rect m1 [expr {$x_in_left - $strip}] [expr {$side * $pad_low}] \
            [expr {$x_in_right + $strip}] [expr {$side * $bar_top}]
}
foreach x [list $x_in_left $x_in_right] {
    vbar m1 $x [expr {-$bar_top}] $bar_top [expr {2 * $strip}]
}

# gate tracks over both bars, and the riser to the top edge
foreach side {1 -1} {
    rect m2 [expr {$x_in_left - 0.2}] [expr {$side * 2.595}] [expr {$x_in_riser + 0.25}] [expr {$side * 3.5}]
    for {set x [expr {$x_m1_first + 0.4}]} {$x < $x_m1_last} {set x [expr {$x + 2.0}]} {
        via1 $x [expr {$side * $pad_y}]
    }
}
vbar m2 $x_in_riser 2.595 $y_top 0.5

# ------------------------------------------------------------------------------
# Source and drain columns
# ------------------------------------------------------------------------------

# M2 sources (VSS) to the upper strap. Its fingers are 4 um, so only two vias fit.
foreach k {-1 1} {
    foreach dy {0.9 1.5} {
        via1 [expr {$x_m2 + $k * $pitch_long}] $dy
    }
}

# M3 sources (VSS) on the even columns go up, drains (SOURCE) on the odd go down
for {set k 0} {$k <= 80} {incr k} {
    set offsets [expr {$k % 2 == 0 ? {0.9 1.5 2.1} : {-0.9 -1.5 -2.1}}]
    foreach dy $offsets {
        via1 [column_long $x_m3 $k] $dy
    }
}

# M1 drains (VDD) on the odd columns go up, sources (SOURCE) on the even go down
for {set k 0} {$k <= 24} {incr k} {
    set offsets [expr {$k % 2 == 1 ? {0.9 1.5 2.1} : {-0.9 -1.5 -2.1}}]
    foreach dy $offsets {
        via1 [column_short $k] $dy
    }
}

# ------------------------------------------------------------------------------
# Straps, sized for the follower's 7.5 mA
# ------------------------------------------------------------------------------

# Each strap is metal2 inside the row and metal3 out of it, joined by one via2
# area over the whole strap. The kit allows an average of 2.8 mA per um on
# metal2 and 6.8 mA per um on metal3, so the full current leaves the row on
# metal3 at least 4 um wide.

# VSS: M2 and M3 sources, up to the top edge
set x_vss_left  [expr {$x_m2 - $pitch_long - 0.13}]
set x_vss_right [expr {$x_m3_last + 0.13}]
rect m2 $x_vss_left 0.6 $x_vss_right 2.4
rect m3 $x_vss_left 0.6 $x_vss_right $y_top
via via2 [expr {$x_vss_left + 0.3}] 0.8 [expr {$x_vss_right - 0.3}] 2.2

# VDD: M1 drains, up to the top edge
set x_vdd_left  [expr {[column_short 1] - 0.13}]
set x_vdd_right [expr {[column_short 23] + 0.13}]
rect m2 $x_vdd_left 0.6 $x_vdd_right 2.4
rect m3 $x_vdd_left 0.6 $x_vdd_right $y_top
via via2 [expr {$x_vdd_left + 0.3}] 0.8 [expr {$x_vdd_right - 0.3}] 2.2

# SOURCE: M3 drains and M1 sources, down below the row and on to R1
set x_source_left  [expr {[column_long $x_m3 1] - 0.13}]
set x_source_right [expr {$x_m1_last + 0.13}]
rect m2 $x_source_left -2.4 $x_source_right -0.6
rect m3 $x_source_left $y_source_low [expr {$x_r1 - 1.7}] -0.6
via via2 [expr {$x_source_left + 0.3}] -2.2 [expr {$x_source_right - 0.3}] -0.8

# ------------------------------------------------------------------------------
# Substrate ring, VSS
# ------------------------------------------------------------------------------

tap_line $x_ring_left [expr {-$y_ring}] $x_ring_right [expr {-$y_ring}]
tap_line $x_ring_left $y_ring $x_ring_right $y_ring
tap_line $x_ring_left [expr {-$y_ring}] $x_ring_left $y_ring
tap_line $x_ring_right [expr {-$y_ring}] $x_ring_right $y_ring

# ring up to the VSS strap
for {set x -32.0} {$x < $x_vss_right - 1.0} {set x [expr {$x + 8.0}]} {
    via via1 [expr {$x - 0.2}] [expr {$y_ring - 0.2}] [expr {$x + 0.2}] [expr {$y_ring + 0.2}]
    via via2 [expr {$x - 0.2}] [expr {$y_ring - 0.2}] [expr {$x + 0.2}] [expr {$y_ring + 0.2}]
}

# ------------------------------------------------------------------------------
# Series resistor
# ------------------------------------------------------------------------------

turned_device R1 res_generic_po $x_r1 $y_r1 90 w 5 l 3 guard 0

# SOURCE end
set x_r1_source [expr {$x_r1 - 2.6}]
via via1 [expr {$x_r1_source - 0.7}] [expr {$y_r1 - 1.8}] [expr {$x_r1_source + 0.7}] [expr {$y_r1 + 1.8}]
via via2 [expr {$x_r1_source - 0.7}] [expr {$y_r1 - 1.8}] [expr {$x_r1_source + 0.7}] [expr {$y_r1 + 1.8}]

# SERIES end, up to metal4 and down to the plate bar
set x_r1_series [expr {$x_r1 + 2.6}]
foreach cut {via1 via2 via3} {
    via $cut [expr {$x_r1_series - 0.7}] [expr {$y_r1 - 1.8}] [expr {$x_r1_series + 0.7}] [expr {$y_r1 + 1.8}]
}
rect m4 [expr {$x_r1_series - 0.8}] [expr {$y_series - 0.5}] [expr {$x_r1_series + 0.8}] [expr {$y_r1 + 1.9}]

# ------------------------------------------------------------------------------
# Output MIM line
# ------------------------------------------------------------------------------

# The four bottom plates are joined into one metal3 strap (OUT), and each top
# plate has its own metal4 stub to the SERIES bar above the line.
for {set k 0} {$k < 4} {incr k} {
    set x [expr {$x_mim_first + $k * $mim_pitch}]
    device C[expr {$k + 1}] cap_mim_m3_1 $x $y_mim w 30 l 30
    set x_stub [expr {$x + $capm_offset}]
    rect m4 [expr {$x_stub - 0.5}] [expr {$y_mim + $top_plate_y - 0.5}] [expr {$x_stub + 0.5}] $y_series
}
set x_mim_left  [expr {$x_mim_first - $plate_half_x}]
set x_mim_right [expr {$x_mim_first + 3 * $mim_pitch + $plate_half_x}]
rect m3 $x_mim_left [expr {$y_mim - $plate_half_y}] $x_mim_right [expr {$y_mim + $plate_half_y}]
hbar m4 $y_series [expr {$x_mim_first + $capm_offset - 0.5}] [expr {$x_mim_first + 3 * $mim_pitch + $capm_offset + 0.5}] 1.0

# ------------------------------------------------------------------------------
# Pins and output
# ------------------------------------------------------------------------------

net_label SOURCE m3 [expr {$x_r1 - 6.0}] [expr {$y_source_low + 1.0}]
net_label SERIES m4 [expr {$x_r1_series}] [expr {$y_series}]

pin IN    m2 $x_in_riser [expr {$y_top - 0.5}]
pin OUT   m3 [expr {$x_mim_first + $mim_pitch / 2.0}] [expr {$y_mim - $plate_half_y + 0.5}]
pin IBIAS m2 [expr {$x_ring_left - 0.7}] 0.0
pin VDD   m3 $x_m1 [expr {$y_top - 0.5}]
pin VSS   m3 0.0 [expr {$y_top - 0.5}]

select top cell
file mkdir build/layout
gds write build/layout/buffer.gds
quit -noprompt
