.subckt duty_detect ck ckb avg_p avg_n vdd vss

* SECTION SIZES
* res_high_po and the MIM give 1.8 times the ff time constant at ss, so the two sections are
* as fast as 1 mV of ripple at ff allows, and at ss they settle to 1% within one strobe interval.
* The second resistor is ten times the first, so the second section loads the first by a tenth
* and the two poles stay close.

* CK SIDE
* 2 kohm, a light load on the mux clock pin next to its switch gates
xr1p ck mid_p vss sky130_fd_pr__res_high_po w=1.41 l=7.47
* 4.3 pF, 8.6 ns with r1
xc1p mid_p vss sky130_fd_pr__cap_mim_m3_1 w=23 l=23 m=4 mult=4
* 20 kohm
xr2p mid_p avg_p vss sky130_fd_pr__res_high_po w=1.41 l=85.5
* 0.39 pF, and with the comparator's gates about 8.2 ns with r2
xc2p avg_p vss sky130_fd_pr__cap_mim_m3_1 w=13.7 l=13.7

* CKB SIDE
xr1n ckb mid_n vss sky130_fd_pr__res_high_po w=1.41 l=7.47
xc1n mid_n vss sky130_fd_pr__cap_mim_m3_1 w=23 l=23 m=4 mult=4
xr2n mid_n avg_n vss sky130_fd_pr__res_high_po w=1.41 l=85.5
xc2n avg_n vss sky130_fd_pr__cap_mim_m3_1 w=13.7 l=13.7

* wire estimate
Cwmid_p mid_p vss 2f
* wire estimate
Cwmid_n mid_n vss 2f
* wire estimate, route to the comparator beside the detector
Cwavg_p avg_p vss 5f
* wire estimate
Cwavg_n avg_n vss 5f
.ends duty_detect
