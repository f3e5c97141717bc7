.subckt decap vdd vss
* 200 pF of MIM: with 1 nH and 0.5 ohm of package the supply resonance sits near 360 MHz with a Q under 5
XC1 vdd vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 mult=1 m=111
.ends decap
