# Calibration blocks and loops

The termination and the DCC are closed by the logic around two untrimmed StrongARM comparators. The DCC compares the averages of ck_mux and ckb_mux from an RC duty detector at the mux clock pins; the termination compares a replica of one side, ten times its resistance, with a 500 ohm precision resistor on the REXT pin, both fed 1.2 mA. The logic strobes a comparator, takes its answer through two flip-flops and applies the next code three word clocks after the strobe, so the analog side has 62.5 ns before the next strobe, 8 word clocks (100 ns) after the last.

## Blocks

| Block | Design | Figures, tt / ss / ff |
|---|---|---|
| duty_detect | two RC sections a side: 2.0 kohm and 4.3 pF, then 20 kohm and 0.39 pF | ripple 0.47 / 0.27 / 0.88 mV, 1 % settling 64 / 83 / 49 ns |
| strongarm | nmos pair 2 x 8/0.5 um, precharged pair drains, buffered NAND SR latch | decision with 1 mV 0.64 / 0.79 / 0.53 ns; offset 3 sigma 6.6 mV at 0.9 V, 8.4 mV at 1.3 V (30 samples, tt) |
| term_replica | one side of term with every leg ten units in series and its switch a tenth as wide, plus a half leg on its own line; two 1.2 mA sinks mirrored from the bias cell's 100 uA diode; four switches that swap the comparator inputs | drop 0.61 V, REXT 0.61 V, replica/10 with the half leg off within 0.008 % of term at the same code, half leg 0.509 of a code step at worst |

The detector figures are from `signoff sim signoff/lane.toml duty_detect --corner C` after the resize below, the comparator figures from `signoff sim ... strongarm --corner C` and `... strongarm --corner tt --samples 30`, the replica figures from `signoff sim ... term_replica --corner C`.

The termination loop runs two searches on the replica's half codes, one with the comparator's inputs straight and one with them swapped. Each ends on its own flip code, one at −offset and one at +offset, so their centre is the replica's crossing with the offset cancelled, to within a quarter of a termination code. The loop applies the termination code nearest that centre. The swap cannot cancel the mismatch of the replica's and REXT's sinks, nor the replica's tracking error, which stay in the budget with half a termination step.

A single pair of strobes on one trial code, which the first loop used, only tells that the difference is under the offset. With 15 mV of offset, 0.75 to 0.95 of a step, that loop stopped one code under the nearest at ss and ff (51.73 and 52.09 ohm, model bench in the `.ci/run` of 4daed89). Two whole-code searches do not settle it either, because their centre falls on a half code whenever the flip codes differ by an even number. With the replica's half leg held off in a copy of the logic bench, the nominal case lands at code 4 at ff (48.33 ohm, −3.3 %) and at 14 at ss, one code from the crossing at 3.06 and 13.22.

## Loops in transistors

The rl bench closes the termination loop in transistors as one transient with term_loop in Icarus through d_cosim, and then measures the driver at the loop's code. The note Termination loop in transistors gives its design, results and the termination budget.

The dcc bench closes the DCC loop in transistors within one sample: the clock path from the 50 ohm source through clkrx, dcc_delay and clkbuf with the three mux slices, the retimer and the divider on it, the detector and a StrongARM. Each strobe is two short transients at the code. The first finds the means of ck_mux and ckb_mux over one period and the first section's time constant from its slope. The second presets the detector to the settled value that those give and strobes once. The deck prints every decision, and a post script replays them into rtl/dcc_loop.sv in Icarus and counts the strobes at which the RTL would have applied another code. A full search is 13 strobes (two end codes, seven SAR bits, four tracking decisions).

The dcc_preset bench holds that preset against a detector that has settled on the real clocks for 64 periods at a code near the trip point. The preset at the strobe is within 1.76, 2.34 and 3.06 mV of the settled detector at tt, ss and ff, against half a DCC step (3.6 mV) at the detector (DCC preset against a settled detector). The transients of the whole loop at tt and ss, with the detector settling on its own between strobes, take the same codes and decisions as the trim search (Longer sweeps).

## Loops on the model

The model and lane benches close the RTL's loops in Icarus around each corner's measured curves. Their detector is two RC sections whose parts are measured at the corner by an AC run of duty_detect from the corner's netlist, with the StrongARM's gates on avg_p and its strobe low. The fits at 5, 10 and 15 MHz agree within 0.01 %, and the bench stops if they differ by more than 3 %.

