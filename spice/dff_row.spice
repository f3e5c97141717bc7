.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.subckt dff_row d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 ck q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 vdd vss

Xff0 ck d0 vss vss vdd vdd q0 sky130_fd_sc_hd__dfxtp_1
Xff1 ck d1 vss vss vdd vdd q1 sky130_fd_sc_hd__dfxtp_1
Xff2 ck d2 vss vss vdd vdd q2 sky130_fd_sc_hd__dfxtp_1
Xff3 ck d3 vss vss vdd vdd q3 sky130_fd_sc_hd__dfxtp_1
Xff4 ck d4 vss vss vdd vdd q4 sky130_fd_sc_hd__dfxtp_1
Xff5 ck d5 vss vss vdd vdd q5 sky130_fd_sc_hd__dfxtp_1
Xff6 ck d6 vss vss vdd vdd q6 sky130_fd_sc_hd__dfxtp_1
Xff7 ck d7 vss vss vdd vdd q7 sky130_fd_sc_hd__dfxtp_1
Xff8 ck d8 vss vss vdd vdd q8 sky130_fd_sc_hd__dfxtp_1
Xff9 ck d9 vss vss vdd vdd q9 sky130_fd_sc_hd__dfxtp_1
Xff10 ck d10 vss vss vdd vdd q10 sky130_fd_sc_hd__dfxtp_1
Xff11 ck d11 vss vss vdd vdd q11 sky130_fd_sc_hd__dfxtp_1
Xff12 ck d12 vss vss vdd vdd q12 sky130_fd_sc_hd__dfxtp_1
Xff13 ck d13 vss vss vdd vdd q13 sky130_fd_sc_hd__dfxtp_1
Xff14 ck d14 vss vss vdd vdd q14 sky130_fd_sc_hd__dfxtp_1
Xff15 ck d15 vss vss vdd vdd q15 sky130_fd_sc_hd__dfxtp_1

* wire estimate
Cwck ck vss 20f
* wire estimate
Cwq0 q0 vss 2f
* wire estimate
Cwq1 q1 vss 2f
* wire estimate
Cwq2 q2 vss 2f
* wire estimate
Cwq3 q3 vss 2f
* wire estimate
Cwq4 q4 vss 2f
* wire estimate
Cwq5 q5 vss 2f
* wire estimate
Cwq6 q6 vss 2f
* wire estimate
Cwq7 q7 vss 2f
* wire estimate
Cwq8 q8 vss 2f
* wire estimate
Cwq9 q9 vss 2f
* wire estimate
Cwq10 q10 vss 2f
* wire estimate
Cwq11 q11 vss 2f
* wire estimate
Cwq12 q12 vss 2f
* wire estimate
Cwq13 q13 vss 2f
* wire estimate
Cwq14 q14 vss 2f
* wire estimate
Cwq15 q15 vss 2f
.ends
