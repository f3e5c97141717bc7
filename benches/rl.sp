rl: differential output return loss at the pins, 10 MHz to 1.28 GHz, at the termination loop's code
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
.include ../spice/term_replica.spice
.include ../spice/strongarm.spice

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

* TERMINATION CODE
* the loop's code, set by the control block
vc0 c0 0 0
vc1 c1 0 0
vc2 c2 0 0
vc3 c3 0 0
rt0 c0 t0 1k
rt1 c1 t1 1k
rt2 c2 t2 1k
rt3 c3 t3 1k

xdut pre_e pre_o main_e main_o post_e post_o ck ckb on on on on on on on on on on on on on on on t0 t1 t2 t3 iref txp txn vdd 0 driver
xpadp txp pinp vdd 0 pad
xpadn txn pinn vdd 0 pad

* DIFFERENTIAL PORT, 100 OHM
* 1 V differential in total, so the reflection is 2 (v(pinp) - v(pinn)) - 1
rportp pinp portp 50
rportn pinn portn 50
vsp portp mid dc 0 ac 0.5
vsn portn mid dc 0 ac 0.5 180

* REPLICA AT THE LOOP'S STROBES
* REXT is off chip, on its own pad. The replica's lines are held at each strobe's code, half
* and swap in turn, and the comparator is held in precharge.
rext vdd rext_pin 500
xpadx rext rext_pin vdd 0 pad
vr0 r0 0 0
vr1 r1 0 0
vr2 r2 0 0
vr3 r3 0 0
vrh rh 0 0
vrs rs 0 0
xtrep r0 r1 r2 r3 rh rs iref rext outp outn vdd 0 term_replica
vstb stb 0 0
xcmp outp outn stb q vdd 0 strongarm

* SIDE RESISTANCE AT THE LOOP'S CODE
* the term cell, each side held 0.3 V below the supply
vrp rp 0 {vdd-0.3}
vrn rn 0 {vdd-0.3}
* the output stage with its slices, taps and bias lines off, so that only the termination
* conducts at the pins
xside 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 t0 t1 t2 t3 0 0 0 0 0 0 rp rn vdd 0 txout

.control
set num_threads=1
option noinit

* Every op of this deck fails direct Newton at all three corners and ends in gmin stepping, so
* it starts there. KLU factors the matrix faster than Sparse.
option noopiter klu
let vv = @vsup[dc]
set vvs = $&vv

* LOOP RESULT
* The bench script puts the loop's code and every strobe's state, 4 code + 2 half + swap, here.
set loop_code = 8
set states = ( 32 )

* SET THE LOOP'S CODE
let x0 = $vvs * ($loop_code - 2*floor($loop_code/2))
let x1 = $vvs * (floor($loop_code/2) - 2*floor($loop_code/4))
let x2 = $vvs * (floor($loop_code/4) - 2*floor($loop_code/8))
let x3 = $vvs * floor($loop_code/8)
alter vc0 dc = $&x0
alter vc1 dc = $&x1
alter vc2 dc = $&x2
alter vc3 dc = $&x3

* SETTLED INPUTS
set index = 0
foreach state $states
  let x0 = $vvs * (floor($state/4) - 2*floor($state/8))
  let x1 = $vvs * (floor($state/8) - 2*floor($state/16))
  let x2 = $vvs * (floor($state/16) - 2*floor($state/32))
  let x3 = $vvs * floor($state/32)
  let xh = $vvs * (floor($state/2) - 2*floor($state/4))
  let xs = $vvs * ($state - 2*floor($state/2))
  alter vr0 dc = $&x0
  alter vr1 dc = $&x1
  alter vr2 dc = $&x2
  alter vr3 dc = $&x3
  alter vrh dc = $&xh
  alter vrs dc = $&xs
  op
  let settled = 1000 * (v(outp) - v(outn))
  echo "settled $index $state $&settled"
  let rterm = 0.3 / abs(i(vrp))
  set rterm_s = $&rterm
  destroy
  let next = $index + 1
  set index = $&next
end
let term_error = 100 * abs($rterm_s - 50) / 50
set term_error = $&term_error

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
echo "term_ohm = $rterm_s"
echo "term_error_pct = $term_error"
echo "worst_db = $&worst"
echo "rl_1g28_db = $&rl_top"
echo "side_pf = $&cside"
echo "side_ohm_low_freq = $&rside"
.endc
.end
