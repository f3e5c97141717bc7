# Cable ladder impedance

## What failed

The first ladder put the skin loss in series R‖L branches and the dielectric loss in shunt R–C branches, as in the physical cable, and fitted all branches freely. A fit sweep over the ladder delay (0.2 to 2 ns) and the section count (6 to 16) showed two faults:

- With 0.2 to 0.3 ns in the ladder, the loss fitted within 0.01 to 0.1 dB, but the differential return loss of the ladder was only −8 to −15 dB at 40 to 150 MHz, and the fit grew the dielectric branches to 7 to 9 pF against 4 pF of line capacitance.
- With 0.4 to 0.5 ns, the fit missed by 0.3 to 3 dB, and from 1 ns on it failed, because the LC cutoff of the sections (N/(π·delay)) fell near or below 5 GHz.

In the next fit, a free series resistance ran to its bound of 10 ohm, which gave 0.8 dB of loss at DC against 0.35 dB for the wire.

## Cause

The real cable holds its 15 ns of delay in the same length as its loss, so R/ωL per unit length is small down to a few MHz. A ladder that holds 0.1 to 0.3 ns has 50 to 150 times less L for the same R, so its impedance turns resistive and far from 50 ohm at low frequency. More delay in the ladder needs more sections for the same cutoff, and the lane would pay for them in every transient.

## Fix

Each shunt R–C branch is now the dual of a series R‖L branch (Y = Z / Z0²), as in a distortionless line, so the ladder stays at 50 ohm per side for any loss. The ladder holds 0.1 ns in six sections, only the series branches are fitted, and the series resistance is the wire's DC resistance, with a fifth branch (10 MHz corner) for the low end of the skin law. The fit error is now 0.05 dB from 10 MHz to 5 GHz, and the worst differential return loss of the cable model is −20 dB at 6 GHz and −33 dB at 1.28 GHz.
