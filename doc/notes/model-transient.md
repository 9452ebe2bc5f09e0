# Model transients: derivative loops and the tanh's input

The amplifier's cross terms first took their imaginary parts as a derivative
of the port current over w0. At tt ngspice stopped with "Timestep too small"
at a step edge of the stepped tone, at 210 ns (+8 dBm) in the model chain and
at 160 ns in a scratch run of the amplifier alone, because the derivatives of
the three port currents closed loops among themselves. Each cross term now acts on a quadrature signal, the derivative
rolled off by a pole at ten times 2.45 GHz, with its coefficients set so that
the term is still exact at 2.45 GHz. The stepped tone and the two-tone run
then finish without a change of integration method.

The tanh first limited z21 i_in alone. The signal that reaches the output
through VSS (z23 i_vss) then bypassed it, and the model's gain fell only to
10.4 dB at +8 dBm in, where the transistors' output is flat near 0 dBm. The
tanh now takes z21 i_in + z23 i_vss, the whole open-circuit output. Its limit
was then set from the tanh's 1 dB point and the linear drive of the amplifier
alone, which put the model chain's P1dB at -15.7 dBm against the transistors'
-17.4 dBm at tt, because the VSS loop goes round the tanh too. The limit is now
set by simulation: the model's amplifier alone takes the stepped tone with a
trial limit, and the limit is scaled by the ratio of its P1dB to the
transistors', which is exact because the model is linear but for
vsat tanh(x / vsat). The model chain's P1dB at tt is then -17.41 dBm against
the transistors' -17.40 dBm.
