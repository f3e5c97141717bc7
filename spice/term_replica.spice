.subckt term_replica code0 code1 code2 code3 half swap iref rext outp outn vdd vss

* CODE INVERTERS
* as in term, each drives at most 56 um of switch gate
xi0p code0b code0 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xi0n code0b code0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xi1p code1b code1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xi1n code1b code1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xi2p code2b code2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xi2n code2b code2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xi3p code3b code3 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xi3n code3b code3 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xihp halfb half vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xihn halfb half vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* REPLICA LEGS
* Every leg is ten of term's units in series and its switch a tenth of term's 70 um,
* so the replica is ten times one side with the same switch share.
* 23 fixed legs
xf1 vdd f1 vss sky130_fd_pr__res_high_po w=1.41 l=5.5 m=23 mult=23
xf2 f1 f2 vss sky130_fd_pr__res_high_po w=1.41 l=5.5 m=23 mult=23
xf3 f2 f3 vss sky130_fd_pr__res_high_po w=1.41 l=5.5 m=23 mult=23
xf4 f3 f4 vss sky130_fd_pr__res_high_po w=1.41 l=5.5 m=23 mult=23
xf5 f4 f5 vss sky130_fd_pr__res_high_po w=1.41 l=5.5 m=23 mult=23
xf6 f5 f6 vss sky130_fd_pr__res_high_po w=1.41 l=5.5 m=23 mult=23
xf7 f6 f7 vss sky130_fd_pr__res_high_po w=1.41 l=5.5 m=23 mult=23
xf8 f7 f8 vss sky130_fd_pr__res_high_po w=1.41 l=5.5 m=23 mult=23
xf9 f8 f9 vss sky130_fd_pr__res_high_po w=1.41 l=5.5 m=23 mult=23
xf10 f9 vrep vss sky130_fd_pr__res_high_po w=1.41 l=5.5 m=23 mult=23
* half leg, switched by half, so the loop compares on steps of half a termination code
* 20 units in series and half a unit leg's switch, so its switch share is a unit leg's
xh1 vrep h1 vss sky130_fd_pr__res_high_po w=1.41 l=5.5 m=1 mult=1
xh2 h1 h2 vss sky130_fd_pr__res_high_po w=1.41 l=5.5 m=1 mult=1
xh3 h2 h3 vss sky130_fd_pr__res_high_po w=1.41 l=5.5 m=1 mult=1
xh4 h3 h4 vss sky130_fd_pr__res_high_po w=1.41 l=5.5 m=1 mult=1
xh5 h4 h5 vss sky130_fd_pr__res_high_po w=1.41 l=5.5 m=1 mult=1
xh6 h5 h6 vss sky130_fd_pr__res_high_po w=1.41 l=5.5 m=1 mult=1
xh7 h6 h7 vss sky130_fd_pr__res_high_po w=1.41 l=5.5 m=1 mult=1
xh8 h7 h8 vss sky130_fd_pr__res_high_po w=1.41 l=5.5 m=1 mult=1
xh9 h8 h9 vss sky130_fd_pr__res_high_po w=1.41 l=5.5 m=1 mult=1
xh10 h9 h10 vss sky130_fd_pr__res_high_po w=1.41 l=5.5 m=1 mult=1
xh11 h10 h11 vss sky130_fd_pr__res_high_po w=1.41 l=5.5 m=1 mult=1
xh12 h11 h12 vss sky130_fd_pr__res_high_po w=1.41 l=5.5 m=1 mult=1
xh13 h12 h13 vss sky130_fd_pr__res_high_po w=1.41 l=5.5 m=1 mult=1
xh14 h13 h14 vss sky130_fd_pr__res_high_po w=1.41 l=5.5 m=1 mult=1
xh15 h14 h15 vss sky130_fd_pr__res_high_po w=1.41 l=5.5 m=1 mult=1
xh16 h15 h16 vss sky130_fd_pr__res_high_po w=1.41 l=5.5 m=1 mult=1
xh17 h16 h17 vss sky130_fd_pr__res_high_po w=1.41 l=5.5 m=1 mult=1
xh18 h17 h18 vss sky130_fd_pr__res_high_po w=1.41 l=5.5 m=1 mult=1
xh19 h18 h19 vss sky130_fd_pr__res_high_po w=1.41 l=5.5 m=1 mult=1
xh20 h19 sh vss sky130_fd_pr__res_high_po w=1.41 l=5.5 m=1 mult=1
xsh sh halfb vdd vdd sky130_fd_pr__pfet_01v8 w=3.5 l=0.15 ad=1.02 as=1.02 pd=7.58 ps=7.58 m=1 mult=1
* code0, 1 leg
xg0_1 vrep g0_1 vss sky130_fd_pr__res_high_po w=1.41 l=5.5 m=1 mult=1
xg0_2 g0_1 g0_2 vss sky130_fd_pr__res_high_po w=1.41 l=5.5 m=1 mult=1
xg0_3 g0_2 g0_3 vss sky130_fd_pr__res_high_po w=1.41 l=5.5 m=1 mult=1
xg0_4 g0_3 g0_4 vss sky130_fd_pr__res_high_po w=1.41 l=5.5 m=1 mult=1
xg0_5 g0_4 g0_5 vss sky130_fd_pr__res_high_po w=1.41 l=5.5 m=1 mult=1
xg0_6 g0_5 g0_6 vss sky130_fd_pr__res_high_po w=1.41 l=5.5 m=1 mult=1
xg0_7 g0_6 g0_7 vss sky130_fd_pr__res_high_po w=1.41 l=5.5 m=1 mult=1
xg0_8 g0_7 g0_8 vss sky130_fd_pr__res_high_po w=1.41 l=5.5 m=1 mult=1
xg0_9 g0_8 g0_9 vss sky130_fd_pr__res_high_po w=1.41 l=5.5 m=1 mult=1
xg0_10 g0_9 s0 vss sky130_fd_pr__res_high_po w=1.41 l=5.5 m=1 mult=1
xs0 s0 code0b vdd vdd sky130_fd_pr__pfet_01v8 w=7 l=0.15 ad=2.03 as=2.03 pd=14.58 ps=14.58 m=1 mult=1
* code1, 2 legs
xg1_1 vrep g1_1 vss sky130_fd_pr__res_high_po w=1.41 l=5.5 m=2 mult=2
xg1_2 g1_1 g1_2 vss sky130_fd_pr__res_high_po w=1.41 l=5.5 m=2 mult=2
xg1_3 g1_2 g1_3 vss sky130_fd_pr__res_high_po w=1.41 l=5.5 m=2 mult=2
xg1_4 g1_3 g1_4 vss sky130_fd_pr__res_high_po w=1.41 l=5.5 m=2 mult=2
xg1_5 g1_4 g1_5 vss sky130_fd_pr__res_high_po w=1.41 l=5.5 m=2 mult=2
xg1_6 g1_5 g1_6 vss sky130_fd_pr__res_high_po w=1.41 l=5.5 m=2 mult=2
xg1_7 g1_6 g1_7 vss sky130_fd_pr__res_high_po w=1.41 l=5.5 m=2 mult=2
xg1_8 g1_7 g1_8 vss sky130_fd_pr__res_high_po w=1.41 l=5.5 m=2 mult=2
xg1_9 g1_8 g1_9 vss sky130_fd_pr__res_high_po w=1.41 l=5.5 m=2 mult=2
xg1_10 g1_9 s1 vss sky130_fd_pr__res_high_po w=1.41 l=5.5 m=2 mult=2
xs1 s1 code1b vdd vdd sky130_fd_pr__pfet_01v8 w=7 l=0.15 ad=2.03 as=2.03 pd=14.58 ps=14.58 m=2 mult=2
* code2, 4 legs
xg2_1 vrep g2_1 vss sky130_fd_pr__res_high_po w=1.41 l=5.5 m=4 mult=4
xg2_2 g2_1 g2_2 vss sky130_fd_pr__res_high_po w=1.41 l=5.5 m=4 mult=4
xg2_3 g2_2 g2_3 vss sky130_fd_pr__res_high_po w=1.41 l=5.5 m=4 mult=4
xg2_4 g2_3 g2_4 vss sky130_fd_pr__res_high_po w=1.41 l=5.5 m=4 mult=4
xg2_5 g2_4 g2_5 vss sky130_fd_pr__res_high_po w=1.41 l=5.5 m=4 mult=4
xg2_6 g2_5 g2_6 vss sky130_fd_pr__res_high_po w=1.41 l=5.5 m=4 mult=4
xg2_7 g2_6 g2_7 vss sky130_fd_pr__res_high_po w=1.41 l=5.5 m=4 mult=4
xg2_8 g2_7 g2_8 vss sky130_fd_pr__res_high_po w=1.41 l=5.5 m=4 mult=4
xg2_9 g2_8 g2_9 vss sky130_fd_pr__res_high_po w=1.41 l=5.5 m=4 mult=4
xg2_10 g2_9 s2 vss sky130_fd_pr__res_high_po w=1.41 l=5.5 m=4 mult=4
xs2 s2 code2b vdd vdd sky130_fd_pr__pfet_01v8 w=7 l=0.15 ad=2.03 as=2.03 pd=14.58 ps=14.58 m=4 mult=4
* code3, 8 legs
xg3_1 vrep g3_1 vss sky130_fd_pr__res_high_po w=1.41 l=5.5 m=8 mult=8
xg3_2 g3_1 g3_2 vss sky130_fd_pr__res_high_po w=1.41 l=5.5 m=8 mult=8
xg3_3 g3_2 g3_3 vss sky130_fd_pr__res_high_po w=1.41 l=5.5 m=8 mult=8
xg3_4 g3_3 g3_4 vss sky130_fd_pr__res_high_po w=1.41 l=5.5 m=8 mult=8
xg3_5 g3_4 g3_5 vss sky130_fd_pr__res_high_po w=1.41 l=5.5 m=8 mult=8
xg3_6 g3_5 g3_6 vss sky130_fd_pr__res_high_po w=1.41 l=5.5 m=8 mult=8
xg3_7 g3_6 g3_7 vss sky130_fd_pr__res_high_po w=1.41 l=5.5 m=8 mult=8
xg3_8 g3_7 g3_8 vss sky130_fd_pr__res_high_po w=1.41 l=5.5 m=8 mult=8
xg3_9 g3_8 g3_9 vss sky130_fd_pr__res_high_po w=1.41 l=5.5 m=8 mult=8
xg3_10 g3_9 s3 vss sky130_fd_pr__res_high_po w=1.41 l=5.5 m=8 mult=8
xs3 s3 code3b vdd vdd sky130_fd_pr__pfet_01v8 w=7 l=0.15 ad=2.03 as=2.03 pd=14.58 ps=14.58 m=8 mult=8

