.subckt cml_mux e o ck ckb outp outn ibias vdd vss scale=1

* DATA COMPLEMENTS
* Each also holds a data switch gate while the switch source drops at a clock edge. At 2/1 um the
* gate sagged by 0.43 V at ss and the output fall took 90 ps against a 71 ps rise.
xie_p eb e vdd vdd sky130_fd_pr__pfet_01v8 w={6*scale} l=0.15 ad={0.29*6*scale} as={0.29*6*scale} pd={2*6*scale+0.58} ps={2*6*scale+0.58}
xie_n eb e vss vss sky130_fd_pr__nfet_01v8 w={3*scale} l=0.15 ad={0.29*3*scale} as={0.29*3*scale} pd={2*3*scale+0.58} ps={2*3*scale+0.58}
xio_p ob o vdd vdd sky130_fd_pr__pfet_01v8 w={6*scale} l=0.15 ad={0.29*6*scale} as={0.29*6*scale} pd={2*6*scale+0.58} ps={2*6*scale+0.58}
xio_n ob o vss vss sky130_fd_pr__nfet_01v8 w={3*scale} l=0.15 ad={0.29*3*scale} as={0.29*3*scale} pd={2*3*scale+0.58} ps={2*3*scale+0.58}

* TAIL MIRROR
* The reference from bias is a bandgap voltage over a res_high_po unit, so the tail follows 1/R and
* the gate swing (tail x load) stays near 0.51 V at every res corner. A tail from the fixed 100 uA
* had given 0.36 V with res low, too little to hold the off tap device below its threshold.
* 117 uA at tt, 39 x scale to the tail
xmd ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.6 ps=16.6
xmt tail ibias vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.6 ps=16.6 m={floor(39*scale+0.5)} mult={floor(39*scale+0.5)}

* SELECT SWITCHES
* The CMOS clock and data levels drive every switch into triode, so the steering is complete and only the tail needs saturation headroom.
* lvt and 36 um x scale keep the tail out of triode at 3.6 mA x scale and ss
xsck se ck tail vss sky130_fd_pr__nfet_01v8_lvt w={36*scale} l=0.15 nf={max(1,floor(4*scale+0.5))} ad={0.145*36*scale} as={0.2175*36*scale} pd={1.033*36*scale} ps={1.547*36*scale}
xsckb so ckb tail vss sky130_fd_pr__nfet_01v8_lvt w={36*scale} l=0.15 nf={max(1,floor(4*scale+0.5))} ad={0.145*36*scale} as={0.2175*36*scale} pd={1.033*36*scale} ps={1.547*36*scale}

* DATA SWITCHES
xde outn e se vss sky130_fd_pr__nfet_01v8_lvt w={36*scale} l=0.15 nf={max(1,floor(4*scale+0.5))} ad={0.145*36*scale} as={0.2175*36*scale} pd={1.033*36*scale} ps={1.547*36*scale}
xdeb outp eb se vss sky130_fd_pr__nfet_01v8_lvt w={36*scale} l=0.15 nf={max(1,floor(4*scale+0.5))} ad={0.145*36*scale} as={0.2175*36*scale} pd={1.033*36*scale} ps={1.547*36*scale}
xdo outn o so vss sky130_fd_pr__nfet_01v8_lvt w={36*scale} l=0.15 nf={max(1,floor(4*scale+0.5))} ad={0.145*36*scale} as={0.2175*36*scale} pd={1.033*36*scale} ps={1.547*36*scale}
xdob outp ob so vss sky130_fd_pr__nfet_01v8_lvt w={36*scale} l=0.15 nf={max(1,floor(4*scale+0.5))} ad={0.145*36*scale} as={0.2175*36*scale} pd={1.033*36*scale} ps={1.547*36*scale}

* LOADS
* 122 ohm / scale for 0.52 V of swing at tt and a 60 ps time constant into the tap gates
xrlp outp top vss sky130_fd_pr__res_high_po w=1.41 l=2.5 m={floor(7*scale+0.5)} mult={floor(7*scale+0.5)}
xrln outn top vss sky130_fd_pr__res_high_po w=1.41 l=2.5 m={floor(7*scale+0.5)} mult={floor(7*scale+0.5)}

* LOAD SUPPLY
* The gate high is top itself, held near 1.27 V by a shunt regulator. The feed comes from the same
* 1/R reference as the tail, 1.2 x the tail count and 2.5 units, so the shunt keeps at least 0.13 mA x scale.
xrn pref ibias vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.6 ps=16.6
xpd pref pref vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
* l=0.5, so a unit still gives 0.9 of the reference with 0.42 V across it at 1.71 V
xps top pref vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 m={floor(1.2*floor(39*scale+0.5)+2.5)} mult={floor(1.2*floor(39*scale+0.5)+2.5)}

* LEVEL REFERENCE
* x sits 3 resistor units below top, and the amplifier holds x at a third of top, so top is 1.5 x a
* reference current times 3 units, a bandgap voltage times a unit ratio.
xmr x ibias vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.6 ps=16.6
xrr1 top r1 vss sky130_fd_pr__res_high_po w=1.41 l=10
xrr2 r1 r2 vss sky130_fd_pr__res_high_po w=1.41 l=10
xrr3 r2 x vss sky130_fd_pr__res_high_po w=1.41 l=10
* trim, centres top near 1.27 V
xrd0 top d0 vss sky130_fd_pr__res_high_po w=1.41 l=2.14
xrd1 d0 d1 vss sky130_fd_pr__res_high_po w=1.41 l=20
xrd2 d1 d2 vss sky130_fd_pr__res_high_po w=1.41 l=20
xrd3 d2 d3 vss sky130_fd_pr__res_high_po w=1.41 l=20
xrd4 d3 d4 vss sky130_fd_pr__res_high_po w=1.41 l=20
xrd5 d4 d5 vss sky130_fd_pr__res_high_po w=1.41 l=20
xrd6 d5 mid vss sky130_fd_pr__res_high_po w=1.41 l=20
xrd7 mid d7 vss sky130_fd_pr__res_high_po w=1.41 l=20
xrd8 d7 d8 vss sky130_fd_pr__res_high_po w=1.41 l=20
xrd9 d8 vss vss sky130_fd_pr__res_high_po w=1.41 l=20

* ERROR AMPLIFIER
* lvt pfet inputs near 0.43 V leave the tail 0.35 V at ss and -40 C
xpu ot pref vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpa da mid ot vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
xpb sense x ot vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
xma da da vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xms sense da vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58

* SHUNT
* own n-well on top, so the shunt sees no body effect
xsh vss sense top top sky130_fd_pr__pfet_01v8 w={60*scale} l=0.15 ad={0.29*60*scale} as={0.29*60*scale} pd={2*60*scale+0.58} ps={2*60*scale+0.58}
* top decoupling takes the edge currents
xct top vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 m={floor(10*scale+0.5)} mult={floor(10*scale+0.5)}
* dominant pole of the level loop
xcs sense vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 m=2 mult=2

* wire estimate, outputs to the tap gates, placed beside the tap
Cwp outp vss {20e-15*scale}
* wire estimate
Cwn outn vss {20e-15*scale}

.ends cml_mux
