# ==============================================================================
# bias.tcl: constant-gm bias cell, placed and wired
# ==============================================================================

drc off
units internal
snap internal
load bias

# ------------------------------------------------------------------------------
# Drawing helpers
# ------------------------------------------------------------------------------

source layout/draw.tcl

# Enclosures follow the kit's own via2_draw
proc via2 {x y} {
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
    rect m2   [expr {$x - 0.14}] [expr {$y - 0.19}] [expr {$x + 0.14}] [expr {$y + 0.19}]
    rect m3   [expr {$x - 0.19}] [expr {$y - 0.165}] [expr {$x + 0.19}] [expr {$y + 0.165}]
}

# m3 riser between two m2 points
proc riser {x y1 y2} {
    via2 $x $y1
    via2 $x $y2
    vbar m3 $x [expr {min($y1, $y2) - 0.2}] [expr {max($y1, $y2) + 0.2}] 0.4
}

# Riser to a channel bus, which is drawn later over every x it serves
proc drop {net x y} {
    global bus bus_reach
    riser $x $y [dict get $bus $net]
    dict lappend bus_reach $net $x
}

# ------------------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------------------

set y_pair     5.0
set y_cascode  15.0
set y_pmos     38.5

# channel buses between the nMOS rows and the pMOS row
set bus [dict create EN 20.5 enable_n 21.5 kick 22.5 cascode 23.5 ngate 24.5 pgate 25.5]
set bus_reach [dict create]

# generator offsets: contact pitch, contact to ring, gate contact and ring rows
set pitch_p    1.29
set ring_side  0.57
set wp         20.0
set gate_p     [expr {$wp / 2.0 + 0.32}]
set ring_p     [expr {$wp / 2.0 + 0.83}]
set wn         5.0
set unit       2.1
set gate_n     [expr {$wn / 2.0 + 0.275}]
set ring_n     [expr {$wn / 2.0 + 0.785}]
set tracks     {1.8 0.6 -0.6 -1.8}

# ------------------------------------------------------------------------------
# pMOS mirror row
# ------------------------------------------------------------------------------

# MP2 is the diode, with MP1 and MP3 on either side and a dummy at each end
set mirror {DP1 2 VDD  MP4 15 IBUF  MP1 13 ngate  MP2 13 pgate  MP3 13 ILNA  MP5 1 cascode  DP2 2 VDD}
set y_drain    [expr {$y_pmos + 8}]
set y_supply   [expr {$y_pmos - 8}]

set x 0.0
foreach {name fingers drain} $mirror {
    set half [expr {$fingers * $pitch_p / 2.0 + $ring_side}]
    set x [expr {$x + $half}]
    device $name pfet_01v8 $x $y_pmos w $wp l 1 nf $fingers viagt 100 viagb 100
    set first [expr {$x - $fingers * $pitch_p / 2.0}]
    dict set center $name $x
    dict set contact $name $first

    # dummies shorted to the rails
    if {$drain eq "VDD"} {
        rect m1 [expr {$first - 0.115}] [expr {$y_pmos - $ring_p - 0.115}] \
                [expr {$x + $fingers * $pitch_p / 2.0 + 0.115}] [expr {$y_pmos + $ring_p + 0.115}]
        via1 $x $y_supply
    } else {
        for {set k 0} {$k <= $fingers} {incr k} {
            set cx [expr {$first + $k * $pitch_p}]
            if {$k % 2 == 0} {
                via1 $cx $y_drain
            } else {
                via1 $cx $y_supply
            }
        }
        if {$fingers > 1} {
            hbar m2 $y_drain $first [expr {$first + 2 * ($fingers / 2) * $pitch_p}] 0.5
        }
    }
    set x [expr {$x + $half}]
}
set x_mirror_end $x

# contact k of a mirror device
proc mirror_contact {name k} {
    global contact pitch_p
    return [expr {[dict get $contact $name] + $k * $pitch_p}]
}

