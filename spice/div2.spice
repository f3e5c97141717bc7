.subckt div2 ck rst q qb vdd vss

* RESET INVERTER
* small, reset is static
Xrn rstb rst vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xrp rstb rst vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* STAGE 1, P-LATCH HALF
* two pfets in series, so twice the nfet width and more
X1p1 n1 s vdd vdd sky130_fd_pr__pfet_01v8 W=1.5 L=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
X1p2 x ck n1 vdd sky130_fd_pr__pfet_01v8 W=1.5 L=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
* series pair, x has until the next rising edge to fall
X1n1 x s n5 vss sky130_fd_pr__nfet_01v8 W=0.8 L=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18
X1n2 n5 rstb vss vss sky130_fd_pr__nfet_01v8 W=0.8 L=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18
* Reset holds x high, so y is discharged in every high phase and s never
* falls. A release in a high phase then waits for the next full rising edge.
X1pr x rstb vdd vdd sky130_fd_pr__pfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* STAGE 2, PRECHARGED EVALUATE
* precharge has the whole low phase
X2p1 y ck vdd vdd sky130_fd_pr__pfet_01v8 W=1.0 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* stacked pair discharges y early in the high phase
X2n1 y x n2 vss sky130_fd_pr__nfet_01v8 W=1.0 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
X2n2 n2 ck vss vss sky130_fd_pr__nfet_01v8 W=1.0 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* STAGE 3, OUTPUT LATCH
* output node drives the q inverter, about 8 fF
X3p1 s y vdd vdd sky130_fd_pr__pfet_01v8 W=1.5 L=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
* stacked pair as strong as the pull-up
X3n1 s ck n3 vss sky130_fd_pr__nfet_01v8 W=1.2 L=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
X3n2 n3 y vss vss sky130_fd_pr__nfet_01v8 W=1.2 L=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
* sets s high, so q low, without a running clock
X3pr s rstb vdd vdd sky130_fd_pr__pfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* OUTPUT DRIVERS
* q clocks the next stage and up to 25 clock pins at 160 MHz
Xqn q s vss vss sky130_fd_pr__nfet_01v8 W=2.0 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xqp q s vdd vdd sky130_fd_pr__pfet_01v8 W=4.0 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* qb drives one clock pin at most
Xbn qb q vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xbp qb q vdd vdd sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94

* wire estimate
Cwx x vss 0.5f
* wire estimate
Cwy y vss 0.5f
* wire estimate
Cws s vss 0.8f
* wire estimate
Cwq q vss 2f
.ends
