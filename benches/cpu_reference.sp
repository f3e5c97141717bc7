cpu reference: a ring of 31 kit inverters at tt, 200 ns
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27

.subckt inv a y vdd vss
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
xn y a vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
cy y vss 5f
.ends

vdd vdd 0 1.8
xi0 n30 n0 vdd 0 inv
xi1 n0 n1 vdd 0 inv
xi2 n1 n2 vdd 0 inv
xi3 n2 n3 vdd 0 inv
xi4 n3 n4 vdd 0 inv
xi5 n4 n5 vdd 0 inv
xi6 n5 n6 vdd 0 inv
xi7 n6 n7 vdd 0 inv
xi8 n7 n8 vdd 0 inv
xi9 n8 n9 vdd 0 inv
xi10 n9 n10 vdd 0 inv
xi11 n10 n11 vdd 0 inv
xi12 n11 n12 vdd 0 inv
xi13 n12 n13 vdd 0 inv
xi14 n13 n14 vdd 0 inv
xi15 n14 n15 vdd 0 inv
xi16 n15 n16 vdd 0 inv
xi17 n16 n17 vdd 0 inv
xi18 n17 n18 vdd 0 inv
xi19 n18 n19 vdd 0 inv
xi20 n19 n20 vdd 0 inv
xi21 n20 n21 vdd 0 inv
xi22 n21 n22 vdd 0 inv
xi23 n22 n23 vdd 0 inv
xi24 n23 n24 vdd 0 inv
xi25 n24 n25 vdd 0 inv
xi26 n25 n26 vdd 0 inv
xi27 n26 n27 vdd 0 inv
xi28 n27 n28 vdd 0 inv
xi29 n28 n29 vdd 0 inv
xi30 n29 n30 vdd 0 inv

.ic v(n0)=0
.save v(n0)
.tran 1p 200n 0 2p uic
.control
set num_threads=1
run
meas tran ten_periods trig v(n0) val=0.9 rise=5 targ v(n0) val=0.9 rise=15
quit
.endc
.end
