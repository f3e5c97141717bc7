# Operating points at ff and −40 °C

At the ff corner every DC solution of a lane deck fell back to gmin stepping. The DAC deck's sweeps did so at all 96 of their points at ff and at 93 at tt, and took 66 CPU s at ff and 74 s at tt. Each operating point of the DCC curve and the dcc and dcc_sweep decks cost about as much as the 2.6 ns transient after it.

## Cause

The smallest deck that shows it is one nfet_01v8 (W = 2 µm, L = 0.15 µm) with its gate at 1.89 V and its drain pulled up through 1 Gohm, at ff and −40 °C. Newton from ngspice's default first guess does not converge in 100 iterations, and dynamic gmin stepping then takes about 130. The same deck converges directly at tt and 27 °C, with the gate at 1.5 V, with W = 0.42 µm or L = 1 µm, with the drain held by a source, or with a nodeset on the drain anywhere within about 50 mV of its 0.5 µV solution. Looser tolerances (reltol 0.1, abstol 1 µA, vntol 1 mV), more iterations, rshunt down to 1 Mohm, gminfactor, method and bypass options changed nothing, and the transient operating point (optran) failed on the whole deck. Every on nfet that holds a node low against a weak load is such a case, so every deck with logic in it has several.

A DC sweep in ngspice starts each point from that first guess, not from the last point's solution, so each of the 96 points of the DAC deck repeated the gmin stepping (about 750 iterations a point). The transient itself is not affected: the node capacitances keep Newton near the solution at every time point.

## Fix

- `cadcabledrive.spice.run_from_operating_point` runs the deck's netlist once with `op` and `wrnodev`, writes the node voltages as `.nodeset` lines and includes them in the real deck. Each DC point then starts near the operating point, and only the points where many nodes move (5 of 96 in the DAC deck) still need gmin stepping. The ff DAC deck went from 66 to 19 CPU s and the tt deck from 74 to 32 s, plus about 7 s for the first run, and every far-end level at ff stayed within 10 µV of the plain sweep.
- The channel's nodes (`xcable.*`, `tx_*`, `rx_*`) get no nodeset. With nodesets on them the operating point of the DAC deck moved the far-end difference by 0.9 mV (137.32 against 138.20 mV), where the plain run and one with reltol 1e-6 agreed to the last digit. The on-chip nodes alone give the plain result.
- The replica deck (16 operating points of a static circuit) and the DCC curve (17 transients, each with its operating point) gained nothing from nodesets: 12.7 against 23.2 CPU s for the replica, 98.9 against 94.7 s for the curve, because a DCC code moves the starving bias too far for the nodesets of one code to help the next. They run as before.

Nothing in the design changes. Decks that the sign-off runs as plain ngspice decks cannot include a file that their own run writes, so this applies to the command benches.

## KLU and the bias core

KLU and skipping the direct Newton attempt (`.option klu noopiter`) went into the decks whose operating points all end in gmin stepping (dcc_sweep, dcc_ends, div2, deemph, swing and ser), which with their shorter windows and one-transient trims took 15 to 46 % less CPU side by side with the old decks, and the lane transient took 235 against 457 CPU s at ff with KLU. The figures of those benches stayed the same at every corner where they were compared, except the lane's eye, which moved by 0.2 mV at most. In the dcc bench a tt mismatch sample under KLU landed the bias core in a second operating point in 9 of 26 operating points (the start-up sense node at 0.73 V instead of 1.76 V, 19.6 mA of supply instead of 33.3 mA). For that reason the dcc bench, which runs mismatch samples, and the DCC curve and replica decks of the model bench kept Sparse and the default operating-point search, and the decks that use KLU are those that run no mismatch samples.

The second operating point was a fault of the bias core's start-up, not of the solver, and the start-up now releases on the PNP current (note "False operating points of the bias core"). In a copy of the dcc deck at tt and 45 %, the old core reached its false state in 2 of 11 codes of sample 2 under KLU, in 10 of 11 under KLU without the direct Newton attempt, and in every code of sample 4 even under Sparse. The repaired core reached its working state in all 198 operating points of samples 1 to 6 under Sparse, KLU and KLU without the direct Newton attempt. The dcc bench has been: under KLU without the direct attempt every code and decision of its 26 runs held and the bias core stayed in its working state, and 12 runs moved in their last printed digits, by at most 16 µV in a detector mean and 0.0013 % in a duty, far below the bench's time-step error, so it now runs KLU without the direct attempt (note "Operating points of the dcc bench").

The lane and model benches' DCC curve, clock and pulse decks, and their replica deck at ss and ff, now run KLU without the direct Newton attempt, and the DAC sweeps run KLU from their nodesets. Copies of the decks of a run of 963a74f gave the same 17 curve points, 32 replica rows and clock at ff and the same curve at tt, the pulses at tt within 1 nV, and the DAC levels at ff within 0.1 µV. The whole benches then printed the same figures and loop results as that run at tt, ss and ff. CPU s on the same deck, side by side:

| Deck | Corner | Sparse | KLU |
|---|---|---|---|
| DCC curve | tt | 70.6 | 57.2 |
| DCC curve | ff | 125.2 | 74.2 |
| replica | ss | 22.2 | 19.2 |
| replica | ff | 35.7 | 23.6 |
| clock | ff | 8.0 | 5.9 |
| pulses | tt | 86.6 | 66.9 |
| DAC sweeps | ff | 21.6 | 13.1 |

The replica deck keeps Sparse at tt, where Newton converges from the first guess under Sparse and not under KLU (5.7 against 23.6 s). KLU cannot hold a nodeset on a node with no matrix entry of its own, and the DAC deck's swept code nodes are such nodes, so they get no nodeset; its operating point run stays on Sparse, which is faster there (1.7 against 2.3 s). Nodesets did not help the DCC curve or the replica: with nodesets from one operating point on every node outside the DCC delay, the ff curve took 146 s under KLU and 218 s under Sparse, and the ff replica with nodesets outside the replica and termination took 159 s.

## dcc_sweep from its own operating point

At ff every one of dcc_sweep's 128 operating points ran dynamic gmin stepping to its end, failed, and started true gmin stepping over from the first guess. benches/dcc_sweep.py now solves code 0 once under KLU, writes its node voltages, and where that solution needed the failed dynamic stepping (ff) runs the sweep with nodesets on all 435 nodes and the direct Newton attempt. 97 of the 128 codes then converge directly. The ff run took 320 CPU s against 482 s, its figure lines stayed the same, and 15 code lines moved by at most 4e-4 % with 21 measure lines by 1 to 3 fs. At tt and ss dynamic gmin stepping converges, and nodesets there saved about 1 % but moved the duty of code 14 at ss by 0.005 %, so those corners run the deck as it stands.

Two things were seen and are not explained yet. 31 codes still fall back to gmin stepping, because the nodesets hold dcc_delay's inverted code bits at code 0's levels (dropping the nodesets on the seven code inputs alone changed nothing). Without nodesets on the code inputs and the inverted bits every operating point converged (251 CPU s), but every duty moved by up to 0.004 % and dcc_range_pct from 9.0701 to 9.0663 %, so the starting guess selects between nearby solutions somewhere in the clock path. That is the mark of a node with two states at the operating point (the dcc bench's comparator latch is one, note "Operating points of the dcc bench"), and it is not found yet.
