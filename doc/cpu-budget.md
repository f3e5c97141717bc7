# CPU budget of the sign-off run

The sign-off is limited by CPU. signoff runs up to eight simulations at a time on this machine's eight cores, one ngspice thread each, so the spec stage lasts about the sum of its runs over eight, plus the tail of whichever long run starts last. Each fault then gets max(1, cores // faults) cores for its own reruns.

## Reference units

Machines differ by about 3.5 times per core, so `.ci/run` times a fixed deck, benches/cpu_reference.sp (a ring of 31 kit inverters at tt over 200 ns, about half a minute to a minute), once before the build and once after the sign-off. tools/bench_cpu.py prints every run's CPU in seconds and in units of the mean of the two timings, with sums by bench, and fails when the two timings are more than 25% apart. A unit is only meaningful when both timings of a run agree: on another machine of the same kind the deck took 58.9 and 64.9 CPU s with the machine otherwise idle, and 87.9 s with about 30 runs on its 8 cores.

The targets are shares of commit 963a74f on the same machine:

| Figure | Target |
|---|---|
| Sum of the spec stage's runs | 40% (dcc 35%, dcc_sweep 35%, lane and model together 50%, every other bench 40%) |
| Faults stage | 60% |
| Whole `.ci/run` | 45% |

## Against 963a74f

Both runs were made on one 8-core machine on 2026-12-22, each on a clean clone with an empty HOME and `CI=true`, with nothing else simulating:

- **before**: `.ci/run` of 963a74f, started at 14:24. That commit's `.ci/run` has no reference deck, so tools/bench_cpu.py of commit 3961bdb timed it just before (34.4 CPU s) and just after (40.0 s) the run. Four clones of the project were built (`make build`, about 20 CPU s each) on the same machine during its spec stage.
- **after**: `.ci/run` of 5ade3b9, started at 16:44, which timed the deck itself at 33.5 and 36.6 CPU s.

| Stage | Before | After | After, share of before in units | Target |
|---|---|---|---|---|
| Whole `.ci/run` (s) | 1799 | 1517 | 89% | 45% |
| signoff/driver.toml (s) | 149 | 102 | | |
| Lane spec stage, wall (s) | 1234 | 967 | | |
| Lane spec stage, sum of runs (s) | 9,419 | 7,282 | | |
| Lane spec stage, sum of runs (units) | 253.5 | 207.7 | 82% | 40% |
| Lane faults stage, wall (s) | 356 | 320 | 95% | 60% |

| Bench | Runs | Before (s) | Before (units) | After (s) | After (units) | Share | Slowest run before (s) | Slowest run after (s) |
|---|---|---|---|---|---|---|---|---|
| dcc | 26 | 2948 | 79.33 | 2169 | 61.87 | 78% | 180 (ff, 55 %) | 119 (ff, 45 %) |
| lane | 3 | 1236 | 33.27 | 940 | 26.82 | 81% | 566 (ff) | 379 (ff) |
| dcc_sweep | 3 | 1230 | 33.10 | 1071 | 30.55 | 92% | 564 (ff) | 482 (ff) |
| model | 3 | 1155 | 31.08 | 576 | 16.41 | 53% | 547 (ff) | 232 (ff) |
| dcc_ends | 4 | 471 | 12.68 | 433 | 12.34 | 97% | 130 (ff) | 119 (ff) |
| ser | 3 | 450 | 12.10 | 338 | 9.63 | 80% | 174 (ff) | 121 (ff) |
| term_loop | 16 | 332 | 8.94 | 336 | 9.58 | 107% | 23 | 27 |
| deemph | 3 | 275 | 7.41 | 276 | 7.88 | 106% | 146 (ff) | 148 (ff) |
| dcc_preset | 3 | 273 | 7.36 | 236 | 6.72 | 91% | 106 (ff) | 84 (ff) |
| swing | 5 | 156 | 4.20 | 151 | 4.30 | 102% | 41 (tt) | 33 (ff) |
| div2 | 3 | 141 | 3.80 | 123 | 3.50 | 92% | 63 (ff) | 49 (ff) |
| rl | 3 | 141 | 3.79 | 141 | 4.01 | 106% | 70 (ff) | 60 (ff) |
| bias_startup | 15 | 125 | 3.36 | 67 | 1.91 | 57% | 13 (ff) | 6 (tt) |
| drv_op | 4 | 124 | 3.35 | 48 | 1.38 | 41% | 73 (ff) | 18 (ss) |
| strongarm | 33 | 120 | 3.23 | 130 | 3.70 | 115% | 5 | 5 |
| clkrx | 12 | 114 | 3.07 | 119 | 3.41 | 111% | 10 | 12 |
| logic | 1 | 89 | 2.40 | 91 | 2.60 | 108% | 89 | 91 |
| term_replica, duty_detect, wordport | 7 | 38 | 1.03 | 37 | 1.04 | 101% | | |
| all | 147 | 9,419 | 253.5 | 7,282 | 207.7 | 82% | | |