* CURRENT SINKS
* 12 x the bias cell's input diode (8/1) at its length, 1.2 mA, so each drop is about 0.6 V.
* 96 um2 each leaves 0.33 % between the two at one sigma (the kit's vth mismatch), and the
* replica's sink still carries 98.6 % of the other's at ss and code 0, where vrep is lowest (0.80 V).
xsrep vrep iref vss vss sky130_fd_pr__nfet_01v8 w=96 l=1 nf=12 ad=13.9 as=16.2 pd=51.5 ps=60.1
xsext rext iref vss vss sky130_fd_pr__nfet_01v8 w=96 l=1 nf=12 ad=13.9 as=16.2 pd=51.5 ps=60.1

* SWAP STAGE
* code inverter size, driving 12 um of gate
xswp swapb swap vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xswn swapb swap vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* The pfets carry the 1.1 to 1.3 V inputs. The nfets are mostly off there and take the
* opposite charge when swap changes. A 2 um pfet settles the holds below in a few ns.
* swap low: vrep to outp, vext to outn
xtprp outp swap vrep vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtprn outp swapb vrep vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtnep outn swap rext vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtnen outn swapb rext vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* swap high: vext to outp, vrep to outn
xtpep outp swapb rext vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtpen outp swap rext vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtnrp outn swapb vrep vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtnrn outn swap vrep vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* KICKBACK HOLDS
* Without these the comparator read vrep about 3.5 mV high at tt with either swap, because vrep
* and vext carry different capacitance, which the swap cannot cancel. With them it is within 0.25 mV,
* and a swap or a code step settles to 0.3 mV in 25 ns at ss.
xcop outp vdd sky130_fd_pr__cap_mim_m3_1 w=15 l=15
xcon outn vdd sky130_fd_pr__cap_mim_m3_1 w=15 l=15

* wire estimate, bus along the leg array
Cwrep vrep vss 40f
* wire estimate, pad to the sink
Cwext rext vss 20f
* wire estimate, to the comparator
Cwoutp outp vss 10f
* wire estimate
Cwoutn outn vss 10f

.ends term_replica
