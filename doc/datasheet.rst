==================================
Eskarn 2.4 GHz receive front end
==================================

1 Design
========

Eskarn is a receive front end for the 2.4 GHz ISM band on SKY130. A switched pi
attenuator of five sections sits between the 50 ohm antenna port RFIN and a
single-ended cascode LNA with inductive source degeneration, and a source
follower drives the 50 ohm mixer input RFOUT. A constant-gm reference biases the
LNA through a replica of its input device, so gm and the real part of the input
impedance hold over temperature. Every switch of the attenuator and the LNA's
input pair sit in isolated p-wells over deep n-wells, so no signal junction
rests on the substrate and every row holds over the package's ground range
(section 8). Every block is built from the kit's devices (nfet_01v8,
pfet_01v8, res_generic_po, res_high_po and cap_mim_m3_1), and the five cells
are placed and wired in one drawn macro, eskarn_core (section 14), whose
extraction every testbench simulates. Lg (5.1 nH), Ls (0.2 nH) and Ld
(3.2 nH) are lumped inductors with a Q of 10 at 2.45 GHz, placed outside the
macro and attached in every simulation.

.. code-block:: text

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

ATTk inserts the k-th section counted from RFIN, and the pins form a
thermometer code, so state n has ATT1 to ATTn high and each state adds about
6 dB of attenuation. In state 0 a series-shunt-series bypass, switched by the
driver of section 1, carries the signal around all five sections, because five
series switches in a row lost 2.94 dB at tt in the first build (design review
table, section 3, finding D1, on the schematic). The states are listed below.

.. list-table::
   :header-rows: 1
   :widths: 12 30 58

   * - State
     - Pins high
     - Signal path
   * - 0
     - none
     - bypass
   * - 1 to 4
     - ATT1 to ATTn
     - sections 1 to n inserted, the others passed by their series switches
   * - 5
     - ATT1 to ATT5
     - all five sections inserted

Only thermometer codes are defined. With EN high the bias runs and the pins set
the state. With EN low every bias current is off and every driver inserts its
section whatever its pin says, so the IP sits in state 5 (section 6).

2 Pins
======

The top cell ``eskarn``, the macro of section 14 with its inductors, has the
pins below. RFIN's ESD is the integrator's (section 14.3).

.. list-table::
   :header-rows: 1
   :widths: 16 12 72

   * - Pin
     - Direction
     - Function
   * - RFIN
     - in
     - 50 ohm antenna port, tied to VSSA for DC inside the IP
   * - RFOUT
     - out
     - 50 ohm output to the mixer, AC coupled, referred to VSS
   * - ATT1..ATT5
     - in
     - attenuator control, thermometer code; ATTk high inserts section k.
       Only thermometer codes are defined, and no figure is given for another
       code: with ATT1 low and another pin high the bypass conducts beside
       inserted sections
   * - EN
     - in
     - high enables the bias and lets ATT1..ATT5 set the state; low powers
       every current down and inserts every section (receive off, section 6)
   * - VDD
     - supply
     - 1.8 V supply
   * - VSS
     - supply
     - ground of the bias, drivers, LNA and buffer, return of the mixer that
       RFOUT drives, and the only substrate tap
   * - VSSA
     - supply
     - return of the shunt arms and isolated wells of sections 1 and 2,
       placed beside RFIN
   * - VSSB
     - supply
     - return of the shunt arms and isolated wells of sections 3 and 4 and of
       the bypass's output half and middle shunt
   * - VSSC
     - supply
     - return of the shunt arms and isolated well of section 5, placed beside
       the attenuator's output
   * - VSSRF
     - supply
     - package ground at the far end of Ls, reached by the LNA source's own
       down-bonds

3 Package and ground pins
=========================

Each ground pin must have its own bonds to the package ground, and VSSRF must
never be joined to VSS on the chip. RFIN is referred to the board ground and
RFOUT to VSS, since the mixer is on the same die. Every testbench uses the
bond inductances below, and the last column gives the range over which the
package configuration (section 8) holds every row that it checks at tt,
ss_hot and ff_cold.

.. list-table::
   :header-rows: 1
   :widths: 12 34 24 30

   * - Pin
     - Bonds
     - In the testbenches
     - Range held
   * - VDD
     - one bond to the supply
     - 1 nH and 0.5 ohm
     - as in the testbenches
   * - VSS
     - three or more down-bonds
     - 0.1 nH
     - 0 to 0.5 nH
   * - VSSA, VSSB, VSSC
     - one or two down-bonds each
     - 0.3 nH each
     - 0.1 to 0.5 nH each
   * - VSSRF
     - about three parallel down-bonds of 0.6 nH each, with their mutual
       inductance
     - 0.2 nH (Ls)
     - as in the testbenches, since Ls sets the input match

The supply decoupling is part of the macro: four 30 um MIM units hold VDD
directly, and sixty more sit behind 2.4 ohm to damp the resonance of the supply
bond.

4 Ratings and operating conditions
==================================

4.1 Recommended operating conditions
------------------------------------

The figures of this datasheet hold within the conditions below, which span
the four corners of section 5.

.. list-table::
   :header-rows: 1
   :widths: 40 40 20

   * - Parameter
     - Range
     - Unit
   * - Supply VDD to VSS
     - 1.62 to 1.98, typically 1.8
     - V
   * - Temperature
     - -40 to 85, typically 27
     - C
   * - ATT1..ATT5 and EN, high level
     - VDD
     - V
   * - ATT1..ATT5 and EN, low level
     - VSS
     - V
   * - RF input power at RFIN
     - below the 1 dB compression point of the state in use (sections 5 and 7)
     - dBm

The testbenches drive the control pins and EN to VDD or VSS through 100 ohm,
with 1 ns edges where they switch. Input thresholds and leakage of these pins
have not been characterised.

4.2 Absolute maximum ratings
----------------------------

No absolute maximum rating has been characterised for Eskarn. The kit's
documentation states, for its 1.8 V transistors, only the range in which the
SPICE models are valid: drain-source and gate-source voltages from 0 to 1.95 V
in magnitude, and body-source voltages from +0.3 to -1.95 V for the nMOS and
from -0.1 to +1.95 V for the pMOS (SkyWater SKY130 PDK documentation, section
Device Details, subsections 1.8V NMOS FET and 1.8V PMOS FET). For the MIM
capacitors it gives 0 to 5.0 V across the plates (subsection MiM Capacitor).
These ranges bound the models and are not stress ratings, and limits for the
poly resistors were not taken from the documentation. Note that the
specification's highest supply of 1.98 V, used at ff_cold, lies 30 mV beyond
the transistors' range.

