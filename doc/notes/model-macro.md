# Model block runs on the macro

## 1 Set-up

The model bench's block runs instantiate the whole front end, eskarn_open (the
macro with Lg, Ls, Ld and the well diodes), so that the attenuator's run, the
amplifier's runs and the chain run simulate one netlist. Once the model bench
lists eskarn_core, with the macro's layout key in the configuration, that
netlist is the macro's flat extraction, and no leaf's own extraction or
schematic takes part. The attenuator's run
has its ports at RFIN, ATTOUT and VSS, and the amplifier's at LGIN, RFOUT and
VSS, each against the board ground with VSS on a 1 H bias tee, as in the
earlier runs of the blocks apart.

Each run carries both blocks, and the model joins the blocks' three-ports at
VSS. A path from VSS to the board that both runs kept (the supply bond behind
the decoupling, the VSSA to VSSC bonds behind the well junctions, or the LNA's
return) would therefore enter both blocks' VSS terms and be counted twice.
Every path from the macro to the board is kept in one run only, as the table
below shows. In the other run the block's pins are tied to VSS, to which the
decoupling also holds VDD at 2.45 GHz, so that block moves with VSS and carries
no current of its own to the board. The supply bond goes with the amplifier
because part of the tank's signal current returns through it.

The pins of eskarn_open are terminated as follows.

| Pin | Chain | Attenuator's run | Amplifier's runs |
|---|---|---|---|
| RFIN | port 1 | port 1 | VSS |
| ATTOUT | joined to LGIN | port 2 | VSS |
| LGIN | joined to ATTOUT | VSS | port 1 (noise runs: the source) |
| RFOUT | 50 ohm to VSS | VSS | port 2 (noise runs: 50 ohm to VSS) |
| VSS | 0.1 nH bond | port 3 and 1 H | port 3 and 1 H (noise runs: the bond) |
| VSSA, VSSB, VSSC | 0.3 nH bonds | bonds | VSS |
| VSSRF | board ground | VSS | board ground |
| ATT1 to ATT5 | 100 ohm to the controls | 100 ohm to the controls | VSS (state 0) |
| EN | 100 ohm to the supply | VDD | 100 ohm to the supply |
| VDD | 1 nH and 0.5 ohm bond | bond behind 1 H | bond |

The first set-up held the other block's pins at their DC level through 1 H
instead, so that they were open at 2.45 GHz. The LNA's gate and source then
floated in the attenuator's run, and at ss_hot the attenuator's element from
VSS to the board came out at -9.7 - j109 ohm in state 0. The model's two-tone
transient stopped on it with "Timestep too small", so the row had no value at
that corner. With the pins tied to VSS the same element is -1.3 - j110 ohm and
every run finishes. At the other three corners the two set-ups gave the same
errors within 0.001 dB (the first set-up's run was the same command on the
uncommitted tree on top of e244e8e).

The decks now alter the control pins' sources and the port drives in place
rather than by alterparam and reset, because each reset read the whole front
end again and took about a second. Both forms were run at tt on one copy of the
uncommitted tree on top of 54ab104, with the header and netlist of one signoff
run, and every printed figure agreed to its last digit.

## 2 Figures

The figures below come from `signoff sim signoff/zz_model_dev.toml model
--corner tt,ss_hot,ss_cold,ff_cold --samples 0 -j 2` on the uncommitted tree on
top of ba36378, where signoff/zz_model_dev.toml was a private copy of
signoff/eskarn.toml with eskarn_core and its layout key and with the model
bench's cell list set to eskarn_core alone. The same command at tt with
signoff/eskarn.toml of ba36378, changed only in that cell list, gave the same
figures to every printed digit. LVS of build/layout/eskarn_core.gds against its
schematic was clean for that tree (204 devices and 21 ports). The table gives
s21_error_db in each state.