# gate strap
set x_gate_left  [expr {[mirror_contact MP4 0] + $pitch_p / 2.0 - 0.48}]
set x_gate_right [expr {[mirror_contact MP5 0] + $pitch_p / 2.0 + 0.48}]
rect m1 $x_gate_left [expr {$y_pmos + $wp / 2.0 + 0.205}] $x_gate_right [expr {$y_pmos + $wp / 2.0 + 0.435}]

# diode
set x_diode [mirror_contact MP2 8]
vbar m2 $x_diode $y_drain [expr {$y_pmos + $gate_p}] 0.26
via1 $x_diode [expr {$y_pmos + $gate_p}]

# source track, tied to the rails through the dummies
hbar m2 $y_supply [dict get $center DP1] [dict get $center DP2] 0.5

# ------------------------------------------------------------------------------
# Small pMOS
# ------------------------------------------------------------------------------

# name, W, L, drain and gate, each with its source on VDD
set small_p {MP6 1 0.15 enable_n EN  MP7 2 0.15 pgate EN  MP8 0.42 8 kick enable_n}

set x_left $x_mirror_end
foreach {name w l drain gate} $small_p {
    set cx [expr {$l / 2.0 + 0.145}]
    set rx [expr {$cx + $ring_side}]
    set gy [expr {$w / 2.0 + 0.32}]
    set x_drop [expr {$x_left + 1.0}]
    set x [expr {$x_left + 2.0 + $rx}]
    device $name pfet_01v8 $x $y_pmos w $w l $l nf 1 viagr 100

    # source to ring, ring to VDD rail
    rect m1 [expr {$x + $cx}] [expr {$y_pmos - 0.1}] [expr {$x + $rx}] [expr {$y_pmos + 0.1}]
    vbar m1 [expr {$x + $rx}] $y_pmos [expr {$y_pmos + $ring_p}] 0.23

    # drain
    via1 [expr {$x - $cx}] $y_pmos
    hbar m2 $y_pmos $x_drop [expr {$x - $cx}] 0.3
    drop $drain $x_drop $y_pmos

    # gate, with the spare contact padded to the least metal1 area
    rect m1 [expr {$x - 0.18}] [expr {$y_pmos + $gy - 0.13}] [expr {$x + 0.18}] [expr {$y_pmos + $gy + 0.13}]
    via1 $x [expr {$y_pmos - $gy}]
    drop $gate $x [expr {$y_pmos - $gy}]

    set x_left [expr {$x + $rx}]
}
set x_right [expr {$x_left + 0.5}]

# supply rails and well
hbar m1 [expr {$y_pmos + $ring_p}] -0.3 $x_right 0.23
hbar m1 [expr {$y_pmos - $ring_p}] -0.3 $x_mirror_end 0.23
rect nwell -0.5 [expr {$y_pmos - $wp / 2.0 - 1.1}] $x_right [expr {$y_pmos + $wp / 2.0 + 1.1}]

# ------------------------------------------------------------------------------
# nMOS unit rows
# ------------------------------------------------------------------------------

# Every large nMOS is built from units of two 5 um fingers (W = 10) with shared
# ring sides. A unit's outer contacts are its drain and the middle one its source.
proc unit_row {y pattern roles} {
    global wn unit tracks gate_n ring_n
    set x [expr {$unit / 2.0}]
    set count [dict create]
    foreach role $pattern {
        if {$role eq "D"} {
            set name "DN[incr ::dummies]"
        } else {
            lassign [dict get $roles $role] base drain source
            dict incr count $base
            set name "${base}_[dict get $count $base]"
        }
        device $name nfet_01v8 $x $y w $wn l 0.15 nf 2 viagt 100 viagb 100
        if {$role eq "D"} {
            rect m1 [expr {$x - 0.6}] [expr {$y - $ring_n - 0.115}] [expr {$x + 0.6}] [expr {$y + $ring_n + 0.115}]
        } else {
            via1 [expr {$x - 0.48}] [expr {$y + [lindex $tracks $drain]}]
            via1 [expr {$x + 0.48}] [expr {$y + [lindex $tracks $drain]}]
            via1 $x [expr {$y + [lindex $tracks $source]}]
            via1 [expr {$x + 0.24}] [expr {$y + $gate_n}]
            via1 [expr {$x - 0.24}] [expr {$y - $gate_n}]
        }
        set x [expr {$x + $unit}]
    }
    return [expr {$x - $unit / 2.0}]
}

