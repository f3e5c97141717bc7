# Lane logic in d_cosim

Two faults stopped the first runs of the lane logic in ngspice through d_cosim and Icarus (ngspice 45, Icarus 13). Both were seen on benches/cosim_smoke.sp and on small decks made to isolate them.

## Outputs wider than 32 bits hang the run

The first wrapper had one output vector of 42 bits (w, the three tap codes, term and dcc). ngspice finished the operating point and then spun at full CPU without advancing the transient, even for a 0.5 ns run. The same wrapper ran correctly as a plain Icarus simulation.

The output width was cut down step by step on a wrapper around lane_logic. Widths of 4 to 32 bits ran, and 33 bits or more hung. The Icarus shim of d_cosim keeps each port's value in one 32-bit VPI vector word, so a wider port cannot be carried.

The wrapper now has one input port of 3 bits and two output ports of 16 and 26 bits. The node lists in the deck are unchanged (w0 to w15, then the codes), because d_cosim numbers the nodes across ports in the order of declaration.

## A bridge threshold gap double-clocks the logic

With the clock bridges set to in_low = 0.3 vdd and in_high = 0.7 vdd, the PRBS7 run sent only zeros. A monitor in the wrapper showed each clock passing through x for about 40 ps on every edge (0, x, 1). Verilog counts both 0 to x and x to 1 as rising edges, so every flip-flop was clocked twice per edge, and the word toggle flipped back before the 32:16 stage could see it.

The bridges now use in_low = in_high = vdd/2, so a digital input is never unknown. With that, the deck gives cosim_errors = 0 over the first 64 bits, and the pytest check matches them against cadcabledrive/prbs.py. Any deck that feeds this logic from transistors must use equal thresholds on the clock and reset bridges.
