# Eskarn

Eskarn is a 2.4 GHz receive front-end IP for an ISM-band transceiver on SKY130.
A five-section switched pi attenuator sits between the 50 ohm antenna port and a
single-ended cascode LNA with inductive source degeneration, and a source follower
drives the 50 ohm mixer input. A constant-gm reference biases the LNA through a
replica of its input device, so gm and the real part of the input impedance hold
over temperature. Every switch of the attenuator and the LNA's input pair sit in
isolated p-wells over deep n-wells, so no signal junction rests on the substrate
and the chain holds its rows over the package's whole ground range. Every block
is transistors on the kit's devices, all five cells are drawn, and they are
placed and wired in one drawn macro, eskarn_core, whose extraction every bench
simulates. With EN low
the IP is off: every bias current stops and the drivers insert all five
sections whatever the pins say, so a transmitter that shares the antenna reaches
M1's gate 30 dB down. Lg, Ls and Ld are lumped inductors with a Q of 10, placed
outside the macro. The datasheet is doc/datasheet.rst.

```
           ATT1..ATT5    EN
               |          |
               |    +-----+---------------+
               |    |                     |
        +------v----v-+             +-----v------+
        | sw_driver x5|             |    bias    |  constant gm, start-up
        +------+------+             +--+------+--+
               | S, P                  | ILNA | IBUF
       +-----[ state-0 bypass ]-----+  |      |
       |                            |  |      |
RFIN --+--[ atten: sections 1..5 ]--+--Lg--[ lna_core ]--+--[ buffer ]--RFOUT
             |          |        |         |        |
           VSSA       VSSB     VSSC        Ls       Ld to VDD
      (sections   (sections  (section 5)   |
         1, 2)    3, 4, bypass            VSSRF
                    shunt)
```

In the 0 dB state a series-shunt-series bypass carries the signal around the
five sections, because five series switches in a row would cost about 3 dB of
noise figure. ATTk inserts the k-th section counted from RFIN, and driver 1 also
switches the bypass.

## 1 Pins

The top cell `eskarn` (spice/eskarn.spice), the macro with its inductors, has the
pins below.

| Pin | Direction | Function |
|---|---|---|
| RFIN | in | 50 ohm antenna port, DC tied to VSSA inside |
| RFOUT | out | 50 ohm output to the mixer, AC coupled |
| ATT1..ATT5 | in | attenuator control, thermometer code; ATTk high inserts section k, counted from RFIN; only thermometer codes are defined |
| EN | in | high enables the bias and lets the pins set the state; low powers every current down and inserts every section (receive off) |
| VDD | supply | 1.8 V, 1.62 to 1.98 V |
| VSS | supply | ground of the bias, drivers, LNA and buffer, the return of the mixer that RFOUT drives, and the only substrate tap |
| VSSA | supply | return of the shunt arms and isolated wells of sections 1 and 2, placed beside RFIN |
| VSSB | supply | return of the shunt arms and isolated wells of sections 3 and 4 and of the bypass's output half and middle shunt |
| VSSC | supply | return of the shunt arms and isolated well of section 5, placed beside the attenuator's output |
| VSSRF | supply | package ground at the far end of Ls, reached by the LNA source's own down-bonds |

Each ground pin needs its own bonds to the package ground, as below. Every
bench uses these values (bench/fixture.spice). Every row of signoff/package.toml
holds with VSS anywhere from 0 to 0.5 nH and with VSSA, VSSB and VSSC anywhere
from 0.1 to 0.5 nH, and `make grounds` sweeps each bond alone.

| Pin | Bonds | Inductance in the benches |
|---|---|---|
| VDD | one bond to the supply | 1 nH and 0.5 ohm |
| VSS | three or more down-bonds | 0.1 nH |
| VSSA | one or two down-bonds | 0.3 nH |
| VSSB | one or two down-bonds | 0.3 nH |
| VSSC | one or two down-bonds | 0.3 nH |
| VSSRF | about three parallel down-bonds of 0.6 nH each, counting their mutual inductance; never joined to VSS on the chip | 0.2 nH (Ls) |

RFIN is referred to the board ground, since the antenna is off chip, and RFOUT to
VSS, since the mixer is on the same die. Lg is 5.1 nH and Ld is 3.2 nH. The
supply decoupling is part of the macro: four MIM units of 30 um on VDD and
sixty behind 2.4 ohm, which damp the supply bond's resonance.

