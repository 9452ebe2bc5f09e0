# ==============================================================================
# eskarn_core.tcl: front end macro, leaf cells placed and wired
# ==============================================================================

drc off
units internal
snap internal

# Leaf GDS files each hold their own generator cells, and two of them may
# share a name with different contents, so duplicates are renamed on reading.
gds unique yes

source layout/draw.tcl

# ------------------------------------------------------------------------------
# Leaf cells and their labels
# ------------------------------------------------------------------------------

# GDS real: sign bit, excess-64 exponent of 16, 56-bit fraction
proc gds_real {bytes} {
    binary scan $bytes cucu7 head digits
    set fraction 0.0
    foreach digit $digits {
        set fraction [expr {$fraction * 256.0 + $digit}]
    }
    set value [expr {$fraction / pow(2, 56) * pow(16, ($head & 0x7f) - 64)}]
    return [expr {$head & 0x80 ? -$value : $value}]
}

# Labels of one cell in a GDS file, read from the stream itself since Magic
# finds labels only in a window. Each name maps to its layer and the pin box
# around its text, or the text's point where no box holds it (um).
proc gds_labels {path cell} {
    set channel [open $path rb]
    set data [read $channel]
    close $channel
    set size [string length $data]
    set unit 0.001
    set inside 0
    set texts {}
    set boxes {}
    set at 0
    while {$at + 4 <= $size} {
        binary scan $data @${at}Sucu length type
        if {$length < 4} {
            break
        }
        binary scan $data @[expr {$at + 4}]a[expr {$length - 4}] body
        switch $type {
            3  { set unit [expr {[gds_real [string range $body 8 15]] * 1e6}] }
            6  { set inside [expr {[string trimright $body "\0"] eq $cell}] }
            8 - 12 - 45 {
                set element $type
                set kind 0
            }
            13 { binary scan $body Su layer }
            14 - 22 { binary scan $body Su kind }
            16 { binary scan $body I* points }
            25 { set text [string trimright $body "\0"] }
            17 {
                if {$inside && $element == 12 && $kind == 5} {
                    lappend texts [list $text $layer \
                        [expr {[lindex $points 0] * $unit}] [expr {[lindex $points 1] * $unit}]]
                } elseif {$inside && $element != 12 && $kind == 16} {
                    set xs {}
                    set ys {}
                    foreach {x y} $points {
                        lappend xs [expr {$x * $unit}]
                        lappend ys [expr {$y * $unit}]
                    }
                    lappend boxes [list $layer [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::min {*}$ys] \
                                               [tcl::mathfunc::max {*}$xs] [tcl::mathfunc::max {*}$ys]]
                }
            }
        }
        incr at $length
    }
    set labels [dict create]
    foreach entry $texts {
        lassign $entry text layer x y
        if {[dict exists $labels $text]} {
            continue
        }
        set found [list $layer $x $y $x $y]
        foreach box $boxes {
            lassign $box box_layer x1 y1 x2 y2
            if {$box_layer == $layer && $x >= $x1 && $x <= $x2 && $y >= $y1 && $y <= $y2} {
                set found $box
                break
            }
        }
        dict set labels $text $found
    }
    return $labels
}

proc read_leaf {name} {
    global leaf_box leaf_labels
    gds read build/layout/$name.gds
    load $name
    select top cell
    set leaf_box($name) [lmap value [box values] {magic::i2u $value}]
    set leaf_labels($name) [gds_labels build/layout/$name.gds $name]
}

proc leaf_width {name} {
    global leaf_box
    lassign $leaf_box($name) x1 y1 x2 y2
    return [expr {$x2 - $x1}]
}

proc leaf_height {name} {
    global leaf_box
    lassign $leaf_box($name) x1 y1 x2 y2
    return [expr {$y2 - $y1}]
}

# A leaf placed with its bounding box's lower left on x y. A turn of "left"
# puts the leaf's top edge on its left, (x, y) to (-y, -x).
proc place {name instance turn x y} {
    global placed
    set x [expr {round($x * 200.0) / 200.0}]
    set y [expr {round($y * 200.0) / 200.0}]
    box values 0 0 0 0
    getcell $name
    identify $instance
    select cell $instance
    if {$turn eq "left"} {
        rotate 90
        sideways
    }
    move to [um $x] [um $y]
    select clear
    set placed($instance) [list $name $turn $x $y]
}

# leaf coordinates to the macro's
proc to_macro {instance x y} {
    global placed leaf_box
    lassign $placed($instance) name turn px py
    lassign $leaf_box($name) x1 y1 x2 y2
    if {$turn eq "left"} {
        return [list [expr {$px + $y2 - $y}] [expr {$py + $x2 - $x}]]
    }
    return [list [expr {$px + $x - $x1}] [expr {$py + $y - $y1}]]
}

