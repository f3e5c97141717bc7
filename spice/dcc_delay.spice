.subckt dcc_delay ck ckb code0 code1 code2 code3 code4 code5 code6 out outb vdd vss

* STARVING BIAS
* At a fixed current the duty range grows by 37% from ff at 85 C to ss at
* -40 C, about as the Vgs of an nfet does. The current is therefore the Vgs
* of Xcn1 over an n-diffusion resistor, whose rise with temperature supplies
* the rest of the trend. n-diffusion moves 10% with the res corner, where
* res_high_po moves 14 to 15%.
* lvt mirror at low density, so Xcn2 keeps its drain above s at 1.71 V and -40 C
Xcp1 x x vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
Xcp2 y x vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
* about 10 uA per square, where its Vgs follows the delay best over the corners
Xcn1 y s vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
* follower that holds s at the Vgs of Xcn1
Xcn2 x y s vss sky130_fd_pr__nfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
* 40 kohm, about 19 uA at tt
Xcr s vss vss sky130_fd_pr__res_generic_nd w=1 l=332
* dominant pole of the loop through Xcn1 and Xcn2
Xcc y vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* START-UP
* weak pull-up, off once s is up
Xsu1 start vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xsu2 start s vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xsu3 x start vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* DAC MASTER
* The copy sits outside the loop, so the 3 pF of DAC gates on pbias adds
* no pole inside it.
* copy of the core current
Xcp3 n3 x vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
* 1:1 nfet mirror into the master
Xcn3 n3 n3 vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xcn4 pbias n3 vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* same unit device as the DAC legs
Xbp1 pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 m=38 mult=38 ad=0.12 as=0.12 pd=1.42 ps=1.42

* wire estimate
Cwx x vss 5f
* wire estimate
Cwy y vss 5f
* wire estimate
Cws s vss 5f
* wire estimate
Cwn3 n3 vss 3f
* wire estimate
Cwpbias pbias vss 5f

* CODE INVERSION
* minimum inverters, the code is static
Xci0p code0b code0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
Xci0n code0b code0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xci1p code1b code1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
Xci1n code1b code1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xci2p code2b code2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
Xci2n code2b code2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xci3p code3b code3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
Xci3n code3b code3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xci4p code4b code4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
Xci4n code4b code4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xci5p code5b code5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
Xci5n code5b code5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xci6p code6b code6 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
Xci6n code6b code6 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* STEERED DAC
* Each binary leg steers its current to starve_a (bit set) or starve_b.
* The base legs give 127 units each, so either current spans 1x to 2x
* and the duty shift, which goes as 1/Ib - 1/Ia, stays near linear.
* base legs, dummy switch for equal Vds
Xba0 dba pbias vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 m=127 mult=127 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xba1 starve_a vss dba vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xbb0 dbb pbias vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 m=127 mult=127 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xbb1 starve_b vss dbb vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* bit 0
Xl0 d0 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 m=1 mult=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xl0a starve_a code0b d0 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xl0b starve_b code0 d0 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* bit 1
Xl1 d1 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 m=2 mult=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xl1a starve_a code1b d1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xl1b starve_b code1 d1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* bit 2
Xl2 d2 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 m=4 mult=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xl2a starve_a code2b d2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xl2b starve_b code2 d2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* bit 3
Xl3 d3 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 m=8 mult=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xl3a starve_a code3b d3 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
Xl3b starve_b code3 d3 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
* bit 4
Xl4 d4 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 m=16 mult=16 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xl4a starve_a code4b d4 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xl4b starve_b code4 d4 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* bit 5
Xl5 d5 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 m=32 mult=32 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xl5a starve_a code5b d5 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xl5b starve_b code5 d5 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* bit 6
Xl6 d6 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 m=64 mult=64 ad=0.12 as=0.12 pd=1.42 ps=1.42
Xl6a starve_a code6b d6 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xl6b starve_b code6 d6 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* STARVING REFERENCES
* each diode sits under a dummy of the input switch, as in the delay stage
Xda starve_a vdd rna vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xdb rna starve_a vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xdc starve_b vdd rnb vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xdd rnb starve_b vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
* hold the references against gate kick from the starving devices
Xca starve_a vss sky130_fd_pr__cap_mim_m3_1 w=15 l=15
Xcb starve_b vss sky130_fd_pr__cap_mim_m3_1 w=15 l=15

* CK PATH
* the pull-down is starved by Ia, so the rise of ck is delayed
* switch and starving device copy the reference 1:1, sized for about 10% range
Xa1p a1 ck vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xa1n a1 ck sa1 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xa1s sa1 starve_a vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
* sharp threshold on the slow ramp
Xa2p set a1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xa2n set a1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* CKB PATH
* the pull-down is starved by Ib, so the fall of ck is delayed
Xb1p b1 ckb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xb1n b1 ckb sb1 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xb1s sb1 starve_b vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xb2p reset b1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xb2n reset b1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* EDGE MERGE
* NOR latch: set starts the high phase, reset ends it
* Set and reset pull down through 2 um (Xl1n, Xl3n), so the short set pulse
* of code 0 with a 41% input still flips the latch at ss.
Xl1p q1 reset vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xl2p q qb q1 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xl1n q reset vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xl2n q qb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xl3p qb1 set vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xl4p qb q qb1 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xl3n qb set vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xl4n qb q vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* OUTPUT DRIVERS
Xo1p qi q vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xo1n qi q vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xo2p qbi qb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xo2n qbi qb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* The latch moves qb one gate before q on set and q one gate before qb
* on reset. This pair pulls each edge pair toward its mean. A stronger
* pair (4/2) latches at ss and code 0.
Xx1p qbi qi vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xx1n qbi qi vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xx2p qi qbi vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xx2n qi qbi vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xo3p out qi vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
Xo3n out qi vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xo4p outb qbi vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
Xo4n outb qbi vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58

* wire estimate
Cwa1 a1 vss 3f
* wire estimate
Cwb1 b1 vss 3f
* wire estimate
Cwout out vss 10f
* wire estimate
Cwoutb outb vss 10f
.ends dcc_delay
