# Duty-cycle corrector delay (dcc_delay)

## Design

The DCC delays the rise of ck and the fall of ck by different amounts. Each edge goes through its own current-starved inverter, and the 7-bit code moves current from one to the other.

- **Bias.** A beta multiplier (nfet 4/1 and 16/1, a res_high_po of w=1.41 l=20, pfet mirror of 38 unit devices) gives about 18 µA. Its current goes as 1/(k'R²), which falls with mobility and rises with resistance. This holds the starving current within 10% from ss at 85 °C to ff at −40 °C, where a resistor or Vgs bias moves by 1.6×. A weak start-up branch pulls pbias low until nbias rises.
- **Steered DAC.** Unit pfets (w=0.42 l=2, about 0.47 µA each) mirror pbias. Base legs of 127 units feed each of the two references, starve_a and starve_b. Each code bit steers 2^i units to starve_a when set and to starve_b when clear. Ia therefore runs from 127 to 254 units as the code rises and Ib falls by the same amount.
- **References.** Each reference is an nfet (w=3 l=0.5) under a dummy of the input switch (w=1.5 l=0.15), with a 15 × 15 µm MIM capacitor against gate kick.
- **Delay stages.** ck and ckb each drive one inverter whose pull-down is the input nfet over a starving nfet (w=3 l=0.5) biased from starve_a (ck path) or starve_b (ckb path). The pull-up is not starved. An inverter after each starved node turns its slow ramp into a sharp edge.
- **Edge merge.** A NOR latch is set by the delayed rise of ck and reset by the delayed rise of ckb. A cross-coupled pair after it pulls q and qb into antiphase, because the latch moves qb one gate before q on set and q one gate before qb on reset.

The duty shift goes as 1/Ib − 1/Ia. With the currents steered between 1× and 2×, the slope at the end codes is 1.25 times the mean, against 2 times for a single current swept over the same span.

| Port | Direction | Notes |
|---|---|---|
| ck, ckb | in | from clkrx |
| code0 … code6 | in | CMOS, code6 MSB, static |
| out, outb | out | out in phase with ck, duty rises with the code |
| vdd, vss | supply | |

## Results

Bench `benches/dcc_sweep.sp`: clkrx, dcc_delay and clkbuf in their real load, 50% input, every code, duty taken at ck_mux. The mux clocks drive the `driver` level (three biased mux slices, taps at full codes, termination at code 8, pads and 100 ohm), the retime clocks drive the retime block with its outputs on the mux data pins, and ck_div drives the four-stage divider. Command: `signoff sim signoff/lane.toml dcc_sweep --corner C`.

| Corner | dcc_min_pct | dcc_max_pct | dcc_range_pct | dcc_span_pct | dcc_max_step_pct | dcc_min_step_pct | duty at code 64 (%) | dcc_code_50 |
|---|---|---|---|---|---|---|---|---|
| tt | −10.38 | +10.30 | 10.30 | 10.38 | 0.207 | 0.140 | 50.83 | 58 (49.97%) |
| ss | −10.66 | +10.53 | 10.53 | 10.66 | 0.215 | 0.145 | 50.56 | 60 (49.98%) |
| ff | −10.58 | +10.40 | 10.40 | 10.58 | 0.208 | 0.139 | 51.39 | 55 (50.05%) |

Every step is positive, so the code is monotonic at each corner. The range stays within 10.3 to 10.7% from tt to ss, inside the window of 8 to 12%. The largest step (0.21%) is at the end codes, where the 1/I slope is steepest. The lane takes dcc_code_50, the code whose ck_mux duty is nearest 50%, at each corner.

Code 64 leaves ck_mux 0.6 to 1.4% high, so the tt code for 50.0% is 58. With an ideal clock and a 30 fF load, dcc_delay alone gave 49.9% at code 64 (quick bench, tt) and clkrx adds 0.2%, so most of the offset comes from the clkbuf and its load. The loop finds its own code, and the range is measured from code 64, so the offset only costs about 1% of range on the low side.

The deck runs one short transient per code from the op of that code and takes the high phase of the second period over the source period. At ss the duty of the second period was within 0.035% of the same period of the retime data pattern in longer runs, smoothly over the codes, and steps of 5 ps at most kept the steps within 0.006% of a run with 2 ps steps. A single transient that steps through the codes saves nothing, because after a code change the DAC references settle with a time constant near 1.2 ns, and 1% of a step takes about ten periods. The sweep took 864, 769 and 1457 CPU s at tt, ss and ff, with the machine loaded by about six other runs. The clock path alone, the same deck without the loads run directly in ngspice, takes 102 CPU s at tt, so the load takes nearly 90% of the time. The old light bench took 724 CPU s at tt with three periods per code.

## End codes and the divider

Bench `benches/dcc_ends.sp` runs clkrx, dcc_delay at code 0 and at code 127 and clkbuf in the same real load as dcc_sweep, with inputs of 45% and 55%. The divider chain is the one on ck_div. Reset is released at 2 ns, and from 8 ns each divided clock must show two periods of the 80 MHz output with every period at exactly 2, 4, 8 and 16 clock periods (within a quarter of a clock period). Command: `signoff sim signoff/lane.toml dcc_ends --corner C`.

| duty_in | Code | Shortest ck_mux phase at tt (ps) | at ss (ps) | at ff (ps) | Divider faults |
|---|---|---|---|---|---|
| 0.45 | 0 | 273.9 | 260.0 | 278.9 | 0 |
| 0.45 | 127 | 344.5 | 350.5 | 337.2 | 0 |
| 0.55 | 0 | 355.9 | 357.5 | 357.6 | 0 |
| 0.55 | 127 | 262.1 | 253.5 | 258.4 | 0 |

The deck prints dcc_ends_short_phase_ps = 262.06, 253.49 and 258.41 and dcc_ends_failures = 0 at tt, ss and ff. The shortest phase stays above the 240 ps that div2 is designed for. The runs took 288, 196 and 261 CPU s.

## Failures met

- **Cascaded starved stages (quick bench, all corners).** The first cut starved the pull-down of two inverters in a row (Ia in the first, Ib in the second). The trip point of the second stage moved with Ib, so both currents set the delay of the rising edge, the range was nonlinear, and at ss code 0 the output stopped toggling. The cell moved to one starved stage per input.
- **DAC mirror ratio moved with the corner (quick bench).** The mirror master was one pfet of w=16 and the legs were w=0.42. The narrow legs carried 150 µA at ss and 245 µA at ff for a reference of 17 to 19 µA, and the range spread from ±12% to ±20%. Building the master from the same unit device brought the DAC current to 85 to 94 µA at every corner.
- **Pull-up starving through an nfet copy (quick bench, tt).** Starving both edges of one inverter needed a pfet reference, which took its current from an nfet copy of starve_b. The pfet reference needed 1.36 V of Vsg, the copy was left in triode, and the pull-up current was 51 µA at ss and 73 µA at ff against 91 µA in the nfet reference. The starving device next to the output also traded charge with its inner node, and the output stopped toggling. The latch merge needs only nfet references and fixed both.
- **Latch offset and hysteresis (quick bench, tt and ss).** With a weak cross-coupled pair (1/0.5) after the latch, code 64 gave 48.1% at tt and 46.1% at ss. A strong pair (4/2) latched at ss and code 0 gave 20.8%. The cell uses 2/1 (49.9% at tt and 48.7% at ss with an ideal clock).