# label box in the macro, x1 y1 x2 y2
proc label_box {instance text} {
    global placed leaf_labels
    set name [lindex $placed($instance) 0]
    if {![dict exists $leaf_labels($name) $text]} {
        error "$name has no label $text"
    }
    lassign [dict get $leaf_labels($name) $text] layer x1 y1 x2 y2
    lassign [to_macro $instance $x1 $y1] ax ay
    lassign [to_macro $instance $x2 $y2] bx by
    return [list [expr {min($ax, $bx)}] [expr {min($ay, $by)}] [expr {max($ax, $bx)}] [expr {max($ay, $by)}]]
}

proc label_x {instance text} {
    lassign [label_box $instance $text] x1 y1 x2 y2
    return [expr {($x1 + $x2) / 2.0}]
}

proc label_y {instance text} {
    lassign [label_box $instance $text] x1 y1 x2 y2
    return [expr {($y1 + $y2) / 2.0}]
}

# bounding box in the macro
proc outline {instance} {
    global placed leaf_box
    set name [lindex $placed($instance) 0]
    lassign $leaf_box($name) x1 y1 x2 y2
    lassign [to_macro $instance $x1 $y1] ax ay
    lassign [to_macro $instance $x2 $y2] bx by
    return [list [expr {min($ax, $bx)}] [expr {min($ay, $by)}] [expr {max($ax, $bx)}] [expr {max($ay, $by)}]]
}

# ------------------------------------------------------------------------------
# Drawing helpers
# ------------------------------------------------------------------------------

# Via stack at a point. Up to the fourth metal the pads are 0.5 um, and the
# fourth and fifth metals get 2.1 um pads, for via4 and the fifth metal's
# 4 um2 least area.
proc column {x y bottom top} {
    if {$bottom < 4} {
        stack_rect [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}] \
            $bottom [expr {min($top, 4)}]
    }
    if {$top == 5} {
        stack_rect [expr {$x - 1.05}] [expr {$y - 1.05}] [expr {$x + 1.05}] [expr {$y + 1.05}] 4 5
    }
}

# Pins are collected and labelled at the end, in the order of the
# schematic's ports.
proc edge_pin {name x1 y1 x2 y2} {
    global pins
    rect m5 $x1 $y1 $x2 $y2
    dict set pins $name [list $x1 $y1 $x2 $y2]
}

# A VSS drop leaves the trunk's lower edge on the fourth metal and steps up
# under it, clear of the VDD trunk; a VDD drop leaves the VDD trunk directly.
proc vss_drop {x y width} {
    global vss_trunk
    set half [expr {$width / 2.0}]
    set top [lindex $vss_trunk 0]
    stack_rect [expr {$x - $half}] [expr {$top - 2.0}] [expr {$x + $half}] $top 4 5
    rect m5 [expr {$x - $half}] $y [expr {$x + $half}] $top
}

proc vdd_drop {x y width} {
    global vdd_trunk
    set half [expr {$width / 2.0}]
    rect m5 [expr {$x - $half}] $y [expr {$x + $half}] [lindex $vdd_trunk 0]
}

# ------------------------------------------------------------------------------
# Leaves
# ------------------------------------------------------------------------------

foreach name {atten sw_driver bias lna_core buffer} {
    read_leaf $name
}
load eskarn_core

# ------------------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------------------

# The inductors face the south edge, which holds RFIN, ATTOUT, LNAIN, SRC
# and TANK. The drivers and control pins are on the west edge, RFOUT and the
# supplies on the east edge. The decoupling bank fills the north.

set pin_depth    2.0
set y_cells      5.0

# west column: pin stacks, VSS and VDD risers, drivers, fan-in
set x_pin_stack  1.05
set x_vss_west   {4.0 7.0}
set x_vdd_west   {8.5 11.5}
set x_drivers    14.0
set driver_pitch [leaf_width sw_driver]
set x_drivers_end [expr {$x_drivers + 5 * $driver_pitch}]
set x_atten      [expr {$x_drivers_end + 8.0}]

# gaps: attenuator to LNA holds DNB's riser, LNA to buffer holds TANK's
set gap_lna      6.0
set gap_buffer   6.0

place atten Xatt N $x_atten $y_cells
lassign [outline Xatt] atten_x1 atten_y1 atten_x2 atten_y2

set x_lna [expr {$atten_x2 + $gap_lna}]
place lna_core Xlna N $x_lna $y_cells
lassign [outline Xlna] lna_x1 lna_y1 lna_x2 lna_y2

set x_buffer [expr {$lna_x2 + $gap_buffer}]
place buffer Xbuf left $x_buffer $y_cells
lassign [outline Xbuf] buffer_x1 buffer_y1 buffer_x2 buffer_y2