The project's own runs add the limits below.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Item
     - What is known
   * - Supply VDD
     - simulated up to 1.98 V only; no overstress has been characterised
   * - RF input power at RFIN
     - not characterised; in state 5 RFIN swings within -1.07 to +1.09 V at
       +10 dBm and reaches -1.77 to +2.14 V at +16 dBm, beyond the models'
       1.95 V at two corners (section 7); with EN high, state 0 was run up
       to -8 dBm only, and states 1 to 4 not at all. With EN low the IP
       sits in state 5 whatever the pins say, and M1's gate oxide stays
       within 1.95 V up to +16 dBm (section 6); from +10 dBm in state 5 a
       junction of section 2 is forward biased beyond the models' range
       (section 7)
   * - Control pins and EN
     - simulated between VSS and VDD only
   * - ESD
     - not characterised; the IP contains no ESD device, so the pads' own
       protection must cover every pin
   * - Temperature
     - simulated from -40 to 85 C only; storage and junction limits are not
       characterised

5 Electrical characteristics
============================

Apart from the model's rows, every figure comes from the whole chain between a
50 ohm source at RFIN and a 50 ohm load at RFOUT, with the package of section 3
and, unless a row says otherwise, EN high and state 0. The corners are listed
below.

.. list-table::
   :header-rows: 1
   :widths: 16 14 14 18 38

   * - Corner
     - Process
     - VDD
     - Temperature
     - Resistors and capacitors
   * - tt
     - tt
     - 1.8 V
     - 27 C
     - typical
   * - ss_hot
     - ss
     - 1.62 V
     - 85 C
     - high
   * - ss_cold
     - ss
     - 1.62 V
     - -40 C
     - high
   * - ff_cold
     - ff
     - 1.98 V
     - -40 C
     - low

The mismatch row runs the steps testbench over 20 fixed seeds at tt.

.. electrical-characteristics: begin

The table below is generated by scripts/datasheet_tables.py from the signoff run signoff/eskarn.toml in the clean-clone CI run of commit f0540f2, 2026-12-25.
Each corner's cell holds the worst value over its states and mismatch samples, in
the sense of the limit, and a blank cell is a corner that the row does not cover.
Extracted core means the macro eskarn_core (the five cells with their wiring and
decoupling) simulated from its extracted layout with the lumped inductors and the
well diodes attached.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - Unit
     - Source
     - Status
   * - S21 at 2.45 GHz, 0 dB state (``s21_db``)
     - at least 10
     - 16.46
     - 14.93
     - 15.09
     - 18.44
     - dB
     - extracted core
     - met
   * - Noise figure at 2.45 GHz from .noise, 0 dB state (``nf_db``)
     - 0 to 6
     - 3.286
     - 4.629
     - 3.169
     - 1.952
     - dB
     - extracted core
     - met
   * - Worst S11 over 2.4 to 2.5 GHz, each of the six states (``s11_db``)
     - at most -10
     - -15.21
     - -13.69
     - -14.44
     - -15.36
     - dB
     - extracted core
     - met
   * - Least Rollett K over 0.5 to 10 GHz, each of the six states (``rollett_k``)
     - at least 1
     - 112.4
     - 225
     - 181.8
     - 42.36
     -
     - extracted core
     - met
   * - Each of the five gain steps at 2.45 GHz (``atten_step_db``)
     - 5 to 7
     - 6.178
     - 6.535
     - 6.346
     - 6.437
     - dB
     - extracted core
     - met
   * - Gain of state 0 less gain of state 5 at 2.45 GHz (``atten_total_db``)
     - at least 28
     - 30.52
     - 30.65
     - 31.08
     - 30.82
     - dB
     - extracted core
     - met
   * - Least of the five gain steps, positive when gain falls monotonically (``atten_monotonic``)
     - at least 0
     - 6.039
     - 5.905
     - 6.11
     - 5.657
     - dB
     - extracted core
     - met
   * - Least gain step over a fixed-seed mismatch run (``atten_monotonic_mismatch``)
     - at least 0
     - 5.944
     -
     -
     -
     - dB
     - extracted core
     - met
   * - Input 1 dB compression point from a single-tone transient at 2.45 GHz, 0 dB state (``p1db_dbm``)
     - at least -24
     - -16.43
     - -16.43
     - -18.12
     - -18.07
     - dBm
     - extracted core
     - met
   * - Supply power, enabled, 0 dB state (``power_mw``)
     - 0 to 30
     - 25.54
     -
     -
     -
     - mW
     - extracted core
     - met
   * - Supply current error 2 us after a 10 us supply ramp, against its final value (``bias_settle_pct``)
     - 0 to 5
     - 4.522e-05
     - 0.0002906
     - 2.629e-05
     - 1.118e-05
     - %
     - extracted core
     - met
   * - Tone gain of the whole chain in a transient, 0 dB state, typical corner (``function_gain_tt_db``)
     - at least 10
     - 16.44
     -
     -
     -
     - dB
     - extracted core
     - met
   * - Tone gain of the whole chain in a transient, 0 dB state (``function_gain_db``)
     - at least 10
     - 16.44
     - 14.9
     - 15.05
     - 18.42
     - dB
     - extracted core
     - met
   * - Model against transistors, magnitude of the S21 difference at 2.45 GHz, each state (``model_s21_error_db``)
     - 0 to 0.5
     - 0.000929
     - 0.01447
     - 0.0001795
     - 0.0007608
     - dB
     - model
     - met
   * - Noise figure at 2.45 GHz, 0 dB state, typical corner (``nf_typ_db``)
     - at most 4.5
     - 3.286
     -
     -
     -
     - dB
     - extracted core
     - met (stretch)
   * - Input third-order intercept of the model, two tones near 2.45 GHz (``iip3_dbm``)
     - at least -10
     - -7.657
     - -7.435
     - -9.218
     - -9.522
     - dBm
     - model
     - met (stretch)
   * - M1's peak gate-to-source voltage, EN low, +10 dBm available at RFIN, pins at state 0 and 5 (``protect_vgs_10dbm_v``)
     - 0 to 1.95
     - 0.1784
     - 0.09034
     - 0.3453
     - 0.292
     - V
     - extracted core
     - met
   * - M1's peak gate-to-drain voltage, EN low, +10 dBm available at RFIN, pins at state 0 and 5 (``protect_vgd_10dbm_v``)
     - 0 to 1.95
     - 1.34
     - 1.295
     - 0.8774
     - 1.342
     - V
     - extracted core
     - met
   * - Gain to the LNA input with EN low, pins at state 0 against state 5 (``off_error_db``)
     - 0 to 0.5
     - 0.0008
     - 0.0009
     - 0.0006
     - 0.0006
     - dB
     - extracted core
     - met
   * - Model against transistors, S21 difference at 2.45 GHz, each state, small-signal runs alone (``model_small_s21_error_db``)
     - 0 to 0.5
     - 0.000929
     - 0.01447
     - 0.0001795
     - 0.0007608
     - dB
     - model
     - met

