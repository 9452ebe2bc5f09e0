# Planted faults through the macro

The chain simulates the macro's extraction, so a fault reaches it only
through the macro's GDS. The Makefile builds build/layout/eskarn_core.gds
from every leaf's GDS, so the two leaf faults rebuild the macro: dead_startup
(`make netlists layout`) and lna_source_via (`make
build/layout/eskarn_core.gds`, which rebuilds lna_core.gds first). Both were
caught in the clean-clone CI run of c62f25b.

driver_ignores_en was not. Its patch still tied driver 3's EN to VDD in
spice/eskarn.spice, where the line now stands only in the `attenuator` wiring
of the leaves' own benches, and the chain's drivers are drawn in the macro.
signoff reported "no item of spec:off_error_db went from pass to fail". The
patch now changes layout/eskarn_core.tcl: driver 3's EN pin gets a via to the
driver's own VDD rail and none to the EN bar, and the fault's build rebuilds
the macro. On a patched copy of 7aad7e9, `signoff sim signoff/eskarn.toml
receive_off --corner tt` gave off_error_db of 6.12 dB against the row's
0.5 dB, and the CI run of 7aad7e9 caught all four faults.
