Design review
=============

The plan was reviewed before design work by reviewers who had only the
requirements and the plan. They worked concrete cases through it and
reported the faults they could show. A second reading of the plan added
two more cases (9 and 10). Each row names the test or run that covers it
in this tree, or says plainly that it is pending and why.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 26 32

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - The DCC strobes every 4 word clocks with a 20 ns detector, so the
       SAR decides on a detector that has not settled and ends about
       1.25% off for a 53% clock.
     - serious
     - Two short RC sections, the next code applied at once and the next
       strobe at least 5 time constants later (every 8 word clocks). The
       model's detector gets the circuit's time constants.
     - The logic bench's detector has duty_detect's resistors and
       capacitors, and its duty_53 case ends within one code of the ideal
       (logic_failures). The duty_detect bench prints the settling to 1%
       at every corner (row detect_settle, one strobe interval); at ss it
       is past the 62.5 ns that the loop leaves after a code change, as
       doc/notes/calibration-loops.md says.
   * - 2
     - One 20 ns RC leaves 16.7 mVpp of ripple at ss and a sign-only loop
       parks a full step away, so the duty budget reaches 1.7 to 2.0%.
     - serious
     - Two RC sections, a 7-bit DCC code with a step of 0.3% or less at
       every corner, a comparator 3σ offset of 15 mV or less, 1.3% in all.
     - The dcc_sweep bench sweeps all 128 codes at each corner and prints
       the range and the largest step (rows dcc_range, dcc_span,
       dcc_step and dcc_monotonic). The duty_detect bench prints the
       ripple at every corner (row detect_ripple), the strongarm bench the
       offset of 30 fixed-seed samples (row strongarm_offset), and the dcc
       bench closes the loop in transistors at every corner and in the
       mismatch run (rows dcc_error and dcc_error_mismatch).
   * - 3
     - At ss a 55% input, 2% from clkrx and 8% from the DCC leave a
       273 ps phase, under the 312 ps that div2 took, so a stuck
       comparator can stop the word clock and its own time-out.
     - serious
     - div2 and the tree work with 240 ps phases at ss, so no DCC code
       stops the divider.
     - The div2 bench runs the four-stage chain with 240 ps high and low
       phases at every corner (row div2_failures). The logic bench's
       dcc_stuck_after_check case drives the DCC to code 127 with a stuck
       comparator while the word clock counts the loop to its time-out.
   * - 4
     - At ss with all codes full the lowest output sits near 0.86 V while
       rail-level gates leave the tap pairs in triode, so the off side
       carries about 1.6 mA of the main tail.
     - serious
     - The mux slices drive the tap gates between about 0.9 and 1.3 V.
       The model's pulses are taken with all taps at their codes.
     - The drv_op bench is an operating point with all codes full at
       every corner and prints the on device's VGD, the off device's VGS
       and each tail drain (rows drv_*). The model and lane benches take
       every pulse with the three taps biased at their trained codes, and
       the lane bench holds the model's eye height to the transistors'
       (row model_agreement at every corner).
   * - 5
     - A 20 mV comparator offset on a 200 mV replica drop is 3.4 trim
       steps, and at ff and −40 °C the loop runs past code 15 and falls
       back to the mid code on a good part.
     - serious
     - Replica and REXT drop at least 0.5 V, the loop swaps the comparator
       inputs on alternate strobes, and the trim covers ±25% in 3.3% steps.
     - The rl bench closes the termination loop in transistors at every
       corner as one transient with rtl/term_loop.sv through d_cosim
       (term_replica, REXT on its pad, a StrongARM), replays its
       decisions through the RTL alone (row term_replay), and holds the
       termination within 3% of 50 ohm (row term_trim_error) and every
       strobed input within 500 µV of its settled value (rows
       term_settle_code, term_settle_swap). 16 mismatch samples of the
       loop at tt hold it within 3% without fail (rows
       term_trim_error_mismatch, term_loop_fail_mismatch). term_replica
       prints the drops, the tracking at half 0 and the half leg's step
       (rows replica_drop, rext_drop, replica_tracking,
       replica_half_step). The logic bench and the model bench run
       ±15 mV offsets on the tt, ss and ff curves (rows 31 and 32 below).
   * - 6
     - 26 closed-loop DCC runs of up to 1.3 µs on top of the lane overrun
       the CI aim.
     - serious
     - A CPU budget for every bench, recorded by the first CI run.
     - .ci/run prints the time of every bench run after the sign-off run
       (tools/bench_cpu.py): the CPU seconds that the lane, model and
       logic commands count themselves, and the wall time of every
       single-thread deck run. doc/cpu-budget.md keeps the table. The
       dcc bench is a trim search within one sample (two short
       transients a strobe, 13 strobes); the 1.5 µs closed-loop
       transient is `make sweep`.
   * - 7
     - With 1.0 pF or less per side the return loss holds for any
       termination from 28 to 77 ohm, so the planned return-loss faults
       could never fail their row.
     - serious
     - The faults become the post DAC's MSB leg at half size, a retime
       chain that gives the post tap d[n], and an open contact on one
       termination leg.
     - The MSB fault (tests/faults/post_msb_half.patch) fails
       deemphasis_monotonic and the retime fault
       (tests/faults/retime_post_current_bit.patch) fails model_agreement,
       both as [[fault]] entries of signoff/lane.toml, and the inverted
       comparator polarity of the termination loop
       (tests/faults/term_polarity.patch) fails logic_failures. The
       layout fault is pending with the drawn block
       (signoff/pending: fault_term_contact).
   * - 8
     - The tails draw their code current whatever the data, so full codes
       take 41 mW, not 25 mW.
     - minor
     - Taps budgeted at full codes.
     - The lane bench prints power_mw at every corner (row lane_power at
       tt).
   * - 9
     - The DCC range had a lower limit only. Starved delay about doubles
       from ff to ss, so an end code at ss with a 45% input can leave a
       211 ps phase, below the 240 ps that div2 is designed for.
     - serious
     - The DCC range is held between ±8% and ±12% at every corner, and the
       divider chain is simulated at both end codes.
     - The dcc_sweep rows hold the range at every corner. The dcc_ends
       bench runs clkrx, the DCC at codes 0 and 127, clkbuf and the four
       dividers at ss for 45% and 55% inputs (row dcc_ends_failures).
   * - 10
     - The word port had no launch clock and no bit order, so an encoder
       on its own 80 MHz clock could change data at the sampling edge, and
       the two ends could assume opposite bit orders.
     - serious
     - Words are launched on the rising edge of the exported word clock
       (ck80) and captured on the next one, and bit 0 is sent first.
     - The wordport bench runs the cocotb cases of tests/test_wordport.py
       in Icarus: asymmetric words (0x00000001, 0x80000000, 0x0000FFFF,
       0x12345678) and random words through the data pattern on the word
       clock, checked bit 0 first on the 16-bit half words, with ck80
       skewed from 400 ps ahead of ck160 to 1.2 ns behind it (rows
       wordport_failures and wordport_cases).

