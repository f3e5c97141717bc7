launch swing into 100 ohm, main full, pre and post off, 1010 at 2.56 Gb/s
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/cml_mux.spice
.include ../spice/drv_tap.spice
.include ../spice/term.spice
.include ../spice/bias.spice
.include ../spice/pad.spice
.include ../spice/driver.spice

.param vdd=1.8

* SUPPLY AND REFERENCE
vsup vdd 0 {vdd}
iref vdd iref 100u

* HALF-RATE CLOCK, 1.28 GHz
* 40 ps edges through the output resistance of a buffer
vck ck_s 0 pulse(0 {vdd} 0 40p 40p 350.6p 781.25p)
vckb ckb_s 0 pulse({vdd} 0 0 40p 40p 350.6p 781.25p)
rck ck_s ck 25
rckb ckb_s ckb 25

* DATA
* e = 1 and o = 0 make 1010 at the output
vhi hi_s 0 {vdd}
vlo lo_s 0 0
rmain_e hi_s main_e 200
rmain_o lo_s main_o 200
rpre_e lo_s pre_e 200
rpre_o lo_s pre_o 200
rpost_e lo_s post_e 200
rpost_o lo_s post_o 200

* TAP CODES
vcode on 0 {vdd}
voff off 0 0

* TERMINATION CODE, SET BY THE SEARCH BELOW
vt0 t0 0 0
vt1 t1 0 0
vt2 t2 0 0
vt3 t3 0 0

xdut pre_e pre_o main_e main_o post_e post_o ck ckb off off off off off on on on on on off off off off off t0 t1 t2 t3 iref txp txn vdd 0 driver
xpadp txp pinp vdd 0 pad
xpadn txn pinn vdd 0 pad
rload pinp pinn 100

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

* TRANSIENT
tran 5p 5n
let dpin = v(pinp) - v(pinn)
let dgate = v(xdut.main_p) - v(xdut.main_n)
meas tran dmax max dpin from=3.4375n to=5n
meas tran dmin min dpin from=3.4375n to=5n
meas tran gmax max dgate from=3.4375n to=5n
meas tran gmin min dgate from=3.4375n to=5n
meas tran ghigh max v(xdut.main_p) from=3.4375n to=5n
meas tran glow min v(xdut.main_p) from=3.4375n to=5n
if (dmax - dmin) <= 0
  echo "swing measures did not run"
  quit 1
end
* mux time constant from the 20-80% rise of the main gate pair, clock edge included
let g20 = gmin + 0.2 * (gmax - gmin)
let g80 = gmin + 0.8 * (gmax - gmin)
meas tran grise trig dgate val=$&g20 rise=6 targ dgate val=$&g80 rise=6
meas tran gfall trig dgate val=$&g80 fall=6 targ dgate val=$&g20 fall=6
if (grise <= 0) | (gfall <= 0)
  echo "edge measures did not run"
  quit 1
end
let tau = 1e12 * max(grise, gfall) / log(4)
let launch = 1000 * (dmax - dmin)
let gate = 1000 * (gmax - gmin)
echo "term_code = $best"
echo "launch_mvppd = $&launch"
echo "gate_mvppd = $&gate"
echo "mux_tau_ps = $&tau"
echo "gate_high_v = $&ghigh"
echo "gate_low_v = $&glow"
.endc
.end
