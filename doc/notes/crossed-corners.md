# Crossed corners

The three locked corners move process, supply, temperature and the passives together: ss is slow devices at 1.71 V and 85 °C with res and cap high, and ff is fast devices at 1.89 V and −40 °C with res and cap low. The specification allows any supply from 1.71 to 1.89 V at any temperature from −40 to 85 °C, and the kit lets the passives corner move apart from the transistors. The block benches were run once at four crossings that the locked corners do not reach.

| Crossing | Devices | Supply | Temperature | res and cap |
|---|---|---|---|---|
| ss_cold | ss | 1.71 V | −40 °C | high |
| ff_hot_low | ff | 1.71 V | 85 °C | low |
| ss_passives_low | ss | 1.71 V | 85 °C | low |
| ff_passives_high | ff | 1.89 V | −40 °C | high |

The crossings live in signoff/crossed/crossed.toml, which CI does not pick up because it runs only the files in signoff/. It has the [library] and [[bench]] entries of lane.toml for the block benches, and every row that those benches feed, with the limits of lane.toml and the locked file. No row there is narrowed to some corners, so every row is held at every crossing. The launch swing row, which the specification sets at the slow corner only, is held at all four as well.

## Runs

Every run was made from the root of a copy of the checkout as

    signoff sim signoff/crossed/crossed.toml BENCH --corner CROSSING

The clkrx bench runs at its three input duties (45, 50 and 55%) in each. Two rounds were run.

- Round 1, on the design as it stood before the fixes below: clkrx, dcc_ends, div2, ser, swing, deemph, rl and drv_op at each of the four crossings (32 runs), and dcc_sweep at ss_passives_low and ff_passives_high only (642 and 1123 CPU s).
- Round 2, after the clkrx fix and the mux slice references: swing, deemph, rl, drv_op and bias_startup at each crossing (20 runs), ser and div2 at ss_cold, and clkrx at all four (doc/notes/clkrx-design.md). swing and drv_op at ff_hot_low were run as `signoff sim signoff/lane.toml BENCH --corner ff --at temp=85 --at vdd=1.71`, which builds the same deck. dcc_ends at ss and −40 °C was run as `signoff sim signoff/lane.toml dcc_ends --corner ss --at temp=-40`.

The lane and model benches were not run at the crossings, and dcc_sweep not at ss_cold or ff_hot_low (see below).

## Results, round 2

Figures as the rows read them, schematic netlists. A bold figure misses its row.

| Row | Limit | ss_cold | ff_hot_low | ss_passives_low | ff_passives_high |
|---|---|---|---|---|---|
| clkrx_duty_error (%) | ≤ 2 | 1.027 | 0.437 | 1.098 | 0.049 |
| launch_swing (mVppd) | ≥ 500 | 567.8 | 590.4 | 569.6 | 616.9 |
| mux_tau (ps) | ≤ 60 | 47.1 | 42.3 | 46.1 | 53.4 |
| mux_gate_high_max (V) | ≤ 1.3 | 1.279 | 1.266 | 1.277 | 1.280 |
| mux_gate_high_min (V) | ≥ 1.25 | 1.279 | 1.266 | 1.277 | 1.280 |
| deemphasis_start (dB) | ≤ 0.1 | 0.000 | 0.000 | 0.000 | 0.000 |
| deemphasis_range (dB) | ≥ 9 | 11.97 | 12.04 | 11.99 | 12.04 |
| deemphasis_step (dB) | ≤ 1.2 | 0.501 | 0.506 | 0.496 | 0.508 |
| deemphasis_monotonic (dB) | ≥ 0 | 0.342 | 0.344 | 0.345 | 0.342 |
| return_loss (dB) | ≤ −10 | −16.85 | −15.75 | −15.15 | −17.57 |
| drv_main_vgd (V) | ≥ 0 | 0.376 | 0.112 | 0.241 | 0.368 |
| drv_main_vgs (V) | ≥ 0 | 0.207 | 0.037 | 0.059 | 0.177 |
| drv_main_tail (V) | ≥ 0.3 | 0.368 | 0.469 | 0.369 | 0.481 |
| drv_post_vgd (V) | ≥ 0 | 0.375 | 0.111 | 0.241 | 0.367 |
| drv_post_vgs (V) | ≥ 0 | 0.225 | 0.053 | 0.075 | 0.194 |
| drv_post_tail (V) | ≥ 0.3 | 0.369 | 0.470 | 0.370 | 0.482 |
| drv_pre_vgd (V) | ≥ 0 | 0.376 | 0.111 | 0.241 | 0.367 |
| drv_pre_vgs (V) | ≥ 0 | 0.247 | 0.072 | 0.092 | 0.216 |
| drv_pre_tail (V) | ≥ 0.3 | 0.370 | 0.470 | 0.371 | 0.482 |
| bias_startup (ratio) | 0.99 to 1.01 | 1.000 | 1.000 | 1.000 | 1.000 |
| ser_errors (bits) | ≤ 0 | 0 | not run | not run | not run |
| ser_bits (bits) | ≥ 128 | 192 | not run | not run | not run |
| div2_failures (runs) | ≤ 0 | **no value** | not run | not run | not run |
| dcc_ends_failures (runs) | ≤ 0 | **no value** | not run | not run | not run |

