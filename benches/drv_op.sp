driver operating point at the lowest output, all codes full
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/pad.spice
.include ../spice/clkrx.spice
.include ../spice/dcc_delay.spice
.include ../spice/clkbuf.spice
.include ../spice/div2.spice
.include ../spice/retime_buf.spice
.include ../spice/retime.spice
.include ../spice/txout.spice
.include ../spice/bias.spice
.include ../spice/driver.spice

.param vdd=1.8
.param vswing=0.8

* SUPPLY AND REFERENCE
vsup vdd 0 {vdd}
iref vdd iref 100u

* CLOCK SOURCE
* DC differential input through 50 ohm per side, ck held high, so the clock
* tree sets the levels at the mux clock pins
vclk sp sn dc {vswing/2}
rsp sp ckin_p 50
rsn sn ckin_n 50

* CLOCK TREE
xpadckp ckp ckin_p vdd 0 pad
xpadckn ckn ckin_n vdd 0 pad
xclkrx ckp ckn ckrx ckrxb vdd 0 clkrx
xdcc ckrx ckrxb dc0 dc1 dc2 dc3 dc4 dc5 dc6 dck dckb vdd 0 dcc_delay
xclkbuf dck dckb ck ckb ck_ret ckb_ret ck_div vdd 0 clkbuf

* DCC CODE 64
vdlo dlo 0 0
vdhi dhi 0 {vdd}
rdc0 dlo dc0 1k
rdc1 dlo dc1 1k
rdc2 dlo dc2 1k
rdc3 dlo dc3 1k
rdc4 dlo dc4 1k
rdc5 dlo dc5 1k
rdc6 dhi dc6 1k

* RETIME AND DIVIDER ON THEIR CLOCKS
* divider held in reset
rrete dhi rete 1k
rreto dlo reto 1k
xret rete reto ck_ret ckb_ret rpre_e rpre_o rmain_e rmain_o rpost_e rpost_o vdd 0 retime
rrst dhi rst 1k
xdiv640 ck_div rst ck640 ck640b vdd 0 div2
xdiv320 ck640 rst ck320 ck320b vdd 0 div2
xdiv160 ck320 rst ck160 ck160b vdd 0 div2
xdiv80 ck160 rst ck80 ck80b vdd 0 div2

* STATIC DATA
* main sends 1 while pre and post send 0, so all three taps pull txn
vhi hi_s 0 {vdd}
vlo lo_s 0 0

* Each mux data pin is driven by a copy of the retimer's output buffer,
* fed through a gate's output resistance.
rmain_e hi_s bmain_e 300
rmain_o hi_s bmain_o 300
rpre_e lo_s bpre_e 300
rpre_o lo_s bpre_o 300
rpost_e lo_s bpost_e 300
rpost_o lo_s bpost_o 300
xbmain_e bmain_e main_e vdd 0 retime_buf
xbmain_o bmain_o main_o vdd 0 retime_buf
xbpre_e bpre_e pre_e vdd 0 retime_buf
xbpre_o bpre_o pre_o vdd 0 retime_buf
xbpost_e bpost_e post_e vdd 0 retime_buf
xbpost_o bpost_o post_o vdd 0 retime_buf

* TAP CODES, ALL FULL
vcode on 0 {vdd}

* TERMINATION CODE, SET BY THE SEARCH BELOW
vt0 t0 0 0
vt1 t1 0 0
vt2 t2 0 0
vt3 t3 0 0

xdut pre_e pre_o main_e main_o post_e post_o ck ckb on on on on on on on on on on on on on on on t0 t1 t2 t3 iref txp txn vdd 0 driver
xpadp txp pinp vdd 0 pad
xpadn txn pinn vdd 0 pad
rload pinp pinn 100

* TERMINATION REPLICA FOR THE TRIM SEARCH
* The same cell, each side held 0.3 V below the supply. Its code lines count through the 16
* codes in the search's transient, 20 ns a code, and hold the code that the search picks in
* the operating point.
vrp rp 0 {vdd-0.3}
vrn rn 0 {vdd-0.3}
vr0 r0 0 dc 0 pulse(0 {vdd} 19.99n 20p 20p 19.98n 40n)
vr1 r1 0 dc 0 pulse(0 {vdd} 39.99n 20p 20p 39.98n 80n)
vr2 r2 0 dc 0 pulse(0 {vdd} 79.99n 20p 20p 79.98n 160n)
vr3 r3 0 dc 0 pulse(0 {vdd} 159.99n 20p 20p 159.98n 320n)
* the output stage with its slices, taps and bias lines off, so that only the termination
* conducts at the pins
xrep 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 r0 r1 r2 r3 0 0 0 0 0 0 rp rn vdd 0 txout

