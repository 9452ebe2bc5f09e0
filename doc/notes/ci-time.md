# CI time

A clean-clone CI run of the signed core took 23 min 48 s on an idle 8-core
machine, and the long transients set that time. The compress and function
benches and the model bench's amplifier transient are now shorter, the
configurations run in two lanes side by side, and `make test` is expected to
take 10 to 11 minutes on 8 idle cores. `make long-forms` checks each shortened
transient against its long form, and doc/notes/long-forms.md holds its figures.

## 1 Cost of each bench

Each bench was run alone at tt with the extracted cells, one core a run, by
`signoff sim signoff/eskarn.toml BENCH --corner tt --samples 0 -j 1`, at
commit 9fed5a0 for the long forms and with the decks of d67d44c for the short
ones. The table gives the CPU time that /usr/bin/time reported for each
command, which includes the extraction of atten, lna_core and bias (about
5 s). sparam is one command over the six states.

| Bench | CPU, long form (s) | CPU, short form (s) |
|---|---|---|
| sparam, six states | 34 | |
| noise | 8 | |
| steps | 16 | |
| power | 14 | |
| startup | 33 | |
| compress | 328 | 73 |
| function | 285 | 75 |
| model | 166 | 57 |

Other helpers' runs shared the machine, and the same command's CPU time
varied by up to about 40 % between runs (the short model bench took 57 s here
and 83 s in doc/notes/long-forms.md), so the figures below carry that spread.
A transient step of the whole chain costs about 8 ms of CPU, and every run
took the largest step that its tran line allows, so the cost follows the
number of steps. Within the model bench, the amplifier's transient took 134 s
of the 166 s in the long form. In the short form the AC part (the attenuator's
and amplifier's three-ports, the noise runs, the model's AC run and the chain's
AC run) takes about 20 s, and the three transients about 35 s.

## 2 Shortened transients

Every short form keeps its method. The compress bench and the model's
amplifier still step a single tone through compression in one transient, and
the function bench still sets its six states through the pins and the drivers.
The forms are as follows.

| Bench | Long form | Short form |
|---|---|---|
| compress | 16 levels of 10 ns from -34 dBm, 4 ps, 160 ns | 13 levels of 6 ns from -32 dBm, 8 ps, 78 ns |
| function | state 0 for 30 ns, the others for 25 ns each, 4 ps, 155 ns | state 0 for 8 ns, state 1 for 22 ns, the others for 16 ns each, 8 ps, 94 ns |
| model, amplifier's tone | 14 levels of 10 ns from -32 dBm, 4 ps, 140 ns | 13 levels of 6 ns from -32 dBm, 8 ps, 78 ns |

The dwell was set from the long runs at tt, by taking the gain over 8 periods
at a time after each step. A tone step settles to 0.005 dB within 2 ns below
compression and to 0.02 dB within 3 ns above it, where the bias shifts
slowly. The window of a 6 ns step starts 2.7 ns after its edge. In the
function bench, states 2 to 5 settle within 4 ns, and state 1, which turns the
bypass off through its gate resistor, within 0.013 dB 15 ns after its edge.
Each state from 2 on is still held about 12 ns, two bypass gate time
constants, before its window opens, and state 1 about 18 ns. The budget code
now reads 8 periods (3.3 ns) in the function bench, as it already did in the
compress bench.

The sweep's top of -8 dBm stands 7 dB above the highest P1dB of the records
(-15.3 dBm at ff_hot_high_rc in doc/notes/crossings.md), and its two
reference levels of -32 and -30 dBm lie 12 dB or more below the lowest
(-17.7 dBm at ss_cold). The short compress bench at 4 ps (`signoff sim
signoff/eskarn.toml compress --corner tt --samples 0 -j 1 --at max_step=4p`)
gave gain_db 16.359 dB and p1db_dbm -15.859 dBm, so the time step accounts
for -0.008 dB and -0.006 dB of the differences in doc/notes/long-forms.md, and
the levels and dwell for the rest.

The short forms were also run at the other three corners, by `signoff sim
signoff/eskarn.toml compress function model --corner ss_hot,ss_cold,ff_cold
--samples 0 -j 3` with the decks of commit 4bbebcf. The table sets them beside
the long forms of the datasheet's release run (commit 55396e4), which came
before the VSSC pin, so it shows the size of the change and not the shortening
alone.

| Corner | p1db_dbm, long / short | function gain_db, long / short | iip3_dbm, long / short |
|---|---|---|---|
| ss_hot | -16.13 / -16.08 | 14.86 / 14.84 | -6.56 / -6.55 |
| ss_cold | -17.73 / -17.68 | 15.07 / 15.05 | -8.19 / -8.14 |
| ff_cold | -17.59 / -17.57 | 18.22 / 18.21 | -9.27 / -9.27 |

Shortening the function bench's window to 8 periods showed that the window
took in part of the next pin's edge. The reader now ends each state before the
edge (doc/notes/function-edge-window.md).

## 3 Faults

