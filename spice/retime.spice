.subckt retime e o ck ckb pre_e pre_o main_e main_o post_e post_o vdd vss

* INPUT CAPTURE ON CK RISING
* sizes of the tspc_mux2 flop, setup about 150 ps at ss
Xfe1p1 fen1 e vdd vdd sky130_fd_pr__pfet_01v8 W=1.2 L=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
Xfe1p2 fex ck fen1 vdd sky130_fd_pr__pfet_01v8 W=1.2 L=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
Xfe1n fex e vss vss sky130_fd_pr__nfet_01v8 W=0.6 L=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
Xfe2p1 fen2 fex vdd vdd sky130_fd_pr__pfet_01v8 W=1.2 L=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
Xfe2p2 fey ck fen2 vdd sky130_fd_pr__pfet_01v8 W=1.2 L=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
Xfe2n fey fex vss vss sky130_fd_pr__nfet_01v8 W=0.6 L=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
Xfe3p fez fey vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xfe3n1 fez ck fen3 vss sky130_fd_pr__nfet_01v8 W=0.8 L=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18
Xfe3n2 fen3 fey vss vss sky130_fd_pr__nfet_01v8 W=0.8 L=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18
Xfe4p e1 fez vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xfe4n1 e1 ck fen4 vss sky130_fd_pr__nfet_01v8 W=0.8 L=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18
Xfe4n2 fen4 fez vss vss sky130_fd_pr__nfet_01v8 W=0.8 L=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18
Xfo1p1 fon1 o vdd vdd sky130_fd_pr__pfet_01v8 W=1.2 L=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
Xfo1p2 fox ck fon1 vdd sky130_fd_pr__pfet_01v8 W=1.2 L=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
Xfo1n fox o vss vss sky130_fd_pr__nfet_01v8 W=0.6 L=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
Xfo2p1 fon2 fox vdd vdd sky130_fd_pr__pfet_01v8 W=1.2 L=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
Xfo2p2 foy ck fon2 vdd sky130_fd_pr__pfet_01v8 W=1.2 L=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
Xfo2n foy fox vss vss sky130_fd_pr__nfet_01v8 W=0.6 L=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
Xfo3p foz foy vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xfo3n1 foz ck fon3 vss sky130_fd_pr__nfet_01v8 W=0.8 L=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18
Xfo3n2 fon3 foy vss vss sky130_fd_pr__nfet_01v8 W=0.8 L=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18
Xfo4p o1 foz vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xfo4n1 o1 ck fon4 vss sky130_fd_pr__nfet_01v8 W=0.8 L=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18
Xfo4n2 fon4 foz vss vss sky130_fd_pr__nfet_01v8 W=0.8 L=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18

