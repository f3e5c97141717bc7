.subckt retime_buf in out vdd vss

* FIRST STAGE
* The retime latches raise their outputs one stage later than they lower
* them. An nfet as wide as the pfet lowers the trip point and evens the two
* edges at the slice pin.
xan mid in vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xap mid in vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* OUTPUT STAGE
* one main mux slice data pin, about 75 fF with its complement inverter
xbn out mid vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
xbp out mid vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58

.ends retime_buf
