# Operating points of the dcc bench

Each strobe of the dcc bench takes two operating points: the first pass at the new code with the detector held at the last strobe's presets, and the strobe pass with the new presets after the reset. Both hold the four detector nodes by `.ic`, so the rest of the circuit is solved around them. The printed clock means and duties of the first pass come from a transient that starts at that operating point.

## What we saw

In the sign-off run of 963a74f (Sparse, direct Newton first) the operating points were solved as follows. Counts are of the 26 operating points of a run (30 in tt sample 2 at 45 %, which takes 15 strobes).

| Runs | Direct Newton | Dynamic gmin stepping | True gmin stepping after it |
|---|---|---|---|
| tt at 45 % and 55 % | 25, 17 | 1, 9 | 0 |
| tt samples 1, 2, 4, 5, 9, 10 at both duties | none | all | 0 |
| tt samples 3, 6, 7, 8 at both duties | 15 to 25 | 1 to 11 | up to 2 |
| ss at 45 % and 55 % | none | all | 1, 0 |
| ff at 45 % and 55 % | none | all, each failing | all |

At tt and 45 % the 26 operating points took 2,869 iterations together, against 1,900 to 2,200 for a transient pass. A failed direct attempt costs about 100 iterations before gmin stepping starts from zero. The operating point of tt sample 5 at code 0 took 831 iterations, and a plain `op` at ff took 2,135.

## Causes

We ran the first operating point alone on copies of the decks, with one block at a time replaced (2026-12-22). The figures are iterations of the operating point:

| Deck | As run | Sync flip-flop removed | Comparator and flip-flop removed | Retimer replaced by fixed data levels | Dividers removed |
|---|---|---|---|---|---|
| ff, 45 %, `op` | 2,135, true gmin | 2,337, true gmin | 2,987, true gmin | 842, dynamic gmin completes | 2,256, true gmin fails |
| tt sample 5, 45 %, tran op | 831, dynamic gmin | 771 | 554 | 650 | 1,395, true gmin fails |

At ff the retimer's TSPC stages make dynamic gmin stepping fail. With ck_ret static at t = 0, several of their stack nodes sit between the rails, held by leakage (xret.fen2 at 0.36 V and xret.mon1 at 0.41 V in tt sample 5). In the tt samples no single block is the cause, and 300 or 1,000 direct iterations (itl1) did not converge either (1,031 and 1,731 iterations in all).

The operating point is not unique:

- The comparator's NAND latch holds while the strobe is low and both setb and resetb are high, and the operating point puts it on its metastable point (q at 0.850 V and qb at 0.840 V in tt sample 5). The sync flip-flop then has its D input at mid-rail.
- The flip-flop's output qs came out at 0 V under Sparse and at 1.71 V under KLU in the same operating point (ss, 55 %, fourth operating point).

Holding q at 0 V by `.ic` gave a defined latch but still took gmin stepping (565 iterations). Nodesets on q and qb changed nothing, because gmin stepping starts over from zero.

## Solver

Because the solution depends on the path to it, the solver and the operating-point options move the printed digits. `signoff sim signoff/lane.toml dcc -j 3` with `.option klu noopiter` (on the bench with its pauses, 2026-12-22) kept every code, decision and final figure of the 26 runs. 14 runs printed every line the same: both ff runs, ss at 45 %, and tt samples 1, 2, 4, 5 and 9 at both duties with sample 10 at 45 %. The other 12 moved in their last printed digits, at most by 16 µV in detector_mv (ss, 55 %, code 0, −184.119 against −184.135 mV) and 0.0013 % in a duty (tt sample 8 at 45 %, code 85). These are mostly the runs whose operating points Sparse had solved directly. In all 680 operating points of that run the bias core was in its working state, with sv at the supply and 31.7 to 38.3 mA drawn from it (the false state of the old core drew 19.6 mA). The runs took 1,994 s against 2,513 s with Sparse, both with three runs at a time on a machine that other simulations shared. The moved digits are far below the bench's own accuracy (the 5 ps step cap alone is worth 2.3 mV on a detector mean), and no row figure moved, so the bench now runs KLU without the direct attempt.

## Not fixed

The bench could hold the comparator's latch and the sync flip-flop in a known state at t = 0, which would take one source of the ambiguity away. That changes the operating point that every first pass starts from, so its printed means would have to be compared again. It was not run on the whole bench. The retimer's leakage-held nodes are part of the design and were not touched.

When a pass pauses (see the bench's comments), ngspice prints "doAnalyses: Too many iterations without convergence" if that pass's operating point had needed gmin stepping. It is the failed direct attempt reported late, and the run goes on.
