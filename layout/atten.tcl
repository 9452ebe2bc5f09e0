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

source layout/draw.tcl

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
set guard_y      [expr {($ring_m1_low + $ring_m1_high) / 2.0}]

# Isolated wells: the p-well hole clears the guard by 0.52, and the deep
# n-well reaches 1.03 past the hole under the kit's n-well ring, whose tap
# sits 0.03 outside the deep n-well's edge and whose edge is 0.4 beyond it.
set hole_margin 0.52
set dnwell_margin [expr {$hole_margin + 1.03}]
set well_ring   [expr {$hole_margin + 1.43}]
set tap_offset  [expr {$dnwell_margin + 0.03}]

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
    stack_rect [expr {$x - $half}] [expr {$y + $sign * ($plate_near + 0.05)}] \
          [expr {$x + $half}] [expr {$y + $sign * ($plate_far - 0.05)}] 1 2
}

# plate up to the top metal
# The top metal stops 0.8 from the centre, half its spacing rule.
proc plate_stack {x y nf sign} {
    global plate_near plate_far
    set half [plate_half $nf]
    set near [expr {$y + $sign * $plate_near}]
    set far  [expr {$y + $sign * $plate_far}]
    stack_rect [expr {$x - $half}] $near [expr {$x + $half}] $far 1 4
    stack_rect [expr {$x - $half}] [expr {$y + $sign * 0.8}] [expr {$x + $half}] $far 4 5
}

