# False operating points of the bias core

The bias cell's bandgap core runs two branches of half a slice leg each into a resistor string of 8 units, one branch with Q1 and the other with eight PNPs behind one more unit (xr1). The error amplifier (the 16/2 lvt pair xba/xbb) compares the two string taps ta and tb and drives pgb through xn5. At the operating point Q1 carries 15 to 30 µA and the slices take about 117 µA at tt.

## Cause

With both PNPs off, the two branches are two equal resistor strings, so ta and tb are equal and the amplifier sees no error. The PNPs give a useful error only above some tens of nA (about 63 nA of Q1 current for a 3 mV offset at −40 °C). The old start-up compared a quarter of a branch with iref/32 and let go at about 12.5 µA a branch, where both PNPs are still off, so the amplifier's offset alone decided where the core went. With a negative offset the core stayed at the start-up's own threshold (slices at about 25 µA) or sat on an equilibrium with Q1 at a few tens of nA (slices at 44 to 74 µA). A voltage threshold on na does not help. The false state with Q1 at 63 nA has na at 0.748 V at −40 °C, above the 0.669 V of the working state at 85 °C, so no fixed voltage separates them at both ends of the range.

## Fix

The start-up now releases on Q1's own current. xss copies a quarter of a branch into sx, from which xsn takes iref/128, through 16 resistor units, so v(sx) − v(ta) is 4 R times Q1's current less iref/32 at every temperature. A comparator (xsa/xsb with the mirror xsc/xsd) weighs sx against ta and a gain stage (xse/xsf) takes sv to a rail, so xsu is fully off at the operating point. The sx side of the pair is 3 to 2 wider, which keeps the start-up on at zero current, when both inputs sit at 0 V. The release comes at 4.0 to 5.7 µA of Q1 current at the corners from −40 to 85 °C, and at 2.1 to 7.7 µA in 20 mismatch samples at each end of that range, against 15 to 30 µA at the operating point. The start-up adds 11 to 16 µA of supply current and 16 resistor units.

The operating point does not move. These are the op currents of the bias cell under the driver load of the bias_startup deck, before and after the repair:

| Corner | Tap legs (µA) | Slice legs (µA) | Supply (mA) before / after |
|---|---|---|---|
| tt | 94.2441 | 116.5550 | 33.5615 / 33.5746 |
| ss | 91.2247 | 99.7020 | 30.9171 / 30.9281 |
| ff | 95.5331 | 139.2550 | 36.2234 / 36.2392 |

Every tap and slice current was the same to the digits shown. `signoff sim signoff/lane.toml drv_op --corner tt` printed the same 86 figure lines before and after, and `signoff sim signoff/lane.toml swing --corner tt` differed only in the seventh digit of four of its 219 (pre_full_tau_ps 48.1795 against 48.1802 ps).

## Bench

