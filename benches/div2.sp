div2 chain at 1.28 GHz with 240 ps clock phases from the clock tree

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/clkrx.spice
.include ../spice/dcc_delay.spice
.include ../spice/clkbuf.spice
.include ../spice/div2.spice

.param vdd = 1.8
.param period = 781.25p
.param phase = 240p
.param edge = 60p
.param vswing = 0.8
.param duty_a = 0.41
.param duty_b = 0.59
.param release_a = 3.8n
.param release_b = 3.6n

* SUPPLY
vsup vdd 0 {vdd}

* SETTINGS READ BY THE CONTROL
vphase nphase 0 {phase}
vperiod nperiod 0 {period}

* CODE LEVELS
vlo lo 0 0
vhi hi 0 {vdd}

* CLOCK PATHS
* Run a has the short high phase and run b the short low phase. Each has its
* own clkrx, dcc_delay and clkbuf as in the lane, run a at DCC code 0 and
* run b at code 127. The control sets the input duties so that the phase
* at ck_div is just under the phase parameter. The mux and retime outputs
* are left open, because each has its own driver after the first stage and
* the phase is measured at the divider's clock pin.
vclka spa sna pulse({-vswing/2} {vswing/2} 0 {edge} {edge} {duty_a*period-edge} {period})
rspa spa ckin_pa 50
rsna sna ckin_na 50
xrxa ckin_pa ckin_na rxa rxba vdd 0 clkrx
xdcca rxa rxba lo lo lo lo lo lo lo dcka dckba vdd 0 dcc_delay
xbufa dcka dckba mux_a muxb_a ret_a retb_a cka vdd 0 clkbuf

vclkb spb snb pulse({-vswing/2} {vswing/2} 0 {edge} {edge} {duty_b*period-edge} {period})
rspb spb ckin_pb 50
rsnb snb ckin_nb 50
xrxb ckin_pb ckin_nb rxb rxbb vdd 0 clkrx
xdccb rxb rxbb hi hi hi hi hi hi hi dckb dckbb vdd 0 dcc_delay
xbufb dckb dckbb mux_b muxb_b ret_b retb_b ckb vdd 0 clkbuf

* RESETS
* Run a is released in a low phase and run b in a high phase, both before
* the fifth rising clock edge, on which every stage must start.
vrsta srsta 0 pwl(0 {vdd} {release_a} {vdd} {release_a+100p} 0)
vrstb srstb 0 pwl(0 {vdd} {release_b} {vdd} {release_b+100p} 0)
rrsta srsta rsta 100
rrstb srstb rstb 100

* CHAINS
xa1 cka rsta q640a q640ba vdd 0 div2
xa2 q640a rsta q320a q320ba vdd 0 div2
xa3 q320a rsta q160a q160ba vdd 0 div2
xa4 q160a rsta q80a q80ba vdd 0 div2

xb1 ckb rstb q640b q640bb vdd 0 div2
xb2 q640b rstb q320b q320bb vdd 0 div2
xb3 q320b rstb q160b q160bb vdd 0 div2
xb4 q160b rstb q80b q80bb vdd 0 div2

* LOADS
* clock pins of the tree, the flip-flop row and the logic, as estimates:
* 2, 4 and 8 mux clock inputs at 8 fF, 16 flip-flop clocks at 2 fF, 20 fF
* of logic clock input and 10 to 40 fF of wire
ca640 q640a 0 26f
ca320 q320a 0 52f
ca160 q160a 0 150f
ca80 q80a 0 40f
cb640 q640b 0 26f
cb320 q320b 0 52f
cb160 q160b 0 150f
cb80 q80b 0 40f

* SOLVER
* KLU gives the same results as Sparse in less time. Every op of the runs at
* ss and ff needed gmin stepping, which starts over from zero, so the direct
* attempt is skipped.
.option klu noopiter

.control
set num_threads=1
setplot const
let vhi = @vsup[dc]
let half = vhi/2
let tclk = @vperiod[dc]
let goal = @vphase[dc] - 2e-12
let duty_a = 0.41
let duty_b = 0.59
let failures = 0