# The generator's guard is bare local interconnect on some sides
proc guard_tap {x y} {
    rect viali [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
}

# Isolated p-well round a switch whose guard reaches half_x and half_y from
# its centre. The hole and the outer n-well edge are summed per node for the
# junction diodes of the top's wiring.
proc switch_well {x y half_x half_y side ring body} {
    global hole_margin dnwell_margin well_ring well_sum ring_sum
    set hx [expr {$half_x + $dnwell_margin}]
    set hy [expr {$half_y + $dnwell_margin}]
    deep_well [expr {$x - $hx}] [expr {$y - $hy}] [expr {$x + $hx}] [expr {$y + $hy}] $side
    foreach {name margin} [list $body $hole_margin $ring $well_ring] {
        set width  [expr {2.0 * ($half_x + $margin)}]
        set height [expr {2.0 * ($half_y + $margin)}]
        set array [expr {$name eq $ring ? "ring_sum" : "well_sum"}]
        if {![info exists ${array}($name)]} {
            set ${array}($name) {0 0}
        }
        lassign [set ${array}($name)] area perimeter
        set ${array}($name) [list [expr {$area + $width * $height}] \
                                  [expr {$perimeter + 2.0 * ($width + $height)}]]
    }
}

# ------------------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------------------

# Node columns hold the shunt arms and switches, series columns the series
# arm and its switch under the gap between two line segments.
set line_half   5.0
set margin      0.5
set node_width  [expr {max($arm_width, 2 * [well_half $nf_shunt_max]) + 1.6}]
set gate_offset [expr {max($node_width / 2.0 + 1.0, [well_half $nf_shunt_max] + $well_ring + 1.0)}]
set gate_total  [expr {$gate_length + 4.32}]
set res_head    2.15

set x_node(0) [expr {$node_width / 2.0}]
for {set k 1} {$k <= 5} {incr k} {
    set section [lindex $sections [expr {$k - 1}]]
    set length [dict get $section series_length]
    set half [expr {max($well_y + $well_ring + 0.6, $length / 2.0 + $res_head + $margin)}]
    set x_series($k) [expr {$x_node([expr {$k - 1}]) + $node_width / 2.0 + $half}]
    set x_node($k) [expr {$x_series($k) + $half + $node_width / 2.0}]
}
set x_left  0.0
set x_right [expr {$x_node(5) + $node_width / 2.0}]

# series arm over its switch
set y_series_res    [expr {$line_half - 2.3 + $arm_width / 2.0}]
set y_series_switch [expr {$y_series_res - $arm_width / 2.0 - $margin - [well_half $nf_series_max] - $well_ring}]
set y_series_well_low [expr {$y_series_switch - [well_half $nf_series_max] - $well_ring}]
set y_series_gate   [expr {$y_series_switch - [well_half $nf_series_max] - 0.3}]

# control tracks beside the line
for {set k 1} {$k <= 5} {incr k} {
    set y_upper_track($k) [expr {$y_series_res + $arm_width / 2.0 + 0.8 + 0.9 * ($k - 1)}]
    set y_lower_track($k) [expr {min($y_series_gate - 1.2, $y_series_well_low - 0.8) - 0.9 * ($k - 1)}]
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

set y_upper [expr {max($y_upper_gate_end, $arm_start + $arm_max + 4.3 + $margin + $well_y + $well_ring)}]
set y_lower [expr {min($y_lower_gate_end, -$arm_start - $arm_max - 4.3 - $margin - $well_y - $well_ring)}]

# straps, bypass and top rows
# rows beyond each switch row: p-well tap, n-well tap, VSSC strap, return strap
set y_tap_offset   [expr {$well_y + $tap_offset}]
set y_vssc_upper   [expr {$y_upper + $well_y + $well_ring + 1.1}]
set y_vssc_lower   [expr {$y_lower - $well_y - $well_ring - 1.1}]
set y_return_upper [expr {$y_vssc_upper + 1.2}]
set y_return_lower [expr {$y_vssc_lower - 1.2}]

# Deep n-wells keep 6.3 um apart
set y_bypass    [expr {$y_upper + 2.0 * ($well_y + $dnwell_margin) + 6.5}]
set y_row1      [expr {$y_bypass + $well_y + $well_ring + 1.2}]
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
set x_dna      [expr {$x_left - 6.4}]
set x_pwin     [expr {$x_left - 7.3}]
set x_vssa     [expr {$x_left - 10.0}]
set x_dnb      [expr {$x_right + 2.4}]
set x_vssc     [expr {$x_right + 4.4}]
set x_vssb     [expr {$x_right + 7.4}]
set x_vss      [expr {$x_right + 10.4}]

# ------------------------------------------------------------------------------
# Sections
# ------------------------------------------------------------------------------

for {set k 1} {$k <= 5} {incr k} {
    set section [lindex $sections [expr {$k - 1}]]
    set x_column $x_series($k)
    set nf [fingers [dict get $section series_switch]]
    set length [dict get $section series_length]

    # series arm
    turned_device RSER$k res_generic_po $x_column $y_series_res 90 \
        w $arm_width l $length guard 0
    set near [expr {$length / 2.0 + 0.055}]
    set far  [expr {$length / 2.0 + 2.1}]
    set low  [expr {$y_series_res - $arm_width / 2.0 + 0.02}]
    foreach sign {-1 1} {
        stack_rect [expr {$x_column + $sign * $near}] $low [expr {$x_column + $sign * $far}] [expr {$line_half - 0.12}] 1 5
    }

    # series switch, drains to node k
    turned_device MSER$k nfet_01v8 $x_column $y_series_switch 90 \
        w $finger l 0.15 nf $nf viadrn -40 viasrc +40
    set half [plate_half $nf]
    set y_low [expr {$y_series_switch - $half}]
    set y_high [expr {$y_series_switch + $half}]
    foreach sign {-1 1} {
        set near [expr {$x_column + $sign * $plate_near}]
        set far  [expr {$x_column + $sign * $plate_far}]
        stack_rect $near $y_low $far $y_high 1 4
        stack_rect [expr {$x_column + $sign * 0.8}] [expr {max($y_low, -$line_half)}] \
              $far [expr {min($y_high, $line_half)}] 4 5
    }

    # series switch well, n-tap on the side away from the gate resistor
    set ring [dict get $section ring]
    set body [dict get $section body]
    set half_y [well_half $nf]
    switch_well $x_column $y_series_switch $well_y $half_y e $ring $body
    set x_tap [expr {$x_column + $well_y + $tap_offset}]
    set y_tap [expr {$y_series_switch - $half_y + 0.6}]
    stack_point $x_tap $y_tap 1 3
    vbar m3 $x_tap [expr {$y_lower - $y_tap_offset}] $y_tap 0.5
    stack_point $x_tap [expr {$y_lower - $y_tap_offset}] 3 4
    lappend dn_x(lower,$ring) $x_tap

    # p-well tie down the guard's far side
    set x_tie [expr {$x_column + $guard_y}]
    set y_tie [expr {$y_series_switch - [ring_half $nf] + 0.3}]
    guard_tap $x_tie $y_tie
    stack_point $x_tie $y_tie 1 3
    switch $body {
        PWIN    { set y_end [expr {$y_lower - $guard_y}]; set bottom 3; set top 4 }
        VSSC    { set y_end $y_vssc_lower; set bottom 3; set top 4 }
        default { set y_end $y_return_lower; set bottom 2; set top 3 }
    }
    vbar m3 $x_tie $y_end $y_tie 0.5
    stack_point $x_tie $y_end $bottom $top
    lappend series_ties($body) $x_tie

    # series gate pads joined
    foreach sign {-1 1} {
        vbar m1 [expr {$x_column + $sign * $pad_y}] [expr {$y_series_gate - 0.115}] [expr {$y_high + 0.03}] 0.23
    }
    hbar m1 $y_series_gate [expr {$x_column - $pad_y - 0.115}] [expr {$x_column + $pad_y + 0.115}] 0.23

    # gate resistor to S track
    set x_gate [expr {$x_column - 1.0}]
    turned_device RGSER$k res_high_po_0p35 $x_gate $y_lower_gate_res 0 l $gate_length guard 0
    set top_head [expr {$y_lower_gate_res + $gate_length / 2.0 + 1.0}]
    set bottom_head [expr {$y_lower_gate_res - $gate_length / 2.0 - 1.0}]
    vbar m1 $x_gate $y_series_gate $top_head 0.25
    stack_point $x_gate $bottom_head 1 3
    vbar m3 $x_gate $y_select($k) $bottom_head 0.5
    stack_point $x_gate $y_select($k) 2 3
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
    set ring [dict get $section ring]
    set body [dict get $section body]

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
            if {$return ne "VSSC"} { lappend upper_returns $node $return }
        } else {
            set node $k
            set sign -1
            set y_switch $y_lower
            set y_gate_res $y_lower_gate_res
            set y_track $y_lower_track($k)
            set y_clear [expr {$y_lower_track(5) - 1.2}]
            set name OUT
            set anchors {viadrn +40 viasrc -40 viagb 100}
            if {$return ne "VSSC"} { lappend lower_returns $node $return }
        }
        set x_arm $x_node($node)

        # arm
        set y_arm [expr {$sign * ($arm_start + ($length + 4.3) / 2.0)}]
        turned_device RSHU${k}_$name res_generic_po $x_arm $y_arm 0 w $arm_width l $length guard 0
        set head_near [expr {$sign * ($arm_start + 0.05)}]
        set head_far  [expr {$sign * ($line_half - 0.12)}]
        stack_rect [expr {$x_arm - $arm_width / 2.0 + 0.1}] $head_near \
              [expr {$x_arm + $arm_width / 2.0 - 0.1}] $head_far 1 5

        # A short arm ends among the control tracks, so its far head rises on
        # the first metal, under them, to a via pad beyond them.
        set y_arm_end [expr {$sign * ($arm_start + $length + 3.2)}]
        if {$sign * $y_arm_end < $sign * $y_clear} {
            vbar m1 $x_arm $y_arm_end $y_clear 1.8
            set y_arm_end $y_clear
        }

        # switch, arm plate facing the line
        turned_device MSHU${k}_$name nfet_01v8 $x_arm $y_switch 0 w $finger l 0.15 nf $nf {*}$anchors
        foreach face [list $sign [expr {-$sign}]] {
            plate $x_arm $y_switch $nf $face
            plate_via $x_arm $y_switch $nf $face
        }
        stack_rect [expr {$x_arm - 0.9}] [expr {$y_arm_end - 0.8}] [expr {$x_arm + 0.9}] [expr {$y_arm_end + 0.8}] 1 2
        vbar m2 $x_arm $y_arm_end [expr {$y_switch - $sign * 0.5}] 1.8
        if {$return eq "VSSC"} {
            set y_strap [expr {$sign > 0 ? $y_vssc_upper : $y_vssc_lower}]
            stack_rect [expr {$x_arm - 0.9}] [expr {$y_strap - 0.4}] [expr {$x_arm + 0.9}] [expr {$y_strap + 0.4}] 2 4
            lappend vssc_x $x_arm
        } else {
            set y_strap [expr {$sign > 0 ? $y_return_upper : $y_return_lower}]
        }
        vbar m2 $x_arm [expr {$y_switch + $sign * 0.5}] $y_strap 1.8

        # switch well, n-tap on the far side
        switch_well $x_arm $y_switch [well_half $nf] $well_y [expr {$sign > 0 ? "n" : "s"}] $ring $body
        set y_tap [expr {$y_switch + $sign * $y_tap_offset}]
        stack_point [expr {$x_arm + 2.6}] $y_tap 1 4
        lappend dn_x($side,$ring) [expr {$x_arm + 2.6}]
        set y_guard [expr {$y_switch + $sign * $guard_y}]
        if {$body eq $return} {
            foreach dx {-0.5 0 0.5} {
                via1 [expr {$x_arm + $dx}] $y_guard
            }
        } else {
            stack_point [expr {$x_arm - 1.35}] $y_guard 1 4
            lappend pwin_x($side) [expr {$x_arm - 1.35}]
        }

        # gate resistor beside the arm
        set x_gate [expr {$x_arm + $sign * $gate_offset}]
        set x_join [expr {$x_arm + $sign * ([ring_half $nf] + 0.5)}]
        gate_straps $x_arm $y_switch $nf $sign $x_join
        turned_device RGSHU${k}_$name res_high_po_0p35 $x_gate $y_gate_res 0 l $gate_length guard 0
        set far_head  [expr {$y_gate_res + $sign * ($gate_length / 2.0 + 1.0)}]
        set near_head [expr {$y_gate_res - $sign * ($gate_length / 2.0 + 1.0)}]
        vbar m1 $x_join $far_head $y_switch 0.23
        hbar m1 $far_head $x_join $x_gate 0.3
        vbar m1 $x_gate $near_head $y_track 0.25
        stack_point $x_gate $y_track 1 2
        set reach($side,$k) $x_gate
    }
}

