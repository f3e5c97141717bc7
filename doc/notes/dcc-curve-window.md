# DCC curve: a window past the end of the run

The model and lane benches measure the DCC curve as the duty detector sees it: at each of 17 codes a transient of the clock tree in its real load, and the means of ck_mux and ckb_mux over one clock period from the second rising edge of ck_mux. The transient ran to 2.6 ns.

## Cause

At ss the second rising edge comes late, so the period from it ends after the run. At code 0 the window was 1.853 to 2.634 ns, and the lowest codes all ran past 2.6 ns. ngspice's `meas avg` then averaged over what was there and reported no failure, so those points were biased toward the mean of a shorter, partial period. It was found while checking how far the run could be cut for CPU: the end of the window was printed at ss and ff for codes 0 and 127.

| Code at ss | 2.6 ns run | 2.8 ns run |
|---|---|---|
| 0 | 39.256 % | 38.716 % |
| 8 | 40.648 % | 40.422 % |
| 16 | 42.059 % | 42.006 % |
| 24 | 43.450 % | 43.451 % |
| 32 to 127 | unchanged | unchanged |

The loops' codes did not move (DCC 63 and termination 13 at ss), because the search trips near code 63 and only the end checks read the low codes, and those only by their sign.

## Fix

The curve's transients run to 2.8 ns, and a point whose window ends past the run is reported as a failed measurement, which stops the bench. At ff the windows end by 2.27 ns. The figures are from `signoff sim signoff/lane.toml model --corner ss` on 2990b41 and on the commit that made the fix.