set width [expr {$buffer_x2 + 6.0}]
set y_top [expr {max($atten_y2, $lna_y2, $buffer_y2)}]

# The bias cell hangs under the strip at the top, over the LNA, and its
# ILNA lands on the LNA's IBIAS track 16 um along from R1, between the
# cascode bank's bottom-plate stub and the cascode riser.
set x_ibias_land [expr {[label_x Xlna IBIAS] + 16.0}]
lassign [dict get $leaf_labels(bias) ILNA] layer x1 y1 x2 y2
set x_bias [expr {$x_ibias_land - ($x1 + $x2) / 2.0 + [lindex $leaf_box(bias) 0]}]
place bias Xbias N $x_bias [expr {$y_top - [leaf_height bias]}]
lassign [outline Xbias] bias_x1 bias_y1 bias_x2 bias_y2

# strip under the trunks: IBUF and EN on the third metal
set y_ibuf_line  [expr {$y_top + 3.0}]
set y_en_line    [expr {$y_top + 4.4}]

# VSS trunk on the fourth metal, VDD trunk on the fifth over its upper part
set y_trunk      [expr {$y_top + 7.0}]
set vss_trunk    [list $y_trunk [expr {$y_trunk + 6.0}]]
set vdd_trunk    [list [expr {$y_trunk + 3.5}] [expr {$y_trunk + 8.0}]]

# ------------------------------------------------------------------------------
# Switch drivers and the control fan-in
# ------------------------------------------------------------------------------

# Inside the attenuator, S1..S5 leave its lower left on the second metal and
# P1..P5 drop down their third-metal risers to fourth-metal tracks under the
# VSSA strap's end (levels Y). West of the cell, P rises on third-metal jogs
# (columns J) to levels Z above the S tracks, where each driver's SHU pin
# comes down to it. Each SER pin comes down to its own S track, so the
# driver of S1, the highest track, is the easternmost.
lassign [label_box Xatt VSSA] vssa_x1 vssa_y1 vssa_x2 vssa_y2
lassign [label_box Xatt VDD] vdd_x1 vdd_y1 vdd_x2 vdd_y2
set y_p_high [expr {$vssa_y1 - 0.55}]
set y_p_low  [expr {$vdd_y2 + 0.65}]
set p_pitch  [expr {($y_p_high - $y_p_low) / 4.0}]
if {$p_pitch < 0.8} {
    error "no room for the P tracks under the VSSA strap"
}

set y_s_high 0.0
for {set k 1} {$k <= 5} {incr k} {
    set y_s($k) [label_y Xatt S$k]
    set y_s_high [expr {max($y_s_high, $y_s($k))}]
    set y_p($k) [expr {$y_p_high - ($k - 1) * $p_pitch}]
}
for {set k 1} {$k <= 5} {incr k} {
    set y_z($k) [expr {max($y_p_high, $y_s_high) + 0.9 * $k}]
    set x_j($k) [expr {$atten_x1 - 1.2 - 0.9 * ($k - 1)}]
}
set y_drivers [expr {$y_z(5) + 1.0}]

set driver_local {}
foreach pin {EN IN SER SHU VDD VSS} {
    lassign [dict get $leaf_labels(sw_driver) $pin] layer x1 y1 x2 y2
    dict set driver_local $pin [expr {($x1 + $x2) / 2.0 - [lindex $leaf_box(sw_driver) 0]}]
}

for {set slot 0} {$slot < 5} {incr slot} {
    set k [expr {5 - $slot}]
    place sw_driver Xdrv$k N [expr {$x_drivers + $slot * $driver_pitch}] $y_drivers
    foreach pin {EN IN SER SHU} {
        set x_pin($pin,$k) [expr {$x_drivers + $slot * $driver_pitch + [dict get $driver_local $pin]}]
    }
}
set y_drivers_top [expr {$y_drivers + [leaf_height sw_driver]}]

for {set k 1} {$k <= 5} {incr k} {
    lassign [label_box Xatt S$k] x1 y1 x2 y2

    # S: track west to the SER pin, which comes down to it
    hbar m2 $y_s($k) [expr {$x_pin(SER,$k) - 0.25}] [expr {$x1 + 0.25}] 0.5
    vbar m2 $x_pin(SER,$k) [expr {$y_s($k) - 0.25}] [expr {$y_drivers + 0.3}] 0.3
    rect m2 [expr {$x_pin(SER,$k) - 0.25}] [expr {$y_s($k) - 0.25}] [expr {$x_pin(SER,$k) + 0.25}] [expr {$y_s($k) + 0.25}]

    # P: the label sits 0.3 um left of its riser's centre line
    lassign [label_box Xatt P$k] x1 y1 x2 y2
    set x_riser [expr {$x1 + 0.3}]
    vbar m3 $x_riser [expr {$y_p($k) - 0.25}] [expr {($y1 + $y2) / 2.0}] 0.5
    column $x_riser $y_p($k) 3 4
    hbar m4 $y_p($k) [expr {$x_j($k) - 0.25}] [expr {$x_riser + 0.25}] 0.5
    column $x_j($k) $y_p($k) 3 4
    vbar m3 $x_j($k) $y_p($k) $y_z($k) 0.5
    column $x_j($k) $y_z($k) 3 4
    hbar m4 $y_z($k) [expr {$x_pin(SHU,$k) - 0.25}] [expr {$x_j($k) + 0.25}] 0.5
    vbar m2 $x_pin(SHU,$k) [expr {$y_z($k) - 0.25}] [expr {$y_drivers + 0.3}] 0.3
    column $x_pin(SHU,$k) $y_z($k) 2 4
}