.. electrical-characteristics: end

The block above is filled from the release run of section 15, by
``make datasheet``.

6 Operating modes
=================

EN and the control pins set the modes below.

.. list-table::
   :header-rows: 1
   :widths: 16 10 22 18 34

   * - Mode
     - EN
     - ATT1..ATT5
     - Bias
     - Attenuator
   * - Receive on
     - high
     - thermometer code
     - on
     - the state that the pins set
   * - Receive off
     - low
     - any
     - every current off
     - all five sections inserted and the bypass open (state 5)

6.1 Receive on
--------------

With EN high the drivers follow their pins and the figures of section 5
apply. Only thermometer codes are defined.

6.2 Receive off
---------------

With EN low each driver holds its shunt switches on and its series switch off
(SHU = ATTk or not EN, SER = not SHU), so the chain sits in state 5 with the
LNA unbiased. This protects M1's gate oxide while a transmitter shares the
antenna. The protect testbench steps a 2.45 GHz tone from +10 to +16 dBm
available at RFIN and takes the largest magnitude of M1's gate-to-source and
gate-to-drain voltages, and the supply current, over the last 8 periods of
each level. The receive_off testbench compares the gain from RFIN to the LNA
input with the pins at state 0 and at state 5. The figures below are from
``make protect`` (note Receive-off records, at commit ba36378, whose tree then
differed only in the notes that the same make run had written), with the chain
on the macro's extraction. The pins at state 0 and at state 5 gave the same
peaks to three digits at every corner, so one set is given.

.. list-table::
   :header-rows: 1
   :widths: 12 15 15 15 15 14 14

   * - Corner
     - Gate-source, +10 dBm (V)
     - Gate-drain, +10 dBm (V)
     - Gate-source, +16 dBm (V)
     - Gate-drain, +16 dBm (V)
     - Supply current, +16 dBm (uA)
     - off_error_db (dB)
   * - tt
     - 0.178
     - 1.34
     - 0.245
     - 1.38
     - 1.9
     - 0.0008
   * - ss_hot
     - 0.090
     - 1.30
     - 0.152
     - 1.33
     - 3.1
     - 0.0009
   * - ss_cold
     - 0.345
     - 0.88
     - 0.407
     - 0.92
     - 1.3
     - 0.0006
   * - ff_cold
     - 0.292
     - 1.34
     - 0.359
     - 1.39
     - 1.2
     - 0.0006

The kit's 1.8 V transistors are modelled up to 1.95 V (section 4.2), and the
rows ``protect_vgs_10dbm_v`` and ``protect_vgd_10dbm_v`` hold each +10 dBm
peak to that value at every corner with the pins at state 0 and at state 5,
while ``off_error_db`` holds the gain difference within 0.5 dB (section 5).
The gate-to-drain peak is mostly the unbiased stage's DC, since M1's drain
sits about a threshold below VDD and the tone at the gate is 30 dB down. The
supply current is the larger of the two pin states, and at +10 dBm it stays
under 0.6 uA in magnitude at every corner. Before the drivers took EN, the
pins at state 0 put 2.56 V gate to drain at +10 dBm and 3.18 V at +16 dBm on
M1 at tt, and the tone turned M1 on so that the chain drew 12 to 19 mA
(doc/notes/receive-off-mode.md). The model of section 13 leaves out this
mode.

The switches that RFIN's swing reaches get the same peaks in the same runs:
the bypass's input half (MBYP1), section 1's series switch (MSER1) and its
input shunt (MSHU1_IN), each with its drain on RFIN's side. The table below
gives the larger of the two pin states, gate to drain and gate to source.

.. list-table::
   :header-rows: 1
   :widths: 12 15 15 15 15 14 14

   * - Corner
     - MBYP1, +10 dBm (V)
     - MSER1, +10 dBm (V)
     - MSHU1_IN, +10 dBm (V)
     - MBYP1, +16 dBm (V)
     - MSER1, +16 dBm (V)
     - MSHU1_IN, +16 dBm (V)
   * - tt
     - 0.57 and 0.50
     - 0.38 and 0.05
     - 1.86 and 1.92
     - 1.13 and 0.80
     - 0.74 and 0.25
     - 1.93 and 2.03
   * - ss_hot
     - 0.64 and 0.56
     - 0.42 and 0.06
     - 1.71 and 1.76
     - 1.31 and 0.89
     - 0.85 and 0.38
     - 1.80 and 1.90
   * - ss_cold
     - 0.58 and 0.51
     - 0.40 and 0.05
     - 1.68 and 1.74
     - 1.17 and 0.89
     - 0.78 and 0.26
     - 1.77 and 1.85
   * - ff_cold
     - 0.50 and 0.43
     - 0.34 and 0.03
     - 2.02 and 2.07
     - 0.95 and 0.71
     - 0.64 and 0.14
     - 2.05 and 2.16

The series switches are off with EN low, and their peaks stay near half of
RFIN's swing. MSHU1_IN is on, with its gate at VDD through its gate resistor
and its source on VSSA, so its gate-to-source voltage is the supply plus the
swing of VSSA's bond and of the gate, 0.09 to 0.14 V above VDD at +10 dBm and
up to 0.23 V at +16 dBm. At ff_cold the supply alone (1.98 V, the top of its
range) exceeds the 1.95 V up to which the kit's 1.8 V transistors are
modelled, as it does across every switch and gate that is on there. No row of
the specification covers these peaks.

With the ESD strings of section 14.3 at RFIN (``esd=1``, same note and run),
RFIN's swing and M1's peaks are as below, with the pins at state 0 and at
state 5 alike to three digits.

