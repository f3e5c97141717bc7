# CPU budget of the sign-off run

The figures are from the `.ci/run` of commit e5cb939 on a clean clone with an empty HOME, on this machine's 8 cores. tools/bench_cpu.py printed the per-run times at the end of the CI log; "cpu" is the bench's own count of CPU seconds (lane and model, which run several ngspice jobs and the model), and "wall" is one single-thread ngspice run from its deck to the end of its log. wordport printed no CPU count in that run; it prints one now (7.5 CPU s in `signoff sim signoff/lane.toml wordport --corner tt`).

## Whole run

| Stage | Wall time |
|---|---|
| `.ci/run` in all | 2152 s (35.9 min) |
| sign-off spec stage (every bench at every corner, in parallel) | 1012 s |
| sign-off faults stage (three patched copies) | 1094 s |
| packages, build, cable check and the 196 tests | the rest, about 45 s |

The aim for the whole run was 30 minutes. It is missed by about 6 minutes, and most of the faults stage is one entry: the retime fault reruns the lane bench at every corner (the ff lane alone takes 741 CPU s), because model_agreement is judged at all three.

## Spec stage by bench

| Bench | Runs | Seconds, sum of runs | Longest run |
|---|---|---|---|
| dcc_sweep | 3 | 1611.5 | 762.6 (ff) |
| lane | 3 | 1602.1 | 740.6 (ff) |
| model | 3 | 920.9 | 408.4 (ff) |
| ser | 3 | 659.1 | 234.2 (ff) |
| dcc_ends | 4 | 521.1 | 190.6 (ff) |
| deemph | 3 | 252.5 | 175.2 (ff) |
| div2 | 3 | 231.9 | 97.1 (ff) |
| swing | 5 | 200.9 | 76.1 (ff) |
| clkrx | 12 | 133.7 | 13.3 |
| drv_op | 4 | 58.7 | 36.5 (ff) |
| rl | 3 | 47.5 | 33.4 (ff) |
| bias_startup | 3 | 40.7 | 21.4 (ff) |
| wordport | 1 | not printed | |
| all | 47 | 6280.7 | |

The spec stage's wall time (1012 s) is set by its longest runs, dcc_sweep and lane at ff, since the runs share the 8 cores.

## Room for the loops

The benches that the termination and DCC loops bring are planned to fit as follows; none of these figures is measured yet.

| Bench | Plan | Estimate |
|---|---|---|
| dcc trim search in transistors | one sample per run, per code an alterparam and reset with the detector preset, one strobe | about 2 CPU min a corner, 3 corners |
| dcc_error_mismatch | the same search on fixed-seed samples | about 2 CPU min a sample |
| termination loop | term_replica, the bench resistor and the StrongARM in the rl bench | under 1 CPU min a corner |
| logic bench (Icarus, cocotb) | both loops around the model | seconds, no corner |
| lane | the RTL loops in Icarus around the model | seconds on top of the present lane |

With ten mismatch samples these add about 40 CPU min to the 105 CPU min of the spec stage. On 8 cores that moves the spec stage's wall time little, because the longest runs stay dcc_sweep and lane at ff; the faults stage grows only if a new fault reruns the lane.

## Run of 4daed89

The `.ci/run` of commit 4daed89 on a clean clone added the calibration benches. Its spec stage took 1470 s of wall time (1012 s in the run above): the dcc bench adds 26 trim searches (6 at the corners, 20 in the mismatch run), each two short transients at 13 strobes, and the model and lane benches add the replica and DCC curves and the RTL loops in Icarus. CPU seconds that the benches printed or took in that run:

| Bench | Seconds |
|---|---|
| lane, tt / ss / ff | 443 / 457 / 612 |
| model, tt / ss / ff | 333 / 512 / 717 |
| logic (16 cases in Icarus) | 28 |

The whole run took 3294 s (54.9 min): spec 1470 s and faults 1762 s, where the retime fault reruns the lane at every corner. The dcc bench's 26 runs took 2516 s together, and tools/bench_cpu.py summed 10725 s over every run. The run is well over the 30-minute aim.
