# cadcabledrive

cadcabledrive is the 2.56 Gb/s serial output lane of a hybrid-pixel readout chip, in SKY130 at 1.8 V ±5% over −40 to 85 °C. It takes 32-bit encoded words at 80 MHz and sends differential NRZ over about 3 m of cable with 15 dB of loss at 1.28 GHz. The path is half rate: an RTL 32:16 stage, a kit flip-flop row, a CMOS TSPC mux tree, three CML 2:1 mux slices and a three-tap (pre, main, post) CML driver with trimmed res_high_po terminations. A duty-cycle corrector sets the crossing of the 1.28 GHz clock.

```
 words 32b @80M ─► RTL 32:16 @160M ─► dff_row ─► tspc_mux2 16:8 ─► 8:4 ─► 4:2 ─► retime ─► cml_mux pre  ─► drv_tap pre  ─┐
                                                                                           cml_mux main ─► drv_tap main ─┼─► term ─► pad ─► cable ─► 100 ohm
                                                                                           cml_mux post ─► drv_tap post ─┘
 CKIN 1.28G ─► pad ─► clkrx ─► dcc_delay ─► clkbuf ─► mux and retime clocks        IREF ─► bias ─► tail DACs; bandgap ─► mux tails
                                              └─► div2 ×4: 640M 320M 160M 80M (ck160 and the word clock ck80 go to the logic)
```

The FFE taps have no back channel. Their codes come from the lane's own statistical model (cadcabledrive/model.py): the transistor driver's pulse responses through the cable, simulated at the corner, give the statistical eye of every tap code, and the best of all 32,768 codes reaches the driver as register writes on the logic's register port. Each tap has its own mux slice, so the tap spacing is one UI by construction.

## Results

