# Line capacitance of the switches in state 0

The first bypass trial kept the first build's switches (200 um series, 60 um
shunt) and added 400 um halves. `signoff sim signoff/eskarn.toml atten
--corner tt` gave a state-0 output impedance of 11 - j17 ohm, and the load that
matches RFIN through it was 5.1 + j19.5 ohm, below the 7 ohm that Lg's own loss
adds at Q = 10. No LNA could present it.

A scratch deck showed why. An nfet_01v8 of 200 um with 5 um fingers loads its
node with 247 fF and 0.32 mS when on and 219 fF and 0.22 mS when off, about
1.2 fF and 1.6 uS per um, and every switch on the line adds its share whether
it conducts or not. Its on-resistance is 9.0 ohm for 100 um at tt, 12.1 at
ss_hot and 5.5 at ff_cold.

Fix: the section switches were narrowed to 75 um (series) and 20 um (shunt),
the bypass halves set to 250 um, and the pads re-sized around the switches'
on-resistance. The state-0 available loss is then 1.05 dB at tt and 1.43 dB at
ss_hot on the schematic, and the matching load 21 + j25 ohm at tt (same
command, at each corner).