"No value" means that the deck stopped on a measure that did not run, so the row got no figure (see dcc_delay at ss_cold below). The de-emphasis at post code 0 prints as a few microdecibels of either sign.

## Results, round 1

Before the fixes. "No clock" means that ck out of clkrx never toggled. The clkrx_duty_error row of this table reads the receiver with lvt input stages; every other row was run with the receiver built from standard devices.

| Row | Limit | ss_cold | ff_hot_low | ss_passives_low | ff_passives_high |
|---|---|---|---|---|---|
| dcc_range (%) | ≥ 8 | not run | not run | **6.202** | 15.068 |
| dcc_span (%) | ≤ 12 | not run | not run | 6.273 | **15.302** |
| dcc_step (%) | ≤ 0.3 | not run | not run | 0.130 | 0.2994 |
| dcc_monotonic (%) | ≥ 0 | not run | not run | 0.082 | 0.204 |
| clkbuf_edge (ps) | ≤ 80 | not run | not run | 52.9 | 33.8 |
| dcc_ends_failures (runs) | ≤ 0 | **no clock** | 0 | 0 | 0 |
| div2_failures (runs) | ≤ 0 | **no clock** | 0 | 0 | 0 |
| div2_phase (ps) | ≤ 240 | **no clock** | 237.6 | 237.6 | 237.4 |
| ser_errors (bits) | ≤ 0 | **no clock** | 0 | 0 | 0 |
| launch_swing (mVppd) | ≥ 500 | **no clock** | 575.9 | 557.7 | 614.8 |
| mux_tau (ps) | ≤ 60 | **no clock** | 41.9 | 44.2 | 53.8 |
| mux_gate_high_min (V) | ≥ 1.25 | **no clock** | **1.227** | 1.279 | 1.277 |
| drv_main_vgs (V) | ≥ 0 | 0.124 | **−0.092** | **−0.072** | 0.134 |
| drv_post_vgs (V) | ≥ 0 | 0.138 | **−0.081** | **−0.060** | 0.150 |
| drv_pre_vgs (V) | ≥ 0 | 0.158 | **−0.065** | **−0.044** | 0.170 |

The shortest ck_mux phase in dcc_ends was 292.8, 286.2 and 221.2 ps at ff_hot_low, ss_passives_low and ff_passives_high. The last is under the 240 ps that div2 is designed for, although the divider still counted correctly in all four runs there. The blocks before clkbuf were not changed after round 1, so these dcc figures stand for the present design at those crossings, apart from the receiver (which moves the clock path by under 2 ps at ss, doc/notes/clkrx-design.md).

## Rows in lane.toml

The crossings of supply and temperature can be written as conditions on a locked corner: `--corner ss --at temp=-40` builds the ss_cold deck and `--corner ff --at temp=85 --at vdd=1.71` the ff_hot_low deck, and they give the same figures as the crossed runs. The own rows clkrx_duty_error_cold, mux_gate_high_max_cold and dcc_ends_failures_cold (ss, −40 °C) and mux_gate_high_min_hot_low and drv_main_vgs_hot_low, drv_post_vgs_hot_low and drv_pre_vgs_hot_low (ff, 1.71 V, 85 °C) hold them in CI. The two passives crossings cannot be written on a locked corner, so they stay in crossed.toml.

## Failures