# Control pins on the west edge: EN, then ATT1..ATT5 above it
set y_en_pin [expr {$y_drivers_top + 1.2}]
set x_en_riser [expr {$x_drivers_end + 1.0}]
for {set k 1} {$k <= 5} {incr k} {
    vbar m2 $x_pin(EN,$k) [expr {$y_drivers_top - 0.3}] [expr {$y_en_pin + 0.25}] 0.3
    column $x_pin(EN,$k) $y_en_pin 2 3
    set y_att($k) [expr {$y_en_pin + 3.8 * $k}]
    vbar m2 $x_pin(IN,$k) [expr {$y_drivers_top - 0.3}] [expr {$y_att($k) + 0.25}] 0.3
    column $x_pin(IN,$k) $y_att($k) 2 3
    hbar m3 $y_att($k) [expr {$x_pin_stack - 0.25}] [expr {$x_pin(IN,$k) + 0.25}] 0.5
    column $x_pin_stack $y_att($k) 3 5
    edge_pin ATT$k 0.0 [expr {$y_att($k) - 1.05}] $pin_depth [expr {$y_att($k) + 1.05}]
}
hbar m3 $y_en_pin [expr {$x_pin_stack - 0.25}] [expr {$x_en_riser + 0.25}] 0.5
column $x_pin_stack $y_en_pin 3 5
edge_pin EN 0.0 [expr {$y_en_pin - 1.05}] $pin_depth [expr {$y_en_pin + 1.05}]

# EN up the attenuator's west side and across the strip to the bias cell
vbar m3 $x_en_riser $y_en_pin [expr {$y_en_line + 0.25}] 0.5
lassign [label_box Xbias EN] x1 y1 x2 y2
set y_bias_en [expr {($y1 + $y2) / 2.0}]
set x_en_drop [expr {$bias_x1 - 1.5}]
hbar m3 $y_en_line [expr {$x_en_riser - 0.25}] [expr {$x_en_drop + 0.25}] 0.5
vbar m3 $x_en_drop [expr {$y_bias_en - 0.25}] $y_en_line 0.5
column $x_en_drop $y_bias_en 2 3
hbar m2 $y_bias_en [expr {$x_en_drop - 0.25}] [expr {$x1 + 0.2}] 0.5

# ------------------------------------------------------------------------------
# Well pins
# ------------------------------------------------------------------------------

# PWIN and DNA leave their risers on the attenuator's west edge above the
# line, and cross the west risers on the third metal.
set y_line [label_y Xatt IN]
foreach name {PWIN DNA} rise {20.0 26.0} {
    set x [label_x Xatt $name]
    set y [expr {$y_line + $rise}]
    column $x $y 3 5
    set x_turn [expr {[lindex $x_vdd_west 1] + 3.0}]
    hbar m5 $y $x_turn $x 1.8
    column $x_turn $y 3 5
    hbar m3 $y [expr {$x_pin_stack - 0.25}] [expr {$x_turn + 0.25}] 0.5
    column $x_pin_stack $y 3 5
    edge_pin $name 0.0 [expr {$y - 1.05}] $pin_depth [expr {$y + 1.05}]
}

# DNB leaves its riser eastward on the third metal above the line and runs
# down the gap to the LNA on the fifth.
set x_dnb [label_x Xatt DNB]
set y_dnb [expr {$y_line + 20.0}]
set x_dnb_drop [expr {$atten_x2 + 2.6}]
hbar m3 $y_dnb [expr {$x_dnb - 0.25}] [expr {$x_dnb_drop + 0.25}] 0.5
column $x_dnb_drop $y_dnb 3 5
vbar m5 $x_dnb_drop 0.0 $y_dnb 1.6
edge_pin DNB [expr {$x_dnb_drop - 0.8}] 0.0 [expr {$x_dnb_drop + 0.8}] $pin_depth