By the targets' groups the after run stands at 78% for dcc, 92% for dcc_sweep, 67% for lane and model together and 94% for the other benches. The launch run of signoff/driver.toml took 120 s before and 76 s after. Benches that were not changed (strongarm, clkrx, logic, term_loop) came out 7 to 15% dearer in units, so the unit corrects for the machine only to about 10%, and a single bench's share says little below that.

### Figures

All 278 row values in the two runs' spec tables are the same. Of the 1,968 "name = value" lines that both runs printed, 16 moved:

- bias_startup, tt sample 3: start_ratio_slow from 1 to 0.999964 and slice_ref_slow_ua from 99.1785 to 99.1749 µA. The old DC sweep measured nothing (note "The slow ramp of the bias start-up bench"), and the new value is the one that the sample's other two ramps give.
- dcc, six mismatch samples and tt at 45 %: 14 measure lines of the last strobe in their 7th digit (t0 by 0.1 fs, a detector node by 0.8 µV).

In the dcc bench's decision lines, six runs moved a detector mean by at most 16 µV (ss at 55 %, code 0) and one duty by 0.0013 % (tt sample 8 at 45 %, code 85, not its final code). Every decision, code and final figure is the same. The 5 ps step cap is itself worth 2.3 mV on a detector mean (section "Targets not met"). The model bench prints 15 lines fewer, the 15 dB training figures that the lane bench prints.

### Attempt 1: what was cut

- **dcc**. The strobe pass pauses (`stop when`) once the comparator has decided and q is at the rail it set, which the latch holds until the strobe falls 12.4 ns later, and a strobe that does not resolve still runs to 2.5 ns. The first pass of each strobe pauses 40 ps after the window of the last strobe ended, and runs again whole if its window goes past that. The deck runs KLU without the direct Newton attempt (note "Operating points of the dcc bench").
- **lane and model**. The model bench no longer takes the 15 dB pulses, search and eye, and the own row model_eye_height reads the lane bench's stat_eye_height_mv. The first pulse bias at ff follows the codes that ff trains to (3/31/25), so neither bench takes a second DAC and pulse run there. The DCC curve, clock, pulse and DAC decks and the replica deck at ss and ff run KLU (note "Training the lane at its corner"). `make train` runs the full model bench with `-D model_mode=train`.
- **drv_op** steps its termination trim in one transient on the replica's own code lines, as deemph and swing do. **bias_startup** replaces its DC sweep, which measured nothing, by a 1 ms ramp. **ser** saves only the vectors that its measures read. **div2** and **dcc_ends** read the supply and clock from the sources and take no operating point of their own. **dcc_sweep** ends each code's window 50 ps after the fall of the code before. **dcc_preset** and **dcc_ends** reload the netlist less often. **rl**'s driver deck runs KLU without the direct attempt.
- **launch** (signoff/driver.toml) solves its trim search under KLU with the direct Newton attempt, which converges in 12 of its 16 operating points at ss where Sparse converged in none.

### Attempt 2: dcc_sweep from its own operating point