## 2 Macro

The front end is delivered as one hard macro, `eskarn_core`
(spice/eskarn_core.spice, drawn by layout/eskarn_core.tcl), 449.08 x 317.74 um.
It holds the five cells (sw_driver five times), the supply decoupling and
every wire between them. `make lef` writes its abstract to
build/layout/eskarn_core.lef (CLASS BLOCK). `eskarn` is the macro with Lg, Ls
and Ld and the kit's well diodes, which is what every bench simulates, with
the macro from its extraction.

Every pin is on metal5 at the macro's edge. The offsets below run along the
pin's edge from the macro's lower left corner, and the inductors face the
south edge.

| Pin | Side | Layer | Offset (um) | Connects to |
|---|---|---|---|---|
| VSSA | south | metal5 | 56.75 to 58.75 | package ground, own bonds |
| RFIN | south | metal5 | 67.75 to 73.75 | antenna, through the chip's ESD |
| ATTOUT | south | metal5 | 163.35 to 168.35 | Lg, 5.1 nH |
| VSSC | south | metal5 | 171.75 to 173.35 | package ground, own bonds |
| VSSB | south | metal5 | 175.15 to 176.75 | package ground, own bonds |
| DNB | south | metal5 | 183.80 to 185.40 | no connection (well bias) |
| LNAIN | south | metal5 | 202.96 to 207.96 | far end of Lg |
| SRC | south | metal5 | 291.92 to 315.92 | Ls, 0.2 nH, to VSSRF |
| DNW | south | metal5 | 389.28 to 390.88 | no connection (well bias) |
| TANK | south | metal5 | 393.88 to 396.88 | Ld, 3.2 nH, from VDD |
| EN | west | metal5 | 27.07 to 29.17 | control |
| ATT1..ATT5 | west | metal5 | 30.87 to 48.16, 3.8 um pitch | control |
| PWIN | west | metal5 | 84.43 to 86.53 | no connection (well bias) |
| DNA | west | metal5 | 90.43 to 92.53 | no connection (well bias) |
| RFOUT | east | metal5 | 102.08 to 105.08 | mixer input, 50 ohm |
| VSS | east | metal5 | 143.94 to 145.84 | package ground, three or more bonds |
| VDD | east | metal5 | 147.44 to 151.94 | 1.8 V supply |

The chip that places the macro provides Lg, Ls and Ld, the bonds of section 1
with each ground on its own, the pad ring and the seal ring, and the ESD of
every pin. RFIN swings about 1 V peak in state 5 at +10 dBm, which is the
receive-off state while a transmitter shares the antenna, so its ESD must stay
off there: a shunt inductor to the board ground, or diode strings of at least
three diodes each way to VSS. Two strings of three of the kit's p+ to n-well
ESD diodes were simulated at RFIN (datasheet section 7). A single diode to VSS
would conduct near 19 mA peak into the substrate beside the wells. PWIN, DNA,
DNB and DNW are the isolated wells' own nodes, biased inside, and must be left
open.

## 3 Results

