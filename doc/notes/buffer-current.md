# Follower current and the model's IIP3

With the follower at 6 mA (sink 40 times the 150 uA mirror diode) the first
full `signoff run signoff/eskarn.toml` with the model bench gave the stretch
row iip3_dbm -8.57, -7.55 and -9.84 dBm at tt, ss_hot and ss_cold, but
-10.78 dBm at ff_cold, against at least -10 dBm. The model's IIP3 follows the
chain's compression point, about 8.5 dB above it, and the chain's P1dB at
ff_cold was -19.2 dBm, where its gain of 18.3 dB brings the output to the
follower's limit soonest.

The follower's sink was widened in a scratch copy, one step at a time, and the
model bench run at ff_cold and the power bench at tt (`signoff sim`):

| Sink (um) | Follower (mA) | IIP3 at ff_cold (dBm) | P1dB at ff_cold (dBm) | Power at tt (mW) |
|---|---|---|---|---|
| 320 | 6.0 | -10.78 | -19.33 | 22.85 |
| 400 | 7.5 | -9.27 | -17.76 | 25.63 |
| 480 | 9.0 | -8.01 | -16.63 | 28.47 |

The sink is now 400 um. It meets the stretch row with 4.4 mW left under the
specification's 30 mW, where 480 um would leave 1.5 mW. The P1dB values are the
model's, which agree with the compress bench's within about 0.1 dB.