dcc_sweep became a command bench (benches/dcc_sweep.py) that, at ff, starts every code's operating point from nodesets of code 0's own operating point (note "Operating points at ff and −40 °C", section "dcc_sweep from its own operating point"). `.ci/run` of a54ba72 on a clean clone with an empty HOME, started at 18:09 on 2026-12-22 with nothing else simulating, was green in 1569 s (driver 124 s, lane spec 1010 s wall, faults 291 s). Its reference deck took 37.4 and 34.4 CPU s.

| Figure, share of 963a74f in units | Attempt 1 (5ade3b9) | Attempt 2 (a54ba72) | Target |
|---|---|---|---|
| Spec stage, sum of runs | 82% (207.7 units) | 82% (208.7 units) | 40% |
| dcc | 78% | 78% | 35% |
| dcc_sweep | 92% | 80% | 35% |
| lane and model together | 67% | 72% | 50% |
| every other bench | 94% | 100% | 40% |
| Faults stage | 95% | 85% | 60% |
| Whole `.ci/run` | 89% | 90% | 45% |

dcc_sweep at ff took 330 CPU s against 482 s in attempt 1, and tt and ss stayed near 300 s each. The benches that no commit touched between the two runs (lane, model, deemph, rl) moved by up to 20% in units, so the two attempts differ by no more than the unit's own spread, and the faults stage's 95% against 85% is load as much as design. Every one of the 278 row values was the same as in the run of 963a74f.

### Tried and not kept

- KLU with the direct Newton attempt in deemph: 166 against 155 CPU s at ff, 79 against 74 s at ss and 92 against 68 s at tt, with the same figures. It pays only in the launch deck.
- The launch deck's trim as one transient on the replica's code lines: 272 s for the trim transient against 78 s for its 17 operating points, because the extracted block is simulated with it. With 2 ns a code in place of 20 ns the codes had not settled (code 8 read 63.0 against 58.3 ohm).
- Nodesets on every node of dcc_sweep from the code-0 operating point (KLU, direct attempt): 342 against 495 CPU s at ff, side by side. Every row held, but 36 of 414 lines moved in their last digit, and a plain deck cannot name the extracted block's nodes. Partial nodesets (104 logic nodes, or the 263 nodes outside the driver) made it slower.
- KLU in dcc_preset moved 7 of its 49 lines at tt in their last digits. Source stepping alone failed in dcc_sweep. Applying the dcc preset without a reset, with or without KLU, was slower (95.5 and 89.9 against 90.5 s).
- In deemph, the post-code sweep as one transient did not settle in 40 ns a state (code 16 still 1% off), and source stepping took 23.9 against 12.4 s for six operating points. term_loop under KLU moved near-zero code-line levels. strongarm's search by altered sources in place of a reset moved offset_hi_mv by one search step in 2 of 33 runs.
- Splitting the pulse run into driver and cable moved the far end by up to 89 µV. Rewriting the model's level spectra in place gained nothing.

### Where the time is now

The dcc bench is 30% of the spec stage. Its transients run at the 5 ps cap, pass 1 to about 2.4 ns and the strobe pass to its decision at 1.5 to 2.0 ns, and at tt they are most of the work. Its operating points are not unique: the comparator's output latch starts on its metastable point while the strobe is low, and the retimer's TSPC nodes sit between the rails on leakage with ck_ret static at t = 0, which makes dynamic gmin stepping fail at ff. dcc_sweep's 128 operating points at ff each run dynamic gmin stepping to its end and then true gmin stepping from the start. The lane transient (87 ns of every block) and the DCC curve, which both training benches take, are the largest items of lane and model. The faults stage is set by the retime fault's lane run at tt.

## Earlier targets

The targets before these were 5,000 s for the spec stage's runs and 400 s for its longest run, on another machine. The figures below come from two whole runs on that machine, each with the machine otherwise idle:

- **before**: `signoff run signoff/lane.toml` on commit 2990b41, started at 19:00 on 2026-12-21 (3232 s for lock, spec and faults).
- **after**: `.ci/run` on a clean clone of commit fd877d1 with an empty HOME, started at 19:55 the same day (1662 s in all).

