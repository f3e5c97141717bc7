.subckt bias iref ib_pre ib_main ib_post ib_mpre ib_mmain ib_mpost vdd vss

* INPUT MIRROR
xn0 iref iref vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.6 ps=16.6
xn1 pg iref vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.6 ps=16.6
xp0 pg pg vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.6 ps=32.6

* OUTPUT LEGS
* 100 uA to each consumer, which scales it in its own mirror
xp1 ib_pre pg vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.6 ps=32.6
xp2 ib_main pg vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.6 ps=32.6
xp3 ib_post pg vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.6 ps=32.6
xp4 ib_mpre pg vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.6 ps=32.6
xp5 ib_mmain pg vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.6 ps=32.6
xp6 ib_mpost pg vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.6 ps=32.6

* supply decoupling of the mirror gate, so tail steps do not kick the bias
xcg pg vdd sky130_fd_pr__cap_mim_m3_1 w=10 l=10

.ends bias
