# Bias row on the replica's gm, not its current

The bias cell's row was first written on ILNA, from 90 to 180 uA. On the drawn
cell `signoff run signoff/bias.toml` gave 82.7 uA at ss_cold (84.0 uA on the
schematic), against 121 uA at tt. A constant-gm reference is meant to let its
current fall where mobility rises, so the row judged the wrong figure.

Fix: the bench steps 4 uA into the replica diode and prints its gm, which M1
copies fifty times. On the schematic (`signoff sim signoff/bias.toml bias
--schematic` at the four corners) it reads 2.02 mS at tt, 1.73 at ss_hot, 1.76
at ss_cold and 2.63 at ff_cold, so it holds over temperature and follows the
reference resistor's corner. The row takes 1.4 to 2.8 mS, the span in which the
chain meets its schematic targets at the four corners.
