# cadcabledrive

cadcabledrive is the 2.56 Gb/s serial output lane of a hybrid-pixel readout chip, in SKY130 at 1.8 V ±5% over −40 to 85 °C. It takes 32-bit encoded words at 80 MHz and sends differential NRZ over about 3 m of cable with 15 dB of loss at 1.28 GHz. The path is half rate: an RTL 32:16 stage, a kit flip-flop row, a CMOS TSPC mux tree, three CML 2:1 mux slices and a three-tap (pre, main, post) CML driver with trimmed res_high_po terminations. A duty-cycle corrector sets the crossing of the 1.28 GHz clock.

```
 words 32b @80M ─► RTL 32:16 @160M ─► dff_row ─► tspc_mux2 16:8 ─► 8:4 ─► 4:2 ─► retime ─► cml_mux pre  ─► drv_tap pre  ─┐
                                                                                           cml_mux main ─► drv_tap main ─┼─► term ─► pad ─► cable ─► 100 ohm
                                                                                           cml_mux post ─► drv_tap post ─┘
 CKIN 1.28G ─► pad ─► clkrx ─► dcc_delay ─► clkbuf ─► mux and retime clocks        IREF ─► bias ─► tail DACs and mux tails
                                              └─► div2 ×4: 640M 320M 160M 80M (ck160 and the word clock ck80 go to the logic)
```

The FFE taps have no back channel. Their codes come from a search over the driver's own pulse responses through the cable, simulated in transistors, and reach the driver through the register map. Each tap has its own mux slice, so the tap spacing is one UI by construction.

## Results

All figures are from the schematic netlists (no block is drawn yet) and were made by the sign-off run of `.ci/run` on a clean clone of commit b105b31 (`signoff run signoff/lane.toml`), unless a row says otherwise. doc/results.md holds every row of that run by corner, and signoff/pending lists what is not met yet.

| Figure | tt | ss | ff | Limit |
|---|---|---|---|---|
| PRBS7 through the 15 dB cable, errors in 130 bits | 0 | not finished | 0 | 0 |
| Far-end eye height, taps pre 8, main 31, post 25 (mV) | 154.0 | not finished | 146.2 | ≥ 40 at ss |
| Far-end eye width (UI) | 0.866 | not finished | 0.572 | ≥ 0.45 at ss |
| Lane power, clock buffers included (mW) | 58.4 | | 64.0 | ≤ 140 at tt |
| Launch swing into 100 ohm, taps off (mVppd) | 620.6 | 580.7 | 638.1 | ≥ 500 at ss |
| De-emphasis at post code 31 (dB) | 12.00 | 11.98 | 12.03 | ≥ 9 |
| Largest de-emphasis step (dB) | 0.504 | 0.495 | 0.509 | ≤ 1.2 |
| Smallest de-emphasis step (dB) | 0.342 | 0.345 | 0.341 | ≥ 0 |
| Return loss to 1.28 GHz after trim (dB) | −16.3 | −17.2 | −15.5 | ≤ −10 |
| DCC range, nearer end (%) | 10.29 | 10.50 | 10.46 | ≥ 8 (own) |
| DCC range, farther end (%) | 10.43 | 10.63 | 10.61 | ≤ 12 (own) |
| Largest DCC step (%) | 0.201 | 0.212 | 0.203 | ≤ 0.3 (own) |
| Divider chain at DCC end codes, 45% and 55% inputs (failed runs) | 0 | 0 | 0 | 0 (own) |
| Shortest clock phase at the DCC end codes (ps) | 260.6 | 252.1 | 260.0 | |
| Divider chain with 240 ps clock phases (failed runs) | 0 | 0 | 0 | 0 (own) |
| Serializer bit order, 192 bits (errors) | 0 | 0 | 0 | 0 (own) |
| Tap headroom at ss, all codes full: VGS margin of the off device, main tap (mV) | | 38 | | ≥ 0 (own) |
| Mux slice time constant (ps) | 52.7 | 61.9 | 46.0 | ≤ 60 (own, missed at ss) |
| Peak-distortion eye of the searched tap codes (mV) | 126.8 | 121.2 | 120.6 | ≥ 0 (own) |
| Word-port cases in Icarus (failed of 14) | 0 | | | 0 (own) |

The lane at ss did not finish within its 75-minute time-out: ngspice's time step collapses near 12.7 ns there (doc/notes/lane-bench-speed.md). The lane figures come from the lane bench (benches/lane.py) with the cable's ladder and without its lossless delay line. doc/plots/eye_tt.png is the far-end eye of the tt run (tools/plot_eye.py).

The duty-cycle correction loop, the statistical model, the logic bench and the flow are not built yet, so the rows dcc_error, model_agreement, logic_* and pnr_* are pending.

## Use

Set-up and the lane at one corner:

```
bash .ci/run            # installs what the project uses, builds, tests and signs off
make lane CORNER=tt     # 127+ PRBS7 bits from the word to the far end at one corner
```

The tests: `make test`.

`make lane CORNER=ss` prints the error count, the bits compared, the eye and the power, and signoff's lines say whether each figure came from the schematic or an extracted layout. `make codes` reruns the tap search at tt and rewrites codes/taps_tt.toml. `make eye`, `make train`, `make logic`, `make pnr`, `make layout`, `make datasheet` and `make sweep` name parts that are not built yet and fail with a message that says so.

## Sign-off

The project needs `signoff`, the sign-off command installed on the machine (`signoff help`). `signoff run signoff/lane.toml` runs every bench of the lane at the tt, ss and ff corners and holds each figure to the specification's limits in signoff/lane.limits.toml, which is an exact copy of the locked file. Only a last line of SIGNOFF PASS is signed off. Until then the run ends SIGNOFF OPEN, and signoff/pending lists every row that is not met and every part that is not built yet, each with its reason. CI prints that list.

## Where the codes come from

| Code | Value | Source |
|---|---|---|
| TAP_PRE, TAP_MAIN, TAP_POST | codes/taps_tt.toml | `make codes`: the pulses bench at tt, a search of all 32,768 codes on the peak-distortion eye of the transistor pulse responses through the 15 dB cable |
| TERM | 8 | the rl bench at tt, whose trim search to 50 ohm per side picks code 8 |
| DCC | 64 | the mid code. The dcc_sweep bench at tt puts ck_mux at 50.0% for a 50% input at code 57 and at 51.1% at code 64 |

The lane uses these tt codes at every corner. The termination and DCC loops, which will find their codes on the part, are not built yet.

## Layout of the tree

| Folder | Contents |
|---|---|
| spice/ | one block a file: leaf subcircuits, the levels ser16to2, driver and lane, and the generated cable netlists |
| benches/ | ngspice decks and the command benches (lane.py, pulses.py) |
| rtl/ | the SystemVerilog logic and its d_cosim wrapper |
| cadcabledrive/ | the Python package: cable fit, waveform reading, measurements, PRBS, tap search |
| tests/, tb/ | pytest and cocotb tests, with the inputs the project wrote in tests/cases/ |
| tools/ | generators (cable, codes, datasheet, eye plot) and the CI time report |
| signoff/ | lane.toml, the locked limits and the pending list |
| doc/ | the datasheet, the design review, design notes and plots |