clkrx and the mux slices were mended in that round, and dcc_delay in the next one with a new starving bias, the Vgs of an lvt nfet over an n-diffusion resistor (doc/notes/dcc-delay-design.md). With it dcc_sweep gives corrections at the nearer and the farther end code of 11.60 and 11.77% at ss_cold, 9.20 and 9.29% at ff_hot_low, 8.75 and 8.93% at ss_passives_low and 11.08 and 11.22% at ff_passives_high (`signoff sim signoff/crossed/crossed.toml dcc_sweep --corner N`), and dcc_ends_failures_cold is met (`signoff sim signoff/lane.toml dcc_ends --corner ss`, which runs the −40 °C deck too).

### clkrx stops at ss_cold

With the receiver built from standard devices, ck stays low and ckb high for the whole run at every input duty. The first stage swings from 0.54 to 0.99 V about vcm (0.77 V), but the second stage barely moves, so the cross-coupled pair after it holds its state. The chain is biased at the trip point of an inverter, and at ss and −40 °C the threshold voltages of the two devices (0.82 V and 0.91 V in the bias copy) add up to more than the 1.71 V supply. The bias copy then carries 5.3 µA against 37 µA at ss and 85 °C and 53 µA at tt, and the stages are too slow for a 781 ps period. With the clock period raised to 3.125 ns the second stage swings from rail to rail in the same deck, so the failure is one of speed and not of the DC bias.

These attempts were run on copies of the ss_cold clkrx deck (ngspice on the deck as signoff builds it, the cell file edited per attempt).

| Attempt | Change | Result at ss_cold |
|---|---|---|
| 1 | cross-coupled pair after stage 2 back to 1/0.5, or removed | no clock |
| 2 | first-stage loads at l=0.3, or removed | no clock |
| 3 | stage 2, or stages 1 and 2 with their loads and the bias copy, at twice the width | no clock |
| 4 | every nfet as nfet_01v8_lvt | no clock (the nfet threshold falls by only 0.12 V) |
| 5 | every device as lvt, pfets at twice the width and l=0.35 | toggles, duty error up to 1.93% |
| 6 | bias copy, stages 1 and 2, their loads and the pair after stage 2 as lvt, pfets at twice the width and l=0.35, stages 3 and 4 unchanged | toggles, duty error up to 1.39% |

Attempt 6 made the chain toggle but added a fixed error of about +0.8% at 50% input and raised the receiver and dcc_delay supply at tt from 1.48 to 2.19 mA. Its lvt stages trip 76 mV above the standard stages 3 and 4, so the rise and fall delays of alternate stages no longer cancel. The kept receiver has the lvt devices of attempt 6 with the pfets at their old widths and l=0.35 (pfet 4/0.35 over nfet 2/0.15), which trips within 11 mV of the standard stages at tt, ss and ff. The further attempts and the sizes are in doc/notes/clkrx-design.md. `signoff sim signoff/lane.toml clkrx --corner C` and `signoff sim signoff/crossed/crossed.toml clkrx --corner N` give the following worst duty errors, with the supply of clkrx and dcc_delay at tt at 1.797 mA.

| Corner | tt | ss | ff | ss_cold | ff_hot_low | ss_passives_low | ff_passives_high |
|---|---|---|---|---|---|---|---|
| clkrx_duty_error, lvt input stages (%) | 0.360 | 0.883 | 0.065 | 1.027 | 0.437 | 1.098 | 0.049 |
| clkrx_duty_error, attempt 6 (%) | 1.050 | 1.426 | 0.590 | 1.390 | 0.927 | 1.671 | 0.554 |
| clkrx_duty_error, standard devices (%) | 0.340 | 0.765 | 0.042 | no clock | 0.329 | 1.299 | 0.049 |

### Blocks behind clkrx at ss_cold

With the standard-device clkrx every clocked bench (swing, dcc_ends, div2, ser) got no clock at ss_cold. The same benches on the scratch copy with the attempt 6 clkrx show what sits behind it.

- ser holds (0 errors in 192 bits, clock tree delay 977 ps).
- swing gives a launch swing of 563.2 mVppd and a mux_tau of 48.8 ps, but the gate high is 1.306 V and misses mux_gate_high_max.
- dcc_ends stops at its first run (DCC code 0, 45% input): the out pin of dcc_delay only reaches 1.0 V in a narrow pulse, and clkbuf passes no edge to ck_mux. At code 127 with 55% input the clock still runs, with a short low phase.
- div2 stops in its first short run for the same reason, because its run a holds DCC code 0 with a 41% input.

