div2 chain at 1.28 GHz with 240 ps clock phases

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/div2.spice

.param vdd = 1.8
.param period = 781.25p
.param phase = 240p
.param edge = 50p

* SUPPLY
vsup vdd 0 {vdd}

* CLOCKS
* Run a has the short high phase, run b the short low phase. PULSE puts
* the 50% points edge/2 outside its flat top.
vcka srca 0 pulse(0 {vdd} 1n {edge} {edge} {phase-edge} {period})
vckb srcb 0 pulse(0 {vdd} 1n {edge} {edge} {period-phase-edge} {period})
rcka srca cka 100
rckb srcb ckb 100

* RESETS
* Run a is released in a low phase and run b in a high phase. Both must
* start on the fifth clock edge, at 4.15 ns.
vrsta rsta 0 pwl(0 {vdd} 3.8n {vdd} 3.9n 0)
vrstb rstb 0 pwl(0 {vdd} 3.6n {vdd} 3.7n 0)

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

.control
set num_threads=1
tran 10p 48n

* Each run must toggle every output at exactly its fraction. The second to
* fourth rising edges after reset give two periods per output, each within
* a quarter of a clock period of its nominal value, and each high phase is
* half a period within the same tolerance.
meas tran vhi max v(vdd)
let half = vhi/2
let tclk = 781.25e-12
let failures = 0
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
  let tprev = tstart
  foreach out 640 320 160 80
    let tout = -1
    meas tran tout when v(q$out$run)=$&half rise=1
    if tprev < 4.0e-9 | tout < tprev | tout > tprev + tclk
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