# ------------------------------------------------------------------------------
# Bleed
# ------------------------------------------------------------------------------

set bleed_total [expr {$bleed_length + 4.32}]
set y_bleed [expr {-$arm_start - $bleed_total / 2.0}]
# IN down to the VSSA strap
turned_device RBLEED res_high_po_0p35 $x_node(0) $y_bleed 0 l $bleed_length guard 0
stack_rect [expr {$x_node(0) - 0.8}] [expr {-$line_half + 0.12}] [expr {$x_node(0) + 0.8}] [expr {-$arm_start - 0.05}] 1 5
set bleed_end [expr {$y_bleed - $bleed_length / 2.0 - 1.0}]
stack_point $x_node(0) $bleed_end 1 2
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

turned_device MBYP1 nfet_01v8 $x_bypass1 $y_bypass 0 w $finger l 0.15 nf $nf_bypass viadrn -40 viasrc +40
turned_device MBYP2 nfet_01v8 $x_bypass2 $y_bypass 0 w $finger l 0.15 nf $nf_bypass viadrn -40 viasrc +40
turned_device MBYPSH nfet_01v8 $x_bypass_shunt $y_bypass 0 w $finger l 0.15 nf $nf_bypass_shunt viadrn +40 viasrc -40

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

# bypass wells, n-taps facing the line
set y_bypass_tap   [expr {$y_bypass - $y_tap_offset}]
set y_bypass_guard [expr {$y_bypass - $guard_y}]
switch_well $x_bypass1 $y_bypass [well_half $nf_bypass] $well_y s \
    [dict get $bypass input_ring] [dict get $bypass input_body]