signoff plants a fault in a copy of the project and runs `signoff run CONFIG
--only =spec --items=ROW` there, so a fault reruns every bench that its row
reads, at each of the row's corners, with a third of the run's cores when
there are three faults. The faults are aimed as follows.

| Fault | Row | Bench | CPU a corner (s) |
|---|---|---|---|
| dead_startup | bias_settle_pct | startup | 28 |
| lna_source_via | s21_db (state 0) | sparam | 5 |
| model_real_ports | model_s21_error_db | model | 52 |

dead_startup leaves the reference at zero current, which the power row does not
catch, since zero power meets it. lna_source_via already reruns one AC point a
corner. model_real_ports reruns the whole model bench. The locked rows
model_s21_error_db and iip3_dbm read model.s21_error_db and model.iip3_dbm,
both from the bench named model, and iip3_dbm needs the amplifier's transient
(the model's tanh limit comes from the transistors' P1dB). A split into an AC
bench and a transient bench would leave one of the two figures outside the
bench named model, and a row of its own on an AC bench is not one of the
[[bench]] or [[fault]] entries that this work may change. The model bench
therefore stays whole, and its fault costs 4 x 52 s on two cores, where the
AC part alone would cost 4 x 20 s. The model fault sets the length of the
fault phase. In the run of section 5 at -j 3, where each fault had one core,
model_real_ports took 301 s, dead_startup 124 s and lna_source_via 35 s, so
on two cores in CI the split would shorten the chain's lane by about a minute
and a half. With the short model
bench the fault is still caught: in a scratch copy with
tests/faults/model_real_ports.patch applied, `signoff sim signoff/eskarn.toml
model --corner tt --samples 0 -j 1` gave s21_error_db of 9.58 to 14.88 dB over
the six states, against at most 0.5 dB.

## 4 Configurations side by side

This section gives the lanes of commit 979438d. Section 6 gives them as
now set.

`make test` runs the unit tests, then signoff/eskarn.toml on three quarters of
JOBS (6 of 8 cores) and, beside it, the other configurations on the remaining
quarter, signoff/package.toml and signoff/crossings.toml first. Each lane
claims the next configuration that is left when its run ends, so the lane that
finishes the chain takes the cell configurations with its 6 cores. Each run's
output is printed whole when it ends, then every configuration's last line,
and `make test` fails if any `signoff run` exited non-zero. The chain keeps 6
cores, because signoff gives each of its three faults a third of them, so
each fault still gets the two cores that it would get from all 8.

## 5 Expected wall time

The chain's configuration was run whole once on this shared machine, by
`signoff run signoff/eskarn.toml -j 3` at commit ed29f89. Its verdict was
SIGNOFF PASS, after 15 min 46 s, of which the rows took 644 s and the faults
301 s. Each long run took about 1.5 times its CPU time of section 1, because
the other helpers' runs oversubscribed the cores. On an idle CI machine with
one run a core, a run takes about its CPU time, as the earlier CI run showed
(its chain rows took 687 s for two rounds of transients of about 320 s).
`signoff run signoff/crossings.toml -j 3` at commit 26b1b2c gave SIGNOFF PASS
after 1 min 25 s and 205 s of CPU, with p1db_dbm -15.92 dBm at ss_cold_low_rc
and -15.28 dBm at ff_hot_high_rc (-15.9 and -15.3 dBm in the long form of
doc/notes/crossings.md).

The estimate below sums the CPU times of section 1 over each configuration's
runs, and assumes that the other corners cost about the same.

| Part | CPU (s) | Cores | Wall (min) |
|---|---|---|---|
| set-up and build, as measured before | | | 2.5 |
| unit tests | 2 | 1 | 0.1 |
| eskarn rows: 4 corners of every bench, 20 mismatch samples of steps | 1240 | 6 | 4.0 |
| eskarn faults, each on 2 cores | 430 | 6 | 2.5 |
| package: 15 corners of sparam and steps | 560 | 2 | 5.0 |
| crossings: 2 corners of compress, steps, noise and startup | 220 | 2 | 2.0 |
| atten, bias, lna_core | | 6 | 1.0 |

The main lane ends near 6.5 minutes and the side lane near 7, and the cell
configurations follow in whichever lane is free first, so `make test` should
end 10 to 11 minutes after CI starts, against 23 min 48 s before. That leaves about 2
minutes of the 12-minute aim for the protect and receive_off benches, the
driver fault and the new configurations. A fourth fault would give each fault
only one core at -j 6, so MAIN_JOBS should then be raised to 8, and the side
lane will share cores with the chain's faults.

## 6 Receive-off benches and every cell extracted

The receive-off mode added the protect bench (eight transients, 20 ns at
8 ps each), the receive_off bench (one AC run a corner) and the fault
driver_ignores_en (aimed at receive_off), and buffer and sw_driver are now
drawn, so the chain simulates five extracted cells and two small cell
configurations join CI. The first clean-clone CI run with them (commit
4035cbf, 2026-12-25) took 19 min 6 s, all nine configurations SIGNOFF PASS.
The chain's lane took 1114 s of it, and its faults phase alone 442 s: with
four faults signoff gives each a quarter of the chain's six cores, so
model_real_ports and dead_startup each reran their four corners on one core
(441 and 418 s) while the other cores idled.

