# Tap pair headroom at the lowest output

The tap pairs are nfet_01v8_lvt, 220 µm by 0.15 µm per unit scale, and their gates are driven by the mux slices between about 0.8 and 1.3 V at ss. The tail DAC legs have their gates switched between the bias line and ground, so no switch sits in series with the tail.

## What failed

The first operating point at ss (all codes full, one output at its lowest) had the mux gate high at 1.47 V and a gate swing of only 0.29 V. The off device of each tap then sat at VGS = 0.595 V against a Vth of 0.596 V, and it carried 2.4% of its tail.

## Cause

- The mux tail reference was 2 µm wide at 100 µA. Its gate-source voltage at ss left the tail mirror in triode, so the tail gave 1.9 mA instead of 2.9 mA and the swing collapsed.
- The tap DAC reference ran at 25 µA/µm and left the legs with a saturation voltage of 0.29 V.

## Fix

- Both references were widened to 8 µm (12.5 µA/µm).
- The mux level-shift resistor was raised so that the gate high at ss lands at 1.26 to 1.31 V.
- The mux select and data switches became lvt devices of 36 µm, which keeps the tail of the mux out of triode at 3.9 mA.

The drv_op bench at ss now gives, for the main tap, VGD of the on device 0.345 V (Vth 0.587 V), VGS of the off device 0.424 V (Vth 0.562 V), a tail drain at 0.368 V and 0.11% of the tail in the off device. The lowest output is at 0.92 V with the termination trimmed to code 13.