switch_well $x_bypass_shunt $y_bypass [well_half $nf_bypass_shunt] $well_y s \
    [dict get $bypass shunt_ring] [dict get $bypass shunt_return]
switch_well $x_bypass2 $y_bypass [well_half $nf_bypass] $well_y s \
    [dict get $bypass output_ring] [dict get $bypass output_body]
set x_bypass_tap1  [expr {$x_bypass1 - 6.0}]
set x_bypass_tap2  [expr {$x_bypass_shunt + 2.0}]
set x_bypass_tap3  [expr {$x_bypass2 + 6.0}]
foreach x [list $x_bypass_tap1 $x_bypass_tap2 $x_bypass_tap3] {
    stack_point $x $y_bypass_tap 1 4
}

# input half on PWIN, shunt and output half on VSSB
set x_bypass_pwin [expr {$x_bypass1 + 3.0}]
guard_tap $x_bypass_pwin $y_bypass_guard
stack_point $x_bypass_pwin $y_bypass_guard 1 4
foreach dx {-0.5 0 0.5} {
    guard_tap [expr {$x_bypass_shunt + $dx}] $y_bypass_guard
    via1 [expr {$x_bypass_shunt + $dx}] $y_bypass_guard
}
set x_bypass_tie [expr {$x_bypass2 - 6.0}]
foreach dx {-0.25 0.25} {
    guard_tap [expr {$x_bypass_tie + $dx}] $y_bypass_guard
    via1 [expr {$x_bypass_tie + $dx}] $y_bypass_guard
}
vbar m2 $x_bypass_tie $y_return_upper [expr {$y_bypass_guard + 0.2}] 1.0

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
turned_device RGBYP1 res_high_po_0p35 $x_res1 $y_row1 90 l $gate_length guard 0
turned_device RGBYP2 res_high_po_0p35 $x_res2 $y_row1 90 l $gate_length guard 0
turned_device RGBYPSH res_high_po_0p35 $x_res_shunt $y_row2 90 l $gate_length guard 0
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
    stack_point $x $y_s1_top 1 2
}
vbar m1 $x_p1_end $y_row2 $y_p1_top 0.25
stack_point $x_p1_end $y_p1_top 1 2
hbar m2 $y_s1_top [expr {$x_s1_riser - 0.3}] [expr {$x_s1_end2 + 0.3}] 0.5
hbar m2 $y_p1_top [expr {$x_p_riser(1) - 0.3}] [expr {$x_p1_end + 0.3}] 0.5

