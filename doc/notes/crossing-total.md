# Total attenuation at the slow and cold crossing

The first `make crossings` on the extracted core gave a total of 27.8 dB at
ss_cold_low_rc (ss at 1.62 V and -40 C with low resistors and capacitors),
against 28 dB, and step 1 of 6.97 dB at ff_hot_high_rc. With low resistors the
pads lose less, and with slow switches each thru section loses more, so steps 2
to 5 fell to 5.3 to 5.4 dB there. Step 1 moves the other way, since it gains
the loss of the four thru sections that state 1 crosses.

Fix: pads 2 to 5 were raised by 0.2 dB and pad 1 lowered by 0.1 dB. The steps
bench then gave a total of 28.3 dB at ss_cold_low_rc and a largest step of
6.90 dB at ff_hot_high_rc, and steps from 5.36 to 6.63 dB at the four corners
(`signoff sim` of the steps bench on signoff/crossings.toml and
signoff/eskarn.toml). The case stays as the row atten_total_db of
signoff/crossings.toml, which CI runs.

These runs, and the first `make crossings`, simulated atten and lna_core from
their schematics, because signoff/crossings.toml then named bias as its only
drawn cell, although this note and the crossings note said that the core was
extracted. With all three drawn cells from their extraction, and the follower
at 7.5 mA, `make crossings` gives a total of at least 29.4 dB, and its worst
steps are 5.75 dB at ss_cold_low_rc and 6.41 dB at ff_hot_high_rc
(doc/notes/crossings.md).