.. list-table::
   :header-rows: 1
   :widths: 12 16 16 14 14 14 14

   * - Corner
     - RFIN at +10 dBm (V)
     - RFIN at +16 dBm (V)
     - String current peak, +10 dBm (mA)
     - String current peak, +16 dBm (mA)
     - M1 gate-drain, +10 dBm (V)
     - M1 gate-drain, +16 dBm (V)
   * - tt
     - -0.97 to +0.98
     - -1.71 to +1.91
     - 2.40
     - 4.96
     - 1.34
     - 1.38
   * - ss_hot
     - -1.06 to +1.07
     - -1.82 to +2.10
     - 3.04
     - 6.14
     - 1.30
     - 1.33
   * - ss_cold
     - -1.01 to +1.02
     - -1.81 to +1.99
     - 2.43
     - 4.89
     - 0.88
     - 0.92
   * - ff_cold
     - -0.88 to +0.88
     - -1.57 to +1.68
     - 1.82
     - 3.73
     - 1.34
     - 1.39

Without the strings RFIN swings -0.98 to +0.99 V at tt and -1.07 to +1.09 V at
ss_hot, so at +10 dBm the strings take about 0.01 V off the peaks, and the
current through them is the charging current of their junctions (about
0.08 pF for each string). At +16 dBm the current doubles with the swing, as
a capacitance's does, and RFIN's peaks move by at most 0.04 V, so the strings
barely conduct even there. M1's peaks move by less than 1 mV.

6.3 Power-up and EN edges
-------------------------

With EN tied to VDD the start-up branch brings the reference up during the
supply ramp (section 11). Raising EN after the supply is up has not been run
on the current macro; the powerdown testbench of section 10 does so.

Each driver passes an EN edge to its SER and SHU outputs within 0.40 to
0.70 ns (from EN's mid-point to the outputs', into driver 1's load of three
gate resistors on each output), and each output's 10 to 90 % edge takes 0.22
to 0.30 ns, in the sw_driver testbench of the CI run of section 15 (extracted
layout, ff_cold fastest and ss_cold slowest). The switches then follow through
their gate resistors, as on a change of the pins: the bypass's gates have a
time constant of about 12 ns, and a change of state settles within about
15 ns at tt (doc/notes/ci-time.md). So when EN rises the pins take over about
15 ns after the edge, and when EN falls the sections are inserted on the same
time scale.

7 Strong-input limit
====================

The attenuator protects the LNA from strong inputs, and its own limit is the
chain's input 1 dB compression point in state 5. The strong_input testbench
steps a 2.45 GHz tone by 1 dB every 10 ns from -6 to +16 dBm available at
RFIN, and the compression point is found as for the chain's row in state 0
(``make strong-input``, note Strong input, at commit e244e8e, whose tree then
differed only in the notes that the same make run had written, with the chain
on the macro's extraction). The figures at each corner are given below.

.. list-table::
   :header-rows: 1
   :widths: 16 18 18 24 24

   * - Corner
     - Input P1dB at RFIN (dBm)
     - Gain at low level (dB)
     - RFIN at +10 dBm (V)
     - RFIN at +16 dBm (V)
   * - tt
     - 13.9
     - -14.1
     - -0.98 to +0.99
     - -1.70 to +1.90
   * - ss_hot
     - 13.7
     - -15.7
     - -1.07 to +1.09
     - -1.80 to +2.12
   * - ss_cold
     - 12.9
     - -16.0
     - -1.02 to +1.03
     - -1.82 to +1.98
   * - ff_cold
     - 12.5
     - -12.4
     - -0.88 to +0.88
     - -1.59 to +1.67

The strong-input limit is therefore +12.5 dBm at RFIN, set at ff_cold. RFIN's
swing at +10 dBm is symmetric at every corner. The p-well of section 2 is tied
straight to VSSA, so from +10 dBm in state 5, with EN high or low, the
source-body junction of its series switch is forward biased on the negative
half beyond the +0.3 V of the models' range, and the figures from +10 dBm up,
those of section 6.2 included, are extrapolations of the models. The p-well of
the bypass's input half and of section 1 is tied to VSSA through about 20 kohm
and follows the line (design review table, section 6, finding W2). With the
bodies on the substrate the negative half was held near -0.8 to -1.0 V and the
limit was +8.56 dBm at ss_hot. Between +10 and +16 dBm the peaks pass the
1.95 V up to which the kit's models are valid (section 4.2) at ss_hot and
ss_cold, so the figures at the top of the sweep are extrapolations of the
models. States 1 to 4 were not run at these levels.

The same make run repeated the sweep with the ESD strings of section 14.3 at
RFIN (``esd=1``). The compression point moved by at most 0.1 dB (12.8 dBm at
ss_cold), RFIN's swing at +10 dBm by at most 0.02 V, and the strings' peak
current, nearly all of it their junctions' charging current, was 1.8 to
3.0 mA at +10 dBm and 3.7 to 6.2 mA at +16 dBm.

8 Package range
===============

8.1 Package configuration
-------------------------

The package is a range, not a point. signoff/package.toml runs the sparam and
steps testbenches at tt, ss_hot and ff_cold, each with five packages at the
ends of the range of section 3: VSS at 0 and at 0.5 nH, the three attenuator
returns together at 0.1 and at 0.5 nH, and all four bonds at 0.5 nH. The other
bonds keep their testbench values. Its rows are the specification's S21, S11,
K, step, total and monotonic limits, and CI runs it. The corner names give the
package: vss0 and vss500p set VSS, ret100p and ret500p set VSSA, VSSB and VSSC,
and all500p sets all four.

.. package-range: begin

The table below is generated by scripts/datasheet_tables.py from the signoff run signoff/package.toml in the clean-clone CI run of commit f0540f2, 2026-12-25.
Each line is one corner with one package, and each cell the worst value over the
states, in the sense of the row's limit. The cells are from the extracted core,
and a miss of the limit is marked.

.. list-table::
   :header-rows: 1

   * - Corner
     - s21_db (at least 10)
     - s11_db (at most -10)
     - rollett_k (at least 1)
     - atten_step_db (5 to 7)
     - atten_total_db (at least 28)
     - atten_monotonic (at least 0)
   * - tt_vss0
     - 16.62
     - -14.38
     - 109.9
     - 6.205
     - 30.69
     - 6.064
   * - tt_vss500p
     - 15.99
     - -17.62
     - 54.6
     - 6.103
     - 30.07
     - 5.923
   * - tt_ret100p
     - 16.45
     - -15.32
     - 112.4
     - 5.762
     - 29.8
     - 5.762
   * - tt_ret500p
     - 16.46
     - -15.04
     - 112.4
     - 6.344
     - 31.09
     - 6.043
   * - tt_all500p
     - 16.02
     - -17.43
     - 57.65
     - 6.275
     - 30.64
     - 5.958
   * - ss_hot_vss0
     - 15.05
     - -13.52
     - 229.8
     - 6.568
     - 30.78
     - 5.92
   * - ss_hot_vss500p
     - 14.6
     - -14.18
     - 60.18
     - 6.448
     - 30.31
     - 5.862
   * - ss_hot_ret100p
     - 14.94
     - -13.62
     - 224.9
     - 6.501
     - 29.77
     - 5.61
   * - ss_hot_ret500p
     - 14.93
     - -13.75
     - 225.2
     - 6.565
     - 31.55
     - 5.861
   * - ss_hot_all500p
     - 14.61
     - -14.21
     - 63.69
     - 6.48
     - 31.2
     - 5.825
   * - ff_cold_vss0
     - 18.67
     - -14.26
     - 41.08
     - 6.475
     - 31.04
     - 5.733
   * - ff_cold_vss500p
     - 17.77
     - -17.84
     - 24.99
     - 5.463
     - 30.24
     - 5.463
   * - ff_cold_ret100p
     - 18.42
     - -15.31
     - 42.35
     - 6.502
     - 30.28
     - 5.617
   * - ff_cold_ret500p
     - 18.45
     - -15.38
     - 42.37
     - 6.495
     - 31.01
     - 5.689
   * - ff_cold_all500p
     - 17.8
     - -18.06
     - 25.01
     - 5.499
     - 30.44
     - 5.499

.. package-range: end

The package table is filled from the same run as section 5, by ``make
datasheet``.

8.2 Ground-inductance sweep
---------------------------

The sparam and steps testbenches were also run with each ground bond swept
alone from 0 to 0.5 nH in steps of 0.1 nH, at the four corners of section 5,
with the chain on the macro's extraction (``make grounds``, note Ground
inductance sweep, at commit e244e8e, whose tree then differed only in the
notes that the same make session had written). Every row met its limit at
every point of the sweep. The table below gives the worst value of each row
over the corners, the six states and the six bond values.

