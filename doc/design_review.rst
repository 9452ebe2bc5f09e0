==========================
Eskarn design review table
==========================

1 Findings on the plan
======================

The plan was reviewed before design work, by reading and hand calculation.
The table below gives each finding, the change made for it and the bench, row
or test of this project that covers it. No limit was eased for any of them.

.. list-table::
   :header-rows: 1
   :widths: 5 35 9 28 23

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The series-switch junctions put about 1 pF on the line in state 0, so an
       LNA matched to 50 ohm at Lg leaves S11 near -8 dB.
     - serious
     - The LNA is tuned to the load that matches RFIN through the attenuator
       (see V2, which replaced the conjugate of the output impedance). The
       ``atten`` bench (``make target``) prints that load from the
       attenuator's own two-port at each corner, with the budget code
       (``budget target``).
     - ``sparam`` bench, row ``s11_db`` in state 0 at every corner; tests
       ``test_matching_load_*``
   * - R2
     - Pads of exactly 6 dB give steps of 5.6 to 5.9 dB and a total below
       28 dB at the slow corners.
     - serious
     - Each pad is sized above 6 dB (6.3 dB at 50 ohm), with the shunt switch
       counted inside its arm.
     - ``steps`` bench, rows ``atten_step_db`` and ``atten_total_db`` at
       ss_hot and ss_cold; test ``test_pad_loss_round_trip``
   * - R3
     - A ground inductance shared by the shunt arms sets a floor under the
       attenuation (0.2 nH gives 25.9 dB).
     - serious
     - The shunt arms return to their own pins VSSA and VSSB (see D2), and
       every bench returns VSS through 0.1 nH and each of them through 0.3 nH.
     - ``steps`` and ``sparam`` benches, through the ``package`` fixture;
       ``make grounds``
   * - R4
     - A reference that never starts reads the same current at 12 us and
       40 us, so the settling row passes.
     - serious
     - The ``startup`` bench prints no figure when the final supply current is
       below half its 13.3 mA budget, so the row fails.
     - ``startup`` bench, row ``bias_settle_pct`` at every corner; planted
       fault ``dead_startup``, which removes the start-up branch's injecting
       device from the schematic and the layout
   * - R5
     - A model that chains gains or real port resistances misses
       1/(1 - S22 S11), 0.5 to 1.1 dB of S21 in state 0.
     - serious
     - Each block of the model is its complex impedance matrix at 2.45 GHz,
       and the simulator composes the blocks through their ports.
     - ``model`` bench, row ``model_s21_error_db`` in each state at every
       corner; planted fault ``model_real_ports``, which keeps only the real
       part of the amplifier's matrix
   * - R6
     - A gate bias resistor of 3 to 5 kohm adds up to 1 to the noise factor.
     - serious
     - The gate bias resistor is 26 kohm of res_high_po.
     - ``noise`` bench, row ``nf_db`` at ss_hot
   * - R7
     - With ATT1 driving the section next to Lg, the untuned line ahead of the
       engaged pad gives S11 of -5.8 dB and an 8.8 dB step at ss_hot.
     - serious
     - ATTk drives the k-th section counted from RFIN.
     - ``sparam`` bench in states 1 to 4 and ``steps`` bench, at ss_hot;
       ``function`` bench through the pins
   * - R8
     - Lg's loss acts against the 13 to 24 ohm that the attenuator leaves, and
       a narrow M1 gives a chain noise figure of 6.4 dB at ss_hot.
     - serious
     - M1 is 1 mm at about 6.5 uA/um with a 5 pF DC block.
     - ``noise`` bench, row ``nf_db`` at ss_hot and stretch row ``nf_typ_db``
       at tt
   * - R9
     - A follower sized for 50 ohm by its own 1/gm loses 8.2 dB and runs out
       of current near -2 dBm out.
     - moderate
     - The follower carries 7.5 mA (6 mA until the model's IIP3 missed its
       stretch limit at ff_cold, doc/notes/buffer-current.md), and a series
       resistor sets the output resistance.
     - ``compress`` bench, row ``p1db_dbm`` at tt and ss_cold; ``model``
       bench, stretch row ``iip3_dbm``
   * - R10
     - The line's n+ junctions clamp negative swings near +4 dBm at RFIN.
     - moderate
     - The datasheet states the attenuator's input limit.
     - ``strong_input`` bench in state 5 at every corner (``make
       strong-input``); datasheet, section 7