# DNW from the LNA's deep n-well tie, straight down
set x_dnw [label_x Xlna DNW]
set y_dnw [label_y Xlna DNW]
column $x_dnw $y_dnw 2 5
vbar m5 $x_dnw 0.0 $y_dnw 1.6
edge_pin DNW [expr {$x_dnw - 0.8}] 0.0 [expr {$x_dnw + 0.8}] $pin_depth

# ------------------------------------------------------------------------------
# RF line, attenuator returns and LNA pins on the south edge
# ------------------------------------------------------------------------------

# RFIN and ATTOUT leave the line's ends straight down. Each wire is kept to
# 5 or 6 um, and every fF on it loads the match.
lassign [label_box Xatt IN] x1 y1 x2 y2
rect m5 $x1 0.0 [expr {$x1 + 6.0}] $y_line
edge_pin RFIN $x1 0.0 [expr {$x1 + 6.0}] $pin_depth

lassign [label_box Xatt OUT] x1 y1 x2 y2
rect m5 [expr {$x2 - 5.0}] 0.0 $x2 $y_line
edge_pin ATTOUT [expr {$x2 - 5.0}] 0.0 $x2 $pin_depth

# VSSA, VSSC and VSSB step up to the fifth metal at the foot of their risers.
# VSSC keeps to its riser's west half and VSSB to its east half, so the two
# wires clear each other.
lassign [label_box Xatt VSSA] x1 y1 x2 y2
stack_rect $x1 $y1 $x2 [expr {$y1 + 2.0}] 4 5
rect m5 $x1 0.0 $x2 $y1
edge_pin VSSA $x1 0.0 $x2 $pin_depth

lassign [label_box Xatt VSSC] x1 y1 x2 y2
stack_rect $x1 $y1 [expr {$x1 + 1.6}] [expr {$y1 + 2.0}] 4 5
rect m5 $x1 0.0 [expr {$x1 + 1.6}] $y1
edge_pin VSSC $x1 0.0 [expr {$x1 + 1.6}] $pin_depth

lassign [label_box Xatt VSSB] x1 y1 x2 y2
stack_rect [expr {$x2 - 1.6}] $y1 $x2 [expr {$y1 + 2.0}] 4 5
rect m5 [expr {$x2 - 1.6}] 0.0 $x2 $y1
edge_pin VSSB [expr {$x2 - 1.6}] 0.0 $x2 $pin_depth

# LNAIN: the DC block's top-plate bar rises out of the LNA's top edge to the
# fifth metal, which runs down over the block's own top plates.
set x_lnain [label_x Xlna IN]
set y_lnain [label_y Xlna IN]
rect m4 [expr {$x_lnain - 1.5}] [expr {$y_lnain - 0.4}] [expr {$x_lnain + 1.5}] [expr {$lna_y2 + 3.6}]
stack_rect [expr {$x_lnain - 1.5}] [expr {$lna_y2 + 0.8}] [expr {$x_lnain + 1.5}] [expr {$lna_y2 + 3.6}] 4 5
rect m5 [expr {$x_lnain - 2.5}] 0.0 [expr {$x_lnain + 2.5}] [expr {$lna_y2 + 3.6}]
edge_pin LNAIN [expr {$x_lnain - 2.5}] 0.0 [expr {$x_lnain + 2.5}] $pin_depth

# SRC: a 24 um pad over the source strap, which carries the LNA's current to Ls
set x_src [label_x Xlna SRC]
set y_src [label_y Xlna SRC]
stack_rect [expr {$x_src - 12.0}] [expr {$y_src - 0.6}] [expr {$x_src + 12.0}] [expr {$y_src + 4.5}] 3 5
rect m5 [expr {$x_src - 12.0}] 0.0 [expr {$x_src + 12.0}] $y_src
edge_pin SRC [expr {$x_src - 12.0}] 0.0 [expr {$x_src + 12.0}] $pin_depth

# TANK: from the LNA's OUT strap east on a 3 um wire to the gap before the
# buffer, down the gap to its pin and up to the follower's gate
set x_out [label_x Xlna OUT]
set y_out [label_y Xlna OUT]
set x_tank [expr {$lna_x2 + 3.0}]
column $x_out $y_out 3 5
hbar m5 $y_out [expr {$x_out - 1.5}] [expr {$x_tank + 1.5}] 3.0
lassign [label_box Xbuf IN] x1 y1 x2 y2
set y_gate [expr {($y1 + $y2) / 2.0}]
hbar m2 $y_gate [expr {$x_tank - 0.25}] [expr {$x2 + 0.25}] 0.5
column $x_tank $y_gate 2 5
vbar m5 $x_tank 0.0 [expr {$y_gate + 0.9}] 3.0
edge_pin TANK [expr {$x_tank - 1.5}] 0.0 [expr {$x_tank + 1.5}] $pin_depth

