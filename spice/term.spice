.subckt term txp txn code0 code1 code2 code3 vdd vss

* CODE INVERTERS
xi0p code0b code0 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xi0n code0b code0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xi1p code1b code1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xi1n code1b code1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xi2p code2b code2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xi2n code2b code2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xi3p code3b code3 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xi3n code3b code3 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* TXP SIDE
* 23 fixed unit legs, so the trim codes 0 to 15 span about -20% to +33% of the unit sum
xpf txp vdd vss sky130_fd_pr__res_high_po w=1.41 l=5.5 m=23 mult=23
* unit leg about 1.54 kohm, switch about 3% of it at every corner
xp0r txp p0 vss sky130_fd_pr__res_high_po w=1.41 l=5.5 m=1 mult=1
xp0s p0 code0b vdd vdd sky130_fd_pr__pfet_01v8 w=70 l=0.15 nf=2 ad=10.2 as=20.3 pd=35.6 ps=71.2 m=1 mult=1
xp1r txp p1 vss sky130_fd_pr__res_high_po w=1.41 l=5.5 m=2 mult=2
xp1s p1 code1b vdd vdd sky130_fd_pr__pfet_01v8 w=70 l=0.15 nf=2 ad=10.2 as=20.3 pd=35.6 ps=71.2 m=2 mult=2
xp2r txp p2 vss sky130_fd_pr__res_high_po w=1.41 l=5.5 m=4 mult=4
xp2s p2 code2b vdd vdd sky130_fd_pr__pfet_01v8 w=70 l=0.15 nf=2 ad=10.2 as=20.3 pd=35.6 ps=71.2 m=4 mult=4
xp3r txp p3 vss sky130_fd_pr__res_high_po w=1.41 l=5.5 m=8 mult=8
xp3s p3 code3b vdd vdd sky130_fd_pr__pfet_01v8 w=70 l=0.15 nf=2 ad=10.2 as=20.3 pd=35.6 ps=71.2 m=8 mult=8

* TXN SIDE
xnf txn vdd vss sky130_fd_pr__res_high_po w=1.41 l=5.5 m=23 mult=23
xn0r txn n0 vss sky130_fd_pr__res_high_po w=1.41 l=5.5 m=1 mult=1
xn0s n0 code0b vdd vdd sky130_fd_pr__pfet_01v8 w=70 l=0.15 nf=2 ad=10.2 as=20.3 pd=35.6 ps=71.2 m=1 mult=1
xn1r txn n1 vss sky130_fd_pr__res_high_po w=1.41 l=5.5 m=2 mult=2
xn1s n1 code1b vdd vdd sky130_fd_pr__pfet_01v8 w=70 l=0.15 nf=2 ad=10.2 as=20.3 pd=35.6 ps=71.2 m=2 mult=2
xn2r txn n2 vss sky130_fd_pr__res_high_po w=1.41 l=5.5 m=4 mult=4
xn2s n2 code2b vdd vdd sky130_fd_pr__pfet_01v8 w=70 l=0.15 nf=2 ad=10.2 as=20.3 pd=35.6 ps=71.2 m=4 mult=4
xn3r txn n3 vss sky130_fd_pr__res_high_po w=1.41 l=5.5 m=8 mult=8
xn3s n3 code3b vdd vdd sky130_fd_pr__pfet_01v8 w=70 l=0.15 nf=2 ad=10.2 as=20.3 pd=35.6 ps=71.2 m=8 mult=8

* wire estimate, leg array to the output bus
Cwp txp vss 25f
* wire estimate
Cwn txn vss 25f

.ends term