# ------------------------------------------------------------------------------
# Control tracks and risers
# ------------------------------------------------------------------------------

for {set k 1} {$k <= 5} {incr k} {
    set x $x_p_riser($k)
    hbar m2 $y_upper_track($k) [expr {$x - 0.3}] [expr {$reach(upper,$k) + 0.3}] 0.5
    hbar m2 $y_lower_track($k) [expr {$x - 0.3}] [expr {$reach(lower,$k) + 0.3}] 0.5
    stack_point $x $y_upper_track($k) 2 3
    stack_point $x $y_lower_track($k) 2 3
    set top [expr {$k == 1 ? $y_p1_top : $y_upper_track($k)}]
    vbar m3 $x $y_lower_track($k) $top 0.5
    hbar m2 $y_select($k) [expr {$x_s1_riser - 0.3}] [expr {$select_reach($k) + 0.3}] 0.5
}
stack_point $x_p_riser(1) $y_p1_top 2 3
vbar m3 $x_s1_riser $y_select(1) $y_s1_top 0.5
stack_point $x_s1_riser $y_select(1) 2 3
stack_point $x_s1_riser $y_s1_top 2 3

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
    if {$y < 0} {
        set vssa_end [expr {max($vssa_end, [tcl::mathfunc::max {*}$series_ties(VSSA)] + 0.5)}]
        set vssb_start [expr {min($vssb_start, [tcl::mathfunc::min {*}$series_ties(VSSB)] - 0.5)}]
    }
    hbar m2 $y [expr {$x_vssa - 1.0}] $vssa_end 0.8
    hbar m2 $y $vssb_start [expr {$x_vssb + 1.0}] 0.8
    stack_rect [expr {$x_vssa - 1.0}] [expr {$y - 0.4}] [expr {$x_vssa + 1.0}] [expr {$y + 0.4}] 2 4
    stack_rect [expr {$x_vssb - 1.0}] [expr {$y - 0.4}] [expr {$x_vssb + 1.0}] [expr {$y + 0.4}] 2 4
}
vbar m4 $x_vssa [expr {$y_return_lower - 0.4}] [expr {$y_return_upper + 0.4}] 2.0
vbar m4 $x_vssb [expr {$y_return_lower - 0.4}] [expr {$y_return_upper + 0.4}] 2.0

