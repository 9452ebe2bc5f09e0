# ==============================================================================
# sw_driver.tcl: switch driver gate cell, placed and wired
# ==============================================================================

drc off
units internal
snap internal
load sw_driver

# ------------------------------------------------------------------------------
# Drawing helpers
# ------------------------------------------------------------------------------

source layout/draw.tcl

# li to first metal, with the pad that a via1 also needs
proc li_contact {x y} {
    rect li    [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    rect viali [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    rect m1    [expr {$x - 0.18}]  [expr {$y - 0.13}]  [expr {$x + 0.18}]  [expr {$y + 0.13}]
}

# The gate strap runs on li from the pMOS pad to the nMOS pad, and its
# contact sits on a jog to the left, clear of the drain on the right.
proc gate_strap {x y_jog x_contact} {
    global y_pad_p y_pad_n
    vbar li $x [expr {$y_pad_n - 0.085}] [expr {$y_pad_p + 0.085}] 0.17
    hbar li $y_jog $x_contact $x 0.17
    li_contact $x_contact $y_jog
}

# source or drain strip of a single gate column (left -1, right 1)
proc strip {x side y1 y2} {
    global contact
    vbar m1 [expr {$x + $side * $contact}] $y1 $y2 0.23
}

# diffusion strip k of the pull-up pair, 0 to 6 from the left
proc pair_x {k} {
    global x_pair pitch
    return [expr {$x_pair + ($k - 3) * $pitch}]
}

proc pair_strip {k y1 y2} {
    vbar m1 [pair_x $k] $y1 $y2 0.23
}

# ------------------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------------------

# columns: enable inverter, pull-up pair over MN1 and MN3, output inverter
# The columns sit left of centre, so the output inverter's implants clear
# those of a neighbour mirrored against the right side by the 0.38 of
# nsdm.1 and psdm.1.
set x_en       0.875
set x_pair     3.095
set x_ser      5.315
set width      6.0

# MN1 and MN3 sit under the pair's gate contacts
set pitch      0.48
set x_in       [expr {$x_pair - 2.5 * $pitch}]
set x_en_n     [expr {$x_pair + 1.5 * $pitch}]

# widths from the schematic
set pmos       [list MP4 $x_en 1    MP2 $x_ser 4]
set nmos       [list MN4 $x_en 0.5  MN1 $x_in 2  MN3 $x_en_n 2  MN2 $x_ser 2]
set w_p_max    4.0

# generator offsets: contact column, gate contact rows
set contact    0.22
set pad_p      0.32
set pad_n      0.275

set tap        0.41
set rail       0.57
set jog        0.5

# IN's contact jogs less, to clear the EN_N drain strip on its left
set jog_in     0.32

# nMOS tops and pMOS bottoms are aligned, so the gate pads face each other
set y_vss      0.33
set y_n_top    3.19
set y_low      3.84
set y_high     4.34
set y_p_bottom 5.04
set y_p_top    [expr {$y_p_bottom + $w_p_max}]
set y_pullup   [expr {$y_p_bottom - 0.285}]
set y_pad_n    [expr {$y_n_top + $pad_n}]
set y_pad_p    [expr {$y_p_bottom - $pad_p}]
set y_well     [expr {$y_p_bottom - 0.5}]

# The n-tap clears the tallest pMOS's upper gate contact by more than the
# 0.19 of licon.14, and the well encloses the tap by 0.18.
set y_vdd      [expr {$y_p_top + $pad_p + 0.085 + 0.225 + $tap / 2.0}]
set height     [expr {$y_vdd + $tap / 2.0 + 0.18}]

# ------------------------------------------------------------------------------
# Transistors
# ------------------------------------------------------------------------------

set shape {l 0.15 nf 1 guard 0 viagate 0}

foreach {name x w} $pmos {
    device $name pfet_01v8 $x [expr {$y_p_bottom + $w / 2.0}] w $w {*}$shape
}
foreach {name x w} $nmos {
    device $name nfet_01v8 $x [expr {$y_n_top - $w / 2.0}] w $w {*}$shape
}

# MP1 and MP3 as one row of six 4 um fingers sharing PULLUP at strip 3:
# strips VDD, PULLUP, VDD, PULLUP, SER, PULLUP, SER. The generator leaves
# each finger's gate apart and alternates its contact between the ends.
device MP1_MP3 pfet_01v8 $x_pair [expr {$y_p_bottom + 2.0}] w 4 l 0.15 nf 6 guard 0 viagate 0

# Poly bars under the fingers join the three IN gates and the three EN_N
# gates. Each bar runs up to the fingers' ends, 0.13 under the diffusion.
set y_bar_low  [expr {$y_p_bottom - 0.485}]
set y_bar_high [expr {$y_p_bottom - 0.13}]
rect poly [expr {$x_pair - 2.5 * $pitch - 0.165}] $y_bar_low [expr {$x_pair - 0.5 * $pitch + 0.165}] $y_bar_high
rect poly [expr {$x_pair + 0.5 * $pitch - 0.075}] $y_bar_low [expr {$x_pair + 2.5 * $pitch + 0.075}] $y_bar_high

# ------------------------------------------------------------------------------
# Rails, taps and well
# ------------------------------------------------------------------------------

# Both taps stop 0.32 short of the cell's sides. The n-well then encloses
# the n-tap, and each tap's implant, 0.125 beyond its diffusion, clears the
# next driver's by the 0.38 of nsdm.1 and psdm.1 when cells abut.
set tap_inset  0.32
substrate_tap $tap_inset [expr {$y_vss - $tap / 2.0}] [expr {$width - $tap_inset}] [expr {$y_vss + $tap / 2.0}]
well_tap $tap_inset [expr {$y_vdd - $tap / 2.0}] [expr {$width - $tap_inset}] [expr {$y_vdd + $tap / 2.0}]
hbar m1 $y_vss 0.0 $width $rail
hbar m1 $y_vdd 0.0 $width $rail
rect nwell 0.0 $y_well $width $height

# sources to the rails
foreach x [list $x_en $x_ser] {
    strip $x -1 $y_p_bottom $y_vdd
}
foreach k {0 2} {
    pair_strip $k $y_p_top $y_vdd
}
foreach {x side} [list $x_en -1  $x_in -1  $x_en_n 1  $x_ser -1] {
    strip $x $side $y_vss $y_n_top
}

# ------------------------------------------------------------------------------
# Gates
# ------------------------------------------------------------------------------

gate_strap $x_en   $y_low  [expr {$x_en - $jog}]
gate_strap $x_in   $y_low  [expr {$x_in - $jog_in}]
gate_strap $x_en_n $y_high [expr {$x_en_n - $jog}]
gate_strap $x_ser  $y_low  [expr {$x_ser - $jog}]

# ------------------------------------------------------------------------------
# Drains
# ------------------------------------------------------------------------------

# EN_N
strip $x_en 1 [expr {$y_n_top - 0.2}] [expr {$y_p_bottom + 0.2}]
hbar m1 $y_high [expr {$x_en + 0.105}] [expr {$x_en_n - $jog}] 0.23

# PULLUP under the pair
hbar m1 $y_pullup [expr {[pair_x 1] - 0.115}] [expr {[pair_x 5] + 0.115}] 0.23
foreach k {1 3 5} {
    pair_strip $k $y_pullup $y_p_bottom
}

# SER over the pair and down strip 6
set y_ser_top [expr {$y_p_top + 0.26}]
hbar m1 $y_ser_top [expr {[pair_x 4] - 0.115}] [expr {[pair_x 6] + 0.115}] 0.23
foreach k {4 6} {
    pair_strip $k $y_p_top $y_ser_top
}
pair_strip 6 $y_low $y_p_bottom
strip $x_in 1 [expr {$y_n_top - 0.2}] $y_low
strip $x_en_n -1 [expr {$y_n_top - 0.2}] $y_low
hbar m1 $y_low [expr {$x_in + $contact - 0.115}] [expr {$x_ser - $jog}] 0.23

# SHU
strip $x_ser 1 [expr {$y_n_top - 0.2}] [expr {$y_p_bottom + 0.2}]

# ------------------------------------------------------------------------------
# Pins
# ------------------------------------------------------------------------------

# Signal pins run the full height on the second metal, so the top reaches
# each one from above or below a row of drivers.
set signals [list EN  [expr {$x_en - $jog}]       $y_low \
                  IN  [expr {$x_in - $jog_in}]    $y_low \
                  SER [pair_x 6]                  $y_high \
                  SHU [expr {$x_ser + $contact}]  $y_high]

foreach {name x y} $signals {
    via1 $x $y
    vbar m2 $x 0.0 $height 0.3
    pin $name m2 [expr {$x - 0.15}] 0.0 [expr {$x + 0.15}] $height
}

pin VDD m1 0.0 [expr {$y_vdd - $rail / 2.0}] $width [expr {$y_vdd + $rail / 2.0}]
pin VSS m1 0.0 [expr {$y_vss - $rail / 2.0}] $width [expr {$y_vss + $rail / 2.0}]

# ------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------

select top cell
file mkdir build/layout
gds write build/layout/sw_driver.gds
quit -noprompt