The lanes were then changed. The chain's lane takes all eight cores, so each
fault gets two, and runs the package range next, whose many short AC runs fill
every core, and the side lane starts with bias_temp and crossings, whose
single runs are longest. A run with only the first change (commit 2bd0f6e)
took 19 min 30 s, because bias_temp's long transients then ran last. The
clean-clone CI run of commit 8337862, with both changes, took 18 min 44 s of
wall time, all nine configurations SIGNOFF PASS. Its times are given below.

| Lane | Configuration | Time (s) |
|---|---|---|
| chain, 8 cores | eskarn rows | 757 |
| chain, 8 cores | eskarn faults | 182 |
| chain, 8 cores | package | 157 |
| side, 2 cores | bias_temp | 331 |
| side, 2 cores | crossings | 429 |
| side, 2 cores | atten, bias, buffer, lna_core, sw_driver | about 60 in all |

The faults phase took 182 s, with model_real_ports at 182 s, dead_startup at
172 s, lna_source_via at 31 s and driver_ignores_en at 18 s. The table below
gives the wall time of each of the chain's runs in the same CI run, from its
run folders, with ten runs sharing eight cores.

| Bench | Runs | Mean (s) | Longest (s) |
|---|---|---|---|
| function | 4 | 331 | 350 |
| compress | 4 | 324 | 329 |
| startup | 4 | 167 | 171 |
| model | 4 | 157 | 182 |
| protect | 8 | 84 | 100 |
| steps (incl. 20 mismatch samples) | 24 | 29 | 42 |
| sparam | 24 | 14 | 32 |
| noise | 4 | 8 | 15 |
| receive_off | 4 | 6 | 9 |
| power | 1 | 25 | 25 |

A confirming clean-clone CI run of commit 231211e, whose tree differed from
8337862 only in documents, the datasheet table writer and its tests, and a
drawing procedure shared without a change to any GDS, took 19 min 6 s, all nine
configurations SIGNOFF PASS. Its faults phase took 296 s against 182 s, while
the whole run took 22 s longer.

The machine is CPU bound through most of the run, since the chain's rows and
the side lane keep ten runs on eight cores, so moving a configuration between
lanes gains little and a further cut must shorten a bench. The margin to the 20-minute aim is therefore about one minute.
The extraction of buffer and sw_driver made each transient about 30 % dearer:
the short compress bench at tt took 189 s of CPU with every cell extracted
and 145 s with buffer and sw_driver from their schematics, run side by side
on an otherwise idle machine. The protect bench's short form was checked
against its long form in doc/notes/long-forms.md. Its peaks agree within 4 mV,
while its supply current, a few hundred nA to 2 uA, is still settling at the
end of a 10 ns level (0.0019 mA against 0.0008 mA at +16 dBm in the long
form), which no row judges.

## 7 The chain on the macro

With the chain on the macro's extraction, the model bench's block runs on the
whole macro (its amplifier's stepped tone now carries the attenuator and the
drivers, 170 s of CPU against 84 s), the macro's own configuration
(signoff/eskarn_core.toml, DRC, LVS, LEF and four sparam runs) and four more
crossings, a clean-clone CI run of commit c62f25b ended after 18 min 7 s
with driver_ignores_en not caught (note Planted faults through the macro).
With that fault moved onto the macro's layout, the run of commit 7aad7e9 was
green but took 20 min 53 s, past the 20-minute limit. The chain's configuration took 1064 s of it
(rows 835 s, faults 228 s) and the package range 157 s after it, while the
side lane had ended 6 min before the chain and idled.

Three cuts followed, each a shorter transient and no dropped bench, row,
corner or fault:

| Cut | Before | After |
|---|---|---|
| model fault | reruns the whole model bench at four corners | aimed at model_small_s21_error_db, whose bench is the model bench's small-signal part (30 s at tt against 216 s) |
| tone transients (compress, function, protect, the model's amplifier tone) | 8 ps steps | 10 ps steps |
| startup bench | final values at 20 us | final values at 16 us, the run going 20 ns past |

The step cut took compress at tt from 207 s to 170 s of CPU and function from
231 s to 203 s (`signoff sim signoff/eskarn.toml compress function --corner
tt`, one core a run), and moved gain_db by -0.035 dB in both. A first run of
the 16 us form ended its transient exactly at the measure's point, where the
measure found nothing, so every startup run of that CI run (commit d240595,
17 min 5 s) gave no figure and dead_startup could not be judged. The run now
goes 20 ns past the point. make long-forms checks every shortened bench
against its long form (doc/notes/long-forms.md).

The clean-clone CI run of commit f0540f2 with the three cuts was green in
17 min 22 s, all ten configurations SIGNOFF PASS and all four faults caught.
The lanes are as in section 6, and signoff/eskarn_core.toml runs in the side
lane with the other cell configurations (66 s in the run of 7aad7e9).