# RFOUT: the output block's bottom plates run out of the buffer's east edge
set y_rfout [label_y Xbuf OUT]
set x_rfout [expr {$buffer_x2 + 2.5}]
rect m3 [expr {[label_x Xbuf OUT] - 0.5}] [expr {$y_rfout - 2.0}] [expr {$x_rfout + 0.9}] [expr {$y_rfout + 2.0}]
column $x_rfout $y_rfout 3 5
hbar m5 $y_rfout $x_rfout $width 3.0
edge_pin RFOUT [expr {$width - $pin_depth}] [expr {$y_rfout - 1.5}] $width [expr {$y_rfout + 1.5}]

# ------------------------------------------------------------------------------
# Bias lines
# ------------------------------------------------------------------------------

# ILNA rises out of the bias cell's top edge and drops over the cell to the
# LNA's IBIAS track
set x_ilna [label_x Xbias ILNA]
set y_riser_top [expr {$bias_y2 + 1.2}]
vbar m3 $x_ilna [label_y Xbias ILNA] $y_riser_top 0.4
column $x_ilna $y_riser_top 3 5
set y_ibias [label_y Xlna IBIAS]
column $x_ilna $y_ibias 2 5
vbar m5 $x_ilna $y_ibias $y_riser_top 1.8

# IBUF along the strip to the buffer's IBIAS, which leaves its top edge
set x_ibuf [label_x Xbias IBUF]
vbar m3 $x_ibuf [label_y Xbias IBUF] [expr {$y_ibuf_line + 0.25}] 0.4
lassign [label_box Xbuf IBIAS] x1 y1 x2 y2
set x_ibias_buf [expr {($x1 + $x2) / 2.0}]
set y_ibias_buf [expr {$buffer_y2 + 1.2}]
vbar m2 $x_ibias_buf $y1 [expr {$y_ibias_buf + 0.25}] 0.5
column $x_ibias_buf $y_ibias_buf 2 3
vbar m3 $x_ibias_buf $y_ibias_buf $y_ibuf_line 0.5
hbar m3 $y_ibuf_line [expr {$x_ibuf - 0.2}] [expr {$x_ibias_buf + 0.25}] 0.5

# ------------------------------------------------------------------------------
# Supply trunks and drops
# ------------------------------------------------------------------------------

rect m4 [lindex $x_vss_west 0] [lindex $vss_trunk 0] $width [lindex $vss_trunk 1]
rect m5 [lindex $x_vdd_west 0] [lindex $vdd_trunk 0] $width [lindex $vdd_trunk 1]

# west risers: VSS on the fourth metal to the drivers' rail, VDD on the
# fifth to the drivers' rail and on to the attenuator's VDD strap
set y_driver_vss [label_y Xdrv5 VSS]
set y_driver_vdd [label_y Xdrv5 VDD]
set x_vss_riser [expr {([lindex $x_vss_west 0] + [lindex $x_vss_west 1]) / 2.0}]
set x_vdd_riser [expr {([lindex $x_vdd_west 0] + [lindex $x_vdd_west 1]) / 2.0}]
hbar m1 $y_driver_vss [expr {$x_vss_riser - 0.25}] $x_drivers 0.57
hbar m1 $y_driver_vdd [expr {$x_vdd_riser - 0.25}] $x_drivers 0.57
column $x_vss_riser $y_driver_vss 1 4
column $x_vdd_riser $y_driver_vdd 1 5
rect m4 [lindex $x_vss_west 0] [expr {$y_driver_vss - 0.25}] [lindex $x_vss_west 1] [lindex $vss_trunk 0]

lassign [label_box Xatt VDD] x1 y1 x2 y2
set y_vdd_atten [expr {($y1 + $y2) / 2.0}]
stack_rect $x1 $y1 $x2 $y2 3 4
hbar m4 $y_vdd_atten $x_vdd_riser $x2 [expr {$y2 - $y1}]
column $x_vdd_riser $y_vdd_atten 4 5
rect m5 [lindex $x_vdd_west 0] [expr {$y_vdd_atten - 0.9}] [lindex $x_vdd_west 1] [lindex $vdd_trunk 0]

# attenuator: its only substrate tap
lassign [label_box Xatt VSS] x1 y1 x2 y2
stack_rect $x1 $y1 $x2 $y2 4 5
vss_drop [expr {($x1 + $x2) / 2.0}] $y1 [expr {$x2 - $x1}]

