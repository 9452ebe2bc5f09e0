# Attenuator output impedance is capacitive

The plan took the attenuator's state-0 output impedance as about 20 + j20 ohm.
The attenuator's own two-port (the atten bench of ``make target``) gives 25.6 -
j27.1 ohm at tt. The series switches' junctions and channels and the off shunt
arms put about 2 pF on the line, not 1 pF, and 50 ohm behind a shunt
capacitance is capacitive.

Fix: the LNA is tuned to the conjugate, 25.6 + j27.1 ohm. Lg therefore cancels
Cgs, the DC block and the line's reactance together, and sits at 4.7 nH with Ls
at 0.15 nH. Its Q = 10 loss (7.2 ohm) is one of the two largest noise terms of the
chain at tt.
