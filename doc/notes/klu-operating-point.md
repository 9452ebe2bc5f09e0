# KLU and the chain's operating point

The transient benches were tried with `.option klu`, since ngspice here is built with the KLU
solver. At tt on the macro's extraction it cut the CPU time of one run by about a third (compress
207 s to 136 s, function 231 s to 149 s, protect 86 s to 65 s, `signoff sim signoff/eskarn.toml
BENCH --corner tt -j 1`, uncommitted tree on top of 54ab104), with the same figures within 0.02 dB.

At the cold corners it failed. With KLU, the compress bench's operating point at ss_cold failed
dynamic gmin stepping, true gmin stepping and source stepping and fell back to a transient
operating point, and the run had not finished after 5 minutes. The function bench at ff_cold took
the same fallback. The startup bench at ff_cold ran 14 minutes of CPU against about a minute with
the default solver. The default solver finds the same operating points by dynamic gmin stepping
(compress at ss_cold: gain_db 15.04 dB, p1db_dbm -18.13 dBm).

A failed operating point that silently becomes a transient one can leave the bias reference
unstarted, so every bench keeps the default solver.