# MN1 (A) and MN2 (B) in common centroid, dummies at both ends
set x_pair_end [unit_row $y_pair {D B B A B B B B A B B D} {A {MN1 0 3} B {MN2 1 2}}]

# MN3 (C) and MN4 (E) in ABBA order
set x_cascode_end [unit_row $y_cascode {D C E E C C E E C C E E C C E E C D} {C {MN3 0 2} E {MN4 1 3}}]

# ------------------------------------------------------------------------------
# Reference resistor
# ------------------------------------------------------------------------------

# The ring sits on the pair row's lower rail, and the lower end takes source2
set x_res 43.0
set y_res [expr {$y_pair - $ring_n + 6.495}]
device R1 res_high_po_5p73 $x_res $y_res l 7.7 viagt 100 viagb 100
rect m1 [expr {$x_res - 1.0}] [expr {$y_res + 5.8}] [expr {$x_res + 1.0}] [expr {$y_res + 6.45}]
via1 $x_res [expr {$y_res - 4.85}]

# ------------------------------------------------------------------------------
# Small nMOS
# ------------------------------------------------------------------------------

# name, W, L, drain and gate, each with its source on VSS
set small_n {MN5 1 2 cascode cascode  MN6 0.5 0.15 enable_n EN  MN7 1 0.15 ngate enable_n
             MN8 1 0.15 cascode enable_n  MN9 2 0.15 kick ngate  MN10 1 1 pgate kick
             MN11 1 0.15 kick enable_n}

set y_vss [expr {$y_cascode + $ring_n}]
set x_left 49.0
foreach {name w l drain gate} $small_n {
    set cx [expr {$l / 2.0 + 0.145}]
    set rx [expr {$cx + $ring_side}]
    set gy [expr {$w / 2.0 + 0.275}]
    set x_drop [expr {$x_left + 1.0}]
    set x [expr {$x_left + 2.0 + $rx}]
    device $name nfet_01v8 $x $y_cascode w $w l $l nf 1 viagr 100

    # source to ring, ring to VSS rail
    rect m1 [expr {$x + $cx}] [expr {$y_cascode - 0.1}] [expr {$x + $rx}] [expr {$y_cascode + 0.1}]
    vbar m1 [expr {$x + $rx}] $y_cascode $y_vss 0.23

    # drain
    via1 [expr {$x - $cx}] $y_cascode
    hbar m2 $y_cascode $x_drop [expr {$x - $cx}] 0.3
    drop $drain $x_drop $y_cascode

    # gate, with the spare contact padded to the least metal1 area
    rect m1 [expr {$x - 0.18}] [expr {$y_cascode - $gy - 0.13}] [expr {$x + 0.18}] [expr {$y_cascode - $gy + 0.13}]
    via1 $x [expr {$y_cascode + $gy}]
    drop $gate $x [expr {$y_cascode + $gy}]

    set x_left [expr {$x + $rx}]
}
set x_small_end $x_left

# ------------------------------------------------------------------------------
# nMOS wiring
# ------------------------------------------------------------------------------

set x_drain1  8.0
set x_drain2  10.0
set x_ngate   26.0
set x_pgate   30.0
set x_cascode 38.6

# pair row tracks: drain1, drain2, source2, VSS
foreach track {0 1 2 3} {
    hbar m2 [expr {$y_pair + [lindex $tracks $track]}] 1.05 [expr {$x_pair_end - 1.05}] 0.5
}
set y_source2 [expr {$y_pair + [lindex $tracks 2]}]
hbar m2 $y_source2 [expr {$x_pair_end - 1.05}] $x_res 0.5
vbar m2 $x_res [expr {$y_res - 4.85}] $y_source2 0.5

