# Cable model

The channel is a coupled differential RLGC ladder that holds the loss, followed by a lossless T line on each side that holds the bulk delay. Both variants are written by tools/gen_cable.py as `.subckt cable15 inp inn outp outn` and `.subckt cable18 inp inn outp outn`, with ground at node 0 and no pad capacitance inside. The statistical model reads the same files through `cable.differential_s21`, which adds 200 fF on each of the four pins, so the model and the transistor lane see one channel.

## Loss law

The model is a low-mass shielded twinax with a delay of 5 ns/m and a loss of 5.0 dB/m at 1.28 GHz, split into a skin term and a dielectric term:

IL(f) = A·√(f / 1.28 GHz) + B·(f / 1.28 GHz)

The dielectric term comes from a loss tangent of 0.005 at the permittivity that the delay implies (2.25). The skin term is the rest of the loss. The DC resistance of 1.37 ohm/m per conductor is that of a thin (about AWG 36) wire.

| Variant | Length | A (skin) | B (dielectric) | Total delay | DC resistance per conductor |
|---|---|---|---|---|---|
| cable15 | 3.0 m | 12.38 dB | 2.62 dB | 15.0 ns | 4.11 ohm |
| cable18 | 3.6 m | 14.86 dB | 3.14 dB | 18.0 ns | 4.93 ohm |

The 18 dB variant is the same cable made longer, so its delay is 3 ns longer too.

## Ladder

Each of the six pi sections holds, per line, 1/6 of the wire resistance R, the self inductance L and five series R‖L branches, and each node holds C to ground, a line-to-line capacitance Cm and five shunt R–C branches (half values at the two end nodes). The inductors of the two lines in a section are coupled by K.

- L, C, K and Cm give the ladder 0.1 ns of delay at 50 ohm odd-mode and 60 ohm even-mode impedance, with equal mode velocities (k = 0.0909, Cm = C/10).
- Each shunt R–C branch is the dual of one series branch (R' = Z0²/R, C' = L/Z0², Z0 = 50 ohm), so half of the loss sits in series branches and half in shunt branches. This keeps the ladder at 50 ohm per side at every frequency, as in a distortionless line, although it is electrically short.
- The T lines (`Z0=50`, `rel=10`) carry the rest of the delay (14.9 ns and 17.9 ns).

The series branches (R and corner frequency) are fitted with scipy's least squares so that the ladder's |Sdd21|, computed in scikit-rf, follows the law at 80 points from 10 MHz to 6 GHz. R, L, C, K and Cm are not fitted.

| cable15 branch | R (ohm) | L (nH) | Corner | Dual R' (ohm) | Dual C' (pF) |
|---|---|---|---|---|---|
| 1 | 196.40 | 4.725 | 6.62 GHz | 12.73 | 1.890 |
| 2 | 64.04 | 6.532 | 1.56 GHz | 39.04 | 2.613 |
| 3 | 30.10 | 12.64 | 379 MHz | 83.05 | 5.054 |
| 4 | 14.51 | 29.85 | 77.4 MHz | 172.3 | 11.94 |
| 5 | 7.96 | 122.7 | 10.3 MHz | 314.2 | 49.10 |

Totals per line for both variants are R = 4.11 (4.93) ohm, L = 5.50 nH, C = 1.667 pF, Cm = 0.167 pF. The generator prints the cable18 branches.

## Results

| Figure | cable15 | cable18 |
|---|---|---|
| Fit error, 10 MHz to 5 GHz | 0.049 dB max, 0.021 dB rms | 0.061 dB max, 0.025 dB rms |
| Fit error, 5 to 6 GHz | 0.042 dB max | 0.052 dB max |
| Loss at 1.28 GHz (ngspice ac) | 14.993 dB | 17.988 dB |
| Loss at 1.28 GHz with 200 fF pads | 15.02 dB | 18.01 dB |
| Group delay at 1.28 GHz | 15.08 ns | 18.09 ns |
| Worst Sdd11, 1 MHz to 6 GHz, no pads | −20 dB (at 6 GHz), −33 dB at 1.28 GHz | |
| 1-UI pulse peak, 1 V source EMF | 0.1808 V | 0.1448 V |
| Peak after the pulse centre | 15.245 ns | 18.283 ns |
| Cursors −1, +1, +2 (UI spacing) | 0.0092, 0.0792, 0.0406 V | 0.0127, 0.0777, 0.0432 V |

The pulse is a 390.625 ps pulse with 60 ps linear edges from 50 ohm per side into 50 ohm per side. The cable15 figures come from ngspice; the cable18 pulse comes from the inverse FFT of its Sdd21. The plot of target and fitted loss is doc/plots/channel_loss.png.

## Checks

tests/test_cable.py runs ngspice on the generated cable15 and compares its pulse with the inverse FFT of Sdd21 from the parsed file. They agree to 3.4e-5 of the peak, and the test accepts 1% of the peak in amplitude, 5 ps in peak time and 1% at any point, which rejects a doubled pulse, a 100 ps shift and an inverted pulse. It also holds the peak delay to 14.9 to 15.6 ns after the pulse centre, the loss at 1.28 GHz to 15.0 ± 0.3 dB and 18.0 ± 0.3 dB, the complex Sdd21 with pads to ngspice within 0.1%, and the DC gain to the wire resistance. A missing file, or one that is not exactly a rendered ladder, raises. The whole file runs in about 3 s.

Through the cable alone, 300 UI of clock pattern at a 1 ps step take about 9 s of ngspice time, which is small against the transistors of the lane.