* PROBE COPIES
* The lane simulates the block's extracted netlist, whose devices are renumbered, so each pair
* device is read on a copy held at its own gate, drain and tail voltages. A copy draws nothing
* from the block.
bmain_on_g main_on_g 0 v=v(xdut.xtx.main_p)
bmain_on_d main_on_d 0 v=v(txn)
bmain_on_s main_on_s 0 v=v(xdut.xtx.tail_main)
xcopy_main_on main_on_d main_on_g main_on_s 0 sky130_fd_pr__nfet_01v8_lvt w=220 l=0.15 nf=22 ad=35.2 as=35.2 pd=233.2 ps=233.2
bmain_off_g main_off_g 0 v=v(xdut.xtx.main_n)
bmain_off_d main_off_d 0 v=v(txp)
bmain_off_s main_off_s 0 v=v(xdut.xtx.tail_main)
xcopy_main_off main_off_d main_off_g main_off_s 0 sky130_fd_pr__nfet_01v8_lvt w=220 l=0.15 nf=22 ad=35.2 as=35.2 pd=233.2 ps=233.2
bpost_on_g post_on_g 0 v=v(xdut.xtx.post_n)
bpost_on_d post_on_d 0 v=v(txn)
bpost_on_s post_on_s 0 v=v(xdut.xtx.tail_post)
xcopy_post_on post_on_d post_on_g post_on_s 0 sky130_fd_pr__nfet_01v8_lvt w=132 l=0.15 nf=13 ad=21.12 as=21.12 pd=139.92 ps=139.92
bpost_off_g post_off_g 0 v=v(xdut.xtx.post_p)
bpost_off_d post_off_d 0 v=v(txp)
bpost_off_s post_off_s 0 v=v(xdut.xtx.tail_post)
xcopy_post_off post_off_d post_off_g post_off_s 0 sky130_fd_pr__nfet_01v8_lvt w=132 l=0.15 nf=13 ad=21.12 as=21.12 pd=139.92 ps=139.92
bpre_on_g pre_on_g 0 v=v(xdut.xtx.pre_n)
bpre_on_d pre_on_d 0 v=v(txn)
bpre_on_s pre_on_s 0 v=v(xdut.xtx.tail_pre)
xcopy_pre_on pre_on_d pre_on_g pre_on_s 0 sky130_fd_pr__nfet_01v8_lvt w=66 l=0.15 nf=7 ad=10.56 as=10.56 pd=69.96 ps=69.96
bpre_off_g pre_off_g 0 v=v(xdut.xtx.pre_p)
bpre_off_d pre_off_d 0 v=v(txp)
bpre_off_s pre_off_s 0 v=v(xdut.xtx.tail_pre)
xcopy_pre_off pre_off_d pre_off_g pre_off_s 0 sky130_fd_pr__nfet_01v8_lvt w=66 l=0.15 nf=7 ad=10.56 as=10.56 pd=69.96 ps=69.96

.control
set num_threads=1

* The ops at tt, ss and ff fail direct Newton and end in gmin stepping, so they start there.
* KLU factors the matrix faster than Sparse.
option noopiter klu

* TRIM SEARCH
* picks the code whose DC resistance is nearest 50 ohm per side, as the termination loop does against REXT
* The codes are stepped in one transient, as in the deemph bench, because an op per code starts
* again from gmin stepping. Each current is read 19.5 ns into its code, and gear steps keep
* trapezoidal ringing out of the settled levels.
option method=gear
tran 100p 320n 0 0.5n
let vv = v(vdd)[0]
set vvs = $&vv
set best = -1
set besterr = 1e9
foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let ts = ($k + 0.975) * 20e-9
  let irep = 0
  meas tran irep find i(vrp) at=$&ts
  if irep = 0
    echo "replica current at code $k not measured"
    quit 1
  end
  let err = abs(0.3 / abs(irep) - 50)
  if err < $besterr
    set besterr = $&err
    set best = $k
  end
end
if $best < 0
  echo "trim search found no code"
  quit 1
end
let x0 = $vvs * ($best - 2*floor($best/2))
let x1 = $vvs * (floor($best/2) - 2*floor($best/4))
let x2 = $vvs * (floor($best/4) - 2*floor($best/8))
let x3 = $vvs * floor($best/8)
alter vt0 dc = $&x0
alter vt1 dc = $&x1
alter vt2 dc = $&x2
alter vt3 dc = $&x3
alter vr0 dc = $&x0
alter vr1 dc = $&x1
alter vr2 dc = $&x2
alter vr3 dc = $&x3

* OPERATING POINT
op
let rterm = 0.3 / abs(i(vrp))
echo "term_code = $best"
echo "term_ohm = $&rterm"

