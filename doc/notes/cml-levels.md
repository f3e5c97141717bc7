# Mux slice gate levels over corners

The load resistors of each mux slice hang from a node (top) that a shunt regulator inside the slice holds near 1.27 V at every corner and at the crossed corners. The gate high of the tap is top itself, because the load of the off side carries no current, and the gate low is top less the tail current times the load. The window of the interface is 1.25 to 1.3 V for the gate high (rows mux_gate_high_min and mux_gate_high_max on the swing bench).

## Regulator

- The slice's reference current comes from the bandgap core of the bias cell: two PNPs at 1 to 8, res_high_po units of 1.41 by 10 µm, and an amplifier that holds both PNP branches at one voltage. Each slice leg is twice a core branch, a bandgap-like voltage over one resistor unit (116.6 µA at tt, 99.7 µA at ss, 139.3 µA at ff). The tail mirror gives 39 x scale of it, so the tail goes as 1/R and the gate swing, tail times load, stays near 0.51 V at every res corner.
- A pfet mirror of 20/0.5 µm units feeds top with 1.2 times the tail unit count plus 2.5 units from the same reference. The feed always exceeds the tail, so the shunt carries the rest (0.74 mA in the main slice at tt).
- A copy of the reference sinks current through three resistor units hung from top, to a node x. An amplifier with lvt pfet inputs (16/2 µm) holds x at the tap of a divider on top (60 of 182.1 µm of the same strip, about a third), so top is 1.5 times the reference current times three units: a bandgap-like voltage times a ratio of resistor units, which leaves the process, the temperature and the res corner out to first order.
- The amplifier output drives a 60 µm x scale pfet from top to ground, in its own n-well tied to top. Ten 10 by 10 µm MIM capacitors x scale on top take the edge currents, and two on the amplifier output set the dominant pole.

The bias cell's start-up pulls the core's amplifier output up while the core carries less than about a fifth of its current. The own row bias_startup ramps the supply from zero (in 2 µs, 100 µs and 1 ms) with the whole driver as the load and compares the slice reference with the operating point. It reads 1.000 at tt, ss and ff and at the four crossings of doc/notes/crossed-corners.md (`signoff sim signoff/lane.toml bias_startup --corner C`, `signoff sim signoff/crossed/crossed.toml bias_startup --corner N`). With the start-up device left out the 2 µs ramp leaves the reference at 3e-5 µA (a ratio of 2.7e-7, ngspice on the tt deck with that device commented out), while the 1 ms ramp ends at the working point; the fault tests/faults/bias_no_startup.patch keeps that case. A DC sweep used in place of the slowest ramp until then measured nothing (note "The slow ramp of the bias start-up bench").

No step run of the regulator loop was made with this design. The swing bench, which starts from the operating point and runs the slices with the real clock tree, reads the gate high as the highest gate voltage over two periods, so the edge currents are in the figures below.

## Figures

From `signoff sim signoff/lane.toml drv_op --corner C` (DC, run at tt, ss and ff) and `signoff sim signoff/lane.toml swing --corner C` (what the rows read). The crossings are the runs of doc/notes/crossed-corners.md.

| Corner | Gate high, DC | Gate high, swing | Gate low, DC | Main shunt current | Slice supply |
|---|---|---|---|---|---|
| tt | 1.272 V | 1.275 V | 0.748 V | 0.74 mA | 18.8 mW |
| ss | 1.267 V | 1.271 V | 0.757 V | 0.67 mA | 15.2 mW |
| ff | 1.272 V | 1.276 V | 0.737 V | 0.83 mA | 23.6 mW |
| ss, −40 °C | 1.276 V | 1.279 V | 0.750 V | | |
| ff, 1.71 V, 85 °C | 1.264 V | 1.266 V | 0.753 V | | |
| ss, res and cap low | 1.264 V | 1.277 V | 0.772 V | | |
| ff, res and cap high | 1.274 V | 1.280 V | 0.736 V | | |

## What failed

