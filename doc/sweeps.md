# Longer sweeps

`make sweep` runs the runs below, which are too long for CI. Each result names its run, and a run that fails is recorded here as well.

## DCC loop closed in one transient

benches/dcc_closed.sp closes the DCC loop in one transient: the clock from the 50 ohm source through clkrx, dcc_delay and clkbuf with the mux slices, the retimer and the divider on it, duty_detect and a StrongARM, with rtl/dcc_loop.sv in Icarus through d_cosim on a bench word clock. The detector starts from its operating point, with no preset, so every decision is taken 62.5 ns after the code that it judges, as on the part. The deck prints the code and the comparator's answer at each strobe, and benches/replay.py replays those answers into the RTL on its own.

The target runs tt and ss, each for 45 % and 55 % inputs, with one ngspice run a case. tools/corner_deck.py writes each case's deck with the corner's models, temperature and supply as signoff/lane.limits.toml gives them (ss is 1.71 V, 85 °C, res and cap high). The transient lasts 2 µs, which holds 19 strobes. A case can be run alone, for example `make sweep SWEEP_CORNERS=ss SWEEP_DUTIES=0.45`.

| Corner | Input duty | Run | Decisions | Done at | Code at the end | done / fail | Duty of ck_mux − ckb_mux at the end | Replay mismatches | CPU |
|---|---|---|---|---|---|---|---|---|---|
| tt | 45% | 1.5 µs, 5d67e73 | 14 | code 98 | 98 | 1 / 0 | 49.81% | 0 | 2969 s |
| tt | 55% | 1.5 µs, 5d67e73 | 14 | code 28 | 28 | 1 / 0 | 50.00% | 0 | 2967 s |
| tt | 45% | 2 µs, 8add1c6 | 19 | decision 12, code 98 | 99 | 1 / 0 | 50.06% | 0 | 1928 s |
| tt | 55% | 2 µs, 8add1c6 | 19 | decision 12, code 28 | 27 | 1 / 0 | 49.87% | 0 | 1924 s |
| ss | 45% | 2 µs, ae6a747 | 19 | decision 12, code 99 | 100 | 1 / 0 | 50.06% | 0 | 1577 s |
| ss | 55% | 2 µs, ae6a747 | 19 | decision 12, code 27 | 28 | 1 / 0 | 50.06% | 0 | 1625 s |

The 1.5 µs runs were started by hand with the commands of the `sweep` target of that time, in parallel, in a copy of the working tree whose netlists, deck and RTL are those of commit 5d67e73 (its spice/dcc_delay.spice lacked two comment lines). The 45% run took the same 13 codes as the dcc bench's trim search at tt, 45% in the `.ci/run` of commit 4daed89 (end codes, SAR to 98, then 99 and back to 98), and a 14th decision as it went on tracking.

The 2 µs runs are `make sweep SWEEP_CORNERS=C SWEEP_DUTIES=D`, one for each corner and duty, started two at a time on 2026-12-21: the ss pair on commit ae6a747 and the tt pair on commit 8add1c6, whose deck and RTL are the same. CPU is the user time of each ngspice run. Every one reached done at decision 12 after one move and its reversal, and then went on tracking between the code at done and its neighbour, so the code at 2 µs is one away from the code at done.

Their first 13 codes and decisions are those of the dcc bench's trim search at the same corner and input (the nominal runs of `signoff sim signoff/lane.toml dcc --corner C --at duty_in=D`, 2026-12-21): the SAR ran 0, 127, 64, 96, 112, 104, 100, 98 and 99 at ss for 45%, 0, 127, 64, 32, 16, 24, 28, 26 and 27 at ss for 55%, the same codes as the 1.5 µs run at tt for 45%, and 0, 127, 64, 32, 16, 24, 28, 30 and 29 at tt for 55%, each followed by the same tracking. So the trim search's preset and the detector's own settling lead the loop to the same place.

The end duty is one period's, and the deck read it from crossing times near the end of the run, which the measure keeps to seven digits (1 ps). The period then read 781 ps instead of 781.25 ps, so each duty figure in the table is good to about 0.13 %, which is why three runs at different codes show 50.06 %. The deck now takes the high phase and the period as differences (trig and targ), which keep their digits, but no case has been run again with it.