| Corner | State 0 | State 1 | State 2 | State 3 | State 4 | State 5 |
|---|---|---|---|---|---|---|
| tt | 0.013 | 0.007 | 0.001 | 0.008 | 0.017 | 0.033 |
| ss_hot | 0.014 | 0.056 | 0.034 | 0.033 | 0.021 | 0.064 |
| ss_cold | 0.016 | 0.006 | 0.004 | 0.000 | 0.005 | 0.011 |
| ff_cold | 0.010 | 0.002 | 0.001 | 0.001 | 0.002 | 0.002 |

The largest error is 0.064 dB, against the row's 0.5 dB. The other figures of
the same run are listed in the next table.

| Corner | iip3_dbm | model_nf_db | model_p1db_dbm | amplifier_nf_db | amplifier_p1db_dbm | vsat_v |
|---|---|---|---|---|---|---|
| tt | -7.65 | 3.35 | -16.67 | 2.72 | -15.63 | 0.842 |
| ss_hot | -7.44 | 4.63 | -16.45 | 3.88 | -15.77 | 0.754 |
| ss_cold | -9.22 | 3.33 | -18.17 | 2.82 | -17.26 | 0.602 |
| ff_cold | -9.52 | 2.11 | -18.50 | 1.52 | -17.46 | 0.796 |

The planted fault model_real_ports was applied by `patch -p1` to a copy of the
same tree and run there by the same command. It fails the row at every corner, with
errors from 8.69 to 10.30 dB at tt, 3.90 to 5.52 dB at ss_hot, 3.57 to 5.25 dB
at ss_cold and 16.25 to 17.81 dB at ff_cold.

## 3 CPU time

Each deck of the tt run was run again by ngspice in signoff's start-up
environment, beside the same decks of the bench at 54ab104 (leaves extracted,
the amplifier apart as its own subcircuit), both at once on a machine with a
load of about 6. The table gives the CPU time of each.

| Deck | 54ab104 (s) | Macro (s) |
|---|---|---|
| atten.sp | 5.9 | 6.3 |
| amplifier.sp | 2.4 | 3.1 |
| amplifier_noise.sp | 83.8 | 170.4 |
| chain.sp | 11.2 | 3.2 |
| behaviour.sp | 8.6 | 6.2 |
| behaviour_tone.sp | 3.8 | 3.8 |

The amplifier's stepped tone now carries the attenuator and its drivers too,
about 1.6 times the transistors, and its CPU time doubled. The other decks took
23 s against 32 s, which is far from making that up, so the bench costs about
twice its earlier CPU time at each corner. The whole bench at tt took 208 s
against 100 s for the bench at 54ab104, each by `signoff sim` with -j 1. The
stepped tone keeps its short form. KLU took about a sixth off the tone in a
trial at tt but is not used, because with KLU the chain's operating point
failed at the cold corners (the note "KLU and the chain's operating point").

## 4 Small-signal part apart

The stepped tone now has its own deck, bench/model/amplifier_tone.sp, and
`python3 -m model --small-signal` runs the bench without it: the block runs,
the model's AC run and the chain's AC run, which give s21_error_db and the
noise figures. signoff/eskarn.toml holds it as the bench model_small with its
own row, model_small_s21_error_db, at the same 0.5 dB, and the fault
model_real_ports is aimed at that row, so the fault reruns only the
small-signal part. The model bench itself still runs whole at every corner.
At tt, `signoff sim signoff/eskarn.toml model model_small --corner tt`
(uncommitted tree on top of ba36378) gave the same s21_error_db from both,
0.0009 to 0.033 dB, with the whole bench taking 216 s and the small-signal
part 30 s.

## 5 Leaves outside the macro

With the macro listed, a bench that places a leaf outside it still simulates
the leaf's own extraction: `signoff sim signoff/eskarn.toml atten --corner tt`
at commit ea29de0, whose deck wires atten and sw_driver through `attenuator`,
ran with "atten, extracted by Magic" and "sw_driver, extracted by Magic" in
its cell file. The leaves' own keys could therefore have served the block
runs too. The bench keeps the macro, so that its blocks and the chain are one
netlist with the macro's wiring in both.