The slice came with one level-shift resistor from vdd (7 units of 1.41 by 2.3 µm x scale). The gate high was vdd less the tail current times that resistor, so it followed the supply and the resistor corner. With the real clock tree the swing bench gave 1.408 V at tt, 1.285 V at ss and 1.547 V at ff, and the gate-high rows missed at tt and ff. A resistor drop cannot hold a ±25 mV window while the supply alone moves by ±90 mV, so the level needs a reference that does not come from vdd. Three attempts at a regulated top were made. The figures are DC levels from the drv_op deck as built by signoff at each corner, rerun with the cml_mux of the attempt.

| Attempt | Change | Gate high tt / ss / ff | Result |
|---|---|---|---|
| 1 | pfet feed of 47 units of 10/0.15 µm, sense nfet 5/1 µm at 5 µA per square, shunt 20 µm | 1.122 / 1.184 / 1.089 V | The feed gave 75 µA a unit instead of 100 µA at its drain voltage, no more than the tail, so the shunt was off and top sat where feed and tail met. With 60 units tt reached 1.310 V, with 60 µA a unit. |
| 2 | feed units 10/0.3 µm, 1.25 x the tail count, shunt 60 µm | 1.281 / 1.268 / 1.298 V | Regulated, but the 30 mV spread left little room, because the sense device sat below its zero-TC current (its VGS fell 7.5 mV at ss and rose 10.5 mV at ff). Top also jumped 55 mV at each clock edge and drifted by 15 mV over 3 ns after the clock started. |
| 3 | sense nfet 3/1 µm (9 µA per square), 2 pF x scale on top, 1 pF on the sense node | 1.289 / 1.292 / 1.287 V | Met with a 5 mV spread. The divider was then shortened from 20 to 19.2 µm to centre the level, which gives the figures above. |

### The sense-VGS reference at the crossed corners

The regulator before this one set top to 1.49 times the VGS of a 3/1 µm sense nfet at about 9 µA per square, fed from the fixed 100 µA of the bias cell, and the tail came from the same fixed current. Over the locked corners the sense VGS moved by less than 5 mV, because at ss and 85 °C and at ff and −40 °C the process and temperature shifts cancel (gate high 1.276 to 1.281 V). At the crossings of doc/notes/crossed-corners.md they add: the gate high was 1.227 V at ff, 1.71 V and 85 °C, under the 1.25 V of mux_gate_high_min, and 1.306 V at ss and −40 °C, over the 1.3 V of mux_gate_high_max. The fixed tail current into a low resistor also left a gate swing of 0.36 to 0.38 V at ff, 1.71 V and 85 °C and at ss with res low, and the off tap device then sat above its threshold less 0.1 V on every tap (−92 mV on main).

The fix is the pair of references above: the level as a bandgap voltage times a resistor ratio, and the tail as a bandgap voltage over a resistor unit, so the swing does not move with the res corner. The gate high now stays within 1.264 to 1.280 V and the main tap's off-device margin is at least 37 mV at the seven conditions in the table (drv_op runs there). The own rows mux_gate_high_min_hot_low, mux_gate_high_max_cold and drv_*_vgs_hot_low in signoff/lane.toml hold the crossings that can be written on a locked corner. The cost is 4.4 mW at tt (doc/notes/cml-tau.md).

## Headroom

The level change moves the tap headroom in a known way. The off device sees VGS = VGS(on) − gate swing, so its margin does not depend on the gate level at all. The tail DAC drain sits at the gate high less VGS(on), and the on device's VGD is the gate high less the lowest output. A fixed gate high therefore gives more VGD margin at tt and ff than the supply-tracking level did and less tail headroom there, and it leaves ss where it was. The drv_* rows hold at every corner (doc/notes/drv-headroom.md).

An earlier version of this note said that the rows hold at tt and ff with the level tracking vdd. The drv_op runs with the real clock tree confirmed it for that design, but they also showed that the least margin was on the off device at ff (17 mV on the main tap), not at ss where the rows used to run, because at ff the resistors are low and the fixed tail gave the smallest gate swing. With the tail from the bandgap reference the main tap's off-device margin is 127, 76 and 175 mV at tt, ss and ff (drv_op runs above), and the least is now at ss.
