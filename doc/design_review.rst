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
     - The LNA is tuned to the conjugate of the attenuator's state-0 output
       impedance. The ``atten`` bench (``make target``) prints that impedance
       from the attenuator's own two-port at each corner, with the budget code
       (``budget target``).
     - ``sparam`` bench, row ``s11_db`` in state 0 at every corner; test
       ``test_target_is_conjugate_of_capacitive_output``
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
     - The shunt arms return to their own pin VSSA, and every bench returns
       VSS and VSSA through 0.1 nH each.
     - ``steps`` and ``sparam`` benches, through the ``package`` fixture
   * - R4
     - A reference that never starts reads the same current at 12 us and
       40 us, so the settling row passes.
     - serious
     - The ``startup`` bench prints no figure when the final supply current is
       below half its 13.3 mA budget, so the row fails.
     - ``startup`` bench, row ``bias_settle_pct`` at every corner; the planted
       fault is not built yet and stands on the pending list
   * - R5
     - A model that chains gains or real port resistances misses
       1/(1 - S22 S11), 0.5 to 1.1 dB of S21 in state 0.
     - serious
     - The model composes the blocks through their complex port impedances.
     - row ``model_s21_error_db``; the model bench is not built yet and
       stands on the pending list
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
     - The follower carries 6 mA, and a series resistor sets the output
       resistance.
     - ``compress`` bench, row ``p1db_dbm`` at tt and ss_cold
   * - R10
     - The line's n+ junctions clamp negative swings near +4 dBm at RFIN.
     - moderate
     - The datasheet states the attenuator's input limit.
     - not built yet: the state-5 compression target and the datasheet stand
       on the pending list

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
     - The IP has the pin VSSRF at the far end of Ls (0.15 nH), which the
       package must return to its ground by its own down-bonds.
     - every bench ties VSSRF to the bench ground; the ``startup`` bench reads
       M1's current through it
   * - S2
     - The supply decoupling stood only in the benches. Without it S11 rose
       from -15.1 to -9.7 dB at tt.
     - serious
     - About 20 pF of cap_mim_m3_1 (eleven 30 um by 30 um units) from VDD to
       VSS is part of the top netlist, and the benches hold only the bond wire.
     - ``sparam`` bench, rows ``s11_db`` and ``rollett_k``
   * - S3
     - The settling figure took the supply current alone, so M1 lagging its
       replica by 9 % read as 4.4 %.
     - moderate
     - The ``startup`` bench prints the worst of three errors: the supply
       current, M1's current through VSSRF and the follower's drain current,
       each against its own final value.
     - ``startup`` bench, row ``bias_settle_pct``
