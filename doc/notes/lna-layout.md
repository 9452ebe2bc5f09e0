# Drawing the LNA core

Each item below was met while layout/lna_core.tcl was brought to a clean
`signoff run signoff/lna_core.toml`.

| Failure | Cause | Fix |
|---|---|---|
| difftap.1 and li.1 at the tap ring's corners | each side of the ring stopped at the other side's centre | each side runs on by half its width |
| capm.2b_a and capm.11 at C9 | the OUT run on metal 3 ended 0.5 um from C9's bottom plate | it ends 1.4 um away and steps up to metal 4 for the top plate |
| capm.8 in the DC block | the GATE via2 sat inside the MIM area | it moved to the plate margin |
| met1.2 at the cascode gate | the via1 pad left a 0.03 um gap under the gate bar | the via is centred on the bar |
| six cascode-gate capacitors in LVS where three were expected | the 4 x 1 MIM array has no top-plate stubs | metal 4 stubs join each top plate to the bar |

The extraction adds about 160 fF to the tank node OUT, mostly from M2's own
finger strips, against the 30 fF that the wire-load estimate had assumed.
