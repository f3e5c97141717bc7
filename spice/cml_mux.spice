.subckt cml_mux e o ck ckb outp outn ibias vdd vss scale=1

* DATA COMPLEMENTS
* Each also holds a data switch gate while the switch source drops at a clock edge. At 2/1 um the
* gate sagged by 0.43 V at ss and the output fall took 90 ps against a 71 ps rise.
xie_p eb e vdd vdd sky130_fd_pr__pfet_01v8 w={6*scale} l=0.15 ad={0.29*6*scale} as={0.29*6*scale} pd={2*6*scale+0.58} ps={2*6*scale+0.58}
xie_n eb e vss vss sky130_fd_pr__nfet_01v8 w={3*scale} l=0.15 ad={0.29*3*scale} as={0.29*3*scale} pd={2*3*scale+0.58} ps={2*3*scale+0.58}
xio_p ob o vdd vdd sky130_fd_pr__pfet_01v8 w={6*scale} l=0.15 ad={0.29*6*scale} as={0.29*6*scale} pd={2*6*scale+0.58} ps={2*6*scale+0.58}
xio_n ob o vss vss sky130_fd_pr__nfet_01v8 w={3*scale} l=0.15 ad={0.29*3*scale} as={0.29*3*scale} pd={2*3*scale+0.58} ps={2*3*scale+0.58}

* TAIL MIRROR
* 100 uA reference, 39 x scale to the tail
xmd ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.6 ps=16.6
xmt tail ibias vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.6 ps=16.6 m={floor(39*scale+0.5)}

* SELECT SWITCHES
* The CMOS clock and data levels drive every switch into triode, so the steering is complete and only the tail needs saturation headroom.
* lvt and 36 um x scale keep the tail out of triode at 3.4 mA x scale and ss
xsck se ck tail vss sky130_fd_pr__nfet_01v8_lvt w={36*scale} l=0.15 nf={max(1,floor(4*scale+0.5))} ad={0.145*36*scale} as={0.2175*36*scale} pd={1.033*36*scale} ps={1.547*36*scale}
xsckb so ckb tail vss sky130_fd_pr__nfet_01v8_lvt w={36*scale} l=0.15 nf={max(1,floor(4*scale+0.5))} ad={0.145*36*scale} as={0.2175*36*scale} pd={1.033*36*scale} ps={1.547*36*scale}

* DATA SWITCHES
xde outn e se vss sky130_fd_pr__nfet_01v8_lvt w={36*scale} l=0.15 nf={max(1,floor(4*scale+0.5))} ad={0.145*36*scale} as={0.2175*36*scale} pd={1.033*36*scale} ps={1.547*36*scale}
xdeb outp eb se vss sky130_fd_pr__nfet_01v8_lvt w={36*scale} l=0.15 nf={max(1,floor(4*scale+0.5))} ad={0.145*36*scale} as={0.2175*36*scale} pd={1.033*36*scale} ps={1.547*36*scale}
xdo outn o so vss sky130_fd_pr__nfet_01v8_lvt w={36*scale} l=0.15 nf={max(1,floor(4*scale+0.5))} ad={0.145*36*scale} as={0.2175*36*scale} pd={1.033*36*scale} ps={1.547*36*scale}
xdob outp ob so vss sky130_fd_pr__nfet_01v8_lvt w={36*scale} l=0.15 nf={max(1,floor(4*scale+0.5))} ad={0.145*36*scale} as={0.2175*36*scale} pd={1.033*36*scale} ps={1.547*36*scale}

* LOADS
* 122 ohm / scale for 0.47 V of swing at tt and a 60 ps time constant into the tap gates
xrlp outp top vss sky130_fd_pr__res_high_po w=1.41 l=2.5 m={floor(7*scale+0.5)}
xrln outn top vss sky130_fd_pr__res_high_po w=1.41 l=2.5 m={floor(7*scale+0.5)}

* LOAD SUPPLY
* The gate high is top itself, held near 1.27 V at every corner by a shunt regulator. A resistor
* from vdd would carry the supply and the resistor corner into the gate high.
* 100 uA reference into the pfet mirror
xrn pref ibias vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.6 ps=16.6
xpd pref pref vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.3 ad=2.9 as=2.9 pd=20.58 ps=20.58
* 1.25 x the tail count, so the shunt keeps about 0.4 mA x scale at every corner
xps top pref vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.3 ad=2.9 as=2.9 pd=20.58 ps=20.58 m={floor(1.25*floor(39*scale+0.5)+0.5)}

* LEVEL SENSE
* The sense device runs at about 9 uA per square, where its VGS moves less than 5 mV between ss at 85 C
* and ff at -40 C, and the divider sets top to 1.49 x that VGS.
xpu sense pref vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.3 ad=0.725 as=0.725 pd=5.58 ps=5.58
xms sense mid vss vss sky130_fd_pr__nfet_01v8 w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xrd1 top mid vss sky130_fd_pr__res_high_po w=0.35 l=19.2
xrd2 mid vss vss sky130_fd_pr__res_high_po w=0.35 l=40

* SHUNT
* own n-well on top, so the shunt sees no body effect
xsh vss sense top top sky130_fd_pr__pfet_01v8 w={60*scale} l=0.15 ad={0.29*60*scale} as={0.29*60*scale} pd={2*60*scale+0.58} ps={2*60*scale+0.58}
* top decoupling takes the edge currents, and the slow sense node keeps the loop damped
xct top vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 m={floor(10*scale+0.5)}
xcs sense vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 m=5

* wire estimate, outputs to the tap gates, placed beside the tap
Cwp outp vss {20e-15*scale}
* wire estimate
Cwn outn vss {20e-15*scale}

.ends cml_mux