The table below is spec/table.md of `signoff run signoff/eskarn.toml` in the
clean-clone CI run of commit f0540f2, 2026-12-25, over the four corners of the
specification (tt; ss at 1.62 V and 85 C; ss at 1.62 V and -40 C; ff at
1.98 V and -40 C). Every transistor row comes from the whole chain with the
macro eskarn_core simulated from its extracted layout (capacitance only, with
the lumped inductors and the well diodes attached). The model rows
(model_s21_error_db, iip3_dbm and the project's own model_small_s21_error_db,
the small-signal part on which the model fault reruns) come from the
behavioural model, against the same transistors. The three receive-off rows
are the project's own: M1's oxide peaks with EN low and +10 dBm at RFIN, with
the pins at state 0 and at state 5, and the gain to the LNA input with the
pins at state 0 against state 5. doc/datasheet.rst gives the figures at each
corner.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| S21 at 2.45 GHz, 0 dB state | at least 10 | 14.934 | dB | ss_hot state=0 | 14.934 | 18.436 | met |
| Noise figure at 2.45 GHz from .noise, 0 dB state | at least 0, at most 6 | 4.6294 | dB | ss_hot state=0 | 1.952 | 4.6294 | met |
| Worst S11 over 2.4 to 2.5 GHz, each of the six states | at most -10 | -13.687 | dB | ss_hot state=1 | -26.897 | -13.687 | met |
| Least Rollett K over 0.5 to 10 GHz, each of the six states | at least 1 | 42.36 |  | ff_cold state=0 | 42.36 | 4615.4 | met |
| Each of the five gain steps at 2.45 GHz | at least 5, at most 7 | 6.5348 | dB | ss_hot | 5.6567 | 6.5348 | met |
| Gain of state 0 less gain of state 5 at 2.45 GHz | at least 28 | 30.521 | dB | tt | 30.521 | 31.076 | met |
| Least of the five gain steps, positive when gain falls monotonically | at least 0 | 5.6567 | dB | ff_cold | 5.6567 | 6.1101 | met |
| Least gain step over a fixed-seed mismatch run | at least 0 | 5.9436 | dB | tt sample 9 | 5.9436 | 6.1398 | met |
| Input 1 dB compression point from a single-tone transient at 2.45 GHz, 0 dB state | at least -24 | -18.119 | dBm | ss_cold state=0 | -18.119 | -16.426 | met |
| Supply power, enabled, 0 dB state | at least 0, at most 30 | 25.537 | mW | tt | 25.537 | 25.537 | met |
| Supply current error 2 us after a 10 us supply ramp, against its final value | at least 0, at most 5 | 1.1182e-05 | % | ff_cold | 1.1182e-05 | 0.00029062 | met |
| Tone gain of the whole chain in a transient, 0 dB state, typical corner | at least 10 | 16.444 | dB | tt | 16.444 | 16.444 | met |
| Tone gain of the whole chain in a transient, 0 dB state | at least 10 | 14.9 | dB | ss_hot | 14.9 | 18.418 | met |
| Model against transistors, magnitude of the S21 difference at 2.45 GHz, each state | at least 0, at most 0.5 | 0.00017947 | dB | ss_cold | 0.00017947 | 0.06421 | met |
| Noise figure at 2.45 GHz, 0 dB state, typical corner | at most 4.5 | 3.2861 | dB | tt state=0 | 3.2861 | 3.2861 | met (stretch) |
| Input third-order intercept of the model, two tones near 2.45 GHz | at least -10 | -9.5218 | dBm | ff_cold | -9.5218 | -7.4349 | met (stretch) |
| M1's peak gate-to-source voltage, EN low, +10 dBm available at RFIN, pins at state 0 and 5 | at least 0, at most 1.95 | 0.09034 | V | ss_hot state=0 | 0.09034 | 0.34528 | met |
| M1's peak gate-to-drain voltage, EN low, +10 dBm available at RFIN, pins at state 0 and 5 | at least 0, at most 1.95 | 1.3425 | V | ff_cold state=5 | 0.87735 | 1.3425 | met |
| Gain to the LNA input with EN low, pins at state 0 against state 5 | at least 0, at most 0.5 | 0.0006 | dB | ss_cold | 0.0006 | 0.0009 | met |
| Model against transistors, S21 difference at 2.45 GHz, each state, small-signal runs alone | at least 0, at most 0.5 | 0.00017947 | dB | ss_cold | 0.00017947 | 0.06421 | met |

The package configuration (signoff/package.toml) holds the rows below at tt,
ss_hot and ff_cold, each with VSS at 0 and 0.5 nH, the three attenuator returns
together at 0.1 and 0.5 nH, and all four bonds at 0.5 nH. The table is its
spec/table.md from the same CI run.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| S21 at 2.45 GHz, 0 dB state | at least 10 | 14.596 | dB | ss_hot_vss500p state=0 | 14.596 | 18.666 | met |
| Worst S11 over 2.4 to 2.5 GHz, each of the six states | at most -10 | -13.525 | dB | ss_hot_vss0 state=1 | -27.174 | -13.525 | met |
| Least Rollett K over 0.5 to 10 GHz, each of the six states | at least 1 | 24.989 |  | ff_cold_vss500p state=0 | 24.989 | 21991 | met |
| Each of the five gain steps at 2.45 GHz | at least 5, at most 7 | 6.5678 | dB | ss_hot_vss0 | 5.4632 | 6.5678 | met |
| Gain of state 0 less gain of state 5 at 2.45 GHz | at least 28 | 29.766 | dB | ss_hot_ret100p | 29.766 | 31.553 | met |
| Least of the five gain steps, positive when gain falls monotonically | at least 0 | 5.4632 | dB | ff_cold_vss500p | 5.4632 | 6.064 | met |

