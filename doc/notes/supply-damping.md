# Supply resonance with the output load on VSS

With RFOUT's load returned to VSS, the bypass fitted and the first build's
decoupling (eleven MIM units on VDD and eleven behind 2 ohm), `signoff sim
signoff/eskarn.toml sparam --corner ff_cold --at state=0` gave a least Rollett
K of -0.11 near 0.89 GHz, and -3.9 with `--at bond_vss=0.2n`. The 1 nH supply
bond resonates with the decoupling there. The LNA's AC current closes through
the VSS bond, on which the attenuator's switch junctions (about 1 pF of the
line) and M1's body also sit, so the resonance closes a loop from the output
back to the input.

A scratch run with the switch bodies moved to VSSA raised K at 0.3 nH from
0.73 to 20.6 at tt, which confirmed the path, but the substrate is VSS and
stays the only tapped ground. The fix is in the damping instead: sixty 30 um
MIM units (about 110 pF) behind 2.4 ohm of res_generic_po and four units
directly on VDD. The same ff_cold runs, still on the schematic, then gave K of
15.7 at 0.1 nH and 3.5 at 0.2 nH, and the tt run 15.6 at 0.2 nH. On the
extracted core `make grounds` gives 1.34 at 0.2 nH at ff_cold (doc/notes/grounds.md).
