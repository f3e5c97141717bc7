# Clock receiver (clkrx)

## Design

The receiver terminates the 1.28 GHz differential clock in 100 ohm and turns it into rail-to-rail ck and ckb.

- Each side has 50 ohm to a mid-point node (vcm), built from five res_high_po legs of w=2.85 l=0.94 (about 250 ohm each). The value moves from 42.7 ohm at ff to 57.5 ohm at ss.
- A shorted inverter (lvt pfet 4/0.35, lvt nfet 2/0.15) drives vcm, with a 20 × 20 µm MIM capacitor to vss. This sets the input common mode at the trip point of the first stage at every corner, so the bench can drive the pins without any common mode of its own.
- Each pin feeds its own inverter chain of four stages. Stages 1 and 2 use the devices of the bias copy, so every stage input is centred on the trip point of the stage that reads it. Stages 3 and 4 are standard 6/3 and 8/4 inverters.
- A shorted inverter (lvt pfet 1/0.35, lvt nfet 0.5/0.15) loads each first-stage output and holds its gain near 3.
- Cross-coupled inverter pairs between the two chains after stages 2 (lvt, 2/0.35 and 1/0.15) and 3 (standard, 3/1.5) pull the halves into antiphase. ck and ckb then switch together at the differential crossing.

The bias copy, stages 1 and 2, their loads and the pair after stage 2 are lvt because the amplifier is biased at the trip point of an inverter. With standard devices Vtn + |Vtp| exceeds the supply at ss, 1.71 V and −40 °C, and the chain stops there (see below). The lvt pfet is 0.35 µm long at its shortest. At 4/0.35 over an lvt nfet of 2/0.15 it trips within 11 mV of a standard 4/2 inverter at tt, ss and ff, so the standard stages 3 and 4 see the same centre as before. The trip points below come from an operating point of a single shorted inverter at each corner.

| Shorted inverter | tt | ss | ff | ss, −40 °C | ff, 1.71 V, 85 °C |
|---|---|---|---|---|---|
| standard, pfet 4/0.15, nfet 2/0.15 | 0.853 V, 53 µA | 0.834 V, 37 µA | 0.870 V, 77 µA | 0.767 V, 5.3 µA | 0.858 V, 86 µA |
| lvt, pfet 8/0.35, nfet 2/0.15 | 0.929 V, 201 µA | 0.909 V, 130 µA | 0.949 V, 308 µA | 0.870 V, 83 µA | 0.896 V, 247 µA |
| lvt, pfet 4/0.35, nfet 2/0.15 (kept) | 0.850 V, 130 µA | 0.841 V, 83 µA | 0.859 V, 203 µA | 0.830 V, 54 µA | 0.800 V, 159 µA |

| Port | Direction | Notes |
|---|---|---|
| ckin_p, ckin_n | in | pins, 400 mVppd, terminated inside |
| ck, ckb | out | CMOS, ck in phase with ckin_p |
| vdd, vss | supply | |

## Results

Bench `benches/clkrx.sp`, loaded by dcc_delay at code 64. The row clkrx_duty_error runs the bench at input duties of 45, 50 and 55%. Commands: `signoff sim signoff/lane.toml clkrx --corner C` for tt, ss and ff, and `signoff sim signoff/crossed/crossed.toml clkrx --corner N` for the four crossings of doc/notes/crossed-corners.md.

