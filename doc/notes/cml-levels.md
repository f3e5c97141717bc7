# Mux slice gate levels over corners

The mux loads hang from one level-shift resistor to vdd, so the gate high is vdd less a fixed drop. The tap output low is also vdd less a fixed drop, so VGD of the on device stays nearly constant over supply. The drop was set so that the gate high is 1.26 to 1.31 V at ss, where the headroom is set.

## What is open

At tt and ff the gate high follows the supply and the resistor corner, so it sits above the 1.25 to 1.3 V window of the interface (see the drv_op bench at tt and ff for the values). The tap still steers there, because VGD stays below Vth at those corners too. Holding the window at every corner would need a replica-biased level, which this first cut does not have.
