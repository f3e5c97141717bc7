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
     - Pending: the duty detector, the comparator, the DCC loop and the
       logic bench are not built yet (signoff/pending: duty_detect,
       strongarm, dcc_loop, logic_bench, lane:spec:dcc_error).
   * - 2
     - One 20 ns RC leaves 16.7 mVpp of ripple at ss and a sign-only loop
       parks a full step away, so the duty budget reaches 1.7 to 2.0%.
     - serious
     - Two RC sections, a 7-bit DCC code with a step of 0.3% or less at
       every corner, a comparator 3σ offset of 15 mV or less, 1.3% in all.
     - The dcc_sweep bench sweeps all 128 codes at each corner and prints
       the range and the largest step (rows dcc_range, dcc_span,
       dcc_step and dcc_monotonic). The ripple half is pending with
       duty_detect.
   * - 3
     - At ss a 55% input, 2% from clkrx and 8% from the DCC leave a
       273 ps phase, under the 312 ps that div2 took, so a stuck
       comparator can stop the word clock and its own time-out.
     - serious
     - div2 and the tree work with 240 ps phases at ss, so no DCC code
       stops the divider.
     - The div2 bench runs the four-stage chain with 240 ps high and low
       phases at every corner (row div2_failures). The stuck-comparator
       case of the logic bench is pending with logic_bench.
   * - 4
     - At ss with all codes full the lowest output sits near 0.86 V while
       rail-level gates leave the tap pairs in triode, so the off side
       carries about 1.6 mA of the main tail.
     - serious
     - The mux slices drive the tap gates between about 0.9 and 1.3 V.
       The model's pulses are taken with all taps at their codes.
     - The drv_op bench is an operating point at ss with all codes full
       and prints the on device's VGD, the off device's VGS and each tail
       drain (rows drv_*). The pulses bench takes every pulse with the
       three taps at full code. model_agreement is pending with model.
   * - 5
     - A 20 mV comparator offset on a 200 mV replica drop is 3.4 trim
       steps, and at ff and −40 °C the loop runs past code 15 and falls
       back to the mid code on a good part.
     - serious
     - Replica and REXT drop at least 0.5 V, the loop swaps the comparator
       inputs on alternate strobes, and the trim covers ±25% in 3.3% steps.
     - The rl bench trims at every corner and prints the chosen code and
       the return loss. The replica, the loop and its logic bench cases
       are pending (term_replica, term_loop, logic_bench).
   * - 6
     - 26 closed-loop DCC runs of up to 1.3 µs on top of the lane overrun
       the CI aim.
     - serious
     - A CPU budget for every bench, recorded by the first CI run.
     - .ci/run prints the time of every bench run after the sign-off run
       (tools/bench_cpu.py): the CPU seconds that the lane and pulses
       commands count themselves, and the wall time of every
       single-thread deck run. The lane takes far more than its 5 CPU
       minutes (doc/notes/lane-bench-speed.md).
   * - 7
     - With 1.0 pF or less per side the return loss holds for any
       termination from 28 to 77 ohm, so the planned return-loss faults
       could never fail their row.
     - serious
     - The faults become the post DAC's MSB leg at half size, a retime
       chain that gives the post tap d[n], and an open contact on one
       termination leg.
     - Pending: the four faults come with the parts they test
       (signoff/pending: fault_*).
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