Review of the first lane
------------------------

The first lane was read as a designer reads it at a review: the leaf
netlists, the benches, the measurement code and the results, with short
runs where a fact could only be settled that way.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 26 32

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 11
     - The pad diode crawl: the pad's ESD diodes kept the junction
       model's default series resistance, about 1e-11 ohm, so Newton
       failed near every edge and the ss lane did not finish in 75
       minutes.
     - serious
     - rs_int=0 on both diodes, as the kit's ESD wrappers have; the
       trapezoidal rule, default tolerances and the cable's T lines back
       in the lane and model benches (doc/notes/lane-bench-speed.md).
     - The lane and model benches at every corner in CI, with the CPU
       time of each printed.
   * - 12
     - The light clock loads: dcc_sweep and dcc_ends loaded ck_mux and
       ckb_mux with 24 µm of standard nfet and 30 fF, a fraction of the
       three lvt select switches and their wire, and ck_ret with 40 fF.
     - serious
     - Both benches load the tree with the driver level, the retimer and
       the divider chain; clkbuf's first stage and mux drivers doubled
       (doc/notes/clkbuf-design.md).
     - clkbuf_edge and the DCC rows at every corner with the real load.
   * - 13
     - The light retime loads: ser.sp loaded each retime output with 10 fF
       and clocked it from ideal 50 ohm sources.
     - serious
     - ser.sp loads the retimer with the driver level and clocks it from
       clkrx, the DCC and clkbuf; the retimer's output buffer is a cell of
       its own (retime_buf), resized (doc/notes/retime-buffer.md).
     - ser_errors at every corner; ser.sp prints how long before its
       branch is selected each retime output settles (ret_settle_ps).
   * - 14
     - The undersized complement inverters: the 2/1 µm inverters in each
       mux slice drove a 36 µm lvt gate at a fan-out near 12, so the slow
       fall kept mux_tau over 60 ps at ss.
     - serious
     - 6/3 µm times the slice's scale. The cause was measured: the select
       node's step couples through the data switch's gate onto the weakly
       held complement (doc/notes/cml-tau.md).
     - mux_tau at every corner, the launch swing and the lane's eye.
   * - 15
     - The tt codes at every corner: the lane ran termination code 8, DCC
       code 64 and the tt tap codes at ss and ff.
     - serious
     - The lane and model benches search the termination and DCC codes
       and train the taps at the corner, and the lane's logic takes them
       as register writes (doc/notes/lane-training.md).
     - The lane prints each corner's codes; the eye and PRBS rows at every
       corner.
   * - 16
     - The eye width window: the PRBS7 rotation was chosen on errors alone,
       so the phase landed at 0.00 UI and the width was clipped to about
       0.57 UI at ss and ff; the width also floated off 0 V.
     - serious
     - The rotation is chosen on errors and then opening, the eye is
       scanned over two UIs, and the width is taken where the lowest one
       is above 0 V and the highest zero below it.
     - eye_width at every corner; tests/test_measure.py with an offset
       waveform of either sign, an eye centred near the window edge and
       one near a rotation boundary.
   * - 17
     - The ss-only headroom rows: the nine drv_* rows ran at ss alone, so
       −40 °C was never reached, while a note said they held at tt and ff.
     - serious
     - The rows run at every corner; the notes say which margin is the
       least (the main tap's off device at ff).
     - drv_* at every corner.
   * - 18
     - The lane supply without bond wires: the decap was sized against
       1 nH and 0.5 ohm, but the lane kept only the resistance.
     - minor
     - The lane's supply has 1 nH and 0.5 ohm in each wire, and the decap
       a damping leg of poly and gate capacitance that brings the
       resonance peak from 10.3 to 2.8 ohm.
     - The lane bench prints the supply's peak-to-peak during PRBS7
       (row supply_ripple).
   * - 19
     - The irreproducible cable check: the regenerated cable netlists
       differed from the committed ones in the seventh digit under newer
       numpy and scikit-rf, and make cable stopped.
     - serious
     - requirements.txt pins every package that .ci/run installs, and
       tools/check_cable.py compares the netlists element by element
       within a relative 1e-5.
     - make cable in .ci/run; tests/test_cable.py with a seventh-digit
       move, a changed generator, a changed delay and a hand edit.
   * - 20
     - The CPU budget: the first CI run took 76 minutes, with no table of
       what each bench costs.
     - serious
     - The lane runs fast once the diodes are fixed (414 to 741 CPU s a
       corner); the table in doc/cpu-budget.md is kept from the times
       that CI prints. The whole run took 2152 s on a clean clone, over
       the 30-minute aim by about 6 minutes, most of it in the retime
       fault's lane reruns.
     - The per-bench times in the CI log; the whole .ci/run time.
   * - 21
     - The pulses' source at the mux slice inputs: driving the mux inputs
       from the retimer in the pulse runs would hide a retimer fault from
       the model comparison.
     - minor
     - The pulses start at the mux slice inputs, each driven through a
       copy of retime_buf, with the slices clocked by the real tree.
     - The retime fault, which the lane's model_agreement catches.

   * - 22
     - The crossed corners: the locked corners move supply, temperature
       and the passives together, and the specification's ranges allow
       crossings they never reach. There clkrx stopped (ss, −40 °C), the
       mux gate high left its window and the tap off devices lost their
       VGS margin (ff, 1.71 V, 85 °C, and ss with res low), and dcc_delay
       left its range window or stopped.
     - serious
     - clkrx input stages on lvt devices; the mux slices referenced to a
       bandgap core in the bias cell, with a start-up that a supply ramp
       checks; dcc_delay's bias left to the DCC loop's rework and listed.
     - Own rows at ss and −40 °C and at ff, 1.71 V and 85 °C in
       lane.toml; bias_startup with the fault bias_no_startup;
       signoff/crossed/crossed.toml for the passives crossings, run
       outside CI (doc/notes/crossed-corners.md).
   * - 23
     - A stuck comparator reads as a trimmed termination: with the inputs
       swapped on alternate strobes a stuck output gives a tie in every
       pair, so the loop would report done at an arbitrary code and its
       time-out would never fire.
     - serious
     - Before its SAR each loop strobes at both end codes, where the
       comparator input is many times its offset, and sets its fail bit
       and holds the mid code unless the two decide the expected ways.
     - The logic bench's term_stuck0, term_stuck1, dcc_stuck0,
       dcc_stuck1 and open_rext cases end with the fail bit set, the mid
       code held and the data flowing (logic_failures).
   * - 24
     - The logic bench cannot see each corner's curves: a bench with no
       corners runs once on committed curves.
     - serious
     - The logic bench keeps its corner-free cases on curves typed into
       tests/cases/ from named block runs; the model bench measures the
       corner's DCC and replica curves and runs the same RTL loops around
       the model in Icarus, and the lane takes its termination and DCC
       codes from that run.
     - Row loop_failures at every corner (model bench); the lane prints
       the codes that its loops found.

Review of the sign-off's time
-----------------------------

The whole sign-off was timed on this machine, and each heavy bench was
taken apart with ngspice's own counts (rusage all) to see where its CPU
goes. doc/cpu-budget.md has the tables and the runs.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 26 32

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 25
     - The sign-off does not fit its time: the .ci/run of 2990b41 took
       2704 s on 8 cores, and its sign-off alone took 3232 s here (spec
       1762 s, faults 1468 s), against the 30-minute aim and a 2-core
       machine that would come near CI's two hours.
     - serious
     - Every operating point at ff ends in gmin stepping, so the DAC
       sweeps start from nodesets of their own operating point, and the
       decks where a wrong operating point would show in a row run with
       KLU and without the direct Newton attempt. Trim searches became
       one transient, windows end with their measures, and the long own
       rows start first. Every code, corner, crossing, sample, case and
       fault stays.
     - The .ci/run of fd877d1: 1662 s in all, spec 1255 s, faults 351 s,
       with every run's CPU in its log. The spec stage's sum (9,357 s
       against 5,000 s) and its longest run (536 s against 400 s) are
       still over their targets after three attempts, recorded in
       doc/cpu-budget.md.
   * - 26
     - The lane's model part against its budget: the lane bench at ff
       spent about 500 s on its model part (calibration curves, DAC
       tables, two pulse runs, searches) before about 300 s of
       transient, and the model bench repeats that work.
     - serious
     - The DAC sweeps start from nodesets, the first pulse run is biased
       at each corner's trained codes, the pulse runs stop when the last
       window closes, the lane runs only the nominal loop case, and its
       transient runs with KLU.
     - The lane and model benches print their CPU by stage. In the
       .ci/run of fd877d1 the lane's model part took 210, 201 and 263 s
       and its transient 218, 175 and 256 s at tt, ss and ff, against
       150 s and 250 s.
   * - 27
     - The faults' share of the cores: signoff gives each of four faults
       two cores, so the retime fault's three lane runs went two at a
       time and the stage lasted two lane runs (1282 s in the CI of
       2990b41, 1468 s here), and would last three with the layout
       fault.
     - serious
     - The retime fault is aimed at the own row model_agreement_tt, one
       lane run at tt. The specification's model_agreement still holds
       every corner in the spec stage.
     - The faults stage of the .ci/run of fd877d1 (351 s), where the
       retime patch misses model_agreement_tt at tt.
   * - 28
     - The DCC curve's window ran past its transient: at ss the period
       after the second ck_mux rise ends at 2.63 ns for code 0, and the
       2.6 ns run cut it short without a failed measure, so the lowest
       curve points were up to 0.54 % off.
     - minor
     - The curve runs to 2.8 ns and a window past the run fails the
       bench. The dcc bench's first pass fails a window past its 2.6 ns
       run (it ends by 2.58 ns at ss).
     - The model and lane benches at ss; no code moved
       (doc/notes/dcc-curve-window.md).

Review of the calibration blocks and loops
------------------------------------------

The calibration blocks, the loops' RTL, the logic bench and the loop
benches were read again with short runs in copies of the tree. Each
row's test was run once with the guard it protects taken out, in a
copy, and failed there.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 26 32

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 29
     - The bias core had false operating points: its start-up let go at
       12.5 µA a branch with both PNPs off, where the error amplifier's
       offset alone chose the state (slices at 25 to 74 µA in half of
       the mismatch samples, and a dcc mismatch sample landed there under
       KLU).
     - serious
     - The start-up releases on Q1's current, compared with iref/32
       through a quarter-branch copy and 16 resistor units; the op
       currents did not move at any corner.
     - bias_startup with a 100 µs ramp and a reference op started at the
       working state; bias_startup_mismatch (10 samples),
       bias_startup_temp (−40 and 85 °C) and bias_settle; ±3 mV forced
       offsets and nodeset searches outside CI; the fault
       bias_no_startup, which fails every bias row
       (doc/notes/bias-false-operating-point.md).
   * - 30
     - A start-up released on the core's diode voltage has no threshold:
       with the PNPs off the amplifier sees about 28·R·I of branch
       current, which passes 1 mV only at 0.71 V on na at −40 °C, while
       the working point sits at 0.64 V at 85 °C.
     - serious
     - The release is on a copy of Q1's current, which needs no voltage
       threshold: it lets go at 4.0 to 5.7 µA of Q1 current from −40 to
       85 °C at the corners (2.1 to 7.7 µA over 20 samples at each end),
       against a working point of 15 to 30 µA.
     - bias_startup_temp on the typical corner at −40 and 85 °C, the ss
       and ff corners at 85 and −40 °C, and ±3 mV forced in series with
       the amplifier's input at 27, −40 and 85 °C, every ramp ending at
       the working point (note above).
   * - 31
     - The termination pair ties: a pair of strobes with swapped inputs
       on one trial code only tells that the replica is within the
       offset of REXT, and 15 mV is 0.75 to 0.95 of a step, so the loop
       stopped one code under the nearest, 51.73 ohm at ss and
       52.09 ohm at ff.
     - serious
     - One search with the inputs straight and one swapped, each ending
       on its own flip code; the code applied is the one nearest their
       centre, where the offset cancels.
     - loop_failures at every corner with ±15, ±10, 11 mV with a 2 mV
       sink error and 8 mV with 4 mV (model bench); the same cases on
       the tt, ss and ff curves in tests/cases (logic_failures); rl and
       term_trim_error_mismatch in transistors.
   * - 32
     - Two whole-code searches leave a half code: when their flip codes
       differ by an even number, their centre falls between two codes
       and no rounding rule settles it.
     - serious
     - The replica has a switched half leg and the searches run on half
       codes, so the centre is known to a quarter of a code; the loop
       applies the nearest termination code, ties to the lower code.
       The budget is in the note Termination loop in transistors.
     - Each closed-loop case checks the code against the replica's
       crossing to a quarter code. With the half leg held off in a copy,
       the nominal case lands at code 4 at ff (48.33 ohm) and 14 at ss,
       and fails. The replica's half step is row replica_half_step.
   * - 33
     - The logic bench could not fail on the termination offset: on the
       tt curves the nearest code is the first trial, the mid code and
       the reset code, and the polarity fault failed only on the fail
       bit.
     - serious
     - Curve files from named model-bench runs at tt, ss and ff (nearest
       codes 8, 13 and 3), every closed-loop case on each, and the code
       checked against the crossing.
     - logic_failures (47 cases); the polarity fault now also misses the
       code on every ss and ff case (58.26 ohm at code 8 at ss).
   * - 34
     - The rl bench's strobes were fresh 3 ns transients from the
       operating point, and REXT an ideal resistor on 20 fF, so settling
       in the 62.5 ns that the logic leaves and the charge of the holds
       after a swap were never shown.
     - serious
     - The loop runs as one transient with rtl/term_loop.sv through
       d_cosim and the logic's strobe timing; REXT sits behind the pad
       cell in every termination bench.
     - rl at every corner: term_settle_code and term_settle_swap (the
       input at each strobe against its operating point), term_replay,
       term_unresolved, term_trim_error; 16 mismatch samples of the loop
       deck (term_trim_error_mismatch, term_loop_fail_mismatch).
   * - 35
     - Clearing an override stranded a half-run loop's code: DCC = 0xC0
       at the high end check and then 0x40 left code 127 with neither
       done nor fail and no strobe; TERM = 0x18 and then 0x08 left code
       15 (41.1 ohm).
     - serious
     - An override that stops an unfinished run leaves the loop as a
       time-out does, with its mid code and fail bit; a retrain takes a
       start through CTRL.
     - Logic cases override_stranded_dcc and override_stranded_term,
       which reproduce codes 127 and 15 on the former RTL in a copy.
   * - 36
     - DCC tracking after done was unbounded: a comparator stuck at 0
       after ready drove the code from 58 to 127 while STATUS said done,
       and stuck at 1 to 0.
     - serious
     - Tracking stays within 8 codes of the code at done and off the end
       codes; past that the loop sets fail, clears done and holds the
       code at done.
     - Logic cases dcc_stuck0_after_ready and dcc_stuck1_after_ready,
       which reproduce 58 to 127 and 58 to 0 on the former RTL in a
       copy.
   * - 37
     - The restart case could not fail: with the start-pulse guards
       taken out of the sequencer both comparators strobe together after
       a restart, and the check merged repeated states.
     - serious
     - The case asserts that every termination strobe after the restart
       falls in the termination state, every DCC strobe in DCC to ready,
       and that the termination is done before the DCC state begins.
     - restart_training, which fails with the guards taken out in a
       copy.
   * - 38
     - A swap that does not swap and the termination time-out had no
       case, nor had TIMEOUT = 0.
     - minor
     - The termination loop strobes both end codes in both orientations
       before its searches.
     - Logic cases term_swap_stuck (fails on the second strobe; with the
       end strobes in one orientation, in a copy, the loop reports done),
       term_timeout and timeout_zero.
   * - 39
     - The DCC preset check confirmed itself: dcc_preset_error compared
       the detector at the strobe, 1.19 ns after its preset, with the
       clock means that made the preset.
     - serious
     - The row reads the dcc_preset bench: a code near the trip point,
       the dcc bench's preset, and one 51 ns run in which the detector
       settles on the real clocks. The error is the preset at the strobe
       against the settled difference at the same phase, plus the drift
       of the last 16 periods.
     - dcc_preset_error at every corner (doc/notes/dcc-preset-check.md).
   * - 40
     - The model bench closed the RTL's loops around a detector with the
       time constants of tt at every corner, so its loops never saw the
       slower detector of ss.
     - minor
     - An AC run of duty_detect with the StrongARM's gates, from the
       corner's netlist, gives r1, c1, r2 and c2 at each corner; fits at
       5, 10 and 15 MHz must agree within 3 %.
     - The model bench at every corner (loop_failures), with the DCC
       codes of every closed-loop case unchanged from the tt parts;
       tests/test_lane_detector.py.
   * - 41
     - The only closed-loop DCC transient ran at tt, while the loop
       leaves 62.5 ns after a code step and the detector needs 83 ns at
       ss to settle to 1 %.
     - minor
     - `make sweep` runs the 2 µs closed-loop transient at tt and ss for
       45 % and 55 % inputs, with the corners of the locked limits.
     - doc/sweeps.md: at ss both inputs reach done at decision 12
       (codes 99 and 27) with no replay mismatch, on the codes and
       decisions of the dcc bench's trim search at ss.
   * - 42
     - An end code can stop the word clock on a mismatched part: at ss
       with a 45 % input, code 0 left no high phase at ck_mux in one of
       ten mismatch samples, and the divider miscounted, so the DCC end
       check would stop the clock that counts its own time-out. The
       nominal part keeps 250 ps there, and the other samples 200 to
       251 ps.
     - serious
     - Open: an end check at codes that keep the phase inside the
       divider's range with margin for mismatch, or a DCC span at ss that
       does so at the end codes.
     - Pending as dcc_end_code_mismatch; dcc_ends on 10 mismatch
       samples at ss, outside CI (doc/notes/dcc-end-code-mismatch.md).

The drawn output stage
----------------------

The block was extracted after each layout change and the slice, driver
and lane benches run on the extraction at single corners, before the
whole sign-off. Each fix below was checked on the bench that showed the
fault.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 26 32

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 43
     - The block's clock wire was four times the clock buffer's estimate:
       ck and ckb entered each slice at its bottom edge, 90 µm from the
       select switches, and ran along the block's bottom edge, 129 fF a
       phase against 30 fF. At ss the clock edge at the slices went from
       52 to 95 ps and the slice time constant from 50 to 73 ps.
     - serious
     - The slices take the clock at their top edges beside the select
       switches from two metal5 lines over the gap above them, 8 µm
       apart (61 fF a phase in all); the clock buffer's mux drivers
       sized for the extracted load (56/28 µm).
     - mux_tau 51.4, 59.6 and 45.4 ps at tt, ss and ff, ck_mux rise
       45.2 ps at ss, in the `.ci/run` of fd83ea5.
   * - 44
     - The tap's inputs rose 60 µm beside the DAC to a pair of 96 narrow
       fingers, 77 fF on each gate net inside the tap; with the slice's
       27.5 fF the gate nets carried 111 fF against the schematic's
       20 fF.
     - serious
     - A compact pair of 24 fingers of 9.165 µm a device over a channel
       through the DAC (29.8 fF), slice outputs 2 µm apart on thin
       risers, thin links: 59 fF on main_p.
     - The block's extraction; mux_tau as in row 43.
   * - 45
     - The output bus coupled txp to txn by 334 fF: metal4 straps from
       every tap rail ran under the other output's metal5 bar, and the
       taps' two rails were 0.3 µm apart. Return loss at tt fell from
       −16.4 dB to −9.7 dB.
     - serious
     - Straps on metal3 under the other bar, stepping to metal4 only
       over the other rail; tap rails 3 µm apart (131 fF).
     - return_loss −11.6, −12.2 and −11.0 dB at tt, ss and ff in the
       `.ci/run` of fd83ea5.
   * - 46
     - The pulse bench read its baseline 16 to 22 UI after the clock
       started from a stopped operating point, while the extracted
       slices settle for about 25 ns; the baseline drifted under the
       pulses, and at ss the first search chose main code 2.
     - serious
     - Baseline read 64 to 70 UI in (SETTLE_UI = 72).
     - Codes 0/31/27 and 83.9 mV statistical eye at ss, model_agreement
       1.57, 2.92 and 2.02 % at tt, ss and ff, in the `.ci/run` of
       fd83ea5.
   * - 47
     - Strips inside the high-current devices exceed the estimated
       electromigration values: the tap pairs' 0.32 µm metal1 source
       strips carry up to 1.0 mA at main against 0.21 mA, and the mux
       data switches' strips up to about 2 mA. Thinning the data switch
       strips to half a finger to cut output wire would have put that
       current on local interconnect.
     - serious
     - Open: metal2 over each strip with vias along it, or wider
       fingers' strips. The straps, buses and rails that collect the
       strips are sized to the estimates (main tap drain straps 1.04
       times); the kit gives no values and signoff checks none.
     - Hand estimate from the drawn geometry; doc/notes/drawn-block.md.
   * - 48
     - The dcc bench's first pass ran to 2.6 ns, while with the drawn
       block's clock load the period after the second ck_mux rise at ss
       and code 0 ends at 2.63 ns, so the bench reported a missed edge.
       A clock buffer first stage of 30/15 µm also loaded the delay line
       until the dcc and div2 benches at ss lost the short phase at code 0.
     - serious
     - The first pass runs to 2.8 ns; the first stage stays at 20/10 µm,
       with the mux drivers at 56/28 µm.
     - dcc_error 0.134 and 0.093 % at ss, div2 and dcc_ends at ss with no
       failed run, dcc_span 11.6 % at ss, in the `.ci/run` of fd83ea5.
   * - 49
     - The `.ci/run` of 963a74f took 6,339 s on an 8-core machine about
       3.5 times slower per core than the one that set the budget, against
       CI's limit of 7,200 s, and the runs still to come would take it past
       that limit.
     - serious
     - Open: today's runs to 40% of their CPU by design, every check kept;
       budgets in units of a reference deck timed inside each CI run. The
       first two attempts brought the spec stage's runs to 82%, the faults
       stage to 85 to 95% and the whole run to 89 to 90% of 963a74f's, with
       every row value the same.
     - The reference deck and tools/bench_cpu.py's units in every
       `.ci/run`; the `.ci/run` of 5ade3b9 and of a54ba72 beside that of 963a74f on one
       machine (doc/cpu-budget.md); the targets are pending (cpu_budget in
       signoff/pending).