| Corner | r1 | c1 | r2 | c2 | DCC codes, nominal / 45 % / 55 % |
|---|---|---|---|---|---|
| tt | 1998 ohm | 4.297 pF | 19965 ohm | 0.404 pF | 63 / 97 / 29 |
| ss | 2322 ohm | 4.831 pF | 23299 ohm | 0.456 pF | 63 / 94 / 32 |
| ff | 1678 ohm | 3.793 pF | 16671 ohm | 0.356 pF | 62 / 100 / 25 |

The parts and codes are from `signoff sim signoff/lane.toml model --corner C` on commit f8b198c, 2026-12-21. The loops were also rerun by hand in Icarus on the curves that those runs wrote, with the parts of tt in their place, and gave the same DCC codes in every closed-loop case at every corner.

The duty that counts is that of ck_mux − ckb_mux, because the select switches of a mux slice steer at the crossing. At ff the single-ended duty at VDD/2 is 1.3 % off when the differential duty is within 0.12 %, since the rising and falling edges of the tree differ. The detector balances the means of both, which tracks the differential duty.

## What failed

- The first detector (2 kohm and 3 pF, then 20 kohm and 0.27 pF) settled within the loop's 62.5 ns at ss but left 1.8 mV of ripple at ff, because res_high_po and the MIM move its time constants by 1.8 times between the two corners. The capacitors were raised by 1.45 times: the ripple is now 0.88 mV at ff and the settling 83 ns at ss, within the strobe interval but past the 62.5 ns that the loop leaves, so at ss a decision sees up to about 2 % of the last step. The logic bench's detector has the circuit's time constants, and its 53 % case still ends within one code of the ideal. Three sections would meet both with less capacitance, at the cost of a second ripple node to preset in the dcc bench.
- With the NAND latch on the StrongARM outputs directly, the typical offset was +4.6 mV at 0.9 V and +14 mV at 1.3 V, because the held latch loads its two outputs unequally. Two inverters on each side took it to 0.04 mV.
- The replica and REXT nodes carried unequal capacitance, so the StrongARM's kickback moved them differently and read the replica 2.4 to 4.8 mV high with the inputs either way round, which the swap cannot cancel. A 0.45 pF MIM from each comparator input to the supply brought the two thresholds within 0.25 mV.
- In the dcc bench, alter on the code sources did not survive the reset that each pass then made for its presets, so every strobe ran at code 0. The code levels are parameters now. Only the strobe pass resets, and the first pass alters the code sources in place on the circuit that the last strobe left.
- The op listing of each transient names the node strobe, which the replay parser took for a record. The records are printed as decision lines.
- The first whole run of the mismatch samples (`.ci/run` of commit 5d67e73, stopped once its dcc runs were in) spread the duty at ck_mux − ckb_mux for a 45% input from 28.3 to 38.2% at code 0 and from 49.2 to 58.6% at code 127, so sample 3 could not reach 50% and its loop failed at the end check. The kit's devices take their mismatch as 1/sqrt(w l mult), where mult is a parameter of the kit's subcircuit and not ngspice's m, and every instance here set m alone: a DAC leg of 127 units drew the mismatch of one unit. Every instance with m now sets mult to the same count, as the kit's schematic symbols do. The nominal runs do not change, because mult enters only the mismatch terms.
- The model and lane benches took the detector's parts from duty_detect at tt and used them at every corner, so the model's loops never saw the slower detector of ss. The parts are measured at the bench's corner now (Loops on the model).
- The row dcc_preset_error compared the preset at the strobe with the clock means that made it, so it could only confirm the preset. It now reads the dcc_preset bench, which compares the preset with a settled detector (DCC preset against a settled detector).
- `signoff sim signoff/lane.toml dcc --corner ss --at duty_in=0.45` (2026-12-21) also ran the ten mismatch samples at ss, which the sign-off runs at tt only, and two of them stopped at the first strobe, code 0. In sample 6 the period after the second rise of ck_mux ended at 2.61 ns, past the first pass's 2.6 ns run. In sample 10 ck_mux crossed VDD/2 once, with a 9 ps pulse at 1.92 ns, within that run. A copy of sample 10's deck run for 8 ns at code 0 gave a clean clock (second rise at 1.76 ns, 260 ps high), but its bias core solved to another operating point (xdrv.xbias.na at 0.29 V against 0.67 V in the bench), so the two runs do not yet say which state the bench's failure belongs to. Both are open, and the dcc bench's first pass still ends at 2.6 ns.
