.subckt lane ckin_p ckin_n w0 w1 w2 w3 w4 w5 w6 w7 w8 w9 w10 w11 w12 w13 w14 w15 rst iref pre0 pre1 pre2 pre3 pre4 main0 main1 main2 main3 main4 post0 post1 post2 post3 post4 term0 term1 term2 term3 dcc0 dcc1 dcc2 dcc3 dcc4 dcc5 dcc6 tx_p tx_n ck160 ck80 vdd vss

* CLOCK PATH
xpadckp ckp ckin_p vdd vss pad
xpadckn ckn ckin_n vdd vss pad
xclkrx ckp ckn ck ckb vdd vss clkrx
xdcc ck ckb dcc0 dcc1 dcc2 dcc3 dcc4 dcc5 dcc6 dck dckb vdd vss dcc_delay
xclkbuf dck dckb ck_mux ckb_mux ck_ret ckb_ret ck_div vdd vss clkbuf

* SERIALIZER
xser w0 w1 w2 w3 w4 w5 w6 w7 w8 w9 w10 w11 w12 w13 w14 w15 ck_div ck_ret ckb_ret rst ck160 ck80 pre_e pre_o main_e main_o post_e post_o vdd vss ser16to2

* DRIVER
xdrv pre_e pre_o main_e main_o post_e post_o ck_mux ckb_mux pre0 pre1 pre2 pre3 pre4 main0 main1 main2 main3 main4 post0 post1 post2 post3 post4 term0 term1 term2 term3 iref txp txn vdd vss driver
xpadp txp tx_p vdd vss pad
xpadn txn tx_n vdd vss pad

* SUPPLY
xdecap vdd vss decap
.ends lane
