.subckt tspc_mux2 a b ck out vdd vss

* LOCAL INVERTED CLOCK
* drives two select gates only
Xckn ckb ck vss vss sky130_fd_pr__nfet_01v8 W=0.6 L=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
Xckp ckb ck vdd vdd sky130_fd_pr__pfet_01v8 W=1.2 L=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98

* A LATCH, TRANSPARENT WHILE CK LOW
* two pfets in series, so twice the nfet width
Xa1p1 na1 a vdd vdd sky130_fd_pr__pfet_01v8 W=1.2 L=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
Xa1p2 xa ck na1 vdd sky130_fd_pr__pfet_01v8 W=1.2 L=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
Xa1n xa a vss vss sky130_fd_pr__nfet_01v8 W=0.6 L=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
Xa2p1 na2 xa vdd vdd sky130_fd_pr__pfet_01v8 W=1.2 L=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
Xa2p2 al ck na2 vdd sky130_fd_pr__pfet_01v8 W=1.2 L=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
Xa2n al xa vss vss sky130_fd_pr__nfet_01v8 W=0.6 L=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78

* B FLIP-FLOP, P-LATCH THEN N-LATCH
* p-latch as for a
Xb1p1 nb1 b vdd vdd sky130_fd_pr__pfet_01v8 W=1.2 L=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
Xb1p2 xb ck nb1 vdd sky130_fd_pr__pfet_01v8 W=1.2 L=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
Xb1n xb b vss vss sky130_fd_pr__nfet_01v8 W=0.6 L=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
Xb2p1 nb2 xb vdd vdd sky130_fd_pr__pfet_01v8 W=1.2 L=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
Xb2p2 yb ck nb2 vdd sky130_fd_pr__pfet_01v8 W=1.2 L=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
Xb2n yb xb vss vss sky130_fd_pr__nfet_01v8 W=0.6 L=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
* n-latch, stacked nfets a little wider than one pfet
Xb3p zb yb vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xb3n1 zb ck nb3 vss sky130_fd_pr__nfet_01v8 W=0.8 L=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18
Xb3n2 nb3 yb vss vss sky130_fd_pr__nfet_01v8 W=0.8 L=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18
Xb4p bl zb vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xb4n1 bl ck nb4 vss sky130_fd_pr__nfet_01v8 W=0.8 L=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18
Xb4n2 nb4 zb vss vss sky130_fd_pr__nfet_01v8 W=0.8 L=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18

* SELECT, AOI22 AND INVERTER
* a while ck high, b while ck low
* stacks sized for about the drive of a unit inverter
Xs1n1 sel ck ns1 vss sky130_fd_pr__nfet_01v8 W=0.8 L=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18
Xs1n2 ns1 al vss vss sky130_fd_pr__nfet_01v8 W=0.8 L=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18
Xs2n1 sel ckb ns2 vss sky130_fd_pr__nfet_01v8 W=0.8 L=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18
Xs2n2 ns2 bl vss vss sky130_fd_pr__nfet_01v8 W=0.8 L=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18
Xs1p1 ps ck vdd vdd sky130_fd_pr__pfet_01v8 W=1.6 L=0.15 ad=0.464 as=0.464 pd=3.78 ps=3.78
Xs1p2 ps al vdd vdd sky130_fd_pr__pfet_01v8 W=1.6 L=0.15 ad=0.464 as=0.464 pd=3.78 ps=3.78
Xs2p1 sel ckb ps vdd sky130_fd_pr__pfet_01v8 W=1.6 L=0.15 ad=0.464 as=0.464 pd=3.78 ps=3.78
Xs2p2 sel bl ps vdd sky130_fd_pr__pfet_01v8 W=1.6 L=0.15 ad=0.464 as=0.464 pd=3.78 ps=3.78
* drives the next stage inputs and about 5 fF of wire
Xon out sel vss vss sky130_fd_pr__nfet_01v8 W=0.8 L=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18
Xop out sel vdd vdd sky130_fd_pr__pfet_01v8 W=1.6 L=0.15 ad=0.464 as=0.464 pd=3.78 ps=3.78

* wire estimate
Cwxa xa vss 0.4f
* wire estimate
Cwal al vss 0.6f
* wire estimate
Cwxb xb vss 0.4f
* wire estimate
Cwyb yb vss 0.6f
* wire estimate
Cwzb zb vss 0.4f
* wire estimate
Cwbl bl vss 0.6f
* wire estimate
Cwckb ckb vss 1f
* wire estimate
Cwsel sel vss 0.6f
.ends
