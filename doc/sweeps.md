# Longer sweeps

`make sweep` runs the runs below, which are too long for CI. Each result names its run, and a run that fails is recorded here as well.

## DCC loop closed in one transient

benches/dcc_closed.sp closes the DCC loop in one 1.5 µs transient at tt: the clock from the 50 ohm source through clkrx, dcc_delay and clkbuf with the mux slices, the retimer and the divider on it, duty_detect and a StrongARM, with rtl/dcc_loop.sv in Icarus through d_cosim on a bench word clock. The detector starts from its operating point, with no preset, so every decision is taken 62.5 ns after the code that it judges, as on the part. The deck prints the code and the comparator's answer at each strobe, and benches/replay.py replays those answers into the RTL on its own.

| Input duty | Decisions | Final code | done / fail | Duty of ck_mux − ckb_mux at 1.49 µs | Replay mismatches | CPU |
|---|---|---|---|---|---|---|
| 45% | 14 | 98 | 1 / 0 | 49.81% | 0 | 2969 s |
| 55% | 14 | 28 | 1 / 0 | 50.00% | 0 | 2967 s |

The two runs were started by hand with the commands of the `sweep` target, in parallel, in a copy of the working tree whose netlists, deck and RTL are those of commit 5d67e73 (its spice/dcc_delay.spice lacked two comment lines). The 45% run took the same 13 codes as the dcc bench's trim search at tt, 45% in the `.ci/run` of commit 4daed89 (end codes, SAR to 98, then 99 and back to 98), and a 14th decision as it went on tracking, so the preset of the trim search and the detector's own settling lead the loop to the same place. The estimate of about 15 CPU minutes for such a run was low by a factor of three.