The mux slices, taps and termination are one drawn block, txout (layout/txout.tcl; doc/plots/layout.png). Every bench that holds the output stage simulates its extraction (Magic's capacitance, with parallel fingers folded), and every other block its schematic; `make lane` and doc/results.md say so for each run. All figures were made by the sign-off runs of `.ci/run` on a clean clone of commit fd83ea5 (`signoff run signoff/driver.toml` and `signoff run signoff/lane.toml`, 2026-12-22), unless a row says otherwise. signoff/driver.toml ended SIGNOFF PASS and signoff/lane.toml SIGNOFF OPEN: every failing item is on signoff/pending, and every other row was met. doc/results.md holds every row of the lane's run by corner. The whole `.ci/run` took 1492 s on this machine's 8 cores (doc/cpu-budget.md). "Own" marks the project's own rows; the others are the specification's, some of which it sets at one corner only.

| Drawn block (txout) | |
|---|---|
| Area (bounding box 274.8 × 370.4 µm) | 101,778 µm² |
| Wiring capacitance in its extraction, all nets | 6,826 fF |
| DRC (kit's KLayout deck and Magic's full rules), LVS against spice/txout.spice | clean, match |
| Launch swing of the block alone at ss, Magic's netlist (own) | 595.1 mVppd (≥ 500) |
| Output node wire: txp, txn, and txp to txn | 422, 408 and 131 fF |

| Figure | tt | ss | ff | Limit |
|---|---|---|---|---|
| PRBS7 through the 15 dB cable, errors in 130 bits | 0 | 0 | 0 | 0 |
| Far-end eye height, 0 V slicer, best phase (mV) | 168.5 | 156.5 | 170.3 | ≥ 40 at ss |
| Far-end eye width at 0 V (UI) | 0.836 | 0.844 | 0.853 | ≥ 0.45 at ss |
| Model's deterministic eye against the transistors (%) | 1.57 | 2.92 | 2.02 | ≤ 20 |
| Statistical eye height at 1e-12, model estimate (mV) | 112.5 | 83.9 | 126.2 | ≥ 0 (own) |
| Statistical eye width at 1e-12, model estimate (UI) | 0.676 | 0.569 | 0.686 | |
| Eye width at 1e-12 over the 18 dB cable, model estimate (UI) | 0.583 | 0.423 | 0.612 | ≥ 0.3 (stretch) |
| Lane power, clock buffers included (mW) | 59.71 | 52.04 | 68.80 | ≤ 140 at tt |
| Lane supply ripple at the decap, 1 nH bond wires (mVpp) | 6.79 | 6.64 | 8.27 | ≤ 36 (own) |
| Launch swing into 100 ohm, taps off (mVppd) | | 598.1 | | ≥ 500 at ss |
| De-emphasis at post code 31 (dB) | 12.44 | 12.37 | 12.59 | ≥ 9 |
| Largest de-emphasis step (dB) | 0.532 | 0.522 | 0.545 | ≤ 1.2 |
| Smallest de-emphasis step (dB) | 0.352 | 0.353 | 0.353 | ≥ 0 |
| Return loss to 1.28 GHz after the termination loop (dB) | −11.6 | −12.2 | −11.0 | ≤ −10 |
| Termination after the loop in transistors, from 50 ohm (%) | 0.41 | 0.65 | 0.28 | ≤ 3 (own) |
| The same, worst of 16 fixed-seed mismatch samples of the loop at tt, no loop failed (%) | 0.79 | | | ≤ 3 (own) |
| Comparator input at a strobe of the loop's transient against its operating point, after a code step, after a swap (µV) | 5, 5 | 11, 3 | 0.5, 3 | ≤ 500 (own) |
| Replica half leg's step over a code step, farthest from one half | 0.509 | 0.509 | 0.509 | 0.4 to 0.6 (own) |
| Duty error of ck_mux − ckb_mux after the DCC loop in transistors, worse of 45% and 55% inputs (%) | 0.176 | 0.134 | 0.184 | ≤ 1.5 |
| The same in the mismatch run, worst of 10 fixed-seed samples at each input, tt (%) | 0.230 | | | ≤ 1.5 |
| Duty error added by clkrx, worst of 45, 50 and 55% inputs (%) | 0.36 | 0.89 | 0.06 | ≤ 2 (own) |
| DCC correction at the nearer end code (%) | 10.13 | 11.31 | 9.07 | ≥ 8 (own) |
| DCC correction at the farther end code (%) | 10.30 | 11.56 | 9.19 | ≤ 12 (own) |
| Largest DCC step (%) | 0.202 | 0.228 | 0.182 | ≤ 0.3 (own) |
| Slowest clock tree edge, 20–80% (ps) | 41.1 | 49.2 | 34.4 | ≤ 80 (own) |
| Divider chain at DCC end codes, 45% and 55% inputs (failed runs) | 0 | 0 | 0 | 0 (own) |
| Serializer bit order, 192 bits (errors) | 0 | 0 | 0 | 0 (own) |
| Duty detector ripple (mVpp) | 0.47 | 0.27 | 0.88 | ≤ 1 (own) |
| Duty detector settling to 1% of a 10% step (ns) | 64.4 | 83.1 | 48.7 | ≤ 100 (own) |
| StrongARM offset, 3 sigma about the mean of 30 samples at tt, 0.9 V and 1.3 V common mode (mV) | 7.2, 8.6 | | | ≤ 15 (own) |
| StrongARM decision, 1 mV past its offset (ns) | 0.63 | 0.77 | 0.52 | ≤ 2 (own) |
| DCC preset at the strobe against a detector settled on the clocks, near the trip point (mV) | 1.40 | 3.13 | 2.73 | ≤ 3.6 (own) |
| Drop across the termination replica and REXT, the smaller (V) | 0.608 | 0.607 | 0.609 | ≥ 0.5 (own) |
| Loops' decisions replayed into the RTL that gave another code (DCC, termination) | 0, 0 | 0, 0 | 0, 0 | 0 (own) |
| RTL loops on the model with the corner's curves, failed of 10 closed-loop cases | 0 | 0 | 0 | 0 (own) |
| Logic bench cases in Icarus on the tt, ss and ff curves, failed of 48; unknown outputs after reset | 0; 0 | | | 0 at tt |
| Tap headroom, all codes full: least VGS margin of an off device (mV) | 125 | 71 | 173 | ≥ 0 (own) |
| Mux slice time constant (ps) | 51.4 | 59.6 | 45.4 | ≤ 60 (own) |
| Mux slice gate high (V) | 1.277 | 1.277 | 1.276 | 1.25 to 1.3 (own) |
| Bias start-up from a supply ramp (2 µs, 100 µs and 1 ms), reference over its working point | 1.000 | 1.000 | 1.000 | 0.99 to 1.01 (own) |
| The same on 10 fixed-seed mismatch samples, and at −40 and 85 °C, tt | 1.000; 1.000, 1.000 | | | 0.99 to 1.01 (own) |
| Word-port cases in Icarus (failed of 16) | 0 | | | 0 (own) |

At the crossings that the locked corners do not reach, the same run holds clkrx at ss and −40 °C (worst duty error 1.03%), the mux gate high there (1.282 V) and at ff, 1.71 V and 85 °C (1.267 V), the taps' off-device margin at ff, 1.71 V and 85 °C (38 mV on main), and the divider at the DCC end codes at ss and −40 °C (no failed run). The DCC range at the passives crossings is in doc/notes/crossed-corners.md (runs outside CI).

The termination loop searches the replica's half codes once with the comparator's inputs straight and once swapped, and applies the termination code nearest the centre of the two flip codes, where the offset cancels. The closed-loop cases run with ±15 and ±10 mV of comparator offset and with offsets and sink errors that end the two searches one half code apart, on each corner's curves in the model bench and on the tt, ss and ff curves in the logic bench. The bias core's start-up releases on a copy of a PNP's current, so no amplifier offset leaves the core at a second operating point (doc/notes/bias-false-operating-point.md).

The model states its assumptions in every report: 1 ps rms random jitter, 1 mV rms noise at the receiver, and the even/odd UI difference of the corner's DCC code. Its figures are estimates. doc/plots/eye_ss.png (the lane bench at ss, transistors with txout extracted, and the model's contour), doc/plots/bathtub_ss.png (the model bench at ss) and doc/plots/training_tt.png (the codes against strobe of the DCC loop with a 45% input and the termination loop in transistors at tt) are from the run of fd83ea5 (tools/plot_eye.py, tools/plot_training.py), and doc/plots/layout.png from the GDS of that run's extraction (tools/plot_layout.py).