Benches that were not touched moved between −45 % and +18 % from one run to the other (rl took 129 s before and 71 s after, bias_startup 46 s and 47 s), so a single bench's figure says little on its own. The before-and-after checks of single benches were therefore made side by side, both decks running at once.

## Whole run (earlier targets)

| Stage | 2990b41 in CI (as recorded) | 2990b41 here | fd877d1 here | Target |
|---|---|---|---|---|
| Whole `.ci/run` | 2704 s | not run (the sign-off alone took 3232 s) | 1662 s | 1800 s or less |
| Spec stage, wall | 1343 s | 1762 s | 1255 s | |
| Spec stage, sum of runs (tools/bench_cpu.py) | 10,077 s | 13,120 s | 9,357 s | 5,000 s or less |
| Longest single run | 797 s (lane at ff) | 1035 s (lane at ff) | 536 s (dcc_sweep at ff); lane at ff 519 s | 400 s or less |
| Faults stage, wall | 1282 s | 1468 s | 351 s | 600 s or less |

The whole run and the faults stage meet their targets. The sum of the spec stage and the longest run do not; the attempts and the best figures are below.

## Spec stage by bench

| Bench | Runs | Sum before | Sum after | Slowest run before | Slowest run after |
|---|---|---|---|---|---|
| dcc | 26 | 4099 | 3538 | 231 (tt, 55 %, sample 5) | 195 |
| lane | 3 | 2348 | 1325 | 1035 (ff) | 519 |
| dcc_sweep | 3 | 1967 | 1301 | 839 (ff) | 536 |
| model | 3 | 1529 | 934 | 682 (ff) | 365 |
| ser | 3 | 821 | 526 | 294 (ff) | 188 |
| dcc_ends | 4 | 748 | 569 | 238 (ff) | 158 |
| deemph | 3 | 422 | 213 | 247 (ff) | 123 |
| div2 | 3 | 311 | 233 | 141 (ff) | 95 |
| swing | 5 | 232 | 139 | 64 (ff) | 34 |
| the other nine benches | 63 | 642 | 578 | | |
| all | 116 | 13,120 | 9,357 | | |

Seconds are the bench's own count of CPU seconds for the lane, model, logic and wordport commands, and the wall time of one single-thread ngspice run for the decks.

## Where the time goes

Operating points are the first cost. A DC solution of the lane's decks does not converge by Newton from ngspice's first guess at ff and −40 °C, and often not at tt (doc/notes/ff-operating-point.md). It ends in gmin stepping, about 1,600 iterations against about 2,000 for a 2.5 ns transient. With the kit's `ngbehavior=hsa` every `op` and every point of a DC sweep starts again from that first guess, so a loop over codes pays it at every code.

| Bench | One step of its run | Operating point | Transient |
|---|---|---|---|
| dcc | a strobe: two 2.5 ns passes, each with its op, and a netlist reload (0.6 s) for the presets | 1,707 iterations at ff, 404 to 1,002 at tt | 586 points and 2,065 iterations a pass |
| dcc_sweep | a code: one op and a window of up to 2.4 ns | 1,605 iterations at ff, 752 at tt, 361 at ss | 543 points and 1,916 iterations, 443 of the steps at the 5 ps cap |
| lane, model | a DCC curve point: one op and 2.8 ns | as dcc_sweep | as dcc_sweep |
| lane, model | a pulse run: 79 ns of the driver, tree and cable at 10 ps | one op | 60 to 100 CPU s |
| lane | the lane: 87 ns of every block at 20 ps | one op | 175 to 256 CPU s |
| ser | 56.5 ns of ser16to2 and the tree at 10 ps | about 3,000 iterations | 6,988 points, 5,650 of them at the cap |
| dcc_ends | 42.5 ns of the tree and divider at 8 ps | 1,605 iterations | about 6,200 points |

