# Mux slice output time constant

The mux output drives the gates of one tap. The main tap (220 µm of lvt device) sets the load, and the same cell drives all three taps.

## What failed

The swing bench at ss gave a mux time constant above the 60 ps budget. We take the time constant as the slower of the 20 to 80% rise and fall of the differential gate voltage, divided by ln 4, with 40 ps clock edges. A run with 5 ps clock edges gave the same figure, so the RC of the output node sets it and the clock edge does not.

| Attempt | Tap pair width | Mux tail | Load | Time constant at ss |
|---|---|---|---|---|
| 1 | 300 µm | 2.9 mA | 166 ohm | 90 ps |
| 2 | 220 µm | 3.4 mA | 142 ohm | 68 ps |
| 3 | 220 µm | 3.9 mA | 122 ohm | 64 ps |
| 4 | 220 µm, lvt mux switches | 3.9 mA | 122 ohm | 62 ps |

## Status

The figure is still 2 ps over the budget, and the fall is slower than the rise (86 ps against 69 ps for 20 to 80%). The cause of the asymmetry has not been found. A narrower tap pair costs steering margin at ss (the off device is 38 mV inside its limit now), and more mux current costs power. The three slices now draw 11.7 mA in total, about 21 mW at 1.8 V, against 11 mW in the power table, because one cell has to drive the main tap.