# LNA substrate ring, 8 um up its west side, and the bias cell's VSS rail
# 44.5 um along from its label, both on one drop over the bias cell
set x_lna_vss [label_x Xlna VSS]
set y_lna_vss [expr {[label_y Xlna VSS] + 8.0}]
column $x_lna_vss $y_lna_vss 1 5
vss_drop $x_lna_vss $y_lna_vss 1.8
set x_bias_vss [expr {[label_x Xbias VSS] + 44.5}]
set y_bias_vss [expr {$bias_y1 - 1.2}]
vbar m1 $x_bias_vss $y_bias_vss [label_y Xbias VSS] 0.5
column $x_bias_vss $y_bias_vss 1 5
hbar m5 $y_bias_vss $x_bias_vss $x_lna_vss 1.8

# bias cell's VDD ring, 40 and 90 um along its top side
foreach along {40.0 90.0} {
    set x [expr {[label_x Xbias VDD] + $along}]
    vbar m1 $x [expr {[label_y Xbias VDD] - 0.1}] $y_riser_top 0.5
    column $x $y_riser_top 1 5
    vdd_drop $x $y_riser_top 1.8
}

# LNA supply, at R2's upper end
set x_lna_vdd [label_x Xlna VDD]
set y_lna_vdd [label_y Xlna VDD]
column $x_lna_vdd $y_lna_vdd 3 5
vdd_drop $x_lna_vdd $y_lna_vdd 1.8

# Buffer: VSS on the fourth metal and VDD on the fifth, one over the other
# along its west edge, where both straps carry the follower's 7.5 mA
set x_buffer_vss [list [expr {$buffer_x1 + 0.4}] [expr {$buffer_x1 + 6.0}]]
set x_buffer_vdd $x_buffer_vss
set y_buffer_vss [label_y Xbuf VSS]
stack_rect [lindex $x_buffer_vss 0] [expr {$y_buffer_vss - 10.0}] [lindex $x_buffer_vss 1] [expr {$y_buffer_vss + 10.0}] 3 4
rect m4 [lindex $x_buffer_vss 0] [expr {$y_buffer_vss - 10.0}] [lindex $x_buffer_vss 1] [lindex $vss_trunk 0]
set y_buffer_vdd [label_y Xbuf VDD]
stack_rect [lindex $x_buffer_vdd 0] [expr {$y_buffer_vdd - 3.0}] [lindex $x_buffer_vdd 1] [expr {$y_buffer_vdd + 3.0}] 3 5
rect m5 [lindex $x_buffer_vdd 0] [expr {$y_buffer_vdd - 3.0}] [lindex $x_buffer_vdd 1] [lindex $vdd_trunk 0]

# supply pins at the trunks' east ends
edge_pin VDD [expr {$width - $pin_depth}] [lindex $vdd_trunk 0] $width [lindex $vdd_trunk 1]
set y_vss_pin [list [lindex $vss_trunk 0] [expr {[lindex $vss_trunk 0] + 1.9}]]
stack_rect [expr {$width - 6.0}] [lindex $y_vss_pin 0] $width [lindex $y_vss_pin 1] 4 5
edge_pin VSS [expr {$width - $pin_depth}] [lindex $y_vss_pin 0] $width [lindex $y_vss_pin 1]

# ------------------------------------------------------------------------------
# Supply decoupling
# ------------------------------------------------------------------------------

# Thirteen columns by five rows of 30 um MIM units over one metal3 bottom
# plate on VSS. Each top plate has a metal4 stub to a bar above its row. Row 0
# holds the four units on VDD (columns 9 to 12) and the damping resistor
# (column 8); the other sixty units are on vdamp, whose bars are joined by
# metal4 risers at both ends of the bank.
set unit_pitch_x 33.06
set unit_pitch_y 33.0
set unit_half_x  15.93
set unit_top     14.805
set stub_offset  -0.73
set bar_offset   16.6
set columns      13
set rows         5
set damp_column  8
set vdd_columns  {9 10 11 12}

set x_bank [expr {($width - ($columns * $unit_pitch_x - 1.2)) / 2.0}]
set y_bank [expr {[lindex $vdd_trunk 1] + 15.2}]
for {set c 0} {$c < $columns} {incr c} {
    set x_unit($c) [expr {$x_bank + $unit_half_x + $c * $unit_pitch_x}]
}
for {set r 0} {$r < $rows} {incr r} {
    set y_unit($r) [expr {$y_bank + $r * $unit_pitch_y}]
}

