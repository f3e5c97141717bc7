.subckt clkrx ckin_p ckin_n ck ckb vdd vss

* TERMINATION
* five legs of about 250 ohm make 50 ohm per side at tt
Xtp ckin_p vcm vss sky130_fd_pr__res_high_po w=2.85 l=0.94 m=5 mult=5
Xtn ckin_n vcm vss sky130_fd_pr__res_high_po w=2.85 l=0.94 m=5 mult=5

* SELF BIAS
* A shorted copy of the input inverter sets the termination mid-point
* at the trip point of the amplifier at every corner.
* The bias copy, stages 1 and 2, their loads and the pair after stage 2 are lvt.
* With standard devices Vtn + |Vtp| exceeds 1.71 V at ss and -40 C, and the
* chain then runs on a tenth of its current and stops toggling.
* lvt pfet at its shortest, 4/0.35 over 2/0.15 trips within 11 mV of a standard 4/2
Xrp vcm vcm vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xrn vcm vcm vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xcm vcm vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* INPUT STAGES
* same devices as the bias copy, so the swing is centred on the trip point
Xp1p p1 ckin_p vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xp1n p1 ckin_p vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xn1p n1 ckin_n vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xn1n n1 ckin_n vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* A shorted inverter on each first-stage output caps the gain near 3, so the
* node settles within a phase and the duty does not depend on the last one.
Xq1p p1 p1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xq1n p1 p1 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xm1p n1 n1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xm1n n1 n1 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* GAIN STAGES
Xp2p p2 p1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xp2n p2 p1 vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xn2p n2 n1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xn2n n2 n1 vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* cross-coupled pair ties the two halves into antiphase, lvt at half the stage
Xc2ap n2 p2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xc2an n2 p2 vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xc2bp p2 n2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xc2bn p2 n2 vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* standard devices from here, the input is rail to rail
Xp3p p3 p2 vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
Xp3n p3 p2 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xn3p n3 n2 vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
Xn3n n3 n2 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xc3ap n3 p3 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xc3an n3 p3 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xc3bp p3 n3 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xc3bn p3 n3 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58

* OUTPUT DRIVERS
Xp4p ck p3 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xp4n ck p3 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xn4p ckb n3 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xn4n ckb n3 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* wire estimate
Cwp1 p1 vss 2f
* wire estimate
Cwn1 n1 vss 2f
* wire estimate
Cwck ck vss 10f
* wire estimate
Cwckb ckb vss 10f
.ends clkrx
