# Tap pair headroom at the lowest output

The tap pairs are nfet_01v8_lvt, 220 µm by 0.15 µm per unit scale, and their gates are driven by the mux slices between about 0.8 and 1.28 V (doc/notes/cml-levels.md). The tail DAC legs have their gates switched between the bias line and ground, so no switch sits in series with the tail.

The drv_op bench sets every code full, with main sending 1 while pre and post send 0, so all three taps pull txn to its lowest level. The mux clock pins are held by the real clock tree under a DC differential input, and the data pins are driven by copies of retime_buf. The nine drv_* rows run at tt, ss and ff.

## Figures

From `signoff sim signoff/lane.toml drv_op --corner C`. The VGS margin is Vth − 0.1 V − VGS of the off device, and the VGD margin is Vth − VGD of the on device.

| Figure | tt | ss | ff |
|---|---|---|---|
| termination code, ohm per side | 8, 50.2 | 13, 50.3 | 3, 50.1 |
| lowest output | 0.971 V | 0.915 V | 1.045 V |
| gate high / gate low (main) | 1.274 / 0.841 V | 1.277 / 0.805 V | 1.271 / 0.893 V |
| main VGD margin | 0.291 V | 0.227 V | 0.365 V |
| main VGS margin | 0.036 V | 0.038 V | 0.018 V |
| main tail drain | 0.421 V | 0.379 V | 0.479 V |
| post VGD margin | 0.291 V | 0.227 V | 0.365 V |
| post VGS margin | 0.050 V | 0.054 V | 0.030 V |
| post tail drain | 0.421 V | 0.380 V | 0.479 V |
| pre VGD margin | 0.292 V | 0.228 V | 0.365 V |
| pre VGS margin | 0.068 V | 0.074 V | 0.046 V |
| pre tail drain | 0.421 V | 0.380 V | 0.478 V |
| main off-device current | 0.08% | 0.11% | 0.08% |

Every row holds at every corner. The least margin is on the main tap's off device at ff, 18 mV. The off device's VGS is VGS(on) less the gate swing, and at ff the low resistors give the smallest swing (0.38 V a side against 0.48 V at ss), so ff and not ss sets this row. Pre and post have more margin because their rounded load and tail counts give them a larger swing.

## What failed

The first operating point at ss (all codes full, one output at its lowest) had the mux gate high at 1.47 V and a gate swing of only 0.29 V. The off device of each tap then sat at VGS = 0.595 V against a Vth of 0.596 V, and it carried 2.4% of its tail.

- The mux tail reference was 2 µm wide at 100 µA. Its gate-source voltage at ss left the tail mirror in triode, so the tail gave 1.9 mA instead of 2.9 mA and the swing collapsed.
- The tap DAC reference ran at 25 µA/µm and left the legs with a saturation voltage of 0.29 V.

Both references were widened to 8 µm (12.5 µA/µm), and the fix raised the mux level shift until the gate high at ss landed near 1.27 V, and made the mux select and data switches lvt devices of 36 µm, which keeps the tail of the mux out of triode.

Until now the rows ran at ss alone, on the reasoning that the lowest output sets the headroom. The runs at tt and ff show that this holds for VGD and for the tail drain but not for the off device, whose margin is smallest at ff. With the earlier supply-tracking level the rows also held at tt and ff (main VGS margin 36 mV at tt and 17 mV at ff, drv_op with the real clock tree). The regulated level leaves the VGS margins where they were and moves the VGD and tail figures as the table shows.
