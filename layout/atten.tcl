# ==============================================================================
# atten.tcl: switched pi attenuator, placed and wired
# ==============================================================================

package require json

drc off
load atten

# ------------------------------------------------------------------------------
# Sizes from the table
# ------------------------------------------------------------------------------

set table_file [open xschem/atten_values.json]
set table [json::json2dict [read $table_file]]
close $table_file

set finger       5.0
set pitch        0.48
set arm_width    [dict get $table arm_width]
set gate_length  [dict get $table gate_length]
set bleed_length [dict get $table bleed_length]
set bypass       [dict get $table bypass]
set sections     [dict get $table sections]

proc fingers {width} {
    global finger
    return [expr {max(1, round($width / $finger))}]
}

set nf_bypass [fingers [dict get $bypass series_switch]]
set nf_bypass_shunt [fingers [dict get $bypass shunt_switch]]
set nf_series_max 1
set nf_shunt_max 1
foreach section $sections {
    set nf_series_max [expr {max($nf_series_max, [fingers [dict get $section series_switch]])}]
    set nf_shunt_max [expr {max($nf_shunt_max, [fingers [dict get $section shunt_switch]])}]
}

# ------------------------------------------------------------------------------
# Drawing helpers
# ------------------------------------------------------------------------------

proc um {value} {
    return [format %.3fum [expr {round($value * 200.0) / 200.0}]]
}