.. list-table::
   :header-rows: 1
   :widths: 12 14 14 14 28 18

   * - Bond swept
     - Least S21 (dB)
     - Worst S11 (dB)
     - Least K
     - Worst step, least to greatest (dB)
     - Least total (dB)
   * - VSS
     - 14.6
     - -13.5
     - 25.0
     - 5.46 to 6.57
     - 30.1
   * - VSSA
     - 14.9
     - -13.4
     - 42.4
     - 5.59 to 6.58
     - 30.5
   * - VSSB
     - 14.9
     - -13.5
     - 42.4
     - 5.46 to 6.59
     - 29.5
   * - VSSC
     - 14.9
     - -13.7
     - 42.4
     - 5.66 to 6.54
     - 30.4

Before the switches moved into isolated wells, the same sweep met every row
only with VSS from 0.1 to 0.2 nH and VSSB from 0.2 to 0.4 nH, at tt and
ff_cold (design review table, section 5, findings E1 to E3).

9 Crossings of the ranges
=========================

Each block's shortest testbench was run once at the crossings of the
specification's ranges, with the chain on the macro's extraction (``make
crossings``, note Crossings of the ranges, at commit ba36378, whose tree then
differed only in the notes that the same make run had written).
ss_cold_low_rc is ss at 1.62 V and -40 C with low resistors and capacitors,
and ff_hot_high_rc is ff at 1.62 V and 85 C with high ones. The steps follow
the ratio of a switch's on-resistance to its arm, which is largest with slow,
hot transistors and low poly, so four more crossings run slow transistors at
1.62 V and 85 C with low passives (ss_hot_low) and fast transistors at 1.98 V
and -40 C with high passives (ff_cold_high), each with VSSA, VSSB and VSSC
together at 0.1 nH (ret100p) and at 0.5 nH (ret500p). signoff/crossings.toml
holds the same figures as rows, which CI runs, the two transient rows at the
first two crossings. The figures are given below, and each meets the
specification's limit.

.. list-table::
   :header-rows: 1
   :widths: 22 10 10 10 10 10 10 10 8

   * - Figure
     - ss_cold_low_rc
     - ff_hot_high_rc
     - ss_hot_low, ret100p
     - ss_hot_low, ret500p
     - ff_cold_high, ret100p
     - ff_cold_high, ret500p
     - Limit
     - Unit
   * - Least gain step
     - 5.87
     - 5.90
     - 5.33
     - 5.55
     - 5.46
     - 5.52
     - 5 to 7
     - dB
   * - Largest gain step
     - 6.09
     - 6.38
     - 6.36
     - 6.44
     - 6.60
     - 6.72
     - 5 to 7
     - dB
   * - Total attenuation
     - 29.8
     - 30.4
     - 28.3
     - 29.7
     - 30.9
     - 32.1
     - at least 28
     - dB
   * - Noise figure, state 0
     - 2.93
     - 4.02
     - 4.29
     - 4.37
     - 2.03
     - 2.06
     - at most 6
     - dB
   * - Input P1dB, state 0
     - -16.4
     - -15.5
     - -16.0
     - -16.0
     - -20.4
     - -20.4
     - at least -24
     - dBm
   * - Start-up settling error
     - 0.00057
     - 0.0018
     - 0.00033
     - 0.00033
     - 0.0019
     - 0.0019
     - at most 5
     - %

Before the sections were resized, a scratch copy of the tree gave a total of
27.45 dB at ss_hot_low with the returns at 0.1 nH, with steps 2 to 5 at 5.17
to 5.29 dB, and a largest step of 6.91 dB at ff_cold_high with the returns at
0.5 nH (design review table, section 7, finding X6). The series switches went
from 75 to 100 um and the shunt switches of sections 2 to 5 from 20 to 30 um,
each section's pad was set again with the switches' on-resistance at tt in
its shunt leg, and each shunt leg stays about 80 % poly
(doc/notes/crossing-ratio.md). The wider switches cost state-0 loss, which
is now 1.17 dB at ss_hot against the 1.5 dB of the attenuator's own row, and
the noise figure at ss_hot rose from 4.40 to 4.63 dB, both in the CI run of
section 15. The margins left at the
crossings are about 0.3 dB each: the total at ss_hot_low with light returns
and the largest step at ff_cold_high with heavy returns, where the returns'
bonds move steps 3 to 5 by 0.3 to 0.6 dB whatever the switch sizes.

10 Power-down current
=====================

