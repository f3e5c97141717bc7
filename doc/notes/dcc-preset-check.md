# DCC preset against a settled detector

The dcc bench decides every strobe on a detector that it presets from a first pass: the means of ck_mux and ckb_mux over one clock period set avg_p and avg_n, and the first sections start on their ripple triangles. The strobe then comes 1.19 ns later.

## Cause

The row dcc_preset_error compared the detector difference at the strobe with the clock means that the preset was made from. Since the preset puts avg_p and avg_n at those means, the figure only showed how far the two nodes moved in 1.19 ns (1.14 to 1.74 mV in the sign-off of fd877d1). Whether the means were those of a settled detector was never checked.

They are not when the first pass starts from a detector far from its own state. The clock buffers drive each 2 kohm first section through about 85 ohm, so the current that the first sections draw while they settle moves the clock means by several millivolts. A copy of the first dcc_preset deck (below) at tt, with the settle run lengthened to 150 ns and the clock means printed every 16 periods, was started by hand on 2026-12-21 at code 101 and a 45 % input. Its first pass, started from 0.9 V on every detector node, gave 6.1 mV between the means. The means over 16 periods then read 12.3 mV and rose to 13.1 mV, and the detector settled at 12.7 mV.

In the dcc bench the first pass starts from the presets of the strobe before, so the error follows the size of the last step. In `signoff sim signoff/lane.toml dcc --corner ss --at duty_in=0.45` (2026-12-21) code 100 read 2.75 mV after the step from 104, and 0.59 and 0.96 mV after the steps from 99 and 100. Near the trip point the steps are one code, so the error there is a few tenths of a millivolt.

## Fix

The row now reads the dcc_preset bench. It finds a code near the trip point by secant steps on the first-pass means from code 64, each pass starting from the presets of the one before, and then runs one more pass at that code. The preset is made as in the dcc bench. One 51 ns run from the preset, with the real clocks and no strobe, gives the difference at the strobe time and the settled difference 64 periods later at the same phase. The drift over the last 16 periods is added to the error, because it exceeds what is left to settle: the slower pole of the detector is 11.4, 14.9 and 8.4 ns at tt, ss and ff (from the sections that the model bench measures). Near the trip point the mux clocks are at about 50 % whatever the input, so the bench runs a 45 % input only.

| Corner | Trip code | First-pass means | Preset at the strobe | Settled | Drift, last 16 periods | Error | CPU |
|---|---|---|---|---|---|---|---|
| tt | 100 | 6.25 mV | 7.53 mV | 6.40 mV | 0.63 mV | 1.76 mV | 63 s |
| ss | 99 | −5.05 mV | −3.64 mV | −4.72 mV | 1.26 mV | 2.34 mV | 64 s |
| ff | 101 | 1.82 mV | 2.90 mV | 0.02 mV | 0.18 mV | 3.06 mV | 72 s |

The figures are from `signoff sim signoff/lane.toml dcc_preset --corner C` on commit f8b198c, 2026-12-21, and every corner is within the 3.6 mV limit. The ff corner has the least margin, because there the preset's first sections move avg_p − avg_n by 1.1 mV before the strobe and the first-pass means lie 1.8 mV above the settled detector. Mismatch samples were not run on this bench.

## The detector after a code step

The loop strobes 62.5 ns after it applies a code, before the detector has settled, which neither the dcc bench nor dcc_preset sees. For a 45 % input at ss, the model's detector with the sections measured at ss leaves 24.8 mV at the strobe after the step from 0 to 127 and 12.3 mV after the step to 64, but only 0.76, 0.38 and 0.19 mV after the last three SAR steps (to 100, 98 and 99). These figures were computed by hand from the model bench run `signoff sim signoff/lane.toml model --corner ss` (2026-12-21), with the code applied 37.5 ns after each strobe. The large errors fall on decisions far from the trip point, so the end code does not move. The closed-loop transients at ss, whose detector settles on its own, take the same 13 codes and decisions as the dcc bench's trim search at ss for both 45 % and 55 % inputs (Longer sweeps, DCC loop closed in one transient).