## Codes trained at each corner

The lane and model benches find every code at run time, at their corner, and print them. In the run of fd83ea5:

| Code | tt | ss | ff | Source |
|---|---|---|---|---|
| TAP_PRE / TAP_MAIN / TAP_POST | 0 / 31 / 26 | 0 / 31 / 27 | 3 / 31 / 25 | the model's search of all 32,768 codes on the statistical eye at 1e-12, written through the register port |
| TERM | 8 | 13 | 3 | rtl/term_loop.sv in Icarus around the model, on the replica curve that the corner's transistors gave |
| DCC | 63 | 63 | 63 | rtl/dcc_loop.sv in Icarus around the model, on the DCC curve that the corner's transistors gave, for a 50% input |

The duty of ck_mux − ckb_mux at those DCC codes was 49.92, 49.92 and 49.93% in transistors. The rl bench's termination loop in transistors chose the same TERM codes (8, 13 and 3).

## Use

Set-up, the tests and the whole sign-off:

```
bash .ci/run            # installs what the project uses, builds, tests and signs off
```

The tests: `make test`.

```
make lane CORNER=ss     # the model trains the taps, then the transistor lane carries 130 PRBS7 bits at one corner
make train CORNER=ss    # the model bench alone, with the 15 dB training that the sign-off leaves to the lane bench: the trained codes, the statistical eye, the loop cases and the 18 dB figure
make eye CORNER=ss      # make train, then plots of the statistical eye and the bathtub in build/plots, made even when a row is missed
make logic              # the logic bench: both loops closed around the model in Icarus, 48 cases on the tt, ss and ff curves
make sweep              # the DCC loop closed in one 2 us transient at tt and ss, RTL through d_cosim, 45% and 55% inputs (doc/sweeps.md)
make layout             # the drawn output stage: Magic, DRC, signoff's extraction and the folded netlist
make datasheet RUN=...  # doc/results.md from the last whole sign-off run, naming it
```

`make lane` prints the error count, the bits compared, the eye, the model's figures and the codes, and a netlist line that names the blocks simulated from their extracted layout. `make logic` prints failures, reset_unknowns and one line a case, on the curves in tests/cases/logic_curves_tt.json, logic_curves_ss.json and logic_curves_ff.json, which tools/curves_case.py wrote from named model-bench runs. `make eye` exits non-zero when the model run misses a row, after it has made the plots. `make layout` draws the output stage in Magic (build/layout), has signoff extract it, and folds its parallel fingers for the lane (build/layout/txout_merged.spice); `make plot-layout` writes doc/plots/layout.png from the GDS of that extraction. `make pnr` names a part that is not built yet and fails with a message that says so.

## Sign-off

The project needs `signoff`, the sign-off command installed on the machine (`signoff help`), and Magic and Netgen for the drawn block. `signoff run signoff/driver.toml` checks the drawn output stage alone: DRC in the kit's KLayout deck and Magic's full rules, LVS against spice/txout.spice, the extraction, and the block's launch swing at ss on Magic's netlist. `signoff run signoff/lane.toml` runs every bench of the lane at the tt, ss and ff corners, and the project's own rows at the crossings it names, and holds each figure to the specification's limits in signoff/lane.limits.toml, which is an exact copy of the locked file. Only a last line of SIGNOFF PASS is signed off. Until then the run ends SIGNOFF OPEN, and signoff/pending lists every row that is not met and every part that is not built yet, each with its reason. CI prints that list, and the CPU time of every bench (doc/cpu-budget.md).

signoff/crossed/crossed.toml holds the crossings of the passives against the transistors, which CI does not run (doc/notes/crossed-corners.md).

## Layout of the tree

| Folder | Contents |
|---|---|
| spice/ | one block a file: leaf subcircuits (txout holds the drawn output stage's slices, taps and termination), the levels ser16to2, driver and lane, and the generated cable netlists |
| layout/ | txout.tcl, the Magic script that draws the output stage |
| benches/ | ngspice decks, lane.py, which holds the model and lane benches, logic.py (the logic bench) and replay.py, which replays a transistor loop's decisions into its RTL |
| rtl/ | the SystemVerilog logic and its d_cosim wrapper |
| cadcabledrive/ | the Python package: cable fit, waveform reading, measurements, PRBS, the statistical model (model.py), the loops' analog model (loops.py) and the replay of recorded decisions (replay.py) |
| tests/, tb/ | pytest and cocotb tests, with the inputs the project wrote in tests/cases/ and the deliberate test bugs in tests/faults/ |
| tools/ | generators (cable, datasheet, eye, bathtub and training plots), the cable check and the CI time report |
| signoff/ | lane.toml, driver.toml (the drawn block alone), the locked limits, the pending list, and crossed/ with the crossings outside CI |
| doc/ | the datasheet, the design review, design notes and plots |