proc rect {layer x1 y1 x2 y2} {
    box values [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
               [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

proc hbar {layer y x1 x2 width} {
    set half [expr {$width / 2.0}]
    rect $layer $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
}

proc vbar {layer x y1 y2 width} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
}

# Vias are drawn inset from their metals by the enclosure that the kit asks
# beyond Magic's own via size.
set via_inset {0.06 0.06 0.07 0.2}

# via stack over a rectangle
proc stack {x1 y1 x2 y2 bottom top} {
    global via_inset
    for {set level $bottom} {$level <= $top} {incr level} {
        rect m$level $x1 $y1 $x2 $y2
    }
    for {set level $bottom} {$level < $top} {incr level} {
        set inset [lindex $via_inset [expr {$level - 1}]]
        rect via$level [expr {min($x1, $x2) + $inset}] [expr {min($y1, $y2) + $inset}] \
                       [expr {max($x1, $x2) - $inset}] [expr {max($y1, $y2) - $inset}]
    }
}

# via stack at a point
proc contact {x y bottom top} {
    stack [expr {$x - 0.23}] [expr {$y - 0.23}] [expr {$x + 0.23}] [expr {$y + 0.23}] $bottom $top
}

proc pin {name layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    label $name c $layer
    port make
}

proc net_label {name layer x y} {
    box values [um $x] [um $y] [um $x] [um $y]
    label $name c $layer
}

# Generator cells are symmetric about their origin, so the centre lands on x y.
# Magic turns clockwise, and a turn of 90 puts the device's top on its right.
proc device {name type x y turn args} {
    set params [sky130::sky130_fd_pr__${type}_defaults]
    foreach {key value} $args {
        dict set params $key $value
    }
    box values 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__$type $name {*}$params
    select cell $name
    if {$turn != 0} {
        rotate $turn
    }
    set half_width  [expr {[magic::i2u [box width]] / 2.0}]
    set half_height [expr {[magic::i2u [box height]] / 2.0}]
    move to [um [expr {$x - $half_width}]] [um [expr {$y - $half_height}]]
    select clear
}

# ------------------------------------------------------------------------------
# Switch geometry of the kit's nfet generator, 5 um fingers
# ------------------------------------------------------------------------------

# half widths from the generator
proc plate_half {nf} { return [expr {$nf * 0.24 + 0.115}] }
proc ring_half {nf}  { return [expr {$nf * 0.24 + 0.655}] }
proc well_half {nf}  { return [expr {$nf * 0.24 + 0.835}] }

# Drain stripes keep metal on the top part only and source stripes on the
# bottom part, so a top plate and a bottom plate join them without a comb.
set plate_near 0.345
set plate_far  [expr {$finger / 2.0 - 0.085}]
set pad_y      [expr {$finger / 2.0 + 0.275}]
set well_y     [expr {$finger / 2.0 + 1.05}]
set ring_m1_low  [expr {$finger / 2.0 + 0.67}]
set ring_m1_high [expr {$finger / 2.0 + 0.9}]

# The generator puts the pads of odd gates on top and of even gates below.
# Both rows are strapped and joined beside the device, on the side given.
proc gate_straps {x y nf side join_x} {
    global pad_y pitch
    foreach row {1 -1} first [list 1 0] {
        set pads {}
        for {set gate $first} {$gate < $nf} {incr gate 2} {
            lappend pads [expr {$x + ($gate + 0.5 - $nf / 2.0) * $pitch}]
        }
        if {$side > 0} {
            set start [expr {[lindex $pads 0] - 0.145}]
        } else {
            set start [expr {[lindex $pads end] + 0.145}]
        }
        hbar m1 [expr {$y + $row * $pad_y}] $start [expr {$join_x + $side * 0.115}] 0.23
    }
    vbar m1 $join_x [expr {$y - $pad_y - 0.115}] [expr {$y + $pad_y + 0.115}] 0.23
}

# top (1) or bottom (-1) plate
proc plate {x y nf sign} {
    global plate_near plate_far
    set half [plate_half $nf]
    rect m1 [expr {$x - $half}] [expr {$y + $sign * $plate_near}] \
            [expr {$x + $half}] [expr {$y + $sign * $plate_far}]
}

proc plate_via {x y nf sign} {
    global plate_near plate_far
    set half [expr {[plate_half $nf] - 0.1}]
    stack [expr {$x - $half}] [expr {$y + $sign * ($plate_near + 0.05)}] \
          [expr {$x + $half}] [expr {$y + $sign * ($plate_far - 0.05)}] 1 2
}

# plate up to the top metal
# The top metal stops 0.8 from the centre, half its spacing rule.
proc plate_stack {x y nf sign} {
    global plate_near plate_far
    set half [plate_half $nf]
    set near [expr {$y + $sign * $plate_near}]
    set far  [expr {$y + $sign * $plate_far}]
    stack [expr {$x - $half}] $near [expr {$x + $half}] $far 1 4
    stack [expr {$x - $half}] [expr {$y + $sign * 0.8}] [expr {$x + $half}] $far 4 5
}

# ------------------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------------------

# Node columns hold the shunt arms and switches, series columns the series
# arm and its switch under the gap between two line segments.
set line_half   5.0
set margin      0.5
set node_width  [expr {max($arm_width, 2 * [well_half $nf_shunt_max]) + 1.6}]
set gate_offset [expr {max($node_width / 2.0 + 1.0, [ring_half $nf_shunt_max] + 1.4)}]
set gate_total  [expr {$gate_length + 4.32}]
set res_head    2.15

set x_node(0) [expr {$node_width / 2.0}]
for {set k 1} {$k <= 5} {incr k} {
    set section [lindex $sections [expr {$k - 1}]]
    set length [dict get $section series_length]
    set half [expr {max($finger / 2.0 + 1.05, $length / 2.0 + $res_head) + $margin}]
    set x_series($k) [expr {$x_node([expr {$k - 1}]) + $node_width / 2.0 + $half}]
    set x_node($k) [expr {$x_series($k) + $half + $node_width / 2.0}]
}
set x_left  0.0
set x_right [expr {$x_node(5) + $node_width / 2.0}]

# series arm over its switch
set y_series_res    [expr {$line_half - 2.3 + $arm_width / 2.0}]
set y_series_switch [expr {$y_series_res - $arm_width / 2.0 - $margin - [well_half $nf_series_max]}]
set y_series_gate   [expr {$y_series_switch - [well_half $nf_series_max] - 0.3}]

# control tracks beside the line
for {set k 1} {$k <= 5} {incr k} {
    set y_upper_track($k) [expr {$y_series_res + $arm_width / 2.0 + 0.8 + 0.9 * ($k - 1)}]
    set y_lower_track($k) [expr {$y_series_gate - 1.2 - 0.9 * ($k - 1)}]
}

# Arms start inside the line, where their heads stack straight up to it.
set arm_start [expr {$line_half - 2.2}]
set arm_max 0.0
foreach section $sections {
    set arm_max [expr {max($arm_max, [dict get $section shunt_length])}]
}

# gate resistor span
set y_upper_gate_res [expr {$y_upper_track(5) + 1.05 + $gate_total / 2.0}]
set y_lower_gate_res [expr {$y_lower_track(5) - 1.05 - $gate_total / 2.0}]
set y_upper_gate_end [expr {$y_upper_gate_res + $gate_length / 2.0 + 1.0}]
set y_lower_gate_end [expr {$y_lower_gate_res - $gate_length / 2.0 - 1.0}]

set y_upper [expr {max($y_upper_gate_end, $arm_start + $arm_max + 4.3 + $margin + $well_y)}]
set y_lower [expr {min($y_lower_gate_end, -$arm_start - $arm_max - 4.3 - $margin - $well_y)}]

# straps, bypass and top rows
set y_return_upper [expr {$y_upper + $finger / 2.0 + 2.1}]
set y_return_lower [expr {$y_lower - $finger / 2.0 - 2.1}]
set y_bypass    [expr {$y_return_upper + 0.4 + 0.6 + $well_y}]
set y_row1      [expr {$y_bypass + $well_y + 1.2}]
set y_s1_top    [expr {$y_row1 + 1.2}]
set y_row2      [expr {$y_row1 + 2.4}]
set y_p1_top    [expr {$y_row2 + 1.2}]
for {set k 1} {$k <= 5} {incr k} {
    set y_select($k) [expr {$y_return_lower - 1.6 - 0.9 * ($k - 1)}]
}

# risers at the edges
for {set k 1} {$k <= 5} {incr k} {
    set x_p_riser($k) [expr {$x_left - 1.0 - 0.9 * ($k - 1)}]
}
set x_s1_riser [expr {$x_left - 5.5}]
set x_vssa     [expr {$x_left - 7.5}]
set x_vssb     [expr {$x_right + 1.8}]
set x_vss      [expr {$x_right + 4.6}]

# ------------------------------------------------------------------------------
# Sections
# ------------------------------------------------------------------------------

for {set k 1} {$k <= 5} {incr k} {
    set section [lindex $sections [expr {$k - 1}]]
    set x_column $x_series($k)
    set nf [fingers [dict get $section series_switch]]
    set length [dict get $section series_length]

    # series arm
    device RSER$k res_generic_po $x_column $y_series_res 90 \
        w $arm_width l $length guard 0
    set near [expr {$length / 2.0 + 0.055}]
    set far  [expr {$length / 2.0 + 2.1}]
    set low  [expr {$y_series_res - $arm_width / 2.0 + 0.02}]
    foreach sign {-1 1} {
        stack [expr {$x_column + $sign * $near}] $low [expr {$x_column + $sign * $far}] [expr {$line_half - 0.12}] 1 5
    }

    # series switch, drains to node k
    device MSER$k nfet_01v8 $x_column $y_series_switch 90 \
        w $finger l 0.15 nf $nf viadrn -40 viasrc +40
    set half [plate_half $nf]
    set y_low [expr {$y_series_switch - $half}]
    set y_high [expr {$y_series_switch + $half}]
    foreach sign {-1 1} {
        set near [expr {$x_column + $sign * $plate_near}]
        set far  [expr {$x_column + $sign * $plate_far}]
        stack $near $y_low $far $y_high 1 4
        stack [expr {$x_column + $sign * 0.8}] [expr {max($y_low, -$line_half)}] \
              $far [expr {min($y_high, $line_half)}] 4 5
    }

    # series gate pads joined
    foreach sign {-1 1} {
        vbar m1 [expr {$x_column + $sign * $pad_y}] [expr {$y_series_gate - 0.115}] [expr {$y_high + 0.03}] 0.23
    }
    hbar m1 $y_series_gate [expr {$x_column - $pad_y - 0.115}] [expr {$x_column + $pad_y + 0.115}] 0.23

    # gate resistor to S track
    set x_gate [expr {$x_column - 1.0}]
    device RGSER$k res_high_po_0p35 $x_gate $y_lower_gate_res 0 l $gate_length guard 0
    set top_head [expr {$y_lower_gate_res + $gate_length / 2.0 + 1.0}]
    set bottom_head [expr {$y_lower_gate_res - $gate_length / 2.0 - 1.0}]
    vbar m1 $x_gate $y_series_gate $top_head 0.25
    contact $x_gate $bottom_head 1 3
    vbar m3 $x_gate $y_select($k) $bottom_head 0.5
    contact $x_gate $y_select($k) 2 3
    set select_reach($k) $x_gate
}

# ------------------------------------------------------------------------------
# Shunt arms and switches
# ------------------------------------------------------------------------------

# Upper arms hang from node k-1 for section k, lower arms from node k
set upper_returns {}
set lower_returns {}
for {set k 1} {$k <= 5} {incr k} {
    set section [lindex $sections [expr {$k - 1}]]
    set length [dict get $section shunt_length]
    set nf [fingers [dict get $section shunt_switch]]
    set return [dict get $section return]

    foreach side {upper lower} {
        if {$side eq "upper"} {
            set node [expr {$k - 1}]
            set sign 1
            set y_switch $y_upper
            set y_gate_res $y_upper_gate_res
            set y_track $y_upper_track($k)
            set y_clear [expr {$y_upper_track(5) + 1.2}]
            set name IN
            set anchors {viadrn -40 viasrc +40 viagt 100}
            lappend upper_returns $node $return
        } else {
            set node $k
            set sign -1
            set y_switch $y_lower
            set y_gate_res $y_lower_gate_res
            set y_track $y_lower_track($k)
            set y_clear [expr {$y_lower_track(5) - 1.2}]
            set name OUT
            set anchors {viadrn +40 viasrc -40 viagb 100}
            lappend lower_returns $node $return
        }
        set x_arm $x_node($node)

        # arm
        set y_arm [expr {$sign * ($arm_start + ($length + 4.3) / 2.0)}]
        device RSHU${k}_$name res_generic_po $x_arm $y_arm 0 w $arm_width l $length guard 0
        set head_near [expr {$sign * ($arm_start + 0.05)}]
        set head_far  [expr {$sign * ($line_half - 0.12)}]
        stack [expr {$x_arm - $arm_width / 2.0 + 0.1}] $head_near \
              [expr {$x_arm + $arm_width / 2.0 - 0.1}] $head_far 1 5

        # A short arm ends among the control tracks, so its far head rises on
        # the first metal, under them, to a via pad beyond them.
        set y_arm_end [expr {$sign * ($arm_start + $length + 3.2)}]
        if {$sign * $y_arm_end < $sign * $y_clear} {
            vbar m1 $x_arm $y_arm_end $y_clear 1.8
            set y_arm_end $y_clear
        }

        # switch, arm plate facing the line
        device MSHU${k}_$name nfet_01v8 $x_arm $y_switch 0 w $finger l 0.15 nf $nf {*}$anchors
        foreach face [list $sign [expr {-$sign}]] {
            plate $x_arm $y_switch $nf $face
            plate_via $x_arm $y_switch $nf $face
        }
        stack [expr {$x_arm - 0.9}] [expr {$y_arm_end - 0.8}] [expr {$x_arm + 0.9}] [expr {$y_arm_end + 0.8}] 1 2
        vbar m2 $x_arm $y_arm_end [expr {$y_switch - $sign * 0.5}] 1.8
        vbar m2 $x_arm [expr {$y_switch + $sign * 0.5}] [expr {$sign > 0 ? $y_return_upper : $y_return_lower}] 1.8

        # gate resistor beside the arm
        set x_gate [expr {$x_arm + $sign * $gate_offset}]
        set x_join [expr {$x_arm + $sign * ([ring_half $nf] + 0.5)}]
        gate_straps $x_arm $y_switch $nf $sign $x_join
        device RGSHU${k}_$name res_high_po_0p35 $x_gate $y_gate_res 0 l $gate_length guard 0
        set far_head  [expr {$y_gate_res + $sign * ($gate_length / 2.0 + 1.0)}]
        set near_head [expr {$y_gate_res - $sign * ($gate_length / 2.0 + 1.0)}]
        vbar m1 $x_join $far_head $y_switch 0.23
        hbar m1 $far_head $x_join $x_gate 0.3
        vbar m1 $x_gate $near_head $y_track 0.25
        contact $x_gate $y_track 1 2
        set reach($side,$k) $x_gate
    }
}

# ------------------------------------------------------------------------------
# Bleed
# ------------------------------------------------------------------------------

set bleed_total [expr {$bleed_length + 4.32}]
set y_bleed [expr {-$arm_start - $bleed_total / 2.0}]
# IN down to the VSSA strap
device RBLEED res_high_po_0p35 $x_node(0) $y_bleed 0 l $bleed_length guard 0
stack [expr {$x_node(0) - 0.8}] [expr {-$line_half + 0.12}] [expr {$x_node(0) + 0.8}] [expr {-$arm_start - 0.05}] 1 5
set bleed_end [expr {$y_bleed - $bleed_length / 2.0 - 1.0}]
contact $x_node(0) $bleed_end 1 2
vbar m2 $x_node(0) $y_return_lower $bleed_end 0.6

# ------------------------------------------------------------------------------
# RF line
# ------------------------------------------------------------------------------

set line_gap 0.8
rect m5 $x_left -$line_half [expr {$x_series(1) - $line_gap}] $line_half
for {set k 1} {$k <= 4} {incr k} {
    rect m5 [expr {$x_series($k) + $line_gap}] -$line_half [expr {$x_series([expr {$k + 1}]) - $line_gap}] $line_half
    net_label LINE$k m5 $x_node($k) 0
}
rect m5 [expr {$x_series(5) + $line_gap}] -$line_half $x_right $line_half

# ------------------------------------------------------------------------------
# Bypass
# ------------------------------------------------------------------------------

set x_bypass1 [expr {$x_left + [well_half $nf_bypass]}]
set x_bypass2 [expr {$x_right - [well_half $nf_bypass]}]
set x_bypass_shunt [expr {($x_bypass1 + $x_bypass2) / 2.0}]
set bypass_half [plate_half $nf_bypass]

device MBYP1 nfet_01v8 $x_bypass1 $y_bypass 0 w $finger l 0.15 nf $nf_bypass viadrn -40 viasrc +40
device MBYP2 nfet_01v8 $x_bypass2 $y_bypass 0 w $finger l 0.15 nf $nf_bypass viadrn -40 viasrc +40
device MBYPSH nfet_01v8 $x_bypass_shunt $y_bypass 0 w $finger l 0.15 nf $nf_bypass_shunt viadrn +40 viasrc -40

foreach x [list $x_bypass1 $x_bypass2] {
    plate $x $y_bypass $nf_bypass 1
    plate $x $y_bypass $nf_bypass -1
    plate_stack $x $y_bypass $nf_bypass 1
    plate_stack $x $y_bypass $nf_bypass -1
}
plate $x_bypass_shunt $y_bypass $nf_bypass_shunt 1
plate $x_bypass_shunt $y_bypass $nf_bypass_shunt -1
plate_stack $x_bypass_shunt $y_bypass $nf_bypass_shunt 1
plate_via $x_bypass_shunt $y_bypass $nf_bypass_shunt -1
vbar m2 $x_bypass_shunt $y_return_upper [expr {$y_bypass - 0.5}] 1.2

# BYPASS, IN and OUT pieces
rect m5 [expr {$x_bypass1 - $bypass_half}] [expr {$y_bypass + 0.8}] \
        [expr {$x_bypass2 + $bypass_half}] [expr {$y_bypass + 3.8}]
net_label BYPASS m5 $x_bypass_shunt [expr {$y_bypass + 2.3}]
foreach x [list $x_bypass1 $x_bypass2] node {0 5} {
    rect m5 [expr {$x - $bypass_half}] [expr {$y_bypass - 2.8}] \
            [expr {$x + $bypass_half}] [expr {$y_bypass - 0.8}]
    rect m5 [expr {$x_node($node) - 2.5}] 0 [expr {$x_node($node) + 2.5}] [expr {$y_bypass - 0.8}]
}

# bypass gate resistors
set x_join1 [expr {$x_bypass1 + [ring_half $nf_bypass] + 0.5}]
set x_join2 [expr {$x_bypass2 - [ring_half $nf_bypass] - 0.5}]
set x_join_shunt [expr {$x_bypass_shunt + [ring_half $nf_bypass_shunt] + 0.5}]
gate_straps $x_bypass1 $y_bypass $nf_bypass 1 $x_join1
gate_straps $x_bypass2 $y_bypass $nf_bypass -1 $x_join2
gate_straps $x_bypass_shunt $y_bypass $nf_bypass_shunt 1 $x_join_shunt

set reach_half [expr {$gate_length / 2.0 + 1.0}]
set x_res1 [expr {$x_join1 - $reach_half}]
set x_res2 [expr {$x_join2 + $reach_half}]
set x_res_shunt [expr {$x_join_shunt - $reach_half}]
device RGBYP1 res_high_po_0p35 $x_res1 $y_row1 90 l $gate_length guard 0
device RGBYP2 res_high_po_0p35 $x_res2 $y_row1 90 l $gate_length guard 0
device RGBYPSH res_high_po_0p35 $x_res_shunt $y_row2 90 l $gate_length guard 0
if {$x_res1 + $reach_half + 1.5 > $x_join_shunt || $x_join_shunt + 1.5 > $x_res2 - $reach_half} {
    error "bypass shunt gate crosses the first gate resistor row"
}

vbar m1 $x_join1 [expr {$y_bypass + $pad_y}] $y_row1 0.23
vbar m1 $x_join2 [expr {$y_bypass + $pad_y}] $y_row1 0.23
vbar m1 $x_join_shunt [expr {$y_bypass + $pad_y}] $y_row2 0.23

set x_s1_end1 [expr {$x_res1 - $reach_half}]
set x_s1_end2 [expr {$x_res2 + $reach_half}]
set x_p1_end  [expr {$x_res_shunt - $reach_half}]
foreach x [list $x_s1_end1 $x_s1_end2] {
    vbar m1 $x $y_row1 $y_s1_top 0.25
    contact $x $y_s1_top 1 2
}
vbar m1 $x_p1_end $y_row2 $y_p1_top 0.25
contact $x_p1_end $y_p1_top 1 2
hbar m2 $y_s1_top [expr {$x_s1_riser - 0.3}] [expr {$x_s1_end2 + 0.3}] 0.5
hbar m2 $y_p1_top [expr {$x_p_riser(1) - 0.3}] [expr {$x_p1_end + 0.3}] 0.5

# ------------------------------------------------------------------------------
# Control tracks and risers
# ------------------------------------------------------------------------------

for {set k 1} {$k <= 5} {incr k} {
    set x $x_p_riser($k)
    hbar m2 $y_upper_track($k) [expr {$x - 0.3}] [expr {$reach(upper,$k) + 0.3}] 0.5
    hbar m2 $y_lower_track($k) [expr {$x - 0.3}] [expr {$reach(lower,$k) + 0.3}] 0.5
    contact $x $y_upper_track($k) 2 3
    contact $x $y_lower_track($k) 2 3
    set top [expr {$k == 1 ? $y_p1_top : $y_upper_track($k)}]
    vbar m3 $x $y_lower_track($k) $top 0.5
    hbar m2 $y_select($k) [expr {$x_s1_riser - 0.3}] [expr {$select_reach($k) + 0.3}] 0.5
}
contact $x_p_riser(1) $y_p1_top 2 3
vbar m3 $x_s1_riser $y_select(1) $y_s1_top 0.5
contact $x_s1_riser $y_select(1) 2 3
contact $x_s1_riser $y_s1_top 2 3

# ------------------------------------------------------------------------------
# Ground straps
# ------------------------------------------------------------------------------

# Returns are split between sections into a VSSA and a VSSB strap. Every
# VSSA section must come before every VSSB one for the straps to stay apart.
proc split_returns {pairs} {
    set vssa {}
    set vssb {}
    foreach {node return} $pairs {
        lappend [string tolower $return] $node
    }
    if {[llength $vssa] && [llength $vssb] && [lindex $vssa end] >= [lindex $vssb 0]} {
        error "VSSA arms must come before VSSB arms"
    }
    return [list $vssa $vssb]
}

set strap_half [expr {$node_width / 2.0}]
foreach pairs [list $upper_returns $lower_returns] y [list $y_return_upper $y_return_lower] {
    lassign [split_returns $pairs] vssa vssb
    set vssa_end [expr {$x_node([lindex $vssa end]) + $strap_half}]
    set vssb_start [expr {$x_node([lindex $vssb 0]) - $strap_half}]
    if {$y > 0} {
        set vssb_start [expr {min($vssb_start, $x_bypass_shunt - 1.0)}]
    }
    if {$vssb_start - $vssa_end < 1.0} {
        error "VSSA and VSSB straps too close"
    }
    hbar m2 $y [expr {$x_vssa - 1.0}] $vssa_end 0.8
    hbar m2 $y $vssb_start [expr {$x_vssb + 1.0}] 0.8
    stack [expr {$x_vssa - 1.0}] [expr {$y - 0.4}] [expr {$x_vssa + 1.0}] [expr {$y + 0.4}] 2 4
    stack [expr {$x_vssb - 1.0}] [expr {$y - 0.4}] [expr {$x_vssb + 1.0}] [expr {$y + 0.4}] 2 4
}
vbar m4 $x_vssa [expr {$y_return_lower - 0.4}] [expr {$y_return_upper + 0.4}] 2.0
vbar m4 $x_vssb [expr {$y_return_lower - 0.4}] [expr {$y_return_upper + 0.4}] 2.0

# ring ties to VSS
set y_ring_upper [expr {$y_upper + ($ring_m1_low + $ring_m1_high) / 2.0}]
set y_ring_lower [expr {$y_lower - ($ring_m1_low + $ring_m1_high) / 2.0}]
hbar m1 $y_ring_upper [expr {$x_node(0) - 1.0}] [expr {$x_vss + 1.0}] 0.23
hbar m1 $y_ring_lower [expr {$x_node(1) - 1.0}] [expr {$x_vss + 1.0}] 0.23
foreach y [list $y_ring_upper $y_ring_lower] {
    stack [expr {$x_vss - 1.0}] [expr {$y - 0.4}] [expr {$x_vss + 1.0}] [expr {$y + 0.4}] 1 4
}
vbar m4 $x_vss [expr {$y_ring_lower - 0.4}] [expr {$y_ring_upper + 0.4}] 2.0

# ------------------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------------------

pin IN  m5 $x_left -$line_half [expr {$x_left + 2.0}] $line_half
pin OUT m5 [expr {$x_right - 2.0}] -$line_half $x_right $line_half
for {set k 1} {$k <= 5} {incr k} {
    set x [expr {$x_s1_riser - 0.3}]
    pin S$k m2 $x [expr {$y_select($k) - 0.25}] [expr {$x + 0.5}] [expr {$y_select($k) + 0.25}]
    set x [expr {$x_p_riser($k) - 0.3}]
    pin P$k m2 $x [expr {$y_lower_track($k) - 0.25}] [expr {$x + 0.5}] [expr {$y_lower_track($k) + 0.25}]
}
pin VSSA m4 [expr {$x_vssa - 1.0}] [expr {$y_return_lower - 0.4}] [expr {$x_vssa + 1.0}] [expr {$y_return_lower + 0.4}]
pin VSSB m4 [expr {$x_vssb - 1.0}] [expr {$y_return_lower - 0.4}] [expr {$x_vssb + 1.0}] [expr {$y_return_lower + 0.4}]
pin VSS  m4 [expr {$x_vss - 1.0}] [expr {$y_ring_lower - 0.4}] [expr {$x_vss + 1.0}] [expr {$y_ring_lower + 0.4}]

# ------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------

select top cell
puts [format "atten: %.2f x %.2f um" [magic::i2u [box width]] [magic::i2u [box height]]]
file mkdir build/layout
gds write build/layout/atten.gds
quit -noprompt
