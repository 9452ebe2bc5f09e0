# Receive-off mode

With EN low the bias is off, but in the signed core of commit 0ba55c0 the pins
still set the attenuator, so with the pins at state 0 the bypass carried the
antenna straight to M1's gate. The protect bench (bench/protect.sp, EN low, a
2.45 GHz tone stepped from +10 to +16 dBm available at RFIN) was run on a
scratch worktree of 0ba55c0 at tt with the cells of that commit (atten,
lna_core and bias extracted), by `signoff sim signoff/eskarn.toml protect
--corner tt --samples 0 --at state=0,5`, with 20 ns levels. The same command
then ran on the tree of commit 8fe3ff3, where every driver takes EN, with the
same bench.

| Tree | Pins | vgs, +10 dBm (V) | vgd, +10 dBm (V) | vgs, +16 dBm (V) | vgd, +16 dBm (V) | Supply, +10 / +16 dBm |
|---|---|---|---|---|---|---|
| 0ba55c0 | state 0 | 1.432 | 2.557 | 2.426 | 3.176 | 12.2 / 19.4 mA |
| 0ba55c0 | state 5 | 0.183 | 1.344 | 0.252 | 1.384 | 0.40 / 1.4 uA |
| 8fe3ff3 | state 0 | 0.183 | 1.344 | 0.252 | 1.384 | 0.33 / 1.5 uA |
| 8fe3ff3 | state 5 | 0.183 | 1.344 | 0.252 | 1.384 | 0.21 / 0.66 uA |

Cause: the drivers took only their pins, so EN reached the bias alone. With
the pins at state 0 the tone also swung M1 on, and the chain drew 12 to 19 mA
from VDD while it was meant to be off.

Fix: sw_driver takes EN, with SHU = IN or not EN and SER = not SHU (a NOR on
IN and the inverted EN, then an inverter), so EN low inserts every section
and opens the bypass whatever the pins say. The pins at state 0 then give the
figures of state 5 to within a millivolt, and the gate-to-drain peak of
1.34 V is the unbiased stage's drain at about VDD less the cascode's
threshold plus the small tone left after 30 dB.

A driver other than driver 1 that ignores EN moves these peaks too little to
fail 1.95 V. With driver 3's EN tied to VDD (tests/faults/driver_ignores_en.patch
applied to a scratch copy of the tree of e4d1217), the bench with its 10 ns
levels at tt in state 0 gave 0.257 and 1.397 V at +10 dBm and 0.383 and
1.462 V at +16 dBm, while receive_off gave off_error_db of 6.08 dB against its
0.5 dB limit. The fault is therefore aimed at off_error_db.
