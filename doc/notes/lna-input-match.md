# LNA input match over the VSS range

## 1 What moves S11 with VSS

The chain's RF current returns to the board through the VSS bond, so VSS
carries a bounce of jw L(VSS) times that current. Any impedance from VSS into
M1's input loop turns the bounce into feedback, and the match then moves with
the bond. In the core of revision 3 two paths did this. M1's body sat on the
substrate, so the bounce reached its channel through the body junctions and
gmb. The cascode gate was decoupled to VSS, so the cascode node followed the
bounce and M1's Cgd carried it to the gate.

The core now breaks both paths. M1 and its replica M3 sit in one isolated
p-well over a deep n-well, with the well tapped on SRC. The four cascode-gate
MIM units return to SRC, so M2's gate is held against M1's own return and not
against VSS. What still joins the input loop to VSS is small: the well
junctions in series through the floating deep n-well (about 0.1 pF from SRC
to VSS), about 50 fF of wiring from GATE and from SRC to VSS, and M2's body.
The attenuator's switch junctions on VSS (finding E1) are a separate path,
which the attenuator's isolated wells remove.

## 2 Figures

The table below gives the worst state-0 S11 over 2.4 to 2.5 GHz at ff_cold,
the corner that moves most, with VSS at 0 and at 0.5 nH. Every row is from
`signoff sim signoff/package.toml sparam --samples 0 -j 2 --schematic` with
the attenuator proxy patch of the isolated-well attenuator applied, so all
cells are schematics.

| Core | VSS 0 nH | VSS 0.5 nH | Run folder |
|---|---|---|---|
| revision 3, body and cascode gate on VSS | -12.35 dB | -8.06 dB | build/try/pkg_base |
| body on SRC, cascode gate on VSS | -12.94 dB | -9.58 dB | build/try/pkg_b |
| body on SRC, cascode gate on SRC, well diodes and R4 | -14.64 dB | -13.56 dB | build/try/pkg_e |

With the final core (last row) the worst S11 over all 90 cases of that run is
-13.56 dB (ff_cold_vss500p, state 0), S21 is at least 15.82 dB and K at least
36.0. The same run gives -17.32 and -16.45 dB at tt and -20.27 and -19.79 dB
at ss_hot. In states 1 to 5 the attenuator's pads set S11, and the worst of
them, -14.0 dB (ss_hot_ret100p, state 1), hardly moves with the LNA.

Without the proxy patch, with atten, lna_core and bias from their extraction
(`signoff sim signoff/package.toml sparam --samples 0 -j 2`, build/try/pkg_ext
against build/try/pkg_ext_base), the worst S11 is -10.47 dB at
ff_cold_vss500p, where the revision 3 core gave -9.42 dB at ff_cold_vss0. K
still falls to -2.48 at ff_cold_vss500p (-5.28 with the revision 3 core),
because the present attenuator keeps its switch junctions on VSS.

## 3 Retune

The LNA should present the load that `make target` prints. With the proxy
patch applied the atten bench must run on the schematic
(`signoff sim signoff/eskarn.toml atten -j 2 --schematic --out build/target`),
since the drawn attenuator has no VSSC yet. The table below compares that
target with the LNA's input impedance at 2.45 GHz, taken from the runs of
section 2 (build/try/pkg_e) by driving the amplifier's input with a current
source in a copy of each run's deck.

| Corner | Target load | LNA input, Ls 0.15 nH, Lg 5.1 nH |
|---|---|---|
| tt | 22.0 + j25.0 ohm | 16.7 + j25.0 ohm |
| ss_hot | 17.6 + j24.6 ohm | 17.2 + j23.3 ohm |
| ss_cold | 19.9 + j25.1 ohm | not taken |
| ff_cold | 26.8 + j25.0 ohm | 16.9 + j26.2 ohm |

The real part of the LNA's input is low against the target at every corner
and worst at ff_cold, so that corner sets the worst S11. The knobs and their
effects, each from one package run as in section 2, are as follows.

| Change | Input impedance | Worst state-0 S11 | Cost | Run folder |
|---|---|---|---|---|
| Ls 0.15 to 0.2 nH | real part up 1.9 to 3.4 ohm, imaginary part down 0.9 to 1.9 ohm | -13.56 to -16.38 dB (ff_cold_vss500p) | S21 down 0.45 dB, NF up 0.03 dB at tt | build/try/pkg_ls200, build/try/chain_ls200 |
| Lg 5.1 to 5.3 nH | imaginary part up 3.1 ohm, real part up 0.3 ohm | -13.56 to -14.03 dB (ff_cold_vss500p) | S21 down 0.07 dB | build/try/pkg_lg530 |

Ls raises the real part as wT Ls, plus its own loss, and Lg moves the
imaginary part by about 1.5 ohm for each 0.1 nH. A target with a higher real
part therefore calls for more Ls, and one with more inductive reactance for
more Lg. Both stay at their present values, because the present match meets
the aim of -12 dB with the proxy and Ls stands for the LNA's own down-bonds in
the package. Ls of 0.2 nH is the first change to make if the final attenuator
lowers the state-0 match at ff_cold.

## 4 Retune after the attenuator's wells

With the attenuator's isolated wells merged, the attenuator's state-0 output
at tt moved from 22.5 - j25.3 to 28.1 - j25.9 ohm, and the load that matches
RFIN from 17.5 + j23.7 to 23.6 + j24.1 ohm (27.4 + j24.3 ohm at ff_cold), from
`signoff sim signoff/eskarn.toml atten --samples 0` on the extracted cell. The
drawn chain then gave a worst state-0 S11 of -10.81 dB at ff_cold with VSS at
0 (`signoff sim signoff/package.toml sparam --samples 0`, build/try/pkg_merged),
inside the limit but short of the -12 dB aim. Ls was therefore raised from
0.15 to 0.2 nH (three down-bonds in place of four), which raised the real part
of the LNA's input. The same run with Ls at 0.2 nH and `--at state=0`
(build/try/pkg_ls200) gave a worst state-0 S11 of -13.36 dB at ff_cold with
VSS at 0, S21 of at least 14.76 dB and K of at least 23.9 over the fifteen
package corners. At the four corners of signoff/eskarn.toml (sparam, noise and
steps, build/try/chain_ls200) the worst S11 in any state is -13.44 dB
(ss_hot, state 1), S21 at least 15.11 dB, NF 3.12 dB at tt and 4.40 dB at
ss_hot.
