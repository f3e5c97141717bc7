# Lane bench: the crawl and its cause

The first lane deck crawled at time steps near 1e-16 s. The ss run did not finish within its 75-minute time-out, and tt and ff took 34 to 57 CPU minutes each. The first notes on it blamed the ideal sources on the code pins, the supply's bond-wire inductance, d_cosim and the cable's lossless delay line, and the deck was given workarounds for each. Those were symptoms.

## Cause

The pad's ESD diodes (sky130_fd_pr__diode_pw2nd_05v5 and diode_pd2nw_05v5, area 80) kept the junction model's default series resistance, rs_int of 981e-12 and 600e-12 ohm times the area scaling, about 1e-11 ohm. Each diode therefore had an internal node tied to its terminal by about 1e11 S. Newton's updates on that node never met the tolerances near an edge, and the step was cut again and again. The kit's own ESD wrappers (diode_pw2nd_05v5_esd and friends) instantiate the same junction with rs_int=0 and an explicit series resistor.

The smallest deck that shows it is the supply with its decap, the two clock pads driven through 50 ohm, and clkrx. At tt over 10 ns (`.tran 5p 10n 0 20p`, `rusage all`) it took 55,271 Newton iterations for 1,835 accepted time points; with rs_int=0 on both diodes it took 2,509 for 722. ngspice's "timestep too small ... trouble with node" names the first unconverged equation in node order, which was a source branch or a code pin each time, never the diode's internal node.

## Fix

- spice/pad.spice gives both diodes rs_int=0, as the kit's ESD wrappers do. The strap from the pad to the core stays as its own resistor.
- The workarounds are gone. The lane runs with the trapezoidal rule at every corner and the default tolerances, and the lane and model benches simulate the committed cable subcircuit with its 14.9 ns lossless T lines (rel=10); the far-end window starts one cable delay later (19 ns plus the delay).
- Every bench source still reaches its pin through a gate's output resistance (300 ohm on the half words, 1 kohm on the code pins, 50 ohm per side on the clock). That is what a real driver has, not a workaround.

The lane at tt then took 581 CPU s for 130 bits with 0 errors, from the first lane's netlists with the pad fixed (`signoff sim signoff/lane.toml lane --corner tt`, run by hand before the blocks were resized). Saving only the vectors that the bench writes made no measurable difference.

## How the logic reaches the lane

The RTL is run in Icarus before the transient (benches/lane_words_tb.sv) on ideal clocks in the phase that the divider gives after reset. The testbench writes the trained codes through the register port, one write a word clock with a read-back, sets CTRL to run PRBS7, and prints the half word launched at each ck160 edge and the codes that the registers hold. The deck places each half word on the flip-flop row's pins through 300 ohm in the middle of the ck160 cycle before the edge that captures it, with the first PRBS half word before the first edge; the idle words before it are left out. After the run the bench checks from the transistor ck160 that every change lies inside its own cycle, at least 1.5 ns from an edge. There is no d_cosim or XSPICE register in the lane deck; d_cosim runs the RTL in benches/cosim_smoke.sp (tests/test_cosim_smoke.py).

## What this leaves out

The lane does not exercise the logic's reaction to the transistor clock itself, for example a glitch on ck160 or ck80. The word clock's phase against ck160 is checked by the RTL tests and the word-port bench.