* RESET RELEASES AND INPUT DUTIES
* The first short run places the reset releases on its rising clock edges,
* which do not move with the input duty: run a 250 ps before edge 5, in its
* low phase, and run b 100 ps after edge 4, in its high phase. The divider
* loads its clock differently once it runs, which moved the phase by 3 ps at
* ff, so the duty search only starts with the releases in place, and the
* long run keeps the releases and duties of the last short run.
* A bisection on each input duty then brings the phase at ck_div within
* 0.75 ps of a goal 2 ps under the phase parameter. At ss the phase falls
* steeply with the input duty near codes 0 and 127, so a one-to-one update
* diverges. A clock that stops counts as too short a phase.
let release_a = 3.8e-9
let release_b = 3.6e-9
let a_low = 0.2
let a_high = 0.5
let b_low = 0.5
let b_high = 0.8
let settled = 0
let tries = 0
while tries < 24
  alterparam duty_a = $&duty_a
  alterparam duty_b = $&duty_b
  alterparam release_a = $&release_a
  alterparam release_b = $&release_b
  reset
  save v(cka) v(ckb)
  * rise 7 of ckb, the last edge read, comes at 5.6 ns at ss
  tran 10p 6n
  let higha = -1
  let lowb = -1
  let rise5a = -1
  let rise4b = -1
  meas tran higha trig v(cka) val=$&half rise=6 targ v(cka) val=$&half fall=6
  meas tran lowb trig v(ckb) val=$&half fall=6 targ v(ckb) val=$&half rise=7
  meas tran rise5a when v(cka)=$&half rise=5
  meas tran rise4b when v(ckb)=$&half rise=4
  set cal_higha = "$&higha"
  set cal_lowb = "$&lowb"
  set cal_rise_a = "$&rise5a"
  set cal_rise_b = "$&rise4b"
  set cal_plot = $curplot
  setplot const
  destroy $cal_plot
  let error_a = -1
  let error_b = -1
  if $cal_higha > 0
    let error_a = $cal_higha - goal
  end
  if $cal_lowb > 0
    let error_b = $cal_lowb - goal
  end
  let higha_ps = 1e12*$cal_higha
  let lowb_ps = 1e12*$cal_lowb
  echo "duty search: duty_a $&duty_a high phase $&higha_ps ps, duty_b $&duty_b low phase $&lowb_ps ps"
  let placed = 1
  if $cal_rise_a > 0 and $cal_rise_b > 0
    let next_a = $cal_rise_a - 250e-12
    let next_b = $cal_rise_b + 100e-12
    if abs(next_a - release_a) > 20e-12 or abs(next_b - release_b) > 20e-12
      let placed = 0
      let release_a = next_a
      let release_b = next_b
    end
  else
    if tries = 0
      echo "div2: clock edges for the reset releases not measured"
      quit 1
    end
  end
  if placed = 1
    if abs(error_a) < 0.75e-12 and abs(error_b) < 0.75e-12
      let settled = 1
      break
    end
    * A run inside the tolerance keeps a bracket of 1% about its duty, so
    * time-step noise that takes it out while the other run searches does
    * not send it back over the whole bracket.
    if abs(error_a) < 0.75e-12
      let a_low = duty_a - 0.01
      let a_high = duty_a + 0.01
    end
    if abs(error_b) < 0.75e-12
      let b_low = duty_b - 0.01
      let b_high = duty_b + 0.01
    end
    if abs(error_a) >= 0.75e-12
      if error_a < 0
        let a_low = duty_a
      else
        let a_high = duty_a
      end
      let duty_a = (a_low + a_high)/2
    end
    if abs(error_b) >= 0.75e-12
      if error_b < 0
        let b_high = duty_b
      else
        let b_low = duty_b
      end
      let duty_b = (b_low + b_high)/2
    end
  end
  let tries = tries + 1
end
if settled = 0
  echo "div2: input duties did not reach the phase"
  quit 1
end
alterparam duty_a = $&duty_a
alterparam duty_b = $&duty_b
alterparam release_a = $&release_a
alterparam release_b = $&release_b
reset
save v(cka) v(ckb) v(q640a) v(q320a) v(q160a) v(q80a) v(q640b) v(q320b) v(q160b) v(q80b)
* the fourth rise of q80, the last edge read, comes at 42.8 ns at ss
tran 10p 44n

* Each run must toggle every output at exactly its fraction. The second to
* fourth rising edges after reset give two periods per output, each within
* a quarter of a clock period of its nominal value, and each high phase is
* half a period within the same tolerance.
let minphase = 1

foreach run a b
  let highck = -1
  let lowck = -1
  meas tran highck trig v(ck$run) val=$&half rise=6 targ v(ck$run) val=$&half fall=6
  meas tran lowck trig v(ck$run) val=$&half fall=6 targ v(ck$run) val=$&half rise=7
  if highck < 0 | lowck < 0
    let failures = failures + 1
    echo "run $run: clock phase not measured"
  else
    if highck < minphase
      let minphase = highck
    end
    if lowck < minphase
      let minphase = lowck
    end
  end

  let bad = 0
  let ratio = 1
  foreach out 640 320 160 80
    let ratio = ratio*2
    let p1 = -1
    let p2 = -1
    let hi = -1
    meas tran p1 trig v(q$out$run) val=$&half rise=2 targ v(q$out$run) val=$&half rise=3
    meas tran p2 trig v(q$out$run) val=$&half rise=3 targ v(q$out$run) val=$&half rise=4
    meas tran hi trig v(q$out$run) val=$&half rise=3 targ v(q$out$run) val=$&half fall=3
    if abs(p1 - ratio*tclk) > tclk/4 | abs(p2 - ratio*tclk) > tclk/4
      let bad = 1
      echo "run $run: output $out period wrong"
    end
    if abs(hi - ratio*tclk/2) > tclk/4
      let bad = 1
      echo "run $run: output $out high phase wrong"
    end
  end

  * every stage starts on the first edge of its own clock after reset
  let tstart = -1
  meas tran tstart when v(ck$run)=$&half rise=5
  let trelease = release_$run + 100e-12
  let tprev = tstart
  foreach out 640 320 160 80
    let tout = -1
    meas tran tout when v(q$out$run)=$&half rise=1
    if tprev < trelease | tout < tprev | tout > tprev + tclk
      let bad = 1
      echo "run $run: output $out does not start on the first edge after reset"
    end
    let lag_ps = (tout - tstart)*1e12
    echo "run $run: q$out first rises $&lag_ps ps after the fifth clock edge"
    let tprev = tout
  end
  let failures = failures + bad
end

let div2_min_phase_ps = minphase*1e12
echo "div2_failures = $&failures"
echo "div2_min_phase_ps = $&div2_min_phase_ps"
.endc

.end