| Corner | ck error at 45 / 50 / 55% | ckb error at 45 / 50 / 55% | Worst (%) | clkrx_rise_ps | pins mVppd | vcm (V) | Supply (mA) |
|---|---|---|---|---|---|---|---|
| tt | −0.15 / +0.10 / +0.36 | −0.36 / −0.10 / +0.15 | 0.360 | 22.4 | 400 | 0.850 | 1.797 |
| ss | −0.88 / −0.12 / +0.64 | −0.64 / +0.12 / +0.88 | 0.883 | 27.4 | 428 | 0.841 | 1.527 |
| ff | −0.06 / −0.00 / +0.06 | −0.06 / +0.00 / +0.06 | 0.065 | 18.1 | 368 | 0.859 | 2.206 |
| ss_cold | −0.09 / +0.47 / +1.03 | −1.02 / −0.47 / +0.10 | 1.027 | 27.7 | 421 | 0.830 | 1.315 |
| ff_hot_low | −0.44 / −0.19 / +0.05 | −0.05 / +0.19 / +0.44 | 0.437 | 22.9 | 375 | 0.800 | 2.047 |
| ss_passives_low | −1.10 / −0.12 / +0.86 | −0.86 / +0.12 / +1.10 | 1.098 | 27.5 | 374 | 0.841 | 1.653 |
| ff_passives_high | −0.05 / −0.00 / +0.04 | −0.04 / +0.00 / +0.05 | 0.049 | 18.0 | 423 | 0.859 | 2.091 |

The ckb error is (100 − ckb duty) − input duty, so it equals the ck error when ckb is the exact complement of ck. Opposite signs at 50% mean that both outputs are high for longer (or both for shorter) than half a period. The supply is that of clkrx and dcc_delay together, as the bench prints it. The bench drives the pins from a floating differential source through 50 ohm per side, so the pin swing follows the termination corner.

The own row clkrx_duty_error_cold in signoff/lane.toml holds the same limit at ss and −40 °C. `signoff sim signoff/lane.toml clkrx --corner ss` runs it next to clkrx_duty_error and gives the ss_cold figures of the table (worst 1.027%).

### Blocks after clkrx

clkrx drives dcc_delay, so the clock benches were run again with these sizes.

| Bench, command | Corner | Result | CPU s |
|---|---|---|---|
| dcc_ends, `signoff sim signoff/lane.toml dcc_ends --corner C` | tt / ss / ff | 0 failures, shortest ck_mux phase 261.2 / 251.8 / 258.2 ps | 283 / 245 / 309 |
| div2, `signoff sim signoff/lane.toml div2 --corner ss` | ss | 0 failures, div2_min_phase_ps 238.3 (input duty 43.7% and 56.0%) | 114 |
| dcc_sweep, `signoff sim signoff/lane.toml dcc_sweep --corner ss` | ss | dcc_range 10.53%, dcc_span 10.66%, dcc_step 0.216%, dcc_monotonic 0.142%, clkbuf_edge 52.8 ps, code 60 gives 49.97% | 883 |

With the standard devices dcc_ends gave 262.1, 253.5 and 258.4 ps and dcc_sweep at ss gave a range of 10.53% and a span of 10.66%, so the new receiver moves the clock path by less than 2 ps. dcc_sweep was run at ss only, because it takes 15 to 25 CPU minutes a corner.

At ss and −40 °C (`signoff sim signoff/lane.toml dcc_ends --corner ss --at temp=-40`) dcc_ends still fails, now behind a working clkrx. In its first run (code 0, 45% input) ck has a high phase of 350 ps, the starved rise path of dcc_delay delays set by 303 ps, and set is high for only 126 ps. The latch of dcc_delay does not flip within that time at this corner. Its out pin peaks at 0.59 V while outb still toggles, ck_mux never crosses mid-supply, the divider shows 34 faults and the deck stops on the ck_mux measure, so the row gets no value. On a copy of the same deck that does not stop there, the other three runs counted correctly with shortest ck_mux phases of 296.4 ps (code 127, 45%), 306.6 ps (code 0, 55%) and 117.6 ps (code 127, 55%). The last is well under the 240 ps that div2 is designed for. Both follow from the low starving current of dcc_delay at this corner (see doc/notes/crossed-corners.md), which is left to the rework of its bias.

## Failures met

- **Duty error grew with input duty (clkrx bench, ss).** In the first cut the input inverters had no load other than the next stage. Their gain was high and their outputs did not settle within a phase, so the output duty depended on the previous phase. At ss the error was −0.34, +1.18 and +2.69% for inputs of 45, 50 and 55%, which is over the 2% budget at 55%. Stronger cross-coupling after stage 2 (2/1 instead of 1/0.5) removed the common part (+0.54% at 50%), but not the slope. The shorted-inverter loads on the first-stage outputs fixed it (−0.46 to +0.77%).
- **Chain latched (clkrx bench, ss).** With a first-stage load of 2/1 the gain fell so far that the cross-coupled pair after stage 2 held its state, and ck stopped toggling. The load stays at 1/0.5, where the first-stage output still swings well past the hysteresis of that pair at every corner.