2 Cases from the second review
==============================

A second reading of the plan gave three more cases. Each held for the plan as
written. The first two were shown by a single sparam run at tt on a copy of the
bench deck, and the third was taken from reading.

.. list-table::
   :header-rows: 1
   :widths: 5 35 9 28 23

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - Ls is the source's own down-bonds, but no pin carries M1's source, so
       it can only return through VSS. With the far end of Ls on VSS (0.1 nH)
       S21 fell from 17.0 to 16.0 dB and S11 rose from -15.1 to -10.9 dB.
     - serious
     - The IP has the pin VSSRF at the far end of Ls (then 0.15 nH, now
       0.2 nH after the retune of E2), which the package must return to its
       ground by its own down-bonds.
     - every bench ties VSSRF to the bench ground; the ``startup`` bench reads
       M1's current through it
   * - S2
     - The supply decoupling stood only in the benches. Without it S11 rose
       from -15.1 to -9.7 dB at tt.
     - serious
     - The supply decoupling is part of the top netlist (see D3 for its
       present form), and the benches hold only the bond wire.
     - ``sparam`` bench, rows ``s11_db`` and ``rollett_k``
   * - S3
     - The settling figure took the supply current alone, so M1 lagging its
       replica by 9 % read as 4.4 %.
     - moderate
     - The ``startup`` bench prints the worst of three errors: the supply
       current, M1's current through VSSRF and the follower's drain current,
       each against its own final value.
     - ``startup`` bench, row ``bias_settle_pct``

3 Cases from the review of the first build
==========================================

The first build was reviewed by runs of its own benches on a scratch copy, one
element changed at a time. Each case changed the plan, and no limit was eased.