With the kept clkrx, `signoff sim signoff/lane.toml dcc_ends --corner ss --at temp=-40` stops in the same first run. There the out pin of dcc_delay peaks at 0.59 V while outb still toggles, and the divider shows 34 faults. The other three runs count correctly, with a shortest ck_mux phase of 117.6 ps at code 127 and 55% input (doc/notes/clkrx-design.md).

### dcc_delay range out of its window with the passives apart

dcc_range is 6.20% at ss_passives_low and dcc_span is 15.30% at ff_passives_high. The step at ff_passives_high (0.2994%) meets its row by 0.0006%. The duty shift goes as C·V/I of the starved stages, and the starving current comes from the beta multiplier, which goes as 1/(k'R²). That holds the current within 10% over the locked corners, where a low R comes with a high k', but not when the resistor corner moves apart from the devices. The bias current at the operating point of the clkrx deck is as follows.

| Corner | tt | ss | ff | ss_cold | ff_hot_low | ss_passives_low | ff_passives_high |
|---|---|---|---|---|---|---|---|
| beta multiplier current (µA) | 18.4 | 17.5 | 19.0 | 13.1 | 25.5 | 27.7 | 12.4 |

dcc_sweep was run at ss_passives_low and ff_passives_high because they hold the largest and the smallest current, which give the smallest range and the largest span and step. ss_cold and ff_hot_low lie inside that spread of current, and at ss_cold dcc_delay already stops at code 0. The spread is 2.2 to 1, which no DAC span can fit into the 8 to 12% window, so the fix is a starving current that follows the capacitance of the starved node rather than 1/R². The low current at ss_cold is also the likely cause of the runt at code 0 above.

### Mux slice gate high at ff_hot_low and ss_cold

The gate high is 1.227 V at ff_hot_low, under the 1.25 V of mux_gate_high_min, and 1.306 V at ss_cold with the candidate clkrx, over the 1.3 V of mux_gate_high_max. The regulator sets top to 1.49 times the VGS of its sense nfet. That VGS is nearly flat between ss at 85 °C and ff at −40 °C, where the process and temperature shifts cancel, but at ff and 85 °C both lower it and at ss and −40 °C both raise it. The locked corners give 1.276 to 1.281 V. Holding the window at the crossings needs a reference whose temperature and process terms do not rely on cancelling each other.

Fix: top is now set by an amplifier as a bandgap-like current from the bias cell times a ratio of resistor units (doc/notes/cml-levels.md). Round 2 gives 1.264 to 1.280 V at the four crossings, and 1.271 to 1.276 V at the locked corners.

### Tap off-device VGS at ff_hot_low and ss_passives_low

The VGS margin of the off device is negative on every tap at ff_hot_low (−92 mV on main) and ss_passives_low (−72 mV on main). The margin is Vth − 0.1 V − (VGS(on) − gate swing). The gate swing is the mirrored tail current times the load resistor, so it is smallest with res low: 0.377 V at ff_hot_low and 0.360 V at ss_passives_low. At ff_hot_low the lvt threshold is also low (0.415 V against 0.532 V at ff_passives_high). The main off device then carries 1.1% of its tail at ff_hot_low and 1.0% at ss_passives_low. A swing of about 0.47 V would restore the margin. A larger load would raise mux_tau, and a tail from the fixed 100 µA stays too small whenever the resistors are low.

Fix: the slice's reference current is now a bandgap-like voltage over a res_high_po unit of the load's own kind, so the swing, tail times load, stays near 0.51 V at every res corner (doc/notes/cml-levels.md). Round 2 gives an off-device margin of at least 37 mV on the main tap (ff_hot_low) and 59 mV at ss_passives_low. The slices draw 4.4 mW more at tt.

## Not run

- dcc_sweep at ss_cold and ff_hot_low, for the reasons given above.
- The lane and model benches (python3 benches/lane.py), which are run elsewhere.
- The mismatch rows and the dcc loop, which have no bench yet.
- Every crossing of the passives with tt devices, and supplies between the ends of the range.
