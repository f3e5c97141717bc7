differential output return loss at the pins, 10 MHz to 1.28 GHz, after termination trim
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/pad.spice
.include ../spice/clkrx.spice
.include ../spice/dcc_delay.spice
.include ../spice/clkbuf.spice
.include ../spice/div2.spice
.include ../spice/retime_buf.spice
.include ../spice/retime.spice
.include ../spice/cml_mux.spice
.include ../spice/drv_tap.spice
.include ../spice/term.spice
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
* all taps full and pulling txn, the operating point with the least headroom on the pairs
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

* TAP CODES
vcode on 0 {vdd}

* TERMINATION CODE, SET BY THE SEARCH BELOW
vt0 t0 0 0
vt1 t1 0 0
vt2 t2 0 0
vt3 t3 0 0

xdut pre_e pre_o main_e main_o post_e post_o ck ckb on on on on on on on on on on on on on on on t0 t1 t2 t3 iref txp txn vdd 0 driver
xpadp txp pinp vdd 0 pad
xpadn txn pinn vdd 0 pad

* DIFFERENTIAL PORT, 100 OHM
* 1 V differential in total, so the reflection is 2 (v(pinp) - v(pinn)) - 1
rportp pinp portp 50
rportn pinn portn 50
vsp portp mid dc 0 ac 0.5
vsn portn mid dc 0 ac 0.5 180

* TERMINATION REPLICA FOR THE TRIM SEARCH
* the same cell, each side held 0.3 V below the supply
vrp rp 0 {vdd-0.3}
vrn rn 0 {vdd-0.3}
xrep rp rn t0 t1 t2 t3 vdd 0 term

.control
set num_threads=1

* TRIM SEARCH
* picks the code whose DC resistance is nearest 50 ohm per side, as the termination loop does against REXT
op
let vv = v(vdd)
set vvs = $&vv
set best = -1
set besterr = 1e9
foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let x0 = $vvs * ($k - 2*floor($k/2))
  let x1 = $vvs * (floor($k/2) - 2*floor($k/4))
  let x2 = $vvs * (floor($k/4) - 2*floor($k/8))
  let x3 = $vvs * floor($k/8)
  alter vt0 dc = $&x0
  alter vt1 dc = $&x1
  alter vt2 dc = $&x2
  alter vt3 dc = $&x3
  op
  let err = abs(0.3 / abs(i(vrp)) - 50)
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

* RETURN LOSS
ac dec 50 10meg 1.28g
let gamma = 2 * (v(pinp) - v(pinn)) - 1
let rl = db(gamma)
let worst = vecmax(rl)
let zdiff = 100 * (1 + gamma) / (1 - gamma)
let npoints = length(frequency)
let top = npoints - 1
let cside = 2e12 * imag(1 / zdiff[top]) / (2 * pi * frequency[top])
let rside = 0.5 * real(zdiff[0])
let rl_top = rl[top]
if npoints < 50
  echo "ac sweep is short"
  quit 1
end
echo "term_code = $best"
echo "worst_db = $&worst"
echo "rl_1g28_db = $&rl_top"
echo "side_pf = $&cside"
echo "side_ohm_low_freq = $&rside"
.endc
.end