The power-down current of the current macro, the supply current with EN low,
has not been measured, and this datasheet gives no figure for it. The note
Power-down current holds a run of an earlier revision, before the switch
drivers took EN, and its figures do not describe this IP. ``make powerdown``
measures it: the powerdown testbench ramps VDD to the corner's supply in 1 us
with EN low and averages the supply current in a transient over 0.4 to 0.5 s
and over 0.9 to 1 s, this late because the gates of M1 and its replica drift
up on leakage for tens of ms after the ramp. EN then rises, and the enabled
current is averaged 0.1 to 0.2 ms later. The supply current with EN high is
that of the power row of section 5. No row of the specification covers the
power-down current.

11 Start-up
===========

The startup testbench ramps VDD and EN together over 10 us and compares three
currents at 12 us against their values at 20 us: the supply current, M1's
current through VSSRF, and the supply current less M1's, which is the buffer's
follower with the bias. Every current has settled to a few parts in 1e5 by
16 us, and the 40 us form that was signed before gave the same figures
(doc/notes/long-forms.md). It prints the worst of the three errors, and it prints
no figure when the final supply current is below half of its 13.3 mA budget,
so a reference that never starts fails. In the run of section 5 (extracted
core) the error stays far below the specification's limit of 5 % at every
corner (row ``bias_settle_pct``). For EN raised after the supply, see
section 6.3.

12 Typical curves
=================

The curves below are drawn by ``make plots`` from testbench runs of the chain
at commit 94e3ca4, 2026-12-24, and their figures are listed in
doc/plots/figures.md. The compression curve comes from the shortened compress
testbench, which steps from -32 to -8 dBm. The layout
pictures are drawn from the GDS of each drawn cell by ``make layout-png``.

.. figure:: plots/s_params.png
   :width: 90%

   S-parameters of the chain in its six states (extracted core).

.. figure:: plots/stability.png
   :width: 90%

   Rollett K from 0.5 to 10 GHz in the six states (extracted core).

.. figure:: plots/noise.png
   :width: 90%

   Noise figure of the chain in state 0 (extracted core).

.. figure:: plots/steps.png
   :width: 90%

   Gain of each state and the five gain steps at 2.45 GHz (extracted core).

.. figure:: plots/compression.png
   :width: 90%

   Gain against input power from the stepped single tone (extracted core).

.. figure:: layout_atten.png
   :width: 90%

   Layout of atten: the bypass above the five sections.

.. figure:: layout_lna_core.png
   :width: 90%

   Layout of lna_core.

.. figure:: layout_bias.png
   :width: 90%

   Layout of bias.

.. figure:: layout_buffer.png
   :width: 90%

   Layout of buffer: the follower beside its current sink, and the output MIM
   units on the output strap.

.. figure:: layout_sw_driver.png
   :width: 40%

   Layout of sw_driver, the gate cell that the top places five times.

13 Behavioural model
====================

13.1 Structure
--------------

The behavioural model (model/eskarn.va, compiled by OpenVAF) holds two
modules, which the simulator joins through their terminals as the blocks are
joined on the die. ``eskarn_attenuator`` (RFIN, OUT, VSS, REF) is, in each of
the six states, the attenuator's reciprocal three-port at 2.45 GHz drawn as the
six complex impedances that join every pair of terminals, and its resistances
make the thermal noise of a passive network. ``eskarn_amplifier`` (IN, OUT,
VSS, REF) is the impedance matrix of the LNA with its buffer and bias over the
same kind of terminals, with the equations below, where every current flows
into its terminal.

.. code-block:: text

   v_in  = z11 i_in + z12 i_out + z13 i_vss
   v_out = vsat tanh((z21 i_in + z23 i_vss) / vsat) + z22 i_out
   v_vss = z31 i_in + z32 i_out + z33 i_vss

Its noise is a voltage in series with IN and a correlated current behind it.
VSS is a terminal of both modules because the line's junctions and the
drivers sit on VSS, which the amplifier's currents move. Two-ports taken in the
whole package missed this loop by 0.74 dB of S21 in state 0 at tt (design
review table, finding V1, and the note Model blocks that share VSS). The state
is an instance parameter, since the model is continuous in time. Every complex
value is exact at 2.45 GHz and holds only near it, so the model serves the
band and not the wideband curves of section 12. The model's attenuator is
linear and leaves out the junction clamp of section 7, and the VDD coupling
between the blocks, which moves S21 by 0.015 dB at tt, is left out too.

The subcircuit ``eskarn_model`` (RFIN, RFOUT, VSS, REF, parameter state) of
model/eskarn_model.spice joins the two modules. A deck loads
build/model/eskarn.osdi by ``pre_osdi``, includes one corner's cards and the
subcircuit, bonds VSS to the board (0.1 nH in the testbenches) and returns
RFOUT's load to VSS. REF is the board ground, which the bonds of VSSA, VSSB and
VSSRF reach inside the blocks' figures.

13.2 Parameters
---------------