.. list-table::
   :header-rows: 1
   :widths: 5 35 9 28 23

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - Five series switches in a row lost 2.94 dB in state 0 at tt and
       3.97 dB at ss_hot, so the noise figure reached 7.25 dB at ss_hot.
     - serious
     - A series-shunt-series bypass from RFIN to the attenuator's output,
       driven by driver 1, carries state 0. Its halves are 250 um and every
       other switch is narrow (75 um series, 20 um shunt), because the
       junctions of the switches load the line with about 1.2 fF and 1.6 uS
       per um. Section 1 is a 3.4 dB pad, since step 1 also crosses the four
       thru sections and the LNA's mismatch in states 1 to 5.
     - ``noise`` bench, row ``nf_db``; ``steps`` bench, row
       ``atten_step_db``; ``sparam`` bench, row ``s11_db`` in all six
       states; row ``available_loss_db`` of ``signoff/atten.toml``
   * - D2
     - All ten shunt arms on VSSA: at 0.3 nH step 5 fell to 2.0 dB, and
       section 5 was a 9 dB pad that made up for the leak at 0.1 nH alone.
     - serious
     - Sections 1 and 2 return to VSSA, sections 3 to 5 and the bypass's
       middle shunt to VSSB. Sections 2 to 5 are regular pads of 6.5 to
       6.75 dB, and 7.6 dB for section 5, whose output meets the LNA's input
       in state 4. The pads were set on the extracted attenuator and at the
       crossings of ``make crossings``. E3 later gave section 5 a return of
       its own and made every pad regular.
     - ``steps`` bench at every corner with VSSA and VSSB at 0.3 nH;
       ``make grounds``
   * - D3
     - Stability held only with VSS at 0.1 nH and RFOUT's load on the board
       ground. With the load on VSS and the bypass fitted, the 1 nH supply
       bond and the decoupling gave K of -0.11 near 0.9 GHz at ff_cold.
     - serious
     - RFOUT's load and port 2 are referred to VSS in every bench. Sixty
       30 um MIM units (about 110 pF) sit behind 2.4 ohm, and four hold VDD
       directly, which damps the bond resonance. On the extracted core the
       least K is 12.6 at ff_cold with VSS at 0.1 nH (the README's run) and
       1.34 at 0.2 nH (doc/notes/grounds.md).
     - ``sparam`` bench, row ``rollett_k`` in all six states;
       ``make grounds``
   * - D4
     - S11 of -10.45 dB and K of 1.18 left nothing for the drawn core.
     - moderate
     - Schematic targets of -12 dB, 1.2, 5.5 dB and 6 +/- 0.6 dB at every
       corner before drawing.
     - the same rows on the extracted core
   * - D5
     - End-dominated res_high_po arms rose 27 % at res "high" against 11 % for
       the series arms, so step 5 moved by 1.6 dB between corners.
     - moderate
     - Every arm, series and shunt, is res_generic_po of 5 um width, whose
       value is all body, so each pad keeps its loss between res corners.
       Long res_high_po arms were tried first and added enough capacitance to
       the line to cost 0.2 dB of state-0 loss (doc/notes/attenuator-arms.md).
     - ``steps`` bench at ss_hot, ss_cold and ff_cold; ``make crossings``
   * - D6
     - K was taken on a 50 MHz grid, which can step over a narrow resonance.
     - moderate
     - The ``sparam`` bench steps 10 MHz from 0.5 to 10 GHz.
     - ``sparam`` bench, row ``rollett_k``
   * - D7
     - bench/atten.sp repeated the top's wiring of the drivers and the
       attenuator.
     - moderate
     - The drivers and the attenuator form the subcircuit ``attenuator`` of
       spice/eskarn.spice, used by the chain and by bench/atten.sp.
     - ``atten`` bench (``make target``) and ``signoff/atten.toml``

4 Cases from the review of revision 2
=====================================

.. list-table::
   :header-rows: 1
   :widths: 5 35 9 28 23

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - V1
     - The bypass takes the input loss away from state 0, where K is least,
       and most of the tank and follower current returns through VSS, which
       is also the body of M1 and of every switch on the line.
     - serious
     - VSS is 0.1 nH in every bench and the damped decoupling of D3 holds K
       at 0.2 nH. The model's block runs use the same package, and VSS is a
       terminal of both model blocks, joined in the model's deck through the
       same bond (doc/notes/model-vss-terminal.md), because two-ports run in
       the package still missed 0.74 dB in state 0.
     - ``sparam`` bench, row ``rollett_k`` in state 0 at tt and ff_cold;
       ``make grounds``; ``model`` bench, row ``model_s21_error_db`` in state
       0
   * - V2
     - A load conjugate to the attenuator's output leaves
       abs(S11) = 1 - 1/L at RFIN through a bypass of loss L.
     - serious
     - The LNA is designed for the load whose reflection is S11 / det S of
       the attenuator's two-port (``budget target``), which Lg (5.1 nH) and
       M1 present within about 6 ohm at every corner.
     - ``sparam`` bench, row ``s11_db`` in state 0 at ss_hot; test
       ``test_conjugate_load_leaves_input_mismatched`` (21.4 ohm in series
       with a conjugate load gives a reflection of 0.30)
   * - V3
     - The plan's step table did not add up, and the bypass adds the corner
       spread of four series switches to step 1.
     - moderate
     - Section 1 is sized at ss_hot and ff_cold, where step 1 is greatest and
       least.
     - ``steps`` bench at ss_hot and ff_cold
   * - V4
     - With the bypass's middle shunt on VSSA, the VSSA bounce in state 5
       couples through the off output half into the output.
     - moderate
     - The middle shunt returns to VSSB.
     - ``steps`` bench at every corner; ``make grounds``

5 Cases from the review of the drawn core
=========================================

The drawn core of revision 2 was reviewed by reading its netlists, layouts,
notes and run records, by a clean-clone CI run, and by runs of its own benches
on a scratch copy, one element changed at a time. Each case changed the plan
(revision 3), and no limit was eased. Unless a cell says otherwise, the figures
of the last column come from ``signoff run signoff/package.toml`` and
``signoff run signoff/eskarn.toml`` in the CI run of commit 979438d, with atten,
lna_core and bias from their extraction.

.. list-table::
   :header-rows: 1
   :widths: 5 35 9 28 23

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - E1
     - With VSS at 0.3 nH the least K was -2.53 at ff_cold (extracted),
       because the line's switch junctions sat on the substrate and the VSS
       bounce of the chain's current reached the input through them.
     - serious
     - Every switch of the line sits in its own p-well inside a deep n-well.
       The deep n-wells of VSSA's sections join in the ring node DNA, those
       of VSSB's and VSSC's in DNB, each tied to VDD through about 20 kohm.
       The well junctions are the kit's diodes in the top's attenuator wiring,
       sized from the drawn wells (doc/notes/attenuator-wells.md).
     - ``signoff/package.toml``, row ``rollett_k``: least K with VSS at
       0.5 nH of 52.4 at tt, 58.3 at ss_hot and 23.9 at ff_cold (all six
       states); ``make grounds``
   * - E2
     - The input match leaned on the VSS bond, with S11 of -9.42 dB at
       ff_cold with VSS at 0.
     - serious
     - M1 and its replica M3 share one isolated p-well tapped on SRC, the
       cascode gate's decoupling returns to SRC, and the deep n-well is tied
       to VDD through about 21 kohm (doc/notes/lna-isolated-well.md). Once the
       attenuator's wells moved its state-0 output, Ls was raised from 0.15
       to 0.2 nH to match the new target (doc/notes/lna-input-match.md).
     - ``signoff/package.toml``, row ``s11_db`` in all six states: worst
       -13.28 dB with VSS at 0 (ss_hot, state 1) and -13.92 dB with VSS at
       0.5 nH (ss_hot)
   * - E3
     - The steps held only near VSSB of 0.3 nH: 7.22 dB at 0.1 nH and
       4.41 dB at 0.5 nH at ff_cold, since section 3's arm current crossed
       the shared VSSB bond into section 5's output arm.
     - serious
     - Section 5 returns to its own pin VSSC. Every pad is regular, sized on
       the extracted cell over the package range with no leak made up for
       (doc/notes/attenuator-pads-extracted.md).
     - ``signoff/package.toml``, rows ``atten_step_db``,
       ``atten_total_db`` and ``atten_monotonic``: steps 5.36 to 6.61 dB
       and totals of 29.26 dB or more with the returns at 0.1 nH, 5.41 to
       6.67 dB and 30.61 dB or more at 0.5 nH
   * - E4
     - CI took 24.9 to 30.2 minutes, set by the long transients at 9 to 11
       minutes a corner and the faults that rerun them.
     - moderate
     - The compress, function and model transients were shortened (8 ps
       steps, 6 ns levels, shorter states), each checked once against its
       long form (doc/notes/long-forms.md), and the configurations run in two
       lanes side by side (doc/notes/ci-time.md).
     - the CI run of commit 979438d: 10 min 59 s of wall time on 8 cores
   * - E5
     - With EN low and the pins in state 0, the bypass brings the antenna to
       M1's gate, 2.71 V gate to drain at +10 dBm at tt.
     - serious
     - Receive-off mode: each driver takes EN (SHU = ATTk or not EN, SER =
       not SHU), so EN low inserts every section and opens the bypass
       whatever the pins say (doc/notes/receive-off-mode.md).
     - ``protect`` bench, rows ``protect_vgs_10dbm_v`` and
       ``protect_vgd_10dbm_v`` with the pins at state 0 and 5 at every
       corner: at +10 dBm at most 0.349 V gate to source (ss_cold) and
       1.34 V gate to drain (tt and ff_cold), and at +16 dBm at most 0.418
       and 1.39 V (``make protect``, doc/notes/protect.md); the same rows in the CI run of
       commit 8337862: 0.349 V and 1.344 V at worst
   * - E6
     - The bias cell's row took the replica's gm over a window that a
       reference with twice the temperature drift also passes.
     - moderate
     - A configuration of its own holds the replica's gm within 10 % of its
       27 C value from -40 to 85 C at the typical process.
     - ``signoff/bias_temp.toml``, row ``replica_gm_temp_ms``: 1.989 to
       2.055 mS against 2.021 mS at 27 C

6 Cases from the review of revision 3
=====================================

A further reading of revision 3, by hand and with a small nodal model of ideal
pads, gave five cases. Each held and changed the plan before it was built.

.. list-table::
   :header-rows: 1
   :widths: 5 35 9 28 23

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - W1
     - A deep n-well ring tied solidly to VDD puts about 3 to 4 pF from a
       return to VDD, which resonates with the return's bond near the band
       and drags the steps down with all bonds at 0.5 nH.
     - serious
     - Each ring node (DNA, DNB) is tied to VDD through about 20 kohm, so a
       return sees its p-well junctions in series with the ring's smaller
       junction to the substrate. The p-wells are holes of their own around
       each switch.
     - ``signoff/package.toml``, rows ``atten_step_db`` and
       ``atten_total_db`` with VSS, VSSA, VSSB and VSSC all at 0.5 nH: steps
       5.54 to 6.57 dB and total 30.51 dB at ss_hot, 5.23 to 6.41 dB and
       30.20 dB at ff_cold
   * - W2
     - A solid body tie on the switches that RFIN reaches clamps RFIN's
       negative swing, and over a deep n-well each clamping junction is the
       emitter of a vertical npn that draws from VDD.
     - moderate
     - The p-well of MBYP1 and section 1 (PWIN) is tied to VSSA through
       about 20 kohm, and the ring resistor limits any collector current.
     - ``make strong-input`` (doc/notes/strong-input.md): RFIN's swing at
       +10 dBm in state 5 at the four corners. ``protect`` bench with EN
       low: the supply current at +16 dBm is at most 2.8 uA at the four
       corners with the pins at state 0 or 5 (``make protect``,
       doc/notes/protect.md). The kit's diodes have no transistor action,
       so this current shows forward junctions only, and the npn's
       collector current is bounded by the ring resistor alone.
   * - W3
     - The protect peaks catch a driver that ignores EN only on driver 1,
       and no row holds the receive-off attenuation.
     - moderate
     - An AC bench holds the gain to the LNA input with EN low, pins at
       state 0 against state 5, within 0.5 dB, and the driver fault is aimed
       at it.
     - ``receive_off`` bench, row ``off_error_db`` at every corner: at most
       0.0009 dB (``make protect``, doc/notes/protect.md). The fault
       ``driver_ignores_en`` (driver 3's EN tied to VDD) gives 6.08 dB at
       tt while the protect peaks stay at 1.40 V gate to drain
       (doc/notes/receive-off-mode.md). In the CI run of commit 8337862,
       ``off_error_db`` is at most 0.0009 dB and the faults check catches
       ``driver_ignores_en``
   * - W4
     - The chain's configuration holds about 24 long transients once the
       faults are counted, and the configurations ran one after another.
     - moderate
     - Each fault is aimed at its shortest bench (dead_startup at startup,
       lna_source_via at sparam), and the configurations run side by side.
       The model fault still reruns the whole model bench, because both
       locked model rows read the bench named model and benches share no
       results (doc/notes/ci-time.md).
     - the CI run of commit 979438d, 10 min 59 s of wall time with the
       configurations in two lanes; with the receive-off benches, the driver
       fault, every cell extracted and nine configurations, the CI run of
       commit 8337862 took 18 min 44 s; the cost of each bench and the lanes
       in doc/notes/ci-time.md
   * - W5
     - A code with ATT1 low and other pins high leaves the bypass on beside
       inserted sections, about 25 ohm at RFIN.
     - moderate
     - Only thermometer codes are defined, and the datasheet gives no figure
       for another code.
     - the pin tables of doc/datasheet.rst (section 2) and of the README
       state that only thermometer codes are defined, and the datasheet's
       operating modes (section 6) give figures for thermometer codes
       only

7 Cases from the review of revision 4 and the receive path
==========================================================

Revision 4 of the front end and the first plan of the differential receive
path were read by hand and checked against the CI run of the package range.
Each case changed a plan, and no limit was eased. X6 to X8 are built with the
drawn macro, and the last column names the runs that cover them. The others
are not built yet, and each part stands in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 5 35 9 28 23

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - X1
     - With the LO held, .noise at the IF sees no noise from the source,
       attenuator, balun or LNA, so the path's estimate reads about 2.1 dB
       where it has 4.4 to 5.1 dB.
     - serious
     - A two-part double-sideband estimate: the RF part from .noise at
       2.45 GHz, the mixer's part at the IF, added by Friis.
     - not built yet (``receive_path`` in signoff/pending)
   * - X2
     - A rail-to-rail LO centred on VDD/2 crosses near 0.81 V at 1.62 V,
       which starves the transconductor and tail.
     - serious
     - A CML LO buffer that puts the crossing at 1.1 to 1.3 V at every
       corner.
     - not built yet (``receive_path``)
   * - X3
     - A balun sized for 50 ohm in misses RFIN's match, since the
       attenuator's state-0 output is 28.1 - j25.9 ohm at tt.
     - serious
     - The balun is sized from the attenuator's simulated output, and the
       budgets carry 1 dB of balun loss.
     - not built yet (``receive_path``)
   * - X4
     - A 10 MHz IF period makes the path's transients exceed CI's time.
     - serious
     - A 20 MHz IF in CI, short compression windows and a simulated-time
       budget for each bench.
     - not built yet (``receive_path``)
   * - X5
     - The fixture has no VSSRF bond, which the path's common mode needs.
     - moderate
     - The fixture gains bond_vssrf, with its range.
     - not built yet (``receive_path``)
   * - X6
     - Slow, hot transistors with low passives and light returns take the
       total to 27.5 dB, a crossing that no configuration runs.
     - serious
     - Crossings at both temperature ends and both ends of the returns'
       range, and sections resized for the ratio of switch to arm
       resistance: series switches from 75 to 100 um, shunt switches of
       sections 2 to 5 from 20 to 30 um, pads set again.
     - signoff/crossings.toml in the CI run of f0540f2: atten_total_db
       28.3 dB at ss_hot_low_rc_ret100p, atten_step_db 5.33 to 6.72 dB
       over the six crossings, the largest at ff_cold_high_rc_ret500p,
       atten_monotonic met; ``make crossings`` at ba36378
       (doc/notes/crossing-ratio.md holds the attempts)
   * - X7
     - A listed macro hides its leaves' layouts from the model's block runs
       and from the layout faults.
     - serious
     - Block runs from the same extraction as the chain: the model bench
       excites eskarn_open at its Lg pins, each run with the whole macro.
       The macro's GDS depends on every leaf's GDS in the Makefile.
     - model_s21_error_db in the CI run of f0540f2, 0.064 dB at worst in
       every state at the four corners; the faults dead_startup and
       lna_source_via caught through the macro in the same run
       (doc/notes/model-macro.md)
   * - X8
     - One ESD diode to VSS at RFIN would conduct about 19 mA peak at
       +10 dBm in the receive-off state at ss_hot.
     - serious
     - The pin table states the ESD that RFIN tolerates (a shunt inductor,
       or strings of at least three diodes each way), and the strong-input
       and protect records are repeated with two strings of three of the
       kit's p+ to n-well ESD diodes.
     - ``make strong-input`` at e244e8e and ``make protect`` at ba36378
       with esd=1: RFIN -1.06 to +1.07 V at +10 dBm at ss_hot, string
       current at most 3.0 mA peak, nearly all of it junction charging,
       M1's peaks within 1 mV of the runs without the strings (datasheet
       sections 6.2, 7 and 14.3)
   * - X9 to X14
     - The model's one tanh under-states the chain's IIP3 by 1.3 to 5.4 dB,
       and a fit to the chain's own two-tone would be a check that cannot
       fail.
     - serious
     - A third-order shaping inside the limiter, fitted on the amplifier
       alone and checked against a two-tone of the chain at another level.
     - not built yet (``model_distortion``)
