# Attenuator steps at the return crossings

## 1 Design

Every section of the attenuator is a pi pad between 50 ohm ports whose shunt
leg is the res_generic_po arm in series with its switch. The series switches
are 100 um wide in all five sections. The shunt switches are 30 um in sections
2 to 5 and stay 20 um in section 1, and the bypass halves stay 250 um. The
arms were re-centred on the extracted steps, and each pad's loss below is that
of a matched pi pad with the switch's on-resistance at tt (9.0 ohm per 100 um)
in the shunt leg. The sizes are listed in the table below.

| Section | Pad (dB) | Series arm (um) | Series switch (um) | Shunt arm (um) | Shunt switch (um) | Return |
|---|---|---|---|---|---|---|
| 1 | 4.0 | 2.45 | 100 | 18.47 | 20 | VSSA |
| 2 | 6.5 | 4.23 | 100 | 11.45 | 30 | VSSA |
| 3 | 5.9 | 3.81 | 100 | 12.72 | 30 | VSSB |
| 4 | 5.95 | 3.83 | 100 | 12.64 | 30 | VSSB |
| 5 | 6.05 | 3.90 | 100 | 12.43 | 30 | VSSC |

Every arm is 5 um wide. A 30 um shunt switch is about a fifth of its shunt
leg at tt, so the leg is dominated by the poly body. Section 1 keeps its
narrow shunt switch because its pad falls at slow corners while the four thru
sections that step 1 also crosses lose more, so the two partly cancel. Step 2
reads about 0.4 dB below what its pad gives in sections 3 to 5, and its pad is
therefore the largest.

## 2 Cause

The crossings ss_hot_low_rc (ss at 1.62 V and 85 C, low resistors and
capacitors) and ff_cold_high_rc (ff at 1.98 V and -40 C, high ones) set the
switches against the arms. The poly's temperature coefficient (8.9e-4 per K)
offsets its resistor corner there, so the sheet is 46.2 ohm at the first and
50.2 ohm at the second, only 9 % apart. The switches' on-resistance is 12.1
ohm per 100 um at ss_hot and 5.5 at ff_cold. At 20 um a shunt switch was 60
against 28 ohm in a leg of about 145 ohm, and the 75 um series switches lost
0.93 against 0.52 dB in thru. Both lower steps 2 to 5 at the slow crossing,
while step 1 rises with the thru loss of four sections.

A lumped model of the pads and switches (the budget code's pi_loss_db with the
on-resistance added) gives a spread between the two crossings of 1.24 dB on
steps 2 to 5 for the old sizes, against 1.13 to 1.29 dB measured. In that
model, widening the shunt switches shrinks the spread of steps 2 to 5 most,
while widening the series switches mainly shrinks that of step 1.

The returns add a spread that no switch size changes. From 0.1 to 0.5 nH on
VSSA, VSSB and VSSC, steps 3 to 5 rise by 0.3 to 0.6 dB and steps 1 and 2
(on VSSA) fall by about 0.1 dB. The margin left is therefore set by the total
at ss_hot_low_rc_ret100p against the largest step at ff_cold_high_rc_ret500p.

## 3 Width survey

Every width of shunt switch loads the line in state 0 through its arm, and
that costs available loss far faster than the series switches do. The table
below gives the state-0 figures of `signoff sim signoff/atten.toml atten
--corner ss_hot --samples 0 -j 2` (runs build/dev/xing/w_*), with the arm
lengths of attempt 1 and the bypass at 250 um unless stated.

| Series switch (um) | Shunt switch, sections 2 to 5 (um) | Available loss (dB) | Output impedance (ohm) |
|---|---|---|---|
| 75 | 20 | 1.05 | 26.4 - j26.1 |
| 100 | 20 | 1.09 | 23.3 - j25.6 |
| 75 | 40 | 1.23 | 23.8 - j25.1 |
| 75 | 60 | 1.46 | 21.8 - j23.9 |
| 100 | 30 | 1.17 | 22.2 - j25.1 |
| 100 | 40 | 1.27 | 21.2 - j24.5 |
| 100 | 60 | 1.49 | 19.5 - j23.3 |
| 125 | 30 | 1.23 | 19.7 - j24.2 |
| 125 | 40 | 1.32 | 18.9 - j23.7 |
| 150 | 30 | 1.27 | 17.6 - j23.4 |
| 150 | 40 | 1.37 | 16.9 - j22.8 |
| 150, bypass 200 | 40 | 1.48 | 18.4 - j23.6 |
| 150, bypass 300 | 40 | 1.28 | 15.6 - j22.1 |

At 200 um series switches (40 fingers) layout/atten.tcl shorts P4 and P5 to
each other and to VSSA, so the script does not place series switches that wide.

## 4 Attempts

Each attempt was judged with `signoff sim signoff/crossings.toml steps
--samples 0 -j 2 --out build/dev/xing/RUN` on the uncommitted tree on top of
54ab104, with atten, sw_driver, bias, lna_core and buffer from their
extraction. The state-0 loss is that of `signoff sim signoff/atten.toml atten`
at ss_hot. The attempts are listed in the table below.