Start-up and the kit's models take 2.5 to 6 s a process. No bench settles for nanoseconds before its window except where the window needs it: the DCC measures start at the second rise of ck_mux, because the first period after the operating point differs from the steady state.

The lane and model benches print their CPU by stage. In the after run:

| Stage (CPU s) | lane tt | lane ss | lane ff | model tt | model ss | model ff |
|---|---|---|---|---|---|---|
| replica | 2.7 | 7.5 | 11.9 | 3.3 | 8.9 | 17.0 |
| DCC curve (17 points) | 63.9 | 66.7 | 118.1 | 78.4 | 75.4 | 108.8 |
| loops in Icarus | 1.3 | 1.0 | 1.0 | 5.7 | 5.6 | 4.3 |
| clock | 8.6 | 7.5 | 13.7 | 7.8 | 8.2 | 11.0 |
| DAC tables | 33.2 | 23.6 | 30.3 | 32.5 | 20.1 | 23.5 |
| pulses, 15 dB | 90.0 | 84.1 | 76.8 | 69.9 | 59.4 | 77.5 |
| searches and eye | 10.2 | 10.2 | 11.0 | 11.1 | 9.0 | 11.2 |
| model part | 209.9 | 200.7 | 262.7 | | | |
| pulses and search, 18 dB | | | | 97.7 | 74.6 | 109.9 |
| lane transient | 218.4 | 174.6 | 255.7 | | | |
| all (cpu_s) | 429.3 | 376.3 | 519.4 | 307.5 | 262.3 | 364.6 |

## What was cut

- **lane and model** (benches/lane.py). The DAC sweeps start from nodesets of the circuit's own operating point (66 against 19 CPU s for the ff deck, side by side). The first pulse run is biased at each corner's trained codes, so the second pulse and DAC run is taken only if the search moves. The pulse runs stop when the post pulse's window closes (79 ns against 86 ns). The lane runs only the nominal loop case, because loop_failures is the model bench's row. The lane transient runs with KLU (457 against 235 CPU s at ff, side by side).
- **dcc**. The first pass of a strobe runs on the circuit that the last strobe's reset left, so only the strobe pass reloads the netlist, and the run takes no operating point of its own (ff at 55 %: 196 against 180 CPU s, side by side).
- **dcc_sweep, dcc_ends, div2, deemph, swing, ser**. KLU and no direct Newton attempt, since every operating point there ends in gmin stepping. dcc_sweep ends each code's window a quarter period after the previous code's fall, dcc_ends stops at 42.5 ns, and div2's runs end after the last edge they read. deemph and swing run their termination trim as one transient on the replica's own code lines, where each code's resistance matched its own operating point within 2 ppm at every corner.
- **faults**. The retime fault is aimed at the own row model_agreement_tt, one lane run at tt. It ran the lane at every corner, two at a time.
- **order**. The dcc_sweep and serializer rows come first among the own rows, so their long runs start before the short ones.

KLU stays out of the DCC curve, the replica deck and the dcc bench. Under KLU the old bias core could land in a false operating point there, where no row would see it. The start-up repair removed that state (note "False operating points of the bias core"), but these decks have not been compared under KLU since.

Every code, corner, crossing, mismatch sample, case and fault is kept, and no bench reads another's results.

## Figures before and after

Of the 203 row values of the two runs, all but these were the same to the last printed digit:

| Row | Corner | Before | After | Cause |
|---|---|---|---|---|
| deemphasis_start (dB) | tt, ss, ff | 2.41613e-06, 7.96337e-07, −8.97144e-08 | 2.41612e-06, 7.96361e-07, −8.97265e-08 | the trim as one transient; zero within its noise |
| eye_height (mV) | ss | 160.87 | 160.86 | KLU in the lane transient |
| model_agreement (%) | tt, ff | 2.02, 2.82 | 2.14, 2.87 | the same |
| supply_ripple (mVpp) | tt | 4.86 | 4.87 | the same |

