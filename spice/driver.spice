.subckt driver pre_e pre_o main_e main_o post_e post_o ck ckb pre0 pre1 pre2 pre3 pre4 main0 main1 main2 main3 main4 post0 post1 post2 post3 post4 term0 term1 term2 term3 iref txp txn vdd vss

* MUX SLICES
* each slice scaled with its tap, so all three see the same time constant
xmux_pre pre_e pre_o ck ckb pre_p pre_n ib_mpre vdd vss cml_mux scale=0.3
xmux_main main_e main_o ck ckb main_p main_n ib_mmain vdd vss cml_mux scale=1
xmux_post post_e post_o ck ckb post_p post_n ib_mpost vdd vss cml_mux scale=0.6

* TAPS
* pre and post land on the opposite outputs, so they subtract from main
xtap_pre pre_p pre_n pre0 pre1 pre2 pre3 pre4 txn txp ib_pre vdd vss drv_tap scale=0.3
xtap_main main_p main_n main0 main1 main2 main3 main4 txp txn ib_main vdd vss drv_tap scale=1
xtap_post post_p post_n post0 post1 post2 post3 post4 txn txp ib_post vdd vss drv_tap scale=0.6

* TERMINATION AND BIAS
xterm txp txn term0 term1 term2 term3 vdd vss term
xbias iref ib_pre ib_main ib_post ib_mpre ib_mmain ib_mpost vdd vss bias

.ends driver
