# ser testbench: measures and run time

## Failed measure in the arrival loop

The first version of the ser testbench found the crossings of the 8:4 and 4:2 outputs with `meas ... cross=k` in a loop that stopped at the first failed measure. ngspice printed the arrival figures, but signoff voided the run at tt with "the measure tc found nothing, and other figures rest on it", because a failed measure that other lines use voids a run.

The loop now works on the time vector. A crossing is found where the signal goes through vdd/2 between two time points, its time is interpolated, and the distance to the clock grid is taken over all crossings at once with `vecmin`. No measure is expected to fail, and a net that has no crossing at all adds 1000 to ser_errors. On the same netlist at ss the new form gave an arrival of 1090 ps at the 4:2 stage against 1083 ps from the measure loop.

## Run time

With `tran 2p` ngspice limits its internal step to 2 ps, and the 55 ns run took 8 minutes of CPU at tt. With `tran 10p` the step is set by the truncation error, the run takes about 2 minutes, and the delay and arrival figures at tt moved by at most 6 ps. Note that the retime netlist and the arrival method also changed between those two runs.