The lane's other printed figures moved as follows: the eye at tt from 171.29 mV and 0.858 UI to 171.50 mV and 0.860 UI, and at ff from 172.39 mV and 0.857 UI to 172.47 mV and 0.854 UI. That is below the lane's time-step error, which is of the order of a millivolt. Every code the benches found stayed the same, and so did every printed line of the dcc, dcc_sweep, dcc_ends, div2, ser and swing benches in the side-by-side checks. One bench fault was found on the way and fixed: the DCC curve's window ran past its transient at ss and moved the lowest curve points by up to 0.54 % (doc/notes/dcc-curve-window.md). No code moved.

## Targets not met

The sum of the spec stage (5,000 s) and the longest run (400 s) are missed after three attempts.

| Attempt | What was done | Spec sum | Lane at ff | Longest run |
|---|---|---|---|---|
| 1 | DAC nodesets, the corner's first pulse bias, the shorter pulse runs and the lane's nominal loop case alone | | 628.5 CPU s (`signoff sim ... lane --corner ff`, machine shared) | |
| 2 | KLU in the lane transient, and the decks' cuts above | 12,851 s (`.ci/run` of 97fa683, the machine shared with other runs for its first 17 minutes) | 671.2 s | 718 s (dcc_sweep at ff) |
| 3 | the long own rows first, on an idle machine | 9,357 s (`.ci/run` of fd877d1) | 519.4 s | 536 s (dcc_sweep at ff) |