The model testbench (``model``) takes the parameters at each corner from
simulations of the blocks, each of them the whole macro from its extraction
excited at its Lg pins (ATTOUT and Lg's outer end apart), so that the blocks
and the chain are one netlist. Every path from the macro to the board is kept
in one block's run only, and the other block's pins are tied to VSS
(doc/notes/model-macro.md). The runs are in the package of section 3 with the
VSS bond replaced by a port and a 1 H bias tee, and are listed below.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Run
     - Gives
   * - attenuator with its drivers, three ports (RFIN, ATTOUT, VSS), each state
     - the six complex elements of each state
   * - LNA, buffer and bias, three ports (Lg's outer end, RFOUT, VSS)
     - z11 to z33
   * - the same stage in the whole package, noise from sources of 25, 50,
       100 and 50 + j50 ohm
     - the noise voltage, the noise current and their correlation
   * - the same stage, stepped tone from -32 dBm
     - the stage's own P1dB, to which vsat is scaled by a model run with a
       trial vsat

The testbench then checks that the simulated model equals the composition of
its matrices within 0.01 dB, runs the whole chain's transistors at the same
corner and prints the S21 difference in each state. It also prints the
stretch row's IIP3 from a two-tone run of the model at 2.445 and 2.455 GHz
(-30 dBm a tone), and the model's noise figure and P1dB for comparison. The
testbench ``model_small`` is the same without the stepped tone, and the
planted fault model_real_ports is aimed at its row.

13.3 Agreement with the transistors
-----------------------------------

The model's figures at each corner are given below, with the chain's figures of
the same run for comparison.

.. model-agreement: begin

The table below is generated by scripts/datasheet_tables.py from the model testbench of the signoff run signoff/eskarn.toml in the clean-clone CI run of commit f0540f2, 2026-12-25.
The S21 difference is the worst of the six states, and the chain's noise figure and
P1dB are the rows nf_db and p1db_dbm of the same run (extracted core).

.. list-table::
   :header-rows: 1

   * - Corner
     - S21 difference, worst state (dB)
     - S21 state 0, chain / model (dB)
     - NF, chain / model (dB)
     - P1dB, chain / model (dBm)
     - IIP3, model (dBm)
   * - tt
     - 0.03252 (state 5)
     - 16.46 / 16.47
     - 3.286 / 3.349
     - -16.43 / -16.67
     - -7.657
   * - ss_hot
     - 0.06421 (state 5)
     - 14.93 / 14.92
     - 4.629 / 4.627
     - -16.43 / -16.44
     - -7.435
   * - ss_cold
     - 0.01551 (state 0)
     - 15.09 / 15.11
     - 3.169 / 3.33
     - -18.12 / -18.16
     - -9.218
   * - ff_cold
     - 0.01023 (state 0)
     - 18.44 / 18.45
     - 1.952 / 2.11
     - -18.07 / -18.5
     - -9.522

.. model-agreement: end

13.4 Records from the model
---------------------------

The records below are too long for CI and come from the model alone, with each
corner's cards from the model testbench (``make model-records``, recorded in
the note Model records at commit 94e3ca4, 2026-12-24, whose tree then differed
only in generated plots). The stepped tone runs
from -40 to +10 dBm at RFIN in state 0, and the two-tone sweep from -40 to
-10 dBm a tone. The intercept comes from lines of slope 1 and 3 through the
levels from -40 to -25 dBm. The model's attenuator is linear, so the model
leaves out the line's junctions and the strong-input limit of section 7 in
state 5.

.. list-table::
   :header-rows: 1
   :widths: 16 21 21 21 21

   * - Corner
     - Small-signal gain (dB)
     - Input P1dB (dBm)
     - Output at +10 dBm in (dBm)
     - IIP3 (dBm)
   * - tt
     - 16.41
     - -16.34
     - 4.76
     - -7.24
   * - ss_hot
     - 15.09
     - -16.58
     - 3.43
     - -7.45
   * - ss_cold
     - 15.24
     - -18.01
     - 2.08
     - -8.91
   * - ff_cold
     - 18.31
     - -18.17
     - 4.39
     - -9.04

.. figure:: plots/model_compression.png
   :width: 90%

   Gain and output power against input power in state 0, from the model
   (``make model-records`` at commit 94e3ca4).

.. figure:: plots/model_two_tone.png
   :width: 90%

   Tones and third-order products of the two-tone sweep in state 0, from the
   model (``make model-records`` at commit 94e3ca4).

14 Macro and integration
========================

14.1 Macro
----------

The front end is delivered as one hard macro, ``eskarn_core``, of 449.08 x
317.74 um (142,691 um2). It holds the five cells (sw_driver five times), the
supply decoupling (four 30 um MIM units on VDD, sixty behind the 2.4 ohm
damping resistor) and every wire between them, and every testbench simulates
its extraction with the lumped inductors and the well diodes attached. ``make
lef`` writes its abstract (CLASS BLOCK, build/layout/eskarn_core.lef). The
attenuator lies along the south edge with its line running west to east, the
LNA core beside it and the buffer at the east end, the five drivers west of
the attenuator and the decoupling bank above the cell row.

.. image:: layout_eskarn_core.png
   :width: 90%

Every pin is on metal5 at the macro's edge, and the inductors face the south
edge. The offsets run along each pin's edge from the macro's lower left
corner.

.. list-table::
   :header-rows: 1
   :widths: 14 10 10 24 42

   * - Pin
     - Side
     - Layer
     - Offset (um)
     - Connects to
   * - VSSA
     - south
     - metal5
     - 56.75 to 58.75
     - package ground, own bonds
   * - RFIN
     - south
     - metal5
     - 67.75 to 73.75
     - antenna, through the chip's ESD (section 14.3)
   * - ATTOUT
     - south
     - metal5
     - 163.35 to 168.35
     - Lg, 5.1 nH
   * - VSSC
     - south
     - metal5
     - 171.75 to 173.35
     - package ground, own bonds
   * - VSSB
     - south
     - metal5
     - 175.15 to 176.75
     - package ground, own bonds
   * - DNB
     - south
     - metal5
     - 183.80 to 185.40
     - no connection (well bias)
   * - LNAIN
     - south
     - metal5
     - 202.96 to 207.96
     - far end of Lg
   * - SRC
     - south
     - metal5
     - 291.92 to 315.92
     - Ls, 0.2 nH, to VSSRF
   * - DNW
     - south
     - metal5
     - 389.28 to 390.88
     - no connection (well bias)
   * - TANK
     - south
     - metal5
     - 393.88 to 396.88
     - Ld, 3.2 nH, from VDD
   * - EN
     - west
     - metal5
     - 27.07 to 29.17
     - control
   * - ATT1..ATT5
     - west
     - metal5
     - 30.87 to 48.16, 3.8 um pitch
     - control
   * - PWIN
     - west
     - metal5
     - 84.43 to 86.53
     - no connection (well bias)
   * - DNA
     - west
     - metal5
     - 90.43 to 92.53
     - no connection (well bias)
   * - RFOUT
     - east
     - metal5
     - 102.08 to 105.08
     - mixer input, 50 ohm
   * - VSS
     - east
     - metal5
     - 143.94 to 145.84
     - package ground, three or more bonds
   * - VDD
     - east
     - metal5
     - 147.44 to 151.94
     - 1.8 V supply

PWIN, DNA, DNB and DNW are the isolated wells' own nodes, biased inside the
macro through resistors of about 20 kohm, and must be left open. The macro's
own wiring adds 10 to 12 fF to RFIN, ATTOUT and TANK and 1 to 5 fF to LNAIN,
SRC and RFOUT (note Drawing the front end macro, section 3). At tt in state 0
the chain on the macro's extraction gives S21 of 16.46 dB and S11 of
-15.2 dB, against 16.48 and -15.5 dB with the cells' own extractions joined by
the netlist alone.

The chip that places the macro provides Lg, Ls and Ld, the bonds of section 3
with each ground on its own bonds, the pad ring and seal ring, and the ESD of
every pin.

14.2 Lg's quality factor
------------------------

Lg is the integrator's inductor, and every figure of this datasheet takes it
at a Q of 10 at 2.45 GHz, with its series loss as thermal noise. The table
below gives what a better inductor buys in state 0 (``make lg-q``, note Lg's
quality factor, at commit e244e8e, whose tree then differed only in the notes
that the same make run had written).

.. list-table::
   :header-rows: 1
   :widths: 16 12 12 20 20 20

   * - Corner
     - Lg's Q
     - Ls (nH)
     - NF (dB)
     - S21 (dB)
     - S11, 2.4 to 2.5 GHz (dB)
   * - tt
     - 10
     - 0.2
     - 3.29
     - 16.5
     - -15.2
   * - tt
     - 20
     - 0.2
     - 2.60
     - 17.3
     - -13.0
   * - tt
     - 40
     - 0.2
     - 2.22
     - 17.8
     - -11.5
   * - ss_hot
     - 10
     - 0.2
     - 4.63
     - 14.9
     - -14.6
   * - ss_hot
     - 20
     - 0.2
     - 3.82
     - 15.8
     - -13.4
   * - ss_hot
     - 40
     - 0.2
     - 3.37
     - 16.3
     - -12.2
   * - tt
     - 20
     - 0.25
     - 2.64
     - 16.9
     - -15.1
   * - tt
     - 40
     - 0.3
     - 2.31
     - 16.9
     - -16.0
   * - ss_hot
     - 20
     - 0.25
     - 3.87
     - 15.5
     - -14.6
   * - ss_hot
     - 40
     - 0.3
     - 3.47
     - 15.7
     - -15.0

A higher Q lowers Lg's series resistance, which is part of the real input
impedance that Ls and M1 set, so S11 rises towards -11.5 dB at a Q of 40 with
Ls at 0.2 nH. Ls of 0.25 nH at a Q of 20 and 0.3 nH at a Q of 40 restore the
match of a Q of 10 at both corners, and keep most of the noise figure's gain
(2.64 and 2.31 dB at tt against 3.29 dB). Ls stands for the LNA source's
down-bonds, so it is changed by the number or the length of those bonds.

14.3 ESD at RFIN
----------------

RFIN swings about 1 V peak at +10 dBm in state 5, the receive-off state while a
transmitter shares the antenna (section 7), so RFIN's ESD must stay off at
1.2 V peak over temperature. A shunt inductor from RFIN to the board ground
does, and so do strings of at least three diodes in series each way from RFIN
to VSS. A single diode to VSS would conduct near 19 mA peak at +10 dBm at
ss_hot (design review table, section 7, finding X8, by hand). Two strings of
three of the kit's p+ to n-well ESD diodes (sky130_fd_pr__diode_pd2nw_05v5_esd,
20 x 10 um each) were placed at RFIN in the strong-input and protect
testbenches (``esd=1``), and sections 6.2 and 7 give their figures.

