.subckt cml_mux e o ck ckb outp outn ibias vdd vss

* DATA COMPLEMENTS
xie_p eb e vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xie_n eb e vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xio_p ob o vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xio_n ob o vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* TAIL MIRROR
* 100 uA reference, 39 x to the tail
xmd ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.6 ps=16.6
xmt tail ibias vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.6 ps=16.6 m=39

* SELECT SWITCHES
* The CMOS clock and data levels drive every switch into triode, so the steering is complete and only the tail needs saturation headroom.
* lvt and 36 um keep the two switch drops near 0.25 V at 3.9 mA and ss
xsck se ck tail vss sky130_fd_pr__nfet_01v8_lvt w=36 l=0.15 nf=4 ad=5.22 as=7.83 pd=37.2 ps=55.7
xsckb so ckb tail vss sky130_fd_pr__nfet_01v8_lvt w=36 l=0.15 nf=4 ad=5.22 as=7.83 pd=37.2 ps=55.7

* DATA SWITCHES
xde outn e se vss sky130_fd_pr__nfet_01v8_lvt w=36 l=0.15 nf=4 ad=5.22 as=7.83 pd=37.2 ps=55.7
xdeb outp eb se vss sky130_fd_pr__nfet_01v8_lvt w=36 l=0.15 nf=4 ad=5.22 as=7.83 pd=37.2 ps=55.7
xdo outn o so vss sky130_fd_pr__nfet_01v8_lvt w=36 l=0.15 nf=4 ad=5.22 as=7.83 pd=37.2 ps=55.7
xdob outp ob so vss sky130_fd_pr__nfet_01v8_lvt w=36 l=0.15 nf=4 ad=5.22 as=7.83 pd=37.2 ps=55.7

* LOADS
* 122 ohm for 0.47 V of swing at tt and a 60 ps time constant into the main tap gates
xrlp outp top vss sky130_fd_pr__res_high_po w=1.41 l=2.5 m=7
xrln outn top vss sky130_fd_pr__res_high_po w=1.41 l=2.5 m=7
* Level shift from the supply. The gate high then tracks vdd, as does the tap output low, which keeps VGD of the on device nearly constant.
xrs vdd top vss sky130_fd_pr__res_high_po w=1.41 l=2.3 m=7

* wire estimate, outputs to the tap gates
Cwp outp vss 20f
* wire estimate
Cwn outn vss 20f

.ends cml_mux