# cascode row tracks: ngate, pgate, drain1, drain2
foreach track {0 1 2 3} {
    hbar m2 [expr {$y_cascode + [lindex $tracks $track]}] 2.55 [expr {$x_cascode_end - 2.55}] 0.5
}

# gate rails
foreach side {1 -1} {
    hbar m2 [expr {$y_pair + $side * $gate_n}] 2.8 [expr {$x_ngate + 0.2}] 0.4
    hbar m2 [expr {$y_cascode + $side * $gate_n}] 2.8 [expr {$x_cascode + 0.2}] 0.4
}

# cascode to pair
riser $x_drain1 [expr {$y_cascode + [lindex $tracks 2]}] [expr {$y_pair + [lindex $tracks 0]}]
riser $x_drain2 [expr {$y_cascode + [lindex $tracks 3]}] [expr {$y_pair + [lindex $tracks 1]}]

# ngate: pair gates, MN3 drains, bus
drop ngate $x_ngate [expr {$y_pair - $gate_n}]
via2 $x_ngate [expr {$y_pair + $gate_n}]
via2 $x_ngate [expr {$y_cascode + [lindex $tracks 0]}]

# pgate: MN4 drains to bus
drop pgate $x_pgate [expr {$y_cascode + [lindex $tracks 1]}]

# cascode gates to bus
drop cascode $x_cascode [expr {$y_cascode - $gate_n}]
via2 $x_cascode [expr {$y_cascode + $gate_n}]

# VSS rails, joined at the left edge
hbar m1 [expr {$y_pair - $ring_n}]    -0.8 [expr {$x_res + 3.4}] 0.23
hbar m1 [expr {$y_pair + $ring_n}]    -0.8 $x_pair_end 0.23
hbar m1 [expr {$y_cascode - $ring_n}] -0.8 $x_cascode_end 0.23
hbar m1 $y_vss                        -0.8 $x_small_end 0.23
vbar m1 -0.65 [expr {$y_pair - $ring_n - 0.115}] [expr {$y_vss + 0.115}] 0.3

# pair source track (VSS) to the dummies
via1 1.05 [expr {$y_pair + [lindex $tracks 3]}]
via1 [expr {$x_pair_end - 1.05}] [expr {$y_pair + [lindex $tracks 3]}]

# ------------------------------------------------------------------------------
# Mirror drains
# ------------------------------------------------------------------------------

drop ngate [mirror_contact MP1 6] $y_drain
drop pgate [mirror_contact MP2 6] $y_drain
drop cascode [mirror_contact MP5 0] $y_drain

set y_top [expr {$y_pmos + $ring_p + 1.5}]
foreach {name k} {MP4 8 MP3 6} {
    set x [mirror_contact $name $k]
    via2 $x $y_drain
    vbar m3 $x [expr {$y_drain - 0.2}] $y_top 0.4
}

# ------------------------------------------------------------------------------
# Channel buses
# ------------------------------------------------------------------------------

# EN runs on to the left edge for its pin
dict lappend bus_reach EN -0.8
dict for {net y} $bus {
    set reach [lsort -real [dict get $bus_reach $net]]
    hbar m2 $y [expr {[lindex $reach 0] - 0.3}] [expr {[lindex $reach end] + 0.3}] 0.5
}

# ------------------------------------------------------------------------------
# Pins and output
# ------------------------------------------------------------------------------

pin EN   m2 -0.5 [dict get $bus EN]
pin ILNA m3 [mirror_contact MP3 6] [expr {$y_top - 0.3}]
pin IBUF m3 [mirror_contact MP4 8] [expr {$y_top - 0.3}]
pin VDD  m1 0.0 [expr {$y_pmos + $ring_p}]
pin VSS  m1 -0.5 [expr {$y_pair - $ring_n}]

select top cell
file mkdir build/layout
gds write build/layout/bias.gds
quit -noprompt