* main drives 1, so its on device is xm1 (drain txn); pre and post drive 0, so theirs is xm2 (drain txn through the swap)
let main_vgd_on = v(xdut.xtx.main_p) - v(txn)
let main_vgs_off = v(xdut.xtx.main_n) - v(xdut.xtx.tail_main)
let main_vth_on = @m.xcopy_main_on.msky130_fd_pr__nfet_01v8_lvt[vth]
let main_vth_off = @m.xcopy_main_off.msky130_fd_pr__nfet_01v8_lvt[vth]
let main_tail = v(xdut.xtx.tail_main)
let post_vgd_on = v(xdut.xtx.post_n) - v(txn)
let post_vgs_off = v(xdut.xtx.post_p) - v(xdut.xtx.tail_post)
let post_vth_on = @m.xcopy_post_on.msky130_fd_pr__nfet_01v8_lvt[vth]
let post_vth_off = @m.xcopy_post_off.msky130_fd_pr__nfet_01v8_lvt[vth]
let post_tail = v(xdut.xtx.tail_post)
let pre_vgd_on = v(xdut.xtx.pre_n) - v(txn)
let pre_vgs_off = v(xdut.xtx.pre_p) - v(xdut.xtx.tail_pre)
let pre_vth_on = @m.xcopy_pre_on.msky130_fd_pr__nfet_01v8_lvt[vth]
let pre_vth_off = @m.xcopy_pre_off.msky130_fd_pr__nfet_01v8_lvt[vth]
let pre_tail = v(xdut.xtx.tail_pre)

* off-device leakage as a share of each tail
let main_off_pct = 100 * abs(@m.xcopy_main_off.msky130_fd_pr__nfet_01v8_lvt[id]) / abs(@m.xcopy_main_on.msky130_fd_pr__nfet_01v8_lvt[id])
let post_off_pct = 100 * abs(@m.xcopy_post_off.msky130_fd_pr__nfet_01v8_lvt[id]) / abs(@m.xcopy_post_on.msky130_fd_pr__nfet_01v8_lvt[id])
let pre_off_pct = 100 * abs(@m.xcopy_pre_off.msky130_fd_pr__nfet_01v8_lvt[id]) / abs(@m.xcopy_pre_on.msky130_fd_pr__nfet_01v8_lvt[id])
let main_ma = 1000 * abs(@m.xcopy_main_on.msky130_fd_pr__nfet_01v8_lvt[id])
let post_ma = 1000 * abs(@m.xcopy_post_on.msky130_fd_pr__nfet_01v8_lvt[id])
let pre_ma = 1000 * abs(@m.xcopy_pre_on.msky130_fd_pr__nfet_01v8_lvt[id])

let out_low = v(txn)
let out_high = v(txp)
let gate_high = v(xdut.xtx.main_p)
let gate_low = v(xdut.xtx.main_n)

echo "tap_main_vgd_on = $&main_vgd_on"
echo "tap_main_vth_on = $&main_vth_on"
echo "tap_main_vgs_off = $&main_vgs_off"
echo "tap_main_vth_off = $&main_vth_off"
echo "tap_main_tail_v = $&main_tail"
echo "tap_main_off_pct = $&main_off_pct"
echo "tap_main_ma = $&main_ma"
echo "tap_post_vgd_on = $&post_vgd_on"
echo "tap_post_vth_on = $&post_vth_on"
echo "tap_post_vgs_off = $&post_vgs_off"
echo "tap_post_vth_off = $&post_vth_off"
echo "tap_post_tail_v = $&post_tail"
echo "tap_post_off_pct = $&post_off_pct"
echo "tap_post_ma = $&post_ma"
echo "tap_pre_vgd_on = $&pre_vgd_on"
echo "tap_pre_vth_on = $&pre_vth_on"
echo "tap_pre_vgs_off = $&pre_vgs_off"
echo "tap_pre_vth_off = $&pre_vth_off"
echo "tap_pre_tail_v = $&pre_tail"
echo "tap_pre_off_pct = $&pre_off_pct"
echo "tap_pre_ma = $&pre_ma"
echo "out_low_v = $&out_low"
echo "out_high_v = $&out_high"
echo "gate_high_v = $&gate_high"
echo "gate_low_v = $&gate_low"

* CLOCK PIN LEVELS
let ck_high = v(ck)
let ckb_low = v(ckb)
echo "ck_mux_v = $&ck_high"
echo "ckb_mux_v = $&ckb_low"

* HEADROOM MARGINS
* on device VGD at most Vth, off device VGS at most Vth - 0.1 V
let main_vgd_margin = main_vth_on - main_vgd_on
let main_vgs_margin = main_vth_off - 0.1 - main_vgs_off
echo "tap_main_vgd_margin_v = $&main_vgd_margin"
echo "tap_main_vgs_margin_v = $&main_vgs_margin"
let post_vgd_margin = post_vth_on - post_vgd_on
let post_vgs_margin = post_vth_off - 0.1 - post_vgs_off
echo "tap_post_vgd_margin_v = $&post_vgd_margin"
echo "tap_post_vgs_margin_v = $&post_vgs_margin"
let pre_vgd_margin = pre_vth_on - pre_vgd_on
let pre_vgs_margin = pre_vth_off - 0.1 - pre_vgs_off
echo "tap_pre_vgd_margin_v = $&pre_vgd_margin"
echo "tap_pre_vgs_margin_v = $&pre_vgs_margin"
.endc
.end
