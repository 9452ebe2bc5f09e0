# Drawing the switch driver

## 1 Cell

layout/sw_driver.tcl draws the driver as one row of gate columns. The enable
inverter (MP4, MN4) is on the left and the output inverter (MP2, MN2) on the
right. Between them MP1 and MP3 are drawn as one diffusion of six 4 um fingers,
whose strips are VDD, PULLUP, VDD, PULLUP, SER, PULLUP and SER, so the two
devices share PULLUP at the middle strip. Poly bars under the fingers join the
three IN gates and the three EN_N gates. PULLUP is joined on metal 1 under the
fingers and SER over them, and the last strip carries SER down to MN1 and MN3,
which sit under the two gate contacts. The pMOS sit in one n-well under the
VDD rail and its n-tap, and the nMOS sit over the VSS rail and its substrate
tap, which is the only substrate tap. Gates are strapped on li across the
channel between the rows. The cell is 6.0 um wide and 10.26 um high
(61.56 um2, `sw_driver.area_um2`), with 22.37 fF of extracted wiring
capacitance.

The pins are placed as in the table below. Each signal pin runs the full
height, so the top can reach it from above or below a row of drivers.

| Pin | Layer | Place |
|---|---|---|
| EN | metal 2, 0.3 um wide, full height | centred 0.375 um from the left edge |
| IN | metal 2, 0.3 um wide, full height | centred 1.575 um from the left edge |
| SER | metal 2, 0.3 um wide, full height | centred 4.535 um from the left edge |
| SHU | metal 2, 0.3 um wide, full height | centred 5.535 um from the left edge |
| VDD | metal 1 rail, 0.57 um, full width | centred 9.875 um up |
| VSS | metal 1 rail, 0.57 um, full width | centred 0.33 um up |

The top places the drivers at a 6.0 um pitch on shared rails. A cell may also
be mirrored against its neighbour. Rows of five, plain and with every second
cell mirrored, were built flat from build/layout/sw_driver.gds and found clean
in Magic's full rules and in the kit's KLayout deck, the same checks that
`signoff run` applies to the cell alone.

## 2 Edge row

The row driver_edge_ns (at most 1 ns) takes the worst 10 to 90 % edge at SER
and SHU in bench/sw_driver.sp, which drives driver 1's load of three 24 um gate
resistors on each output and the switches behind them.

### 2.1 Recorded failure

The first cut was drawn for the earlier sizes and missed the row at every
corner, always on the rise of SER. The three resistors in parallel load SER with
about 7.5 kohm, so the pin steps at once to the divider of that load and the
driver's on-resistance, and then follows the gates of the two bypass halves
(W = 250) and section 1's series switch through 22 kohm, which takes several ns.
The two W = 4 pMOS in series could not carry that step past 90 % (at ss_cold
SER reached 78 % 0.5 ns after the input edge), and MN1 and MN3 alone (W = 1)
fell short of 10 % in the same way at ss_hot. The layout could not mend this.

The schematic was resized as below, with MP4 and MN4 unchanged, and the cell
was redrawn for the new sizes.

| Device | Earlier | Now |
|---|---|---|
| MP1, MP3 | W = 4, nf = 1 | W = 12, nf = 3 (three 4 um fingers) |
| MN1, MN3 | W = 1 | W = 2 |
| MP2 | W = 2 | W = 4 |
| MN2 | W = 1 | W = 2 |

### 2.2 Results

The table below gives edge_ns at each corner. The earlier cut's figures and the
present layout's come from `signoff run signoff/sw_driver.toml -j 2` on the
extracted layout, and the schematic's from `signoff sim signoff/sw_driver.toml
sw_driver --schematic --corner tt,ss_hot,ss_cold,ff_cold --samples 0 -j 2`.
The run ends SIGNOFF PASS, with DRC clean in both decks and LVS matching.

| Corner | Earlier cut, extracted | Schematic, new sizes | Layout, extracted | SER rise | SER fall | Worst SHU edge |
|---|---|---|---|---|---|---|
| tt | 3.22161 | 0.27197 | 0.253031 | 0.253031 | 0.247143 | 0.113912 |
| ss_hot | 4.42153 | 0.31687 | 0.296968 | 0.296968 | 0.293944 | 0.182611 |
| ss_cold | 4.67919 | 0.26504 | 0.252332 | 0.252332 | 0.227185 | 0.208818 |
| ff_cold | 2.50655 | 0.23848 | 0.22321 | 0.22321 | 0.211005 | 0.0851273 |

All figures are in ns, and the last three columns are those of the present
layout. The rise of SER is still the slowest edge at every corner, at 0.30 ns
at most against the 1 ns limit.

## 3 Layout failures

Each item below was met while the cell was brought to clean DRC, alone and in
the rows of five described in section 1.

| Failure | Cause | Fix |
|---|---|---|
| licon.14 at the tall pMOS | the n-tap sat 0.175 um from the upper gate contacts of the 4 um pMOS | the rail and tap moved up 0.05 um |
| diff/tap.10 at the cell's sides | the n-tap ran to the edge of the n-well | the n-tap stops short of each side |
| diff/tap.3 between abutted cells | the p-taps of two neighbours were 0.25 um apart | the p-tap stops short of each side |
| nsdm.1 and psdm.1 between abutted cells, in the KLayout deck only | each tap's implant reaches 0.125 um beyond its diffusion, so the taps' implants were 0.11 um (n-tap) and 0.03 um (p-tap) apart across the boundary | both taps stop 0.32 um short of each side |
| nsdm.1 and psdm.1 between mirrored cells | the output inverters' implants were 0.14 um apart when two right sides faced | the columns moved 0.125 um to the left |

The first cut had the same tap gaps at its 5.7 um pitch. A row of five of it,
checked as in section 1, gave four nsdm.1 and four psdm.1 errors in the KLayout
deck and none in Magic's full rules.