The crossings configuration (signoff/crossings.toml) holds the rows below at
its six crossings: ss at 1.62 V and -40 C with low passives, ff at 1.62 V and
85 C with high ones, and ss at 1.62 V and 85 C with low passives and ff at
1.98 V and -40 C with high ones, each of the last two with VSSA, VSSB and VSSC
at 0.1 and at 0.5 nH. The compress and startup rows run at the first two. The
table is its spec/table.md from the same CI run.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| LNA core: noise figure at 2.45 GHz from .noise, 0 dB state | at least 0, at most 6 | 4.3683 | dB | ss_hot_low_rc_ret500p state=0 | 2.0255 | 4.3683 | met |
| Attenuator and drivers: each of the five gain steps at 2.45 GHz | at least 5, at most 7 | 6.7211 | dB | ff_cold_high_rc_ret500p | 5.3277 | 6.7211 | met |
| Attenuator and drivers: gain of state 0 less gain of state 5 | at least 28 | 28.285 | dB | ss_hot_low_rc_ret100p | 28.285 | 32.114 | met |
| Attenuator and drivers: least of the five gain steps, positive when gain falls monotonically | at least 0 | 5.3277 | dB | ss_hot_low_rc_ret100p | 5.3277 | 5.8998 | met |
| Buffer: input 1 dB compression point of the chain, 0 dB state | at least -24 | -16.416 | dBm | ss_cold_low_rc state=0 | -16.416 | -15.5 | met |
| Bias: supply current error 2 us after a 10 us supply ramp | at least 0, at most 5 | 0 | % | ss_cold_low_rc | 0 | 0.00034302 | met |

That CI run (`bash .ci/run` on a clean clone with an empty HOME, 8 cores and
nothing else running) took 17 min 22 s of wall time, and each configuration
ended as below. signoff/pending lists only parts of the next revisions that
are not built yet. The later CI run of commit 7872630, which changed only the
datasheet's text, was green on a clean clone with an empty HOME and 8 cores in
19 min 58 s, with the same ten last lines; the cause of the longer time was not
looked into.

| Configuration | Last line |
|---|---|
| signoff/atten.toml | SIGNOFF PASS atten: 5 passed; not applicable: lef, rebuilt, goals, faults |
| signoff/bias.toml | SIGNOFF PASS bias: 5 passed; not applicable: lef, rebuilt, goals, faults |
| signoff/bias_temp.toml | SIGNOFF PASS bias_temp: 2 passed; not applicable: logic, liberty, arcs, reference, rebuilt, goals, faults |
| signoff/buffer.toml | SIGNOFF PASS buffer: 5 passed; not applicable: lef, rebuilt, goals, faults |
| signoff/crossings.toml | SIGNOFF PASS crossings: 2 passed; not applicable: logic, liberty, arcs, reference, rebuilt, goals, faults |
| signoff/eskarn.toml | SIGNOFF PASS eskarn: 3 passed; not applicable: logic, liberty, arcs, reference, rebuilt, goals |
| signoff/eskarn_core.toml | SIGNOFF PASS eskarn_core: 6 passed; not applicable: rebuilt, goals, faults |
| signoff/lna_core.toml | SIGNOFF PASS lna_core: 6 passed; not applicable: lef, rebuilt, goals |
| signoff/package.toml | SIGNOFF PASS package: 2 passed; not applicable: logic, liberty, arcs, reference, rebuilt, goals, faults |
| signoff/sw_driver.toml | SIGNOFF PASS sw_driver: 5 passed; not applicable: lef, rebuilt, goals, faults |

## 4 Tools

The project needs the tools below, on PATH.