# VSSC straps on the fourth metal
hbar m4 $y_vssc_upper [expr {[lindex $vssc_x 0] - 0.9}] [expr {$x_vssc + 1.0}] 0.8
hbar m4 $y_vssc_lower [expr {min([lindex $vssc_x end] - 0.9, $series_ties(VSSC) - 0.25)}] [expr {$x_vssc + 1.0}] 0.8
vbar m4 $x_vssc [expr {$y_vssc_lower - 0.4}] [expr {$y_vssc_upper + 0.4}] 2.0

# the only substrate tap
substrate_tap [expr {$x_vss - 0.5}] -3.0 [expr {$x_vss + 0.5}] 3.0
stack_rect [expr {$x_vss - 1.0}] -3.0 [expr {$x_vss + 1.0}] 3.0 1 4

# ------------------------------------------------------------------------------
# Well tracks
# ------------------------------------------------------------------------------

# Each ring's n-taps and the PWIN p-well taps run on the fourth metal to
# risers on the third metal at the cell's edges.
set y_dn(upper)    [expr {$y_upper + $y_tap_offset}]
set y_dn(lower)    [expr {$y_lower - $y_tap_offset}]
set y_pwin(upper)  [expr {$y_upper + $guard_y}]
set y_pwin(lower)  [expr {$y_lower - $guard_y}]
lappend pwin_x(lower) {*}$series_ties(PWIN)
foreach side {upper lower} {
    hbar m4 $y_dn($side) [expr {$x_dna - 0.25}] [expr {[tcl::mathfunc::max {*}$dn_x($side,DNA)] + 0.25}] 0.5
    hbar m4 $y_dn($side) [expr {[tcl::mathfunc::min {*}$dn_x($side,DNB)] - 0.25}] [expr {$x_dnb + 0.25}] 0.5
    hbar m4 $y_pwin($side) [expr {$x_pwin - 0.25}] [expr {[tcl::mathfunc::max {*}$pwin_x($side)] + 0.25}] 0.5
    stack_point $x_dna $y_dn($side) 3 4
    stack_point $x_dnb $y_dn($side) 3 4
    stack_point $x_pwin $y_pwin($side) 3 4
}
hbar m4 $y_bypass_tap [expr {$x_dna - 0.25}] [expr {$x_bypass_tap1 + 0.25}] 0.5
hbar m4 $y_bypass_tap [expr {$x_bypass_tap2 - 0.25}] [expr {$x_dnb + 0.25}] 0.5
hbar m4 $y_bypass_guard [expr {$x_pwin - 0.25}] [expr {$x_bypass_pwin + 0.25}] 0.5
stack_point $x_dna $y_bypass_tap 3 4
stack_point $x_dnb $y_bypass_tap 3 4
stack_point $x_pwin $y_bypass_guard 3 4
vbar m3 $x_dna  [expr {$y_dn(lower) - 0.25}] [expr {$y_bypass_tap + 0.25}] 0.5
vbar m3 $x_pwin [expr {$y_pwin(lower) - 0.25}] [expr {$y_bypass_guard + 0.25}] 0.5
vbar m3 $x_dnb  [expr {$y_dn(lower) - 0.25}] [expr {$y_bypass_tap + 0.25}] 0.5