bias_startup compares the slice current after three ramps of the supply from zero with the operating point: a 2 µs ramp, a 100 µs ramp and a 1 ms ramp. The 1 ms ramp replaced a DC sweep in 36 steps, which checked nothing (note "The slow ramp of the bias start-up bench"). The operating point starts from nodesets at the working state. A plain operating point can itself land in a false state (the old core reached 52 µA from the deck's own op with −0.5 mV of offset), and a ramp judged against it would then pass. The transients start with uic, so the nodesets do not reach them. The deck also prints Q1's current at the reference (ref_pnp_ua), which is 15 to 30 µA in the working state and under 1 µA in every false one met.

The rows are bias_startup at the three corners, bias_startup_mismatch on 10 fixed-seed samples at tt, bias_startup_temp at −40 and 85 °C at tt (the slow and fast corners already sit at 85 and −40 °C), and bias_settle. The old core failed 5 of the 10 samples of this bench, so 10 samples let a core with that fault through with a chance of about 0.1 %. Fixed-seed samples reach only about 2 sigma, which the forced offsets below cover.

| Run | CPU s |
|---|---|
| tt, ss, ff | 6.8, 6.3, 8.1 |
| tt samples 1 to 10 | 6.0 to 7.1 each, 65.7 together |
| tt at −40 and 85 °C | 9.1, 5.7 |
| all 15 runs | 101.6 |

These are ngspice plus bias_settle.py, rerun one by one from the run folders of `signoff sim signoff/lane.toml bias_startup -j 2 --out build/signoff/bias_final` (2026-12-21), where every row held. signoff's own run times include the wait for a free core.

## Settling

The sequencer waits BIAS_SETTLE, 256 ck80 cycles (3.2 µs), after reset before it starts the loops. bias_settle takes the time from the end of each ramp until the slice current stays within 1 % of the operating point. It was 0 µs at tt, ss and ff, at −40 and 85 °C and in every sample, because the core follows a 2 µs ramp and is within 1 % when the supply arrives. With a 10 ns supply step (a scratch deck with the same load) the slices overshoot to 2.5 times their current at ss and settle to 1 % in 0.31 µs at ss, 0.18 µs at tt and 0.16 µs at ff.

## Offsets and operating points

Forced offsets were run in two clones of the repository (`git clone /work/bias /tmp/bias_vos_p3` and `_n3`), where spice/bias.spice had xba's gate moved to a new node tos and `vos tos ta dc 3m` (or `-3m`) added before `.ends bias`. In each, `signoff sim signoff/lane.toml bias_startup --corner tt --samples 0 -j 1 --out build/signoff/vos` (2026-12-21) ran tt at 27, −40 and 85 °C. Every ramp ended at the operating point (start_ratio_worst 1):

| Offset | 27 °C | −40 °C | 85 °C |
|---|---|---|---|
| +3 mV | 122.47 µA | 125.90 µA | 118.50 µA |
| −3 mV | 110.52 µA | 113.64 µA | 106.89 µA |

A scratch deck with the same load searched for other DC solutions. The operating point was started from 23 sets of nodesets: the zero-current state, the old core's two false states (25 µA and 52 µA with −0.5 mV), and nine snapshots of a power-on with the supply stepped to its value, each also with the start-up forced off (sv at the supply, c1 at 0 V). With ±3 mV at 27, −40 and 85 °C at tt, and with −3 mV at ss and ff at −40 and 85 °C, all 230 operating points found the one working state of their case. The old core, from the same 23 starting points with −3 mV at tt, found three solutions at −40 °C (113.6 µA, 74.4 µA with Q1 at 63 nA, and 24.4 µA) and three at 85 °C (106.9, 44.0 and 25.6 µA).

## DCC bench

The dcc bench at tt (45 %, mismatch sample 2) had landed the old core in a false state under KLU (the start-up sense node at 0.73 V, 19.6 mA of supply against 33.3 mA). A copy of that run's deck ran the operating point at 11 DCC codes on the way of the search, for samples 1 to 6, with Sparse, KLU, and KLU without the direct Newton attempt. The old core reproduced the false state in sample 2 (2 of 11 codes under KLU, 10 of 11 without the Newton attempt) and sat in one in sample 4 (6 of 11 under KLU, 11 of 11 under Sparse). The repaired core reached its working state in all 198 operating points. The new devices draw the mismatch in another order, so a sample number names other devices than before. The full dcc bench with samples was not run.

## Faults

tests/faults/bias_no_startup.patch leaves xsu out. On a clone with it applied, `signoff sim signoff/lane.toml bias_startup -j 2` (2026-12-21) failed every row: bias_startup at 0.090 (tt, 2 µs ramp), bias_startup_mismatch in 7 of 10 samples, bias_startup_temp at 0.094 and 0.136, and bias_settle at 6.0 to 6.1 µs. The operating point from the nodesets still found the working state. Without the start-up the DC sweep alone ended at the working state at every corner, so the transients are what catch that fault. The 1 ms ramp that replaced the sweep also ends at the working state without the start-up (116.555 µA at tt), so the 2 µs and 100 µs ramps still catch it.

The old start-up, on the new bench in another clone, failed bias_startup at tt and ff (0.373 and 0.403), five of ten samples (0.218 to 0.241), bias_startup_temp at −40 °C (0.349) and bias_settle at every corner (3.7 to 6 µs).
