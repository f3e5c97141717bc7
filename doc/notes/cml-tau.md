# Mux slice output time constant

Each mux slice drives the gates of its own tap and is scaled with it (pre 0.3, main 1, post 0.6 in spice/driver.spice), so the load resistors, tail, switches and complement inverters of a slice all follow the tap size and the three slices see about the same time constant. The main tap (220 µm of lvt device) is the reference load.

The time constant is taken as the slower of the 20 to 80% rise and fall of the differential gate voltage, divided by ln 4. The swing bench clocks the slices from the real clock tree (the 1.28 GHz source through 50 ohm per side, the clock pads, clkrx, dcc_delay at code 64 and clkbuf, with the retimer and the four div2 stages on the other clkbuf outputs). Each mux data pin is driven by a copy of retime_buf fed through 300 ohm. The row reads the main slice with pre and post off. A second transient puts every tap at full code with pre and post sending the complement of main, as 1010 data does, so that all three taps add at the output. It prints the same figures for all three slices (`*_full_*`).

## Sizing history

| Attempt | Tap pair width | Mux tail | Load | Time constant at ss |
|---|---|---|---|---|
| 1 | 300 µm | 2.9 mA | 166 ohm | 90 ps |
| 2 | 220 µm | 3.4 mA | 142 ohm | 68 ps |
| 3 | 220 µm | 3.9 mA | 122 ohm | 64 ps |
| 4 | 220 µm, lvt mux switches | 3.9 mA | 122 ohm | 62 ps |

After attempt 4 the fall was still slower than the rise (86 ps against 69 ps, 20 to 80%), and the cause was open.

## Cause of the slow fall

The slow fall came from the complement inverters, which were 2/1 µm. Every mux data switch gate is held by whatever drives it, also while its data is static. When ckb rises, the source node of the odd pair (so) drops by about 0.65 V as its select switch turns on, and the gate-source capacitance of the switch xdob pulls its gate (ob) down with it. A 2 µm pfet restores ob only slowly, so xdob conducts less through the whole fall. The even side's gate (e) is driven from outside the slice, by the bench's 200 ohm in the old bench and by retime_buf now, and it sags far less.

This was measured at ss with the mux as it is now and the inverters set back to 2/1 µm for the comparison runs. The figures are from the swing deck as built by `signoff sim signoff/lane.toml swing --corner ss`, rerun in ngspice with the inverter sizes edited. The old bench is the previous swing deck (25 ohm clock sources, 200 ohm data sources).

| Bench drive | Complement inverters | Rise 20-80% | Fall 20-80% | Time constant | Lowest ob |
|---|---|---|---|---|---|
| old bench | 2/1 µm | 70.2 ps | 83.8 ps | 60.4 ps | |
| old bench | 6/3 µm x scale | 70.9 ps | 71.0 ps | 51.2 ps | |
| clock tree and retime_buf | 2/1 µm | 69.7 ps | 90.3 ps | 65.1 ps | 1.28 V |
| clock tree and retime_buf | 6/3 µm x scale | 69.3 ps | 71.0 ps | 51.2 ps | 1.43 V |

The supply is 1.71 V. The e pin, held by retime_buf, sags to 1.52 V at most. Two further runs separate the inverter from the clock tree:

- With the data swapped (e = 0, o = 1) the slow edge is still the one that goes through an inverter-held gate, now on the ck edge instead of the ckb edge, and the figures are unchanged (69.7 and 90.3 ps with 2/1 µm, 69.3 and 71.1 ps with 6/3 µm). The asymmetry of the clock edges (ck_mux rises in 51.5 ps and falls in 35.9 ps at ss) has no part in it.
- With the mux as first scaled (resistor level shift) and the old bench, pre and post at scale 1 gave the same 69.7 and 86.2 ps as at 0.3 and 0.6, so the scaling did not move it either.

At 6/3 µm x scale the fall is 1.7 ps slower than the rise at ss and the sag of ob is 0.28 V against 0.19 V on e. This is enough, and a larger inverter would only load the retime buffer more.

## Figures

From `signoff sim signoff/lane.toml swing --corner C`, with clkbuf driving the mux clocks through 28/14 µm inverters and retime_buf ending in a 10/5 µm inverter.

| Corner | mux_tau_ps (main alone) | Rise / fall | Main full | Pre full | Post full |
|---|---|---|---|---|---|
| tt | 44.6 | 61.5 / 61.8 ps | 50.0 ps | 51.7 ps | 52.2 ps |
| ss | 51.2 | 69.3 / 71.0 ps | 56.2 ps | 57.4 ps | 57.8 ps |
| ff | 40.3 | 55.9 / 55.6 ps | 45.6 ps | 47.4 ps | 47.8 ps |

With every tap full and adding, the output swings about 1.1 Vppd and the gate-drain capacitance of each tap pair carries it back to the gates, which costs about 5 ps at every corner. At ss this leaves 2.2 to 2.6 ps of margin under 60 ps. The pre and post slices are within 3% of the main slice. Their gate swings are larger (1025 and 990 mVppd against 962 mVppd at ss), because their load and tail counts round differently (2 load units for 12 tail units in pre, 4 for 23 in post, against 7 for 39 in main). The larger swing adds a few percent to the time constant, and it also adds margin on the off device.

## Power

The figures in this paragraph come from the slices as they were before their reference moved to the bandgap core of the bias cell. The slices drew 7.99 mA at tt in total (14.4 mW at 1.8 V, drv_op at tt), of which 6.73 mA was tail current and the rest the level regulators of doc/notes/cml-levels.md. Three slices at full scale had drawn 3 x 3.57 mA of tail, 19.3 mW. Scaling saved 7.1 mW (12.2 mW of tail at tt before the regulators went in), and the slices drew 2.2 mW more than those tails, so the net saving was 4.9 mW. At ss and ff the slices drew 13.1 and 15.4 mW.

With the reference from the bandgap core (117 µA at tt, 99.7 µA at ss, 139 µA at ff; doc/notes/cml-levels.md) the tails are 8.15 mA at tt, and the slices draw 10.44 mA, 18.8 mW (`signoff sim signoff/lane.toml drv_op --corner tt`). At ss and ff they draw 15.2 and 23.6 mW. The larger swing costs 4.4 mW at tt and buys the off-device margin at the crossed corners. mux_tau is then 45.0, 51.6 and 40.2 ps at tt, ss and ff (`signoff sim signoff/lane.toml swing --corner C`), against 44.6, 51.2 and 40.3 ps in the table above.