| Run | Series switch (um) | Shunt switch, 1 and 2 to 5 (um) | Pads 1 to 5 (dB) | Steps at the six crossings (dB) | Least total (dB) | State-0 loss (dB) |
|---|---|---|---|---|---|---|
| base | 75 | 20, 20 | 3.3, 6.3, 6.05, 6.15, 6.3 | 5.17 to 6.91 | 27.45 | 1.04 |
| a1 | 100 | 20, 60 | 4.1, 6.38, 5.99, 6.0, 6.1 | 5.38 to 6.64 | 28.64 | 1.49 |
| a2 | 100 | 20, 30 | 3.96, 6.52, 5.98, 6.01, 6.1 | 5.39 to 6.80 | 28.55 | 1.17 |
| a3 | 100 | 20, 30 | 3.96, 6.47, 5.91, 5.94, 6.03 | 5.33 to 6.72 | 28.29 | 1.17 |

Attempt 1 met every step row but took the state-0 loss to the 1.5 dB limit.
Attempt 2 narrowed the shunt switches to 30 um and left step 5 at 6.80 dB at
ff_cold_high_rc_ret500p. Attempt 3 lowered pads 2 to 5 by 0.05 to 0.07 dB to
balance that against the total. The steps at the two worst crossings are
listed in the table below (steps 1 to 5, then the total).

| Run | ss_hot_low_rc_ret100p (dB) | ff_cold_high_rc_ret500p (dB) |
|---|---|---|
| base | 6.43, 5.29, 5.17, 5.27, 5.30 (27.45) | 5.26, 6.42, 6.78, 6.79, 6.91 (32.16) |
| a1 | 6.45, 5.56, 5.42, 5.56, 5.66 (28.64) | 5.63, 6.08, 6.62, 6.60, 6.64 (31.57) |
| a2 | 6.38, 5.71, 5.39, 5.51, 5.55 (28.55) | 5.54, 6.54, 6.78, 6.80, 6.80 (32.46) |
| a3 | 6.38, 5.67, 5.33, 5.44, 5.48 (28.29) | 5.54, 6.48, 6.69, 6.72, 6.70 (32.14) |

## 5 Results

The figures below come from the final table (attempt 3) on the same tree, and
in brackets from the old table (runs base_*).

| Command (`--samples 0 -j 2`) | Corners | Figure |
|---|---|---|
| `signoff sim signoff/crossings.toml steps` | six crossings | steps 5.33 to 6.72 dB, least total 28.29 dB (5.17 to 6.91, 27.45) |
| `signoff sim signoff/crossings.toml noise` | six crossings | NF 2.01 to 4.35 dB (1.91 to 4.12) |
| `signoff sim signoff/eskarn.toml sparam steps --corner tt,ss_hot,ss_cold,ff_cold` | four corners | steps 5.67 to 6.56 dB, least total 30.54 dB at tt, worst S11 -13.89 dB, least S21 15.03 dB, least K 40.1 (5.38 to 6.63, 30.06, -13.42, 15.04, 39.6) |
| `signoff sim signoff/eskarn.toml noise --corner tt,ss_hot` | tt, ss_hot | NF 3.27 and 4.60 dB (3.12 and 4.40) |
| `signoff sim signoff/package.toml sparam steps` | fifteen package cases | steps 5.48 to 6.59 dB, least total 29.79 dB, worst S11 -13.73 dB, least S21 14.70 dB, least K 24.7 (5.19 to 6.67, 29.25, -13.27, 14.69, 24.7) |
| `signoff run signoff/atten.toml` | four corners | SIGNOFF PASS, state-0 available loss 0.52 to 1.17 dB at ss_hot (0.48 to 1.04) |
| `signoff sim signoff/eskarn.toml atten` | tt | output impedance 23.9 - j25.3 ohm, LNA target 19.8 + j24.2 ohm (28.1 - j25.9, 23.5 + j24.1) |

The LNA was not retuned. Its target moved by about 4 ohm of real part. In
state 0, S11 improved by 0.3 to 1.6 dB at tt, ss_cold and ff_cold and fell by
0.5 dB to -14.97 dB at ss_hot, and the worst S11 of every run stays in state 1
at ss_hot. The state-0 loss at
ss_hot stays above the plan's 1.0 dB target, as it already was.

The drawn cell is 130.00 x 128.04 um (125.64 um high before), and its wells
give the junction diodes of atten_wells in the table below.

| Diode | Area (um2) | Perimeter (um) |
|---|---|---|
| XDpwin | 393.0 | 161.7 |
| XDpwa | 191.2 | 95.8 |
| XDpwb | 637.5 | 286.9 |
| XDpwc | 191.2 | 95.8 |
| XDdna | 1009.7 | 337.6 |
| XDdnb | 1466.0 | 508.5 |
