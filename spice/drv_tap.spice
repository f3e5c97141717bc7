.subckt drv_tap inp inn code0 code1 code2 code3 code4 txp txn ibias vdd vss scale=1

* DIFFERENTIAL PAIR
* lvt at 220 um per unit scale, overdrive near 0.3 V at 12 mA and ss, small enough for the mux to drive
xm1 txn inp tail vss sky130_fd_pr__nfet_01v8_lvt w={220*scale} l=0.15 nf={floor(22*scale+0.5)} ad={0.16*220*scale} as={0.16*220*scale} pd={220*scale+0.6*22*scale} ps={220*scale+0.6*22*scale}
xm2 txp inn tail vss sky130_fd_pr__nfet_01v8_lvt w={220*scale} l=0.15 nf={floor(22*scale+0.5)} ad={0.16*220*scale} as={0.16*220*scale} pd={220*scale+0.6*22*scale} ps={220*scale+0.6*22*scale}

* BIAS REFERENCE
* 100 uA at 12.5 uA/um keeps the legs near 0.2 V of saturation voltage at ss
xmd ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.6 ps=16.6
* hold the bias line against the switched leg gates
xmc vss ibias vss vss sky130_fd_pr__nfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.6 ps=20.6

* CODE INVERTERS
xi0p c0b code0 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xi0n c0b code0 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
xi1p c1b code1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xi1n c1b code1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
xi2p c2b code2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xi2n c2b code2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
xi3p c3b code3 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xi3n c3b code3 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
xi4p c4b code4 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xi4n c4b code4 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58

* GATE SWITCHES
* Each leg gate is switched between the bias line and ground, so no switch sits in the tail and the DAC keeps its drain headroom.
xg0p ibias code0 g0 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xg0n g0 c0b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xg1p ibias code1 g1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xg1n g1 c1b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xg2p ibias code2 g2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xg2n g2 c2b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xg3p ibias code3 g3 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xg3n g3 c3b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xg4p ibias code4 g4 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xg4n g4 c4b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* TAIL DAC
* unit leg 4.16 x the reference, trimmed for the mirror losses at tt, 387 uA x scale, 31 units at full code
xl0 tail g0 vss vss sky130_fd_pr__nfet_01v8 w={33.3*scale} l=0.5 ad={9.66*scale} as={9.66*scale} pd={2*(33.3*scale+0.29)} ps={2*(33.3*scale+0.29)} m=1 mult=1
xl1 tail g1 vss vss sky130_fd_pr__nfet_01v8 w={33.3*scale} l=0.5 ad={9.66*scale} as={9.66*scale} pd={2*(33.3*scale+0.29)} ps={2*(33.3*scale+0.29)} m=2 mult=2
xl2 tail g2 vss vss sky130_fd_pr__nfet_01v8 w={33.3*scale} l=0.5 ad={9.66*scale} as={9.66*scale} pd={2*(33.3*scale+0.29)} ps={2*(33.3*scale+0.29)} m=4 mult=4
xl3 tail g3 vss vss sky130_fd_pr__nfet_01v8 w={33.3*scale} l=0.5 ad={9.66*scale} as={9.66*scale} pd={2*(33.3*scale+0.29)} ps={2*(33.3*scale+0.29)} m=8 mult=8
xl4 tail g4 vss vss sky130_fd_pr__nfet_01v8 w={33.3*scale} l=0.5 ad={9.66*scale} as={9.66*scale} pd={2*(33.3*scale+0.29)} ps={2*(33.3*scale+0.29)} m=16 mult=16

* wire estimate, tail bus across the DAC
Cwt tail vss 30f
* wire estimate, drains to the output bus
Cwp txp vss 15f
* wire estimate
Cwn txn vss 15f

.ends drv_tap
