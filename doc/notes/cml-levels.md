# Mux slice gate levels over corners

The load resistors of each mux slice hang from a node (top) that a shunt regulator inside the slice holds near 1.27 V at every corner. The gate high of the tap is top itself, because the load of the off side carries no current, and the gate low is top less the tail current times the load. The window of the interface is 1.25 to 1.3 V for the gate high (rows mux_gate_high_min and mux_gate_high_max on the swing bench).

## Regulator

- A pfet mirror feeds top with 1.25 times the tail unit count (49 units of 10/0.3 µm for the main slice) from a 100 µA copy of the slice's ibias. The feed always exceeds the tail, so the shunt carries the rest.
- A divider of two res_high_po strips (0.35 µm wide, 19.2 and 40 µm long) puts 0.67 of top on the gate of a 3/1 µm nfet, which runs at 26 µA from a small pfet of the same mirror. At that current (about 9 µA per square) its VGS moves by less than 5 mV between ss at 85 °C and ff at −40 °C, so top is set to 1.49 times a nearly corner-free VGS.
- The sense drain drives a 60 µm x scale pfet from top to ground, in its own n-well tied to top. A 2 pF x scale MIM capacitor on top takes the edge currents, and 1 pF on the sense node keeps the loop damped.

The regulator settles with a time constant of about 20 ns and no overshoot at tt, ss and ff, for a step of 10% of the tail at scale 1 and at scale 0.3 (a standalone slice deck at each corner). Its DC output resistance is about 21 ohm. The edge currents lift top by up to 13 mV for a few tens of picoseconds in the swing bench at tt. Mismatch is not in the corner runs. We estimate 3 mV of Vth sigma on the sense device, which gives about 5 mV of sigma on top.

## Figures

From `signoff sim signoff/lane.toml drv_op --corner C` (DC) and `signoff sim signoff/lane.toml swing --corner C` (the highest gate voltage over two periods, which is what the rows read).

| Corner | Gate high, DC | Gate high, swing | Gate low, DC | Main shunt current |
|---|---|---|---|---|
| tt | 1.274 V | 1.277 V | 0.841 V | 0.46 mA |
| ss | 1.277 V | 1.281 V | 0.805 V | 0.47 mA |
| ff | 1.271 V | 1.276 V | 0.893 V | 0.40 mA |

The regulators of the three slices (shunts, feed references and sense bias) draw 1.27 mA at tt, 2.3 mW (doc/notes/cml-tau.md).

## What failed

The slice came with one level-shift resistor from vdd (7 units of 1.41 by 2.3 µm x scale). The gate high was vdd less the tail current times that resistor, so it followed the supply and the resistor corner. With the real clock tree the swing bench gave 1.408 V at tt, 1.285 V at ss and 1.547 V at ff, and the gate-high rows missed at tt and ff. A resistor drop cannot hold a ±25 mV window while the supply alone moves by ±90 mV, so the level needs a reference that does not come from vdd. We made three attempts at a regulated top. The figures are DC levels from the drv_op deck as built by signoff at each corner, rerun with the cml_mux of the attempt.

| Attempt | Change | Gate high tt / ss / ff | Result |
|---|---|---|---|
| 1 | pfet feed of 47 units of 10/0.15 µm, sense nfet 5/1 µm at 5 µA per square, shunt 20 µm | 1.122 / 1.184 / 1.089 V | The feed gave 75 µA a unit instead of 100 µA at its drain voltage, no more than the tail, so the shunt was off and top sat where feed and tail met. With 60 units tt reached 1.310 V, with 60 µA a unit. |
| 2 | feed units 10/0.3 µm, 1.25 x the tail count, shunt 60 µm | 1.281 / 1.268 / 1.298 V | Regulated, but the 30 mV spread left little room, because the sense device sat below its zero-TC current (its VGS fell 7.5 mV at ss and rose 10.5 mV at ff). Top also jumped 55 mV at each clock edge and drifted by 15 mV over 3 ns after the clock started. |
| 3 | sense nfet 3/1 µm (9 µA per square), 2 pF x scale on top, 1 pF on the sense node | 1.289 / 1.292 / 1.287 V | Met with a 5 mV spread. The divider was then shortened from 20 to 19.2 µm to centre the level, which gives the figures above. |

## Headroom

The level change moves the tap headroom in a known way. The off device sees VGS = VGS(on) − gate swing, so its margin does not depend on the gate level at all. The tail DAC drain sits at the gate high less VGS(on), and the on device's VGD is the gate high less the lowest output. A fixed gate high therefore gives more VGD margin at tt and ff than the supply-tracking level did and less tail headroom there, and it leaves ss where it was. The drv_* rows hold at every corner (doc/notes/drv-headroom.md).

An earlier version of this note said that the rows hold at tt and ff with the level tracking vdd. The drv_op runs with the real clock tree confirm it for that design, but they also show that the least margin is on the off device at ff (17 mV on the main tap), not at ss where the rows used to run. At ff the resistors are low, so the gate swing is smallest.