| Tool | Use |
|---|---|
| signoff | the project's sign-off command; its last line is the verdict, and only SIGNOFF PASS is signed off |
| xschem | netlists the leaf cells with the kit's xschemrc |
| Magic | draws the five cells and the macro from their scripts in layout/, and writes the macro's LEF |
| ngspice 45 | every bench |
| OpenVAF | compiles the Verilog-A model (model/eskarn.va) for ngspice |
| sky130A under PDK_ROOT | models, device generators and xschem symbols |
| Python 3.11 | budget code and its tests, with the packages of requirements.txt |
| flock (util-linux) | keeps the two lanes of `make test` from printing into each other |
| KLayout's Python module ($PYTHON_EXE) | the layout pictures in doc/ (`make layout-png`) |

## 5 Use

Two commands do all the set-up, each installing the Python packages first. The
first runs the main job, the whole chain at the typical corner, and prints its
table. The second passes the tests: the budget code's known answers,
`signoff run` on each configuration in signoff/ (two at a time, sharing the
cores, each run's whole output printed when it ends and every verdict listed
at the end), and a print of signoff/pending.

```
make sim
make test
```

The targets below run outside CI, and each writes its record.

| Target | Does |
|---|---|
| `make target` | the attenuator's state-0 output impedance and the load that matches RFIN through it, at every corner |
| `make grounds` | sweeps VSS, VSSA, VSSB and VSSC from 0 to 0.5 nH, one at a time, at the four corners into doc/notes/grounds.md |
| `make crossings` | each block's shortest bench at the six crossings of the ranges into doc/notes/crossings.md |
| `make layout-png` | the pictures of the drawn cells and the macro under doc/ |
| `make lef` | the macro's LEF, build/layout/eskarn_core.lef (`make layout` writes it too) |
| `make lg-q` | NF, S21 and S11 in state 0 at tt and ss_hot with Lg's Q at 10, 20 and 40, and Ls swept at the higher Q, into doc/notes/lg-q.md |
| `make junctions` | the state-0 figures at the four corners with the well diodes as signed and halved, into doc/notes/junction-share.md |
| `make touchstone` | the whole chain's S-parameters at every corner and state into build/touchstone/eskarn_CORNER_stateK.s2p |
| `make plots` | the datasheet curves and their figures into doc/plots/ |
| `make model-records` | the model bench at every corner, then the model's full compression curve and a two-tone sweep into doc/plots/ and doc/notes/model-records.md |
| `make strong-input` | the chain's compression at RFIN in state 5, at the four corners, without and with ESD diode strings at RFIN, into doc/notes/strong-input.md |
| `make powerdown` | the supply current with EN low and with EN high, at the four corners, into doc/notes/powerdown.md |
| `make protect` | the receive-off mode at the four corners: M1's oxide peaks, the peaks of the switches at RFIN and the supply current at +10 and +16 dBm with the pins at state 0 and 5, again with ESD diode strings at RFIN, and off_error_db, into doc/notes/protect.md |
| `make long-forms` | the shortened transient benches (compress, function, model, protect, startup) against their long forms at tt, into doc/notes/long-forms.md |
| `make datasheet RUN=build/signoff/eskarn` | the electrical characteristics of doc/datasheet.rst from that run's spec/values.csv (RUN_LABEL names the run when it was made at another commit) |

## 6 Files

The project is laid out as follows.

| Path | Content |
|---|---|
| xschem/ | leaf cells atten, sw_driver, bias, lna_core and buffer, with the script that types out atten from its section table |
| layout/ | Magic scripts of the five cells and of the macro that places them, the drawing procedures that they share (draw.tcl), and the picture script |
| spice/ | the macro's netlist, the top cell with its well junctions, and the lumped inductors |
| bench/ | ngspice benches and their shared fixture; bench/model/ holds the model bench's decks |
| model/ | Verilog-A model, its extraction from the block runs, the model bench and the model's subcircuit |
| budget/ | budget code: pads, Friis cascade, S-parameters, Touchstone files, matching load, tone figures |
| scripts/ | the table writers of the sweep notes and of the datasheet, the datasheet plot script and the model records script |
| tests/ | known-answer tests, cases the project writes in tests/cases/, planted faults in tests/faults/ |
| signoff/ | configurations (chain, package range, crossings, bias over temperature and one a drawn cell), locked limits and the pending list |
| doc/ | datasheet, design review table, notes on design failures and sweeps, the layout pictures and the datasheet plots |