14.4 Well junctions
-------------------

Magic extracts no junction diode, so the p-well to deep n-well and deep n-well
to substrate junctions are placed above the macro as the kit's diodes, sized
from the drawn wells. Magic does extract the wells' linear area capacitance,
so the extracted chain counts the junction capacitance about 1.6 times. The
diodes stay, because they carry the bias dependence and the forward paths.
One run with every diode's area and perimeter halved (``make junctions``, note
Well junctions counted twice, at commit e244e8e, whose tree then differed only
in the notes that the same make run had written) moved NF by at most 0.03 dB,
S21 by at most 0.1 dB and S11 by at most 0.2 dB at the four corners in state 0,
so the double count costs the figures of this datasheet no more than that.

15 Sign-off
===========

The tables of sections 5, 8.1 and 13.3 come from the clean-clone CI run of
commit f0540f2, 2026-12-25 (``bash .ci/run`` with an empty HOME on 8 cores and
nothing else running), which took 17 min 22 s of wall time. Its ``make test``
ran ``signoff run`` on every configuration in signoff/, two at a time, with
the verdicts below. With the macro eskarn_core from its extracted layout, each
of the sixteen rows of the specification holds at the corners that it names
(the two stretch rows included), the three receive-off rows and the model's
small-signal row hold at every corner (the protect peaks with the pins at
state 0 and at state 5), every row of the package configuration holds at its
fifteen corners, every row of the crossings configuration at its six
crossings, the macro's own configuration passes DRC, LVS, its LEF check and
its S21 row at the four corners, and the faults check catches the four
planted faults (dead_startup, lna_source_via, model_real_ports and
driver_ignores_en), each through the macro. This run is the release run of
this revision. No locked row is unmet, and signoff/pending lists only the
parts of the next revisions that are not built yet (the model's distortion and
the receive path).

The verdicts are listed below, each the last line of its run.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Configuration
     - Last line
   * - signoff/atten.toml
     - SIGNOFF PASS atten: 5 passed; not applicable: lef, rebuilt, goals, faults
   * - signoff/bias.toml
     - SIGNOFF PASS bias: 5 passed; not applicable: lef, rebuilt, goals, faults
   * - signoff/bias_temp.toml
     - SIGNOFF PASS bias_temp: 2 passed; not applicable: logic, liberty, arcs, reference, rebuilt, goals, faults
   * - signoff/buffer.toml
     - SIGNOFF PASS buffer: 5 passed; not applicable: lef, rebuilt, goals, faults
   * - signoff/crossings.toml
     - SIGNOFF PASS crossings: 2 passed; not applicable: logic, liberty, arcs, reference, rebuilt, goals, faults
   * - signoff/eskarn.toml
     - SIGNOFF PASS eskarn: 3 passed; not applicable: logic, liberty, arcs, reference, rebuilt, goals
   * - signoff/eskarn_core.toml
     - SIGNOFF PASS eskarn_core: 6 passed; not applicable: rebuilt, goals, faults
   * - signoff/lna_core.toml
     - SIGNOFF PASS lna_core: 6 passed; not applicable: lef, rebuilt, goals
   * - signoff/package.toml
     - SIGNOFF PASS package: 2 passed; not applicable: logic, liberty, arcs, reference, rebuilt, goals, faults
   * - signoff/sw_driver.toml
     - SIGNOFF PASS sw_driver: 5 passed; not applicable: lef, rebuilt, goals, faults

Each drawn cell and the macro hold their own row on the extracted layout at
the four corners in the same run: the macro's S21 in state 0 is 16.46 dB at
tt and 14.93 dB at worst (ss_hot, limit 10 dB), the attenuator's state-0
available loss 1.17 dB at worst (ss_hot, limit 1.5 dB), the buffer's output
reflection into 50 ohm -18.85 dB at tt and -14.34 dB at worst (ss_hot, limit
-10 dB), and the switch driver's worst edge into driver 1's gate resistors
0.253 ns at tt and 0.297 ns at worst (ss_hot, limit 1 ns).

Only SIGNOFF PASS is signed off. Every landing runs all configurations again in
CI.
