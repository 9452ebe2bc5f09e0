# Drawing the output buffer

## 1 Layout

layout/buffer.tcl places M2, M3 and M1 on one row of vertical fingers in that
order, all in the same orientation, so the mirror diode sits at the end of its
sink and the follower's 24 fingers sit at the other end. M3's sources and M1's
drains are taken up on metal3 to the top edge (VSS and VDD), and M3's drains
and M1's sources down on one metal3 strap (SOURCE) that runs on to R1 beside
the row. R1 is turned so that its SERIES end faces away from the row and
climbs to a metal4 bar over the MIM line. The four 30 um MIM units lie below
the row, with their bottom plates joined into one metal3 strap (OUT) and a
metal4 stub from each top plate to the bar. A substrate ring around the row is
the only tap, and it is on VSS.

The cell is 131.94 x 44.7 um (5897.7 um2, the LVS area figure). Its pins are
as follows.

| Pin | Layer | Place |
|---|---|---|
| IN | metal2 | top edge, right of VDD |
| OUT | metal3 | MIM strap, bottom edge |
| IBIAS | metal2 | left edge, at the row |
| VDD | metal3 | top edge, over M1 |
| VSS | metal3 | top edge, over M2 and M3 |

## 2 Failures and traps

The first `signoff run signoff/buffer.toml -j 2` passed DRC and LVS. The items
below were met while the script was written.

| Item | Cause | Fix |
|---|---|---|
| SERIES bar short of C4 | the bar's end was taken from R1's via stack, which lies left of C4's stub, so C4's top plate would have been left open (found on reading the script before the first build) | the bar runs to the last unit's stub |
| M2's gate pads 0.5 um nearer the row than M3's | the generator places the pads from the finger width, which is 4 um in M2 and 5 um in M3 | the IBIAS bars step down over M2 |
| only two via1 fit in each of M2's source columns | a third via at 2.1 um would reach M2's gate pad row | M2's sources use two vias, which is ample for IBUF |
| capm.2b_a, 1.2 um from the MIM strap to other metal3 | the SOURCE strap and R1's via stacks are metal3 | the SOURCE strap ends 2.36 um above the strap's checked edge |

## 3 Extraction

Magic extracts 603.4 fF of wiring. Of this, 324 fF lies between SERIES and OUT
at the edges of the MIM units (about 81 fF a unit), which adds about 4.5 % to
the DC block, and 62 fF lies between OUT and VSS. The table below gives
buffer_s22_db from `signoff sim signoff/buffer.toml buffer --schematic -j 2`
and from `signoff run signoff/buffer.toml -j 2` on the extracted layout.

| Corner | IBUF (uA) | Schematic (dB) | Layout (dB) |
|---|---|---|---|
| tt | 139.358 | -19.496 | -18.8453 |
| ss_hot | 132.438 | -14.744 | -14.3379 |
| ss_cold | 96.5977 | -16.553 | -16.0506 |
| ff_cold | 144.48 | -37.781 | -26.6442 |

The schematic has a deep null at ff_cold, which the extracted capacitance
moves, so that corner changes most. IBUF is the bench's operating point in the
same run. A 6 us transient with the supply ramped in 1 us gave the same
currents within 0.01 uA, so the bias cell starts at every corner.