set count 0
for {set r 0} {$r < $rows} {incr r} {
    for {set c 0} {$c < $columns} {incr c} {
        set x $x_unit($c)
        set y $y_unit($r)
        set plate_low [expr {$r == 0 ? [lindex $vss_trunk 0] : $y - $unit_pitch_y / 2.0}]
        if {$r == 0 && $c == $damp_column} {
            continue
        }
        device CDEC[incr count] cap_mim_m3_1 $x $y w 30 l 30
        rect m3 [expr {$x - $unit_pitch_x / 2.0}] $plate_low [expr {$x + $unit_pitch_x / 2.0}] [expr {$y + $unit_pitch_y / 2.0}]
        set x_stub [expr {$x + $stub_offset}]
        rect m4 [expr {$x_stub - 0.5}] [expr {$y + $unit_top - 0.5}] [expr {$x_stub + 0.5}] [expr {$y + $bar_offset + 0.5}]
        if {$r == 0} {
            stack_rect [expr {$x - $unit_half_x + 0.5}] [expr {[lindex $vss_trunk 0] + 0.5}] \
                       [expr {$x + $unit_half_x - 0.5}] [expr {[lindex $vss_trunk 1] - 0.5}] 3 4
        }
    }
}

# bars and their end risers
set x_west_riser [expr {$x_bank - 2.0}]
set x_east_riser [expr {$x_unit([expr {$columns - 1}]) + $unit_half_x + 2.0}]
set x_damp $x_unit($damp_column)
for {set r 0} {$r < $rows} {incr r} {
    set y [expr {$y_unit($r) + $bar_offset}]
    if {$r == 0} {
        hbar m4 $y [expr {$x_west_riser - 1.0}] [expr {$x_damp + 2.0}] 1.0
        set first [lindex $vdd_columns 0]
        set last [lindex $vdd_columns end]
        hbar m4 $y [expr {$x_unit($first) + $stub_offset - 0.5}] [expr {$x_unit($last) + $stub_offset + 0.5}] 1.0
    } else {
        hbar m4 $y [expr {$x_west_riser - 1.0}] [expr {$x_east_riser + 1.0}] 1.0
    }
}
set y_bar_low  [expr {$y_unit(0) + $bar_offset - 0.5}]
set y_bar_one  [expr {$y_unit(1) + $bar_offset - 0.5}]
set y_bar_high [expr {$y_unit([expr {$rows - 1}]) + $bar_offset + 0.5}]
vbar m4 $x_west_riser $y_bar_low $y_bar_high 2.0
vbar m4 $x_east_riser $y_bar_one $y_bar_high 2.0

# Damping resistor, 2.4 ohm: vdamp end up to the bar, VDD end down to the
# trunk. The generator's least length is 1.65 um, so lmin is lowered to draw
# the netlist's l = 1 um, which both DRC decks accept.
set y_damp $y_unit(0)
device RDAMP res_generic_po $x_damp $y_damp w 20 l 1 lmin 1 guard 0
stack_rect [expr {$x_damp - 8.0}] [expr {$y_damp + 1.0}] [expr {$x_damp + 8.0}] [expr {$y_damp + 2.8}] 1 4
rect m4 [expr {$x_damp - 2.0}] [expr {$y_damp + 1.0}] [expr {$x_damp + 2.0}] [expr {$y_damp + $bar_offset + 0.5}]
stack_rect [expr {$x_damp - 8.0}] [expr {$y_damp - 2.8}] [expr {$x_damp + 8.0}] [expr {$y_damp - 1.0}] 1 5
rect m5 [expr {$x_damp - 8.0}] [lindex $vdd_trunk 0] [expr {$x_damp + 8.0}] [expr {$y_damp - 1.0}]

# direct units' bar down to the VDD trunk
set x_strap [expr {$x_unit([lindex $vdd_columns 1]) + $stub_offset}]
set y_bar [expr {$y_unit(0) + $bar_offset}]
stack_rect [expr {$x_strap - 1.2}] [expr {$y_bar - 1.0}] [expr {$x_strap + 1.2}] [expr {$y_bar + 1.0}] 4 5
rect m5 [expr {$x_strap - 1.5}] [lindex $vdd_trunk 0] [expr {$x_strap + 1.5}] [expr {$y_bar + 1.0}]

set height [expr {$y_bar_high + 1.5}]

# ------------------------------------------------------------------------------
# Pins and output
# ------------------------------------------------------------------------------

set ports {RFIN ATTOUT LNAIN SRC TANK RFOUT ATT1 ATT2 ATT3 ATT4 ATT5 EN VDD VSS VSSA VSSB VSSC PWIN DNA DNB DNW}
set uses  {VDD power VSS ground VSSA ground VSSB ground VSSC ground}
foreach name $ports {
    pin $name m5 {*}[dict get $pins $name]
    port use [expr {[dict exists $uses $name] ? [dict get $uses $name] : "signal"}]
    set box [dict get $pins $name]
    puts [format "pin %-6s %8.2f %8.2f %8.2f %8.2f" $name {*}$box]
}

# outline of the macro, for the LEF
box values 0 0 [um $width] [um $height]
property FIXED_BBOX [box values]

puts [format "eskarn_core: %.2f x %.2f um" $width $height]
select top cell
file mkdir build/layout
gds write build/layout/eskarn_core.gds
quit -noprompt
