.subckt decap vdd vss

* MIM BANK
* 200 pF: with 1 nH and 0.5 ohm in each package wire the supply resonance sits near 250 MHz
XC1 vdd vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 mult=1 m=111

* DAMPING LEG
* about sqrt(L/C) of poly in series with twice the MIM, so the resonance peak drops from 10.3 to 2.8 ohm
Xrd vdd vd sky130_fd_pr__res_generic_po w=30 l=2
* thin-oxide gate capacitance, about 400 pF
XMd vss vd vss vss sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=476 mult=476

.ends decap
