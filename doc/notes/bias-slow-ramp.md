# The slow ramp of the bias start-up bench

bias_startup judges the bias cell's start-up by three ramps of the supply from zero. The slowest of them was a DC sweep of vsup in 36 steps, meant as a ramp far slower than the core, each point started from the last. It checked nothing.

## Cause

With the kit's `ngbehavior=hsa`, ngspice solves every point of a DC sweep as a new operating point from its first guess, not from the last point. The deck's nodesets on the core, which are there for the reference operating point, reach every one of those points too. The sweep's last point, the only one read, was therefore the reference operating point again, and start_ratio_slow read exactly 1 in every run of the bench. Two earlier observations fit this: without the start-up device the sweep still ended at the working state (notes "False operating points of the bias core" and "Mux slice gate levels over corners"), and 21 of the 37 points at tt went through gmin stepping, which a point started from its neighbour 50 mV away would not need.

The sweep also took about two thirds of each run (5.3 of 8.0 CPU s at tt, ngspice alone).

## Fix

The sweep is replaced by a third transient, a 1 ms ramp of the supply and the reference current with uic, read as the mean over its last 2 µs like the 100 µs ramp. The row's text names the three ramps.

We ran `signoff sim signoff/lane.toml bias_startup -j 1` (15 runs: tt, ss, ff, the 10 samples and tt at −40 and 85 °C). Every printed figure was the same as in the run before the change, except slice_ref_slow_ua and start_ratio_slow in sample 3, which went from 99.1785 µA and 1 to 99.1749 µA and 0.999964. That is the value that the 2 µs and 100 µs ramps of that sample already gave, so start_ratio_worst and every row stayed the same. settle_fast_us, settle_long_us and bias_settle_us did not move.

With the start-up device left out (cells of the tt run, xsu commented out), the 1 ms ramp ends at the working state (116.555 µA, the operating point's value), as the sweep did. The 2 µs and 100 µs ramps still end at 0.090 and 0.380 of it, so the fault tests/faults/bias_no_startup.patch is caught as before.

| Run (ngspice alone, one at a time) | CPU s before | CPU s after |
|---|---|---|
| tt | 7.8 | 4.3 |
| ff | 14.2 | 4.9 |