### No clock at ss and −40 °C

The specification allows −40 °C at the 1.71 V supply of the slow corner, which the locked corners do not reach. There, at the crossing ss_cold of signoff/crossed/crossed.toml, the receiver built from standard devices gave no clock at any input duty (`signoff sim signoff/crossed/crossed.toml clkrx --corner ss_cold`). ck stayed low and ckb high, and the bench stopped on its first measure. The thresholds of the bias copy (0.82 V and 0.91 V) add up to more than the supply, so the copy and the stages biased like it run in weak inversion on 5.3 µA, against 37 µA at ss. The first stage still swings by about 0.45 V, but the second stage is too slow for the 781 ps period and the cross-coupled pair after it holds its state.

Moving the bias copy, stages 1 and 2, their loads and the pair after stage 2 to lvt devices with the pfets at twice the width and l=0.35 made the chain toggle at every corner. It added a fixed error of about +0.8% at 50% input and raised the supply at tt from 1.48 to 2.19 mA. These lvt stages trip at 0.929 V at tt, 76 mV above the standard stages 3 and 4. The chain relies on the unequal rise and fall delays of alternate stages cancelling, and with the lvt stage 2 and the standard stage 3 no longer centred alike, they stopped cancelling. At tt the high phase of the stage-2 output, taken at the trip point of stage 3, moved by 2.4% of the period.

Each attempt below was run with ngspice on copies of the decks that `signoff sim ... clkrx --corner C` builds for the seven conditions, the cell file swapped per attempt. The offset is the ck error at 50% input at tt, and the supply is that of clkrx and dcc_delay at tt. The attempts change only the lvt part and stage 3.

| Attempt | Change | Offset at tt (%) | ss_cold worst (%) | Worst of seven (%) | Supply at tt (mA) |
|---|---|---|---|---|---|
| standard devices | | +0.20 | no clock | no clock | 1.481 |
| lvt, pfets 8/0.35 | bias copy, stages 1 and 2, loads and pair lvt, pfets at twice the width | +0.82 | 1.385 | 1.673 (ss_passives_low) | 2.191 |
| 1 | as above with the pfets at the old widths (4/0.35, 1/0.35, 2/0.35) | +0.10 | 1.013 | 1.101 (ss_passives_low) | 1.797 |
| 2 | every lvt device built from one unit (pfet 1/0.35, nfet 0.5/0.15): bias copy m=1, stages 1 and 2 m=4, loads m=1, pair m=2 | +0.22 | 2.336 | 3.168 (ss_passives_low) | 1.676 |
| 3 | attempt 1 with a unit of pfet 2/0.35 and nfet 1/0.15: bias copy m=1, stages 1 and 2 m=2, and stage 3 at 4/2 with its pair at 2/1 | +0.34 | 1.658 | 1.658 (ss_cold) | 1.650 |

Attempt 1 puts the lvt stages back on the trip point of the standard ones and brings the fixed error to that of the standard receiver. In attempt 2 the narrow unit devices left stage 2 too weak to swing rail to rail within a phase at ss (0.04 to 1.53 V at ss_passives_low), so the duty again depended on the previous phase. Attempt 3 saved 0.15 mA at tt but raised the worst error at ss_cold from 1.01 to 1.66% and moved the ck and ckb crossing there from 0.94 V to 1.02 V (skew 7.5 ps against 3.6 ps). Attempt 1 was kept; its figures are those of the Results table.

The fix costs 0.32 mA at tt (1.481 to 1.797 mA for clkrx and dcc_delay), almost all of it in the lvt inverters that sit at their trip point (the bias copy, the two first stages and their loads) and in stage 2. The receiver alone takes 1.04 mA at tt against 0.73 mA before (same ngspice runs, with a separate source on the clkrx supply).
