# Attenuator pads sized on the extracted cell

With section 5 on its own return, no pad needs to make up for a leak, and the
pads were first resized on the schematic. `signoff sim signoff/package.toml
sparam steps --samples 0 -j 3 --schematic` then gave steps of 5.30 to 6.64 dB
and a total of at least 29.2 dB over the fifteen package corners. The same
command on the extracted cells (without `--schematic`) gave step 1 at 4.83 dB
(ff_cold_vss500p) and step 3 at 7.06 dB (ff_cold_ret500p). The extraction
lowers step 1 by about 0.5 dB and raises steps 2 to 5 by 0.4 to 0.6 dB, because
it adds the line's wiring and the wells' area capacitance to the state-0 path
and to the arms.

Fix: every pad was re-centred on the extracted runs. Section 1 became a 3.3 dB
pad and sections 2 to 5 pads of 6.05 to 6.3 dB (xschem/atten_values.json). The
figures below come from the final table, with atten, lna_core and bias
extracted.

| Command | Corners | Steps | Least total |
|---|---|---|---|
| `signoff sim signoff/package.toml sparam steps --samples 0 -j 3` | 15 package corners | 5.41 to 6.59 dB | 29.20 dB (ss_hot_ret100p) |
| `signoff sim signoff/eskarn.toml steps --samples 0 -j 3` | tt, ss_hot, ss_cold, ff_cold | 5.47 to 6.56 dB | 29.99 dB (ss_hot) |
| `signoff sim signoff/crossings.toml steps --samples 0 -j 3` | ss_cold_low_rc, ff_hot_high_rc | 5.70 to 6.36 dB | 29.43 dB (ss_cold_low_rc) |

Step 1 spans most of the range (5.41 dB at ff_cold_vss500p, 6.58 dB at
ss_hot_ret500p), because it also carries the on-resistance of the bypass and
of four series switches, which moves with the process corner.
