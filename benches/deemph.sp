post-tap de-emphasis against post code, DC levels at the pins into 100 ohm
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

* STATIC DATA
* ck high selects e; post_e is set equal to main_e (steady level) or opposite to it (transition level)
vck ck_s 0 {vdd}
vckb ckb_s 0 0
vhi hi_s 0 {vdd}
vlo lo_s 0 0
vpost post_s 0 {vdd}
rck ck_s ck 25
rckb ckb_s ckb 25
rmain_e hi_s main_e 200
rmain_o hi_s main_o 200
rpre_e lo_s pre_e 200
rpre_o lo_s pre_o 200
rpost_e post_s post_e 200
rpost_o post_s post_o 200

* TAP CODES
vcode on 0 {vdd}
voff off 0 0
vp0 p0 0 0
vp1 p1 0 0
vp2 p2 0 0
vp3 p3 0 0
vp4 p4 0 0

* TERMINATION CODE, SET BY THE SEARCH BELOW
vt0 t0 0 0
vt1 t1 0 0
vt2 t2 0 0
vt3 t3 0 0

xdut pre_e pre_o main_e main_o post_e post_o ck ckb off off off off off on on on on on p0 p1 p2 p3 p4 t0 t1 t2 t3 iref txp txn vdd 0 driver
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

* POST CODE SWEEP
set dbs = ( )
set prev = none
set maxstep = -1e9
set minstep = 1e9
set first = none
set last = none
foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
  let y0 = $vvs * ($k - 2*floor($k/2))
  let y1 = $vvs * (floor($k/2) - 2*floor($k/4))
  let y2 = $vvs * (floor($k/4) - 2*floor($k/8))
  let y3 = $vvs * (floor($k/8) - 2*floor($k/16))
  let y4 = $vvs * floor($k/16)
  alter vp0 dc = $&y0
  alter vp1 dc = $&y1
  alter vp2 dc = $&y2
  alter vp3 dc = $&y3
  alter vp4 dc = $&y4
  alter vpost dc = $vvs
  op
  let vsteady = v(pinp) - v(pinn)
  set vs = $&vsteady
  alter vpost dc = 0
  op
  let vtrans = v(pinp) - v(pinn)
  if (vtrans <= 0) | ($vs <= 0)
    echo "post code $k: output level has the wrong sign"
    quit 1
  end
  let db = 20 * log10(vtrans / $vs)
  echo "post code $k: steady $vs V, transition $&vtrans V, $&db dB"
  if $k = 0
    set first = $&db
  else
    let step = db - $prev
    if step > $maxstep
      set maxstep = $&step
    end
    if step < $minstep
      set minstep = $&step
    end
  end
  set prev = $&db
  set last = $&db
end

echo "term_code = $best"
echo "min_db = $first"
echo "max_db = $last"
echo "max_step_db = $maxstep"
echo "min_step_db = $minstep"
.endc
.end
