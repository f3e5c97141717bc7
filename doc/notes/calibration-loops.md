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

The duty that counts is that of ck_mux − ckb_mux, because the select switches of a mux slice steer at the crossing. At ff the single-ended duty at VDD/2 is 1.3 % off when the differential duty is within 0.12 %, since the rising and falling edges of the tree differ. The detector balances the means of both, which tracks the differential duty.

## What failed

- The first detector (2 kohm and 3 pF, then 20 kohm and 0.27 pF) settled within the loop's 62.5 ns at ss but left 1.8 mV of ripple at ff, because res_high_po and the MIM move its time constants by 1.8 times between the two corners. The capacitors were raised by 1.45 times: the ripple is now 0.88 mV at ff and the settling 83 ns at ss, within the strobe interval but past the 62.5 ns that the loop leaves, so at ss a decision sees up to about 2 % of the last step. The logic bench's detector has the circuit's time constants, and its 53 % case still ends within one code of the ideal. Three sections would meet both with less capacitance, at the cost of a second ripple node to preset in the dcc bench.
- With the NAND latch on the StrongARM outputs directly, the typical offset was +4.6 mV at 0.9 V and +14 mV at 1.3 V, because the held latch loads its two outputs unequally. Two inverters on each side took it to 0.04 mV.
- The replica and REXT nodes carried unequal capacitance, so the StrongARM's kickback moved them differently and read the replica 2.4 to 4.8 mV high with the inputs either way round, which the swap cannot cancel. A 0.45 pF MIM from each comparator input to the supply brought the two thresholds within 0.25 mV.
- In the dcc bench, alter on the code sources did not survive the reset that each pass then made for its presets, so every strobe ran at code 0. The code levels are parameters now. Only the strobe pass resets, and the first pass alters the code sources in place on the circuit that the last strobe left.
- The op listing of each transient names the node strobe, which the replay parser took for a record. The records are printed as decision lines.
- The first whole run of the mismatch samples (`.ci/run` of commit 5d67e73, stopped once its dcc runs were in) spread the duty at ck_mux − ckb_mux for a 45% input from 28.3 to 38.2% at code 0 and from 49.2 to 58.6% at code 127, so sample 3 could not reach 50% and its loop failed at the end check. The kit's devices take their mismatch as 1/sqrt(w l mult), where mult is a parameter of the kit's subcircuit and not ngspice's m, and every instance here set m alone: a DAC leg of 127 units drew the mismatch of one unit. Every instance with m now sets mult to the same count, as the kit's schematic symbols do. The nominal runs do not change, because mult enters only the mismatch terms.
