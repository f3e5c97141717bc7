.subckt bias iref ib_pre ib_main ib_post ib_mpre ib_mmain ib_mpost vdd vss
* The taps' DACs take 100 uA copies of the external reference, which sets their current steps.
* The mux slices take a bandgap voltage over a resistor unit, so that their swing and level,
* set by resistors of the same unit, do not move with the res corner or the temperature.

* INPUT MIRROR
xn0 iref iref vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.6 ps=16.6
xn1 pg iref vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.6 ps=16.6
xp0 pg pg vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.6 ps=32.6

* TAP LEGS
* 100 uA to each tap, which scales it in its own mirror
xp1 ib_pre pg vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.6 ps=32.6
xp2 ib_main pg vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.6 ps=32.6
xp3 ib_post pg vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.6 ps=32.6
* supply decoupling of the mirror gate, so tail steps do not kick the bias
xcg pg vdd sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* BANDGAP CORE
* The slices take a current of VBE/R plus a PTAT term over R, so their I x R products are a bandgap
* voltage times a count of resistor units. Every resistor here and in the slice's level reference is
* the same 1.41 by 10 um unit, which keeps those ratios exact at every res corner.
* 1 to 8 PNPs, so the VBE difference across one unit (xr1) is kT/q ln 8, about 54 mV at 27 C
xq1 vss vss na sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2 vss vss eq2 sky130_fd_pr__pnp_05v5_W3p40L3p40 m=8 mult=8
xr1 nb eq2 vss sky130_fd_pr__res_high_po w=1.41 l=10
* 8 units a side, with the amplifier tap halfway, which keeps its pfet inputs below 0.45 V
xra1 na a1 vss sky130_fd_pr__res_high_po w=1.41 l=10
xra2 a1 a2 vss sky130_fd_pr__res_high_po w=1.41 l=10
xra3 a2 a3 vss sky130_fd_pr__res_high_po w=1.41 l=10
xra4 a3 ta vss sky130_fd_pr__res_high_po w=1.41 l=10
xra5 ta a5 vss sky130_fd_pr__res_high_po w=1.41 l=10
xra6 a5 a6 vss sky130_fd_pr__res_high_po w=1.41 l=10
xra7 a6 a7 vss sky130_fd_pr__res_high_po w=1.41 l=10
xra8 a7 vss vss sky130_fd_pr__res_high_po w=1.41 l=10
xrb1 nb b1 vss sky130_fd_pr__res_high_po w=1.41 l=10
xrb2 b1 b2 vss sky130_fd_pr__res_high_po w=1.41 l=10
xrb3 b2 b3 vss sky130_fd_pr__res_high_po w=1.41 l=10
xrb4 b3 tb vss sky130_fd_pr__res_high_po w=1.41 l=10
xrb5 tb b5 vss sky130_fd_pr__res_high_po w=1.41 l=10
xrb6 b5 b6 vss sky130_fd_pr__res_high_po w=1.41 l=10
xrb7 b6 b7 vss sky130_fd_pr__res_high_po w=1.41 l=10
xrb8 b7 vss vss sky130_fd_pr__res_high_po w=1.41 l=10
* core branches, half a slice leg each
xpa na pgb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=4 mult=4
xpb nb pgb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=4 mult=4

* ERROR AMPLIFIER
* The amplifier drives the pgb diode through xn5, which runs at the density of its load, so its output
* sits at the load's gate voltage and the offset does not depend on the gain.
* A small tail share from the fixed mirror (xpk) biases the amplifier before the core carries current.
* It does not remove the operating point with both PNPs off: a supply ramp without the start-up below
* ends far under the working current (bias_startup with tests/faults/bias_no_startup.patch).
xpk bt pg vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpt bt pgb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=2 mult=2
xba bda ta bt vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
xbb bo tb bt vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
xna bda bda vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xnb bo bda vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xn5 pgb bo vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=2 mult=2
xpd pgb pgb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=2 mult=2
* dominant pole
xcc bo vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 m=10 mult=10
xcb pgb vdd sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* START-UP
* The start-up holds bo high until Q1 itself carries current, because with both PNPs off the two
* branches are equal resistor strings and the amplifier's offset alone would pick the state.
* sx takes a quarter branch (xss) less iref/128 (xsn) through 16 units, so v(sx) - v(ta) is
* 4 R times Q1's current less iref/32, whatever the temperature.
xss sx pgb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsn sx iref vss vss sky130_fd_pr__nfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrs1 sx s1 vss sky130_fd_pr__res_high_po w=1.41 l=10
xrs2 s1 s2 vss sky130_fd_pr__res_high_po w=1.41 l=10
xrs3 s2 s3 vss sky130_fd_pr__res_high_po w=1.41 l=10
xrs4 s3 s4 vss sky130_fd_pr__res_high_po w=1.41 l=10
xrs5 s4 s5 vss sky130_fd_pr__res_high_po w=1.41 l=10
xrs6 s5 s6 vss sky130_fd_pr__res_high_po w=1.41 l=10
xrs7 s6 s7 vss sky130_fd_pr__res_high_po w=1.41 l=10
xrs8 s7 s8 vss sky130_fd_pr__res_high_po w=1.41 l=10
xrs9 s8 s9 vss sky130_fd_pr__res_high_po w=1.41 l=10
xrs10 s9 s10 vss sky130_fd_pr__res_high_po w=1.41 l=10
xrs11 s10 s11 vss sky130_fd_pr__res_high_po w=1.41 l=10
xrs12 s11 s12 vss sky130_fd_pr__res_high_po w=1.41 l=10
xrs13 s12 s13 vss sky130_fd_pr__res_high_po w=1.41 l=10
xrs14 s13 s14 vss sky130_fd_pr__res_high_po w=1.41 l=10
xrs15 s14 s15 vss sky130_fd_pr__res_high_po w=1.41 l=10
xrs16 s15 vss vss sky130_fd_pr__res_high_po w=1.41 l=10
* comparator, sx against ta
* The sx side is 3 to 2 wider, which keeps the start-up on at zero current, when both inputs sit at 0 V.
* The release then comes at 2 to 8 uA of Q1 current in mismatch samples, against 15 to 30 uA at the operating point.
xsk ct pg vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsa cd ta ct vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=2 mult=2
xsb c1 sx ct vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=3 mult=3
xsc cd cd vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsd c1 cd vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
* gain stage, which takes sv to the rail so that xsu is fully off at the operating point
xse sv c1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsf sv pg vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsu bo sv vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* SLICE LEGS
* twice a core branch, 117 uA at tt, and 0.300 V times a resistor unit at every corner
xp4 ib_mpre pgb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=8 mult=8
xp5 ib_mmain pgb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=8 mult=8
xp6 ib_mpost pgb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=8 mult=8

.ends bias