# ------------------------------------------------------------------------------
# Well resistors
# ------------------------------------------------------------------------------

set well_length [dict get $table well_length]
set well_reach  [expr {$well_length / 2.0 + 1.0}]
set y_vdd       [expr {$y_select(5) - 1.5}]
set y_res       2.0
set y_res_top   [expr {$y_res + $well_reach}]
set y_res_bottom [expr {$y_res - $well_reach}]

# PWIN to VSSA
set x_rpwin [expr {$x_vssa - 3.0}]
turned_device RPWIN res_high_po_0p35 $x_rpwin [expr {$y_res - 2.0}] 0 l $well_length guard 0
stack_point $x_rpwin [expr {$y_res_top - 2.0}] 1 3
hbar m3 [expr {$y_res_top - 2.0}] [expr {$x_rpwin - 0.25}] [expr {$x_pwin + 0.25}] 0.5
stack_point $x_rpwin [expr {$y_res_bottom - 2.0}] 1 4
hbar m4 [expr {$y_res_bottom - 2.0}] [expr {$x_rpwin - 0.25}] $x_vssa 0.5

# rings to VDD
set x_rdna [expr {$x_vssa - 5.5}]
set x_rdnb [expr {$x_vss + 3.0}]
foreach name {RDNA RDNB} x [list $x_rdna $x_rdnb] x_riser [list $x_dna $x_dnb] {
    turned_device $name res_high_po_0p35 $x $y_res 0 l $well_length guard 0
    stack_point $x $y_res_top 1 2
    hbar m2 $y_res_top [expr {min($x, $x_riser) - 0.25}] [expr {max($x, $x_riser) + 0.25}] 0.5
    stack_point $x_riser $y_res_top 2 3
    stack_point $x $y_res_bottom 1 3
    vbar m3 $x $y_vdd $y_res_bottom 0.5
}
hbar m3 $y_vdd [expr {$x_rdna - 0.25}] [expr {$x_rdnb + 0.25}] 0.8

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
pin VSSC m4 [expr {$x_vssc - 1.0}] [expr {$y_vssc_lower - 0.4}] [expr {$x_vssc + 1.0}] [expr {$y_vssc_lower + 0.4}]
pin VSS  m4 [expr {$x_vss - 1.0}] -3.0 [expr {$x_vss + 1.0}] 3.0
pin VDD  m3 [expr {$x_rdna - 0.25}] [expr {$y_vdd - 0.4}] [expr {$x_rdna + 0.25}] [expr {$y_vdd + 0.4}]
pin PWIN m3 [expr {$x_pwin - 0.25}] [expr {$y_pwin(lower) - 0.25}] [expr {$x_pwin + 0.25}] [expr {$y_pwin(lower) + 0.25}]
pin DNA  m3 [expr {$x_dna - 0.25}] [expr {$y_dn(lower) - 0.25}] [expr {$x_dna + 0.25}] [expr {$y_dn(lower) + 0.25}]
pin DNB  m3 [expr {$x_dnb - 0.25}] [expr {$y_dn(lower) - 0.25}] [expr {$x_dnb + 0.25}] [expr {$y_dn(lower) + 0.25}]

# ------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------

foreach name [lsort [array names well_sum]] {
    puts [format "p-well %s: area %.1f um2, perimeter %.1f um" $name {*}$well_sum($name)]
}
foreach name [lsort [array names ring_sum]] {
    puts [format "n-well ring %s: area %.1f um2, perimeter %.1f um" $name {*}$ring_sum($name)]
}

select top cell
puts [format "atten: %.2f x %.2f um" [magic::i2u [box width]] [magic::i2u [box height]]]
file mkdir build/layout
gds write build/layout/atten.gds
quit -noprompt
