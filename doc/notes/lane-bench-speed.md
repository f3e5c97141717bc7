# Lane bench: stalls and speed

The first lane deck fed the supply through 1 nH and 0.5 ohm in each of the vdd and vss wires onto 200 pF of MIM decoupling, ran the RTL in Icarus through d_cosim clocked by the transistor divider, and drove the flip-flop row and the code pins straight from the bridges. It never got past the first nanosecond.

## What failed

All runs below were cut-down copies of the lane deck at tt, run by hand outside CI; the copies are not kept.

- With the bridges driving the pins directly, the transient stopped at 107 ps with "Timestep too small ... trouble with node aword#branch_1_0". With the logic replaced by ideal sources it stopped the same way on the source of dcc6. An ideal source whose only load is a gate has a branch current that never meets its absolute tolerance once the node moves.
- With the bond-wire inductance, the time step collapsed to about 1e-15 s during start-up (265 ps in 200 s with trapezoidal integration, 455 ps in about 5 minutes with gear).
- With d_cosim in the deck, even with its inputs tied to constants and its outputs unused, the run took about 2 s for each accepted time point during start-up and reached 17 ps in 4 minutes. The same deck without d_cosim reached 0.93 ns in 90 s. Setting irreversible=0 or delay=100p on the d_cosim model changed nothing. At that rate the 125 ns lane run would take many hours.

- Once those were cleared, the lane slowed to a crawl again at 15.23 ns, one cable delay after start-up, with steps near 1e-16 s. Raising the T line's abs setting to 1e8 and then 1e10 V/s (so that it stops replaying slope changes as breakpoints) did not clear it. With the delay set to 5 ns the run went through its replay point at 5.3 ns without slowing, so the stall grows with the delay line's stored history; the cause inside the T line was not pinned down further.

## Fix

- Every bench source reaches its pin through the output resistance of a gate: 300 ohm on the half-word bits and 1 kohm on the code bits. The clock and reset already came through 50 ohm and 100 ohm.
- The supply is modelled by the pad and bond resistance alone (0.5 ohm in each wire) with the on-chip decoupling. Supply ringing at the package resonance is therefore not simulated in the lane; a supply bench with the bond-wire inductance and a damped decoupling network is still to be written.
- The lane and pulses benches use the cable's ladder without its two lossless delay lines (cadcabledrive.cable.without_delay writes that copy into the run folder). The lines are lossless and matched to 50 ohm per side, so leaving them out moves the far-end waveform 14.9 ns earlier and brings the far end's reflection back to the driver at once instead of 29.8 ns later; that reflection crosses the ladder's 15 dB twice either way. The committed cable model keeps its T lines (rel=10), and tests/test_cable.py checks it against the FFT of S21. The lane prints that its far-end times are 14.9 ns early.
- `abstol=1e-10` in the lane deck. Currents below 0.1 nA bear on no figure that the lane prints.
- The RTL is run in Icarus before the transient (benches/lane_words_tb.sv), on ideal clocks in the phase that the divider gives after reset, and prints the half word that it launches at each ck160 edge and the register codes. In the transient, a bench register (XSPICE d_dff) clocked by the transistor ck160 launches each half word 0.4 ns after its edge. The bench then checks from the transistor waveform that every change at the register input lies inside its own ck160 cycle, at least 1.5 ns from an edge, so the words reach the flip-flop row in the cycle that the RTL launched them in. The RTL itself still runs under d_cosim in benches/cosim_smoke.sp (tests/test_cosim_smoke.py).

## Speed after the fixes

The lane still crawls, with steps near 1e-16 s, in stretches whose place depends on the corner and the integration method. In whole sign-off runs with the other benches sharing 8 cores:

- trapezoidal rule: tt reached 45 ns in 27 minutes and then crawled; ss crawled from 1.34 to 1.42 ns and near 7.0 ns, about 5 to 10 minutes each.
- gear: ss reached 16.5 ns in 16 minutes; tt crawled from 6.1 to 7.4 ns for about 10 minutes.

The cause was not found. One more cut-down run at tt with the trapezoidal rule, with the driver taken out of the lane and everything else kept, went through 6 to 9 ns at full speed where the whole lane crawls from about 6.5 ns, so the crawl needs the driver. The next step is a run of the driver fed by the real retime block and clock tree, with the step size logged against time. The lane therefore integrates with gear at ss and with the trapezoidal rule at tt and ff, and its transient was cut to 72 ns: the idle half words of the logic's reset synchronisers and 32:16 pipeline are left out, so the flip-flop row captures the first PRBS7 half word on the first ck160 edge, and the far end is compared from 19 ns on. The bench's time-out is 75 minutes.

## What this leaves out

The lane transient does not exercise the logic's reaction to the transistor clock itself, for example a glitch on ck160 or ck80. The word clock's phase against ck160 is checked by the RTL tests and the word-port bench, not by the lane.
