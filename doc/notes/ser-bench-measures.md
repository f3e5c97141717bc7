# ser testbench: measures and run time

## Failed measure in the arrival loop

The first version of the ser testbench found the crossings of the 8:4 and 4:2 outputs with `meas ... cross=k` in a loop that stopped at the first failed measure. ngspice printed the arrival figures, but signoff voided the run at tt with "the measure tc found nothing, and other figures rest on it", because a failed measure that other lines use voids a run.

The loop now works on the time vector. A crossing is found where the signal goes through vdd/2 between two time points, its time is interpolated, and the distance to the clock grid is taken over all crossings at once with `vecmin`. No measure is expected to fail, and a net that has no crossing at all adds 1000 to ser_errors. On the same netlist at ss the new form gave an arrival of 1090 ps at the 4:2 stage against 1083 ps from the measure loop.

## Run time

With `tran 2p` ngspice limits its internal step to 2 ps, and the 55 ns run took 8 minutes of CPU at tt. With `tran 10p` the step is set by the truncation error, the run takes about 2 minutes, and the delay and arrival figures at tt moved by at most 6 ps. Note that the retime netlist and the arrival method also changed between those two runs.

## Edges from the waveforms

Once the deck was clocked through clkrx, dcc_delay and clkbuf, the first run at tt gave ser_errors = 1000 from a new check: reset was released 41 ps after a ck_div edge. The old deck counted edges of its ideal clock sources, and the release had been placed against those. The tree delays ck_ret by 787 ps at tt in that run, about one period, so the release moved next to an edge (`signoff sim signoff/lane.toml ser --corner tt`, first deck with the tree). The bench now releases reset 395 ps after source edge 0, and the deck checks that the release lies at least 100 ps from every ck_div edge (reset_lead_ps).

The deck takes every time reference from the waveforms. Edge 0 is the first rising ck_div crossing after rst falls, and ck_ret and the crossing of ck_mux and ckb_mux are found around it. The tree delay is printed from the differential crossing at the clock pins, and the first ck_ret edge after the source starts tells which pin edge feeds edge 0, because the delay exceeds one period at tt and ss. The word changes are checked against the ck160 edges of the transistors, as in the lane bench.

The settle and hold figures of the retime outputs are found on the time vector, like the arrival figures. The 20–80% edge times use `meas ... trig ... rise=k` only up to the number of crossings counted on the vector first, so none of those measures can fail. An output whose count of 20% and 80% crossings differs (an edge that stops half way) adds 1000 to ser_errors. Every other measure is checked after it runs, and the deck ends with `quit 1` when one did not run.

## Clock source for short phases

The short-phase runs needed a separate clock source at the clkbuf inputs (doc/notes/ser-timing.md). ngspice's `.if` cannot choose it: any `.if` in a deck that includes the kit stops the kit's own parameters from resolving ("Undefined parameter [rrdl]", and the run ends with a fatal error). A variant of the deck joined the DCC outputs to clkbuf through 1 mohm and the separate source through 1 Tohm, or the other way round, chosen by a parameter. It is not kept, because that pair is a switch between two blocks of the IP; the committed deck always clocks clkbuf from the DCC.

## Run time with the real load

With the driver, its pads and the clock front end in the deck, a run takes 7.2 minutes of wall time at tt, 8.3 at ff and about 9.5 at ss, against about 2 minutes before (runs of `signoff sim signoff/lane.toml ser --corner C` on a shared machine).