* SHIFTED PAIRS
* Rising-edge flops delay a bit by one period. The e outputs come from
* latches open while ckb is high, so they hold over the high phase of ck
* and no path has to fit in a short high phase.
Xmo1p1 mon1 o1 vdd vdd sky130_fd_pr__pfet_01v8 W=1.2 L=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
Xmo1p2 mox ck mon1 vdd sky130_fd_pr__pfet_01v8 W=1.2 L=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
Xmo1n mox o1 vss vss sky130_fd_pr__nfet_01v8 W=0.6 L=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
Xmo2p1 mon2 mox vdd vdd sky130_fd_pr__pfet_01v8 W=1.2 L=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
Xmo2p2 moy ck mon2 vdd sky130_fd_pr__pfet_01v8 W=1.2 L=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
Xmo2n moy mox vss vss sky130_fd_pr__nfet_01v8 W=0.6 L=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
Xmo3p moz moy vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xmo3n1 moz ck mon3 vss sky130_fd_pr__nfet_01v8 W=0.8 L=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18
Xmo3n2 mon3 moy vss vss sky130_fd_pr__nfet_01v8 W=0.8 L=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18
Xmo4p main_on moz vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xmo4n1 main_on ck mon4 vss sky130_fd_pr__nfet_01v8 W=0.8 L=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18
Xmo4n2 mon4 moz vss vss sky130_fd_pr__nfet_01v8 W=0.8 L=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18
Xqo1p1 qon1 e1 vdd vdd sky130_fd_pr__pfet_01v8 W=1.2 L=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
Xqo1p2 qox ck qon1 vdd sky130_fd_pr__pfet_01v8 W=1.2 L=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
Xqo1n qox e1 vss vss sky130_fd_pr__nfet_01v8 W=0.6 L=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
Xqo2p1 qon2 qox vdd vdd sky130_fd_pr__pfet_01v8 W=1.2 L=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
Xqo2p2 qoy ck qon2 vdd sky130_fd_pr__pfet_01v8 W=1.2 L=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
Xqo2n qoy qox vss vss sky130_fd_pr__nfet_01v8 W=0.6 L=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
Xqo3p qoz qoy vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xqo3n1 qoz ck qon3 vss sky130_fd_pr__nfet_01v8 W=0.8 L=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18
Xqo3n2 qon3 qoy vss vss sky130_fd_pr__nfet_01v8 W=0.8 L=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18
Xqo4p post_on qoz vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xqo4n1 post_on ck qon4 vss sky130_fd_pr__nfet_01v8 W=0.8 L=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18
Xqo4n2 qon4 qoz vss vss sky130_fd_pr__nfet_01v8 W=0.8 L=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18
Xpe1p pez o1 vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xpe1n1 pez ckb pen1 vss sky130_fd_pr__nfet_01v8 W=0.8 L=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18
Xpe1n2 pen1 o1 vss vss sky130_fd_pr__nfet_01v8 W=0.8 L=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18
Xpe2p pre_en pez vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xpe2n1 pre_en ckb pen2 vss sky130_fd_pr__nfet_01v8 W=0.8 L=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18
Xpe2n2 pen2 pez vss vss sky130_fd_pr__nfet_01v8 W=0.8 L=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18
Xme1p mez e1 vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xme1n1 mez ckb men1 vss sky130_fd_pr__nfet_01v8 W=0.8 L=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18
Xme1n2 men1 e1 vss vss sky130_fd_pr__nfet_01v8 W=0.8 L=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18
Xme2p main_en mez vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xme2n1 main_en ckb men2 vss sky130_fd_pr__nfet_01v8 W=0.8 L=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18
Xme2n2 men2 mez vss vss sky130_fd_pr__nfet_01v8 W=0.8 L=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18
Xqe1p qez main_on vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xqe1n1 qez ckb qen1 vss sky130_fd_pr__nfet_01v8 W=0.8 L=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18
Xqe1n2 qen1 main_on vss vss sky130_fd_pr__nfet_01v8 W=0.8 L=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18
Xqe2p post_en qez vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xqe2n1 post_en ckb qen2 vss sky130_fd_pr__nfet_01v8 W=0.8 L=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18
Xqe2n2 qen2 qez vss vss sky130_fd_pr__nfet_01v8 W=0.8 L=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18

* OUTPUT BUFFERS
xbpe pre_en pre_e vdd vss retime_buf
xbpo e1 pre_o vdd vss retime_buf
xbme main_en main_e vdd vss retime_buf
xbmo main_on main_o vdd vss retime_buf
xbqe post_en post_e vdd vss retime_buf
xbqo post_on post_o vdd vss retime_buf

* wire estimate
Cwe1 e1 vss 1.5f
* wire estimate
Cwo1 o1 vss 1.5f
* wire estimate
Cwmain_on main_on vss 1f
* wire estimate
Cwpre_e pre_e vss 3f
* wire estimate
Cwpre_o pre_o vss 3f
* wire estimate
Cwmain_e main_e vss 3f
* wire estimate
Cwmain_o main_o vss 3f
* wire estimate
Cwpost_e post_e vss 3f
* wire estimate
Cwpost_o post_o vss 3f
.ends
