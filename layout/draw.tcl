# ==============================================================================
# draw.tcl: drawing procedures shared by the cell scripts
# ==============================================================================

# Coordinates snap to the kit's 5 nm grid
proc um {value} {
    return [format %.3fum [expr {round($value * 200.0) / 200.0}]]
}

proc rect {layer x1 y1 x2 y2} {
    box values [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
               [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

# via1 on a 0.23 um strip, with the enclosures of the kit's own via1_draw
proc via1 {x y} {
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    rect m1   [expr {$x - 0.18}] [expr {$y - 0.13}] [expr {$x + 0.18}] [expr {$y + 0.13}]
    rect m2   [expr {$x - 0.13}] [expr {$y - 0.18}] [expr {$x + 0.13}] [expr {$y + 0.18}]
}

# A port at a point, or over a rectangle when x2 and y2 are given
proc pin {name layer x y {x2 ""} {y2 ""}} {
    if {$x2 eq ""} {
        set x2 $x
        set y2 $y
    }
    box values [um [expr {min($x, $x2)}]] [um [expr {min($y, $y2)}]] \
               [um [expr {max($x, $x2)}]] [um [expr {max($y, $y2)}]]
    label $name c $layer
    port make
}

# Generator cells are symmetric about their origin, so the origin lands on x y
proc device {name type x y args} {
    turned_device $name $type $x $y 0 {*}$args
}

# ------------------------------------------------------------------------------
# Bars, via stacks, labels and turned devices
# ------------------------------------------------------------------------------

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

# metals bottom to top over a rectangle, with the vias between them
proc stack_rect {x1 y1 x2 y2 bottom top} {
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

proc stack_point {x y bottom top} {
    stack_rect [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}] $bottom $top
}

proc net_label {name layer x y} {
    box values [um $x] [um $y] [um $x] [um $y]
    label $name c $layer
}

# Magic turns clockwise, and a turn of 90 puts the device's top on its right.
proc turned_device {name type x y turn args} {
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

# Via area of any size with both metals grown round it
proc via {cut x1 y1 x2 y2} {
    set metals [dict get {via1 {m1 m2} via2 {m2 m3} via3 {m3 m4}} $cut]
    foreach metal $metals {
        rect $metal [expr {$x1 - 0.1}] [expr {$y1 - 0.1}] [expr {$x2 + 0.1}] [expr {$y2 + 0.1}]
    }
    rect $cut $x1 $y1 $x2 $y2
}

# Tap line on its centre line, with metal1 over the whole length.
# Each end runs on by half a width, so two lines meet in a full corner.
proc tap_line {x1 y1 x2 y2 {diffusion psd}} {
    set contact [dict get {psd psc nsd nsc} $diffusion]
    set half 0.085
    if {$y1 == $y2} {
        set box [list [expr {$x1 - $half}] [expr {$y1 - $half}] [expr {$x2 + $half}] [expr {$y1 + $half}]]
        set cut [list [expr {$x1 + 0.3}] [expr {$y1 - $half}] [expr {$x2 - 0.3}] [expr {$y1 + $half}]]
    } else {
        set box [list [expr {$x1 - $half}] [expr {$y1 - $half}] [expr {$x1 + $half}] [expr {$y2 + $half}]]
        set cut [list [expr {$x1 - $half}] [expr {$y1 + 0.3}] [expr {$x1 + $half}] [expr {$y2 - 0.3}]]
    }
    rect $diffusion {*}$box
    rect li  {*}$box
    rect $contact {*}$cut
    rect mcon {*}$cut
    lassign $box left bottom right top
    rect m1 [expr {$left - 0.06}] [expr {$bottom - 0.06}] [expr {$right + 0.06}] [expr {$top + 0.06}]
}

# ------------------------------------------------------------------------------
# Isolated wells
# ------------------------------------------------------------------------------

# Deep n-well over a rectangle, with the kit's n-well ring (0.4 um outside,
# 1.03 um inside) and its n-tap ring on local interconnect. The tap reaches
# the first metal only on the sides listed (n, s, e, w), so other first-metal
# wires may cross the ring elsewhere.
proc deep_well {x1 y1 x2 y2 sides} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    sky130::deep_nwell_draw
    set edge 0.03
    foreach side $sides {
        switch $side {
            n { set strip [list $x1 [expr {$y2 + $edge}] $x2 [expr {$y2 + $edge}]] }
            s { set strip [list $x1 [expr {$y1 - $edge}] $x2 [expr {$y1 - $edge}]] }
            e { set strip [list [expr {$x2 + $edge}] $y1 [expr {$x2 + $edge}] $y2] }
            w { set strip [list [expr {$x1 - $edge}] $y1 [expr {$x1 - $edge}] $y2] }
        }
        lassign $strip sx1 sy1 sx2 sy2
        if {$sy1 == $sy2} {
            rect viali [expr {$sx1 + 0.4}] [expr {$sy1 - 0.085}] [expr {$sx2 - 0.4}] [expr {$sy1 + 0.085}]
            rect m1 [expr {$sx1 + 0.3}] [expr {$sy1 - 0.145}] [expr {$sx2 - 0.3}] [expr {$sy1 + 0.145}]
        } else {
            rect viali [expr {$sx1 - 0.085}] [expr {$sy1 + 0.4}] [expr {$sx1 + 0.085}] [expr {$sy2 - 0.4}]
            rect m1 [expr {$sx1 - 0.145}] [expr {$sy1 + 0.3}] [expr {$sx1 + 0.145}] [expr {$sy2 - 0.3}]
        }
    }
}

# Tap strip up to the first metal, on the substrate or in an n-well
proc tap_strip {diffusion x1 y1 x2 y2} {
    rect $diffusion $x1 $y1 $x2 $y2
    rect ${diffusion}cont [expr {$x1 + 0.12}] [expr {$y1 + 0.12}] [expr {$x2 - 0.12}] [expr {$y2 - 0.12}]
    rect li $x1 $y1 $x2 $y2
    rect viali [expr {$x1 + 0.12}] [expr {$y1 + 0.12}] [expr {$x2 - 0.12}] [expr {$y2 - 0.12}]
    rect m1 $x1 $y1 $x2 $y2
}

proc substrate_tap {x1 y1 x2 y2} {
    tap_strip psubdiff $x1 $y1 $x2 $y2
}

proc well_tap {x1 y1 x2 y2} {
    tap_strip nsubdiff $x1 $y1 $x2 $y2
}
