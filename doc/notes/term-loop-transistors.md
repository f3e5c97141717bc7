# Termination loop in transistors

The termination loop is closed in one transient of benches/term_loop.sp. The deck holds the replica, the bench's 500 ohm REXT on its own pad cell, the bias cell's input diode, a StrongARM with the synchroniser's flip-flop on q, and the term cell on the same code lines as the replica. rtl/term_loop.sv runs in Icarus through d_cosim (wrapper benches/term_cosim.sv, built by the deck) on an ideal 80 MHz word clock, with a bench reset and start pulse. The logic drives code, half, swap and the strobe through dac bridges and a gate's output resistance (1 kohm on the code lines, 300 ohm on the strobe), and reads q through an adc bridge at mid supply. Every strobe therefore comes 62.5 ns after the code or swap that it judges, on the charge that the last decision left on the 0.45 pF holds.

The deck prints each of the 14 decisions with its code, half, swap, answer and the comparator input 1 ns before the strobe reaches mid supply. It reads the side resistance and the final state 12.5 ns after done.

The rl bench (benches/rl.py) runs that deck at its corner, feeds the recorded answers to term_loop alone in Icarus and compares the codes, halves and swaps with those that the transient applied. It then runs benches/rl.sp, the whole driver with its termination at the loop's code, for the side resistance (op) and the return loss (AC). The same deck solves the replica at every strobe's code, half and swap, which gives the settled input that each strobe should have seen.

## Two decks

The Icarus co-simulation serves one analysis in an ngspice process. A second analysis (op or ac) after the transient prints "This VVP simulation has already run and can not be reused", and d_cosim then warns of mismatched port counts, which signoff counts as an error. An analysis before the transient uses the simulation up in the same way. The loop and the driver's operating points and AC are therefore two decks of one command bench.

## Driver in the transient

We ran the loop deck once with the whole driver, clock tree, retimer and divider of rl.sp added (static, sharing the replica's iref), at tt on 2026-12-21. It took 49.4 CPU s against 6.6 CPU s for the loop deck alone, and every decision and input matched to 1 µV. The driver is static in the loop and only adds cost, so it stays out of the transient, and the same small deck serves the mismatch samples.

## Results

| Corner | Loop code | Side | term_error_pct | Worst return loss | settle_code_uv | settle_swap_uv | CPU |
|---|---|---|---|---|---|---|---|
| tt | 8 | 50.204 ohm | 0.41 % | −16.38 dB | 5 | 5 | 21.2 s |
| ss | 13 | 50.322 ohm | 0.64 % | −17.09 dB | 11 | 3 | 17.9 s |
| ff | 3 | 50.142 ohm | 0.29 % | −15.72 dB | 0.5 | 3 | 31.2 s |

The figures are from `signoff sim signoff/lane.toml rl --corner C` (tt, ss and ff, 2026-12-21). The earlier rl bench took 71 to 129 CPU s a corner. At every corner the 14 decisions replayed through term_loop alone gave the same codes, halves and swaps, no strobe left q off a rail, and the loop ended done without fail on the code nearest 50 ohm.

## Settling

The single transient shows the settling. At every strobe the input differs from the replica's operating point at that code, half and swap by at most 11 µV after a code step and 5 µV after a swap, which is at the resolution of the printed inputs. The largest step is the first, 200 mV from the reset code to code 0. The input at the final state, only 12.5 ns after the last swap, was within 21 µV of its settled value at tt. The rows term_settle_code and term_settle_swap hold these figures under 500 µV at every corner, under a tenth of the smallest half-code step at the replica (5.3 mV, code 15 at ff).

## Budget

The loop's centre lands on a quarter of a termination code, and the nearest code is taken with ties to the lower code. The error from 50 ohm is made of:

- half a termination step, from the side resistances at the codes either side of the loop's code,
- up to three quarters of a step instead, when the centre falls exactly between two codes,
- the sinks' mismatch, 0.33 % sigma of the 0.6 V drop (2 mV), about 1 % at 3 sigma, which the swap does not cancel,
- the replica's tracking (track_error_pct).

The StrongARM's offset (8.4 mV at 3 sigma) is cancelled by the two searches, apart from the curvature of the replica's curve between the two flip codes.

| Corner | Code | Steps to the codes below and above | Half step | Three quarters | Tracking |
|---|---|---|---|---|---|
| tt | 8 | 3.27 %, 3.07 % | 1.64 % | 2.45 % | 0.0024 % |
| ss | 13 | 2.82 %, 2.67 % | 1.41 % | 2.11 % | 0.0081 % |
| ff | 3 | 3.90 %, 3.62 % | 1.95 % | 2.93 % | 0.0046 % |

The steps and tracking are from `signoff sim signoff/lane.toml term_replica --corner C` (2026-12-21). Half a step, 1 % of sinks and the tracking add up to 2.64 %, 2.42 % and 2.95 % at tt, ss and ff. With three quarters of a step in place of the half, the sum is 3.45 %, 3.12 % and 3.93 %, so a linear sum does not close at any corner.

A Monte Carlo on the same measured curves (`python3 tools/term_budget.py RUN.log`, 100,000 parts, seed 1, offset sigma 5 mV, sink sigma 2 mV, 2026-12-21) models the two searches and the centre exactly as term_loop does. It found 2 parts outside 3 % at tt (code 7, 3.68 %), none at ss and 1 at ff (code 2, 4.19 %). Every part outside had a sink error of 7.3 mV or more, 3.6 sigma. With the sink error within 3 sigma the worst part was 0.41 %, 2.03 % and 0.29 % at tt, ss and ff. With 10,000 parts there was no part outside at tt or ss, and 1 at ff (the same draw).

## Mismatch samples

The rows term_trim_error_mismatch, term_loop_fail_mismatch and term_replay_mismatch take 16 samples of the loop deck at tt, with mismatch in the replica, its sinks, the StrongARM and the term cell. A sample costs about 8 CPU s with its replay, so the 16 cost about 130 CPU s. Every sample must hold, so the samples screen the transistor loop against the Monte Carlo above rather than estimate a yield.

In samples 1 to 16 of `signoff sim signoff/lane.toml term_loop --corner tt --samples 20` (2026-12-21) every loop ended on code 8 without fail, and term_error_pct ran from 0.11 % to 0.62 %. The input at code 8 after the loop ran from −5.3 mV to +1.5 mV against −2.1 mV in the typical run, and every replay matched.

## What failed

- The first rl command ran the corner's decks at 1.8 V. The header that signoff writes sets the corner's vdd, but the decks' own `.param vdd=1.8` came after it and won, so ss gave 0.585 % at code 13 instead of 0.645 %. The command now drops the decks' own supply level.
- In one mismatch sample the strobe count, found as a mean of edges times the number of points, came out a little over 14, so the deck measured a fifteenth strobe that did not exist. The count is rounded now.