The best figures are those of attempt 3. The sum is held up by the dcc bench. Its 26 runs (20 of them the mismatch row's samples) take 3,538 s. Each strobe needs two transients with their own operating points, and their 5 ps step is already 2.3 mV from a 1 ps run on a detector mean, so neither the step nor the passes can go. At tt, where 20 of the runs are, the transients are three quarters of the work. The other benches alone add up to 5,819 s. The longest runs are a lane at ff, whose model part (DCC curve, DAC tables, pulses) and 87 ns transient are both set by their accuracy, and dcc_sweep at ff, whose 128 operating points take about 45 % of it.

What was tried and not kept:

- Coarser time steps in every long transient. Each moved a figure past its printed digits: 20 ps pulses moved a pulse by 2 mV of 240 mV, 10 ps in the DCC curve moved a point by 0.13 %, 10 ps in the dcc bench moved a detector mean by 4 mV, 12.5 ps in ser moved a timing by 0.85 ps, and 2 ps in clkrx moved a duty error by 0.0017 %.
- Stepping the DCC code within one transient in place of an operating point per code. After a step the duty settles with a time constant of about 1.2 ns and needs about 7 ns (ff, code 64 to 72), against 2.4 ns after an operating point.
- Nodesets for the DCC curve (98.9 against 94.7 CPU s) and the replica deck (12.7 against 23.2 s), and logic-level nodesets for dcc_sweep (each held node makes an iteration about ten times costlier, and under KLU they fail). In a plain deck they would have to name every internal node, and a reset does not read an include file that the run wrote.
- Other operating-point settings: gminfactor, itl1 and itl2, gminsteps, srcsteps, rshunt, a shunt conductance (which moved the retimer to another state), device bypass (which gave a wrong duty) and the transient operating point (which failed on the whole deck).
- KLU in the DCC curve, the replica deck, the pulse runs and the dcc bench. It saved 1 to 26 % there with the same figures at the nominal corners, but in a dcc mismatch sample it landed the bias core in its second operating point.

The dcc bench would gain most from a warm operating point for its strobe pass, which is the same circuit as its first pass with the detector preset. That needs every node of the netlist named in the deck, which a drawn block's extraction would change. It is left for the calibration repairs. The bias core's false operating point, which made the choice of solver matter, is gone since the start-up repair.

## After the calibration repairs

`.ci/run` on a clean clone of commit 4305985 with an empty HOME (started at 22:12 on 2026-12-21) took 1365 s in all: spec 1102 s, faults 220 s, and the spec stage's runs added up to 7,864 s. Two closed-loop DCC transients of `make sweep` ran on the machine beside it for about its first quarter hour.

| Bench | Runs | Sum (s) | Slowest run (s) | Before the repairs, sum (s) |
|---|---|---|---|---|
| dcc | 26 | 2822 | 165 (ff, 55 %) | 3538 |
| dcc_sweep | 3 | 1203 | 545 (ff) | 1301 |
| lane | 3 | 820 | 318 (ff) | 1325 |
| model | 3 | 664 | 262 (ff) | 934 |
| dcc_preset (new) | 3 | 264 | 102 (ff) | |
| term_loop (new) | 16 | 159 | 12 | |
| bias_startup | 15 | 118 | 12 | 47 (3 runs) |
| rl | 3 | 83 | 46 (ff) | 71 |
| logic | 1 | 36 | | |
| the other eleven benches | 74 | 1697 | | |

The repairs added 494 s of new runs, against the 300 s that the plan set aside: dcc_preset's three runs (264 s), the 16 mismatch samples of the termination loop (159 s) and the bias start-up's mismatch samples, temperatures and 100 µs ramps (71 s more than the three runs before). rl became cheaper, because its loop is a small transient of its own and the driver only takes an operating point and an AC run.

The lane's transient took 119, 97 and 126 s at tt, ss and ff, against 218, 175 and 256 s in the run of fd877d1. The bias cell is not the cause: the tt lane deck of this run with the old and the new bias cell, side by side, took 91 and 97 CPU s. No other change reached the lane deck, so we take the spread between the two whole runs for load on the machine, which this page cannot separate.

The sum (7,864 s against 5,000 s) and the longest run (dcc_sweep at ff, 545 s against 400 s) are still missed. The lane at ff (318 s) is now under 400 s.

## Faults stage

Four faults share the eight cores, two each. In the after run the faults stage took 351 s, and 220 s in the run of 4305985: the retime fault's one lane at tt, the post-MSB fault's deemph at three corners, the start-up fault's bias_startup at its corners, samples and temperatures, and the logic fault's logic bench. The layout fault will make it five faults with one core each, which leaves the retime fault's one lane run as the longest.

## With the drawn block

`.ci/run` on a clean clone of commit fd83ea5 with an empty HOME (started at 02:29 on 2026-12-22) took 1492 s in all: the drawn block's own sign-off (signoff/driver.toml) 115 s, the lane's spec stage 1037 s and its faults stage 290 s. The spec stage's runs added up to 7,862 s, with the output stage simulated from its extraction in every bench that holds it. Nothing else ran on the machine.

| Bench | Runs | Sum (s) | Slowest run (s) | Run of 4305985, sum (s) |
|---|---|---|---|---|
| dcc | 26 | 2525 | 148 (ff, 55 %) | 2822 |
| dcc_sweep | 3 | 1034 | 471 (ff) | 1203 |
| lane | 3 | 970 | 465 (ff) | 820 |
| model | 3 | 967 | 448 (ff) | 664 |
| term_loop | 16 | 315 | 21 | 159 |
| bias_startup | 15 | 117 | 12 | 118 |
| rl | 3 | 133 | 65 (ff) | 83 |
| logic | 1 | 34 | | 36 |
| the other twelve benches | 94 | 1767 | | 1961 |

The extraction folded to multiplied devices has 236 devices and 1,153 capacitors where the schematic had about 100 instances. Magic's own netlist has 2,154 instances, and a termination deck with unfolded fingers ran 2.5 times slower than the schematic and 1.2 times with them folded (doc/notes/drawn-block.md). The lane and model benches grew most: their pulses now wait 72 UI for the slices to settle, and their decks carry the extraction at every step. The dcc and dcc_sweep sums fell by about 300 and 170 s, which this page does not separate from load on the machine. The sum (7,862 s against 5,000 s) and the longest run (dcc_sweep at ff, 471 s against 400 s; the lane at ff, 465 s) are still missed.

The faults stage now has five faults over two configurations: the layout fault runs in signoff/driver.toml (LVS, 12 s), and the four faults of the lane took 290 s, the post-MSB fault with its layout rebuilt and extracted before deemph at three corners.
