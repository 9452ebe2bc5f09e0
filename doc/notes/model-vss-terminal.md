# Model blocks that share VSS

The first model took each block as a two-port: the attenuator's S-parameters
from RFIN to OUT and the amplifier's from its input to RFOUT, each block run
alone in the whole package. At tt (`signoff sim signoff/eskarn.toml model
--corner tt`) the composed model gave 17.13 dB of S21 in state 0 against the
chain's 16.39 dB, and the error ran from +0.74 dB in state 0 through 0.06 dB in
state 3 to -0.65 dB in state 5.

Scratch decks of the chain at tt, each changing one connection, found the
cause. With the attenuator on a VSS bond of its own the chain gave 17.11 dB,
and with its drivers on a VDD bond of their own 16.40 dB. The line's junctions
and the drivers sit on VSS, which the LNA's and buffer's currents move, so VSS
closes a loop between the two blocks that no pair of two-ports holds. That is
finding V1's ground loop, seen from the model.

The fix makes VSS a terminal of both blocks. Each is now a three-port at
2.45 GHz (its RF ports and VSS, against the board ground) taken with the VSS
bond left out and a 1 H bias tee in its place, and the model's deck puts the
0.1 nH bond back between the blocks' shared VSS and the board. The errors at tt
fell to at most 0.017 dB. A first try with the bond left out and no bias tee
put the stage's 13 mA through the 50 ohm port and moved its operating point.

Two smaller slips were met on the way. The attenuator is not exactly
reciprocal, because VSS moves its drivers, and Z13 and Z31 differ by up to 6 %
in state 5 at ss_hot, so the extraction takes the symmetric part and refuses
only a larger difference. And a `.control` script run outside signoff reads the
kit's models without `set ngbehavior=hsa`, which moved the amplifier's S21 by
3 %. The bench runs its decks inside signoff's environment, which sets it.
