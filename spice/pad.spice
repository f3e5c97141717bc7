.subckt pad core pin vdd vss

* ESD DIODES
* rs_int=0 as in the kit's ESD wrappers: the junction model's default of about
* 1e-11 ohm at this area leaves an internal node that Newton cannot solve near an edge.
* cathode on the pin
xdn vss pin sky130_fd_pr__diode_pw2nd_05v5 area=80 perim=110 rs_int=0
* anode on the pin
xdp pin vdd sky130_fd_pr__diode_pd2nw_05v5 area=80 perim=110 rs_int=0

* pad metal estimate, 60 x 60 um top metal over substrate
Cpad pin vss 60f

* wire estimate, top-metal strap from the pad to the driver
Rw core pin 0.3
* wire estimate
Cwcore core vss 10f

.ends pad
