.subckt ser16to2 w0 w1 w2 w3 w4 w5 w6 w7 w8 w9 w10 w11 w12 w13 w14 w15 ck_div ck_ret ckb_ret rst ck160 ck80 pre_e pre_o main_e main_o post_e post_o vdd vss

* DIVIDER CHAIN
xdiv640 ck_div rst ck640 ck640b vdd vss div2
xdiv320 ck640 rst ck320 ck320b vdd vss div2
xdiv160 ck320 rst ck160 ck160b vdd vss div2
xdiv80 ck160 rst ck80 ck80b vdd vss div2

* INPUT ROW
* The logic launches w on the same rising edge of ck160, so the row
* captures a word one full period after it is launched.
xrow w0 w1 w2 w3 w4 w5 w6 w7 w8 w9 w10 w11 w12 w13 w14 w15 ck160 r0 r1 r2 r3 r4 r5 r6 r7 r8 r9 r10 r11 r12 r13 r14 r15 vdd vss dff_row

* 16:8 ON CK160
xmux16_0 r0 r8 ck160 s0 vdd vss tspc_mux2
xmux16_1 r1 r9 ck160 s1 vdd vss tspc_mux2
xmux16_2 r2 r10 ck160 s2 vdd vss tspc_mux2
xmux16_3 r3 r11 ck160 s3 vdd vss tspc_mux2
xmux16_4 r4 r12 ck160 s4 vdd vss tspc_mux2
xmux16_5 r5 r13 ck160 s5 vdd vss tspc_mux2
xmux16_6 r6 r14 ck160 s6 vdd vss tspc_mux2
xmux16_7 r7 r15 ck160 s7 vdd vss tspc_mux2

* 8:4 ON CK320
xmux8_0 s0 s4 ck320 t0 vdd vss tspc_mux2
xmux8_1 s1 s5 ck320 t1 vdd vss tspc_mux2
xmux8_2 s2 s6 ck320 t2 vdd vss tspc_mux2
xmux8_3 s3 s7 ck320 t3 vdd vss tspc_mux2

* 4:2 ON CK640
* even stream carries w0, w2 ... w14, odd stream w1, w3 ... w15
xmux4_0 t0 t2 ck640 even vdd vss tspc_mux2
xmux4_1 t1 t3 ck640 odd vdd vss tspc_mux2

* RETIME ON THE MUX CLOCK
xretime even odd ck_ret ckb_ret pre_e pre_o main_e main_o post_e post_o vdd vss retime
.ends
