dcc_sweep: duty at ck_mux over all 128 DCC codes, clock tree in its real load
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/clkrx.spice
.include ../spice/dcc_delay.spice
.include ../spice/clkbuf.spice
.include ../spice/txout.spice
.include ../spice/bias.spice
.include ../spice/pad.spice
.include ../spice/driver.spice
.include ../spice/retime_buf.spice
.include ../spice/retime.spice
.include ../spice/div2.spice

.param vdd=1.8
.param duty_in=0.5
.param period=781.25p
.param edge=60p
.param vswing=0.8

* SUPPLY
vsup vdd 0 {vdd}

* CLOCK SOURCE
* floating differential source through 50 ohm per side, 400 mVppd at the pins
vclk sp sn pulse({-vswing/2} {vswing/2} 0 {edge} {edge} {duty_in*period-edge} {period})
rsp sp ckin_p 50
rsn sn ckin_n 50

* CODE INPUTS
* set from the control loop, one transient per code
vc0 code0 0 dc 0
vc1 code1 0 dc 0
vc2 code2 0 dc 0
vc3 code3 0 dc 0
vc4 code4 0 dc 0
vc5 code5 0 dc 0
vc6 code6 0 dc 0

* CLOCK PATH
xrx ckin_p ckin_n ck ckb vdd 0 clkrx
xdcc ck ckb code0 code1 code2 code3 code4 code5 code6 dout doutb vdd 0 dcc_delay
xbuf dout doutb ck_mux ckb_mux ck_ret ckb_ret ck_div vdd 0 clkbuf

* DRIVER ON CK_MUX AND CKB_MUX
* three biased mux slices, every tap at full code, termination at code 8
iref vdd iref 100u
von son 0 {vdd}
ron son on 1k
voff soff 0 0
roff soff off 1k
xdrv pre_e pre_o main_e main_o post_e post_o ck_mux ckb_mux on on on on on on on on on on on on on on on off off off on iref txp txn vdd 0 driver
xpadp txp tx_p vdd 0 pad
xpadn txn tx_n vdd 0 pad
rload tx_p tx_n 100

* RETIME ON CK_RET AND CKB_RET
* even and odd streams as 1100 and 1010 through a gate's output resistance,
* the retime outputs on the driver's mux data pins as in the lane; the data
* move between rising edges of ck_ret at every corner, so no capture is
* marginal and every code sees the same pattern
ve se 0 pulse(0 {vdd} 1.25n 50p 50p {2*period-50p} {4*period})
vo so 0 pulse(0 {vdd} 1.25n 50p 50p {period-50p} {2*period})
re se even 300
ro so odd 300
xret even odd ck_ret ckb_ret pre_e pre_o main_e main_o post_e post_o vdd 0 retime

* DIVIDER CHAIN ON CK_DIV
* as in ser16to2, reset released before the first clock edge arrives
vrst srst 0 pwl(0 {vdd} 0.2n {vdd} 0.3n 0)
rrst srst rst 100
xd1 ck_div rst q640 q640b vdd 0 div2
xd2 q640 rst q320 q320b vdd 0 div2
xd3 q320 rst q160 q160b vdd 0 div2
xd4 q160 rst q80 q80b vdd 0 div2

* DIVIDED CLOCK LOADS
* the tree, flip-flop row and logic clock pins with their wire, as estimates
c640 q640 0 26f
c320 q320 0 52f
c160 q160 0 150f
c80 q80 0 40f

* SOLVER
* KLU gives the same duty lines as Sparse in less time. Every op of the runs at
* ss and ff needed gmin stepping, which starts over from zero, so the direct
* attempt is skipped. Where dynamic gmin stepping fails (ff), the bench's
* script puts the direct attempt back and starts it from nodesets of the
* code 0 operating point.
.option klu noopiter

.control
set num_threads=1
* persistent values live in the const plot, which every plot can read
setplot const
let vhi = @vsup[dc]
let vmid = vhi/2
let v20 = 0.2*vhi
let v80 = 0.8*vhi
let tclk = 781.25e-12
let quarter = tclk/4
let margin = 50e-12
let window = 2.4e-9
let edge_worst = -1
let codes = 128
let duty = vector(codes)
let failed = 0
let code = 0
while code < codes
  let rest = code
  let bit = 0
  while bit < 7
    let level = vhi*(rest - 2*floor(rest/2))
    let rest = floor(rest/2)
    alter vc$&bit dc = $&level
    let bit = bit + 1
  end

  * ONE HIGH PHASE PER CODE
  * The op sets the DAC references of each code, and the clock path settles
  * within one period, so the high phase of the second period is taken over
  * the source period. Against the same phase of the retime data pattern in
  * runs of 12 ns at ss, that duty was off by +0.035%, +0.004% and
  * -0.007% at codes 0, 64 and 127, smooth in the code, so no step moves by
  * more than 0.001%. Steps of 5 ps at most kept the steps from code 63 to 65
  * within 0.006% of those with 2 ps steps. After code 0 the window ends 50 ps
  * after the fall of the code before. The fall moves by 1.3 ps a code at most,
  * and the last clkbuf edge at code 64 comes 28 ps after the fall of code 63
  * (ss), so only the last steps before the end change, and they come after
  * every crossing that is read.
  if code = 64
    save v(ck_mux) v(ckb_mux) v(ck_ret) v(ckb_ret) v(ck_div)
  else
    save v(ck_mux)
  end
  tran 1p $&window 0 5p
  let misses = 0
  let tr = -1
  let tf = -1
  meas tran tr when v(ck_mux)=$&vmid rise=2
  meas tran tf when v(ck_mux)=$&vmid fall=1 td=$&tr
  if tr < 0 or tf < 0
    let misses = misses + 1
  end
  let high = (tf - tr)/tclk
  let next = tf + margin

  * clkbuf edges, 20 to 80%, at the mid code
  let edge = 0
  if code = 64
    let tstart = tr - quarter
    foreach node ck_mux ckb_mux ck_ret ckb_ret ck_div
      let ta = -1
      let tb = -1
      let tc = -1
      let td = -1
      meas tran ta when v($node)=$&v20 rise=1 td=$&tstart
      meas tran tb when v($node)=$&v80 rise=1 td=$&ta
      meas tran tc when v($node)=$&v80 fall=1 td=$&tstart
      meas tran td when v($node)=$&v20 fall=1 td=$&tc
      if ta < 0 or tb < 0 or tc < 0 or td < 0
        let misses = misses + 1
      end
      if tb - ta > edge
        let edge = tb - ta
      end
      if td - tc > edge
        let edge = td - tc
      end
    end
  end
  set run_edge = "$&edge"
  set run_duty = "$&high"
  set run_misses = "$&misses"
  set run_next = "$&next"
  set run_plot = $curplot
  setplot const
  destroy $run_plot
  let duty[code] = 100*$run_duty
  let failed = failed + $run_misses
  if $run_misses = 0
    let window = $run_next
  end
  if code = 64
    let edge_worst = 1e12*$run_edge
  end
  let duty_now = duty[code]
  echo "code $&code duty_pct $&duty_now"
  let code = code + 1
end

if failed > 0
  echo "dcc_sweep: $&failed measurements did not run"
  quit 1
end

* FIGURES
let mid = duty[64]
let dcc_min_pct = duty[0] - mid
let dcc_max_pct = duty[codes-1] - mid
let dcc_range_pct = abs(dcc_min_pct)
let dcc_span_pct = abs(dcc_max_pct)
if abs(dcc_max_pct) < abs(dcc_min_pct)
  let dcc_range_pct = abs(dcc_max_pct)
  let dcc_span_pct = abs(dcc_min_pct)
end
let dcc_max_step_pct = duty[1] - duty[0]
let dcc_min_step_pct = dcc_max_step_pct
let code_50 = 0
let code = 1
while code < codes
  let step = duty[code] - duty[code-1]
  if step > dcc_max_step_pct
    let dcc_max_step_pct = step
  end
  if step < dcc_min_step_pct
    let dcc_min_step_pct = step
  end
  if abs(duty[code] - 50) < abs(duty[code_50] - 50)
    let code_50 = code
  end
  let code = code + 1
end
let dcc_mid_duty_pct = mid
let dcc_code_50 = code_50
let dcc_code_50_duty_pct = duty[code_50]
let clkbuf_edge_ps = edge_worst
echo "clkbuf_edge_ps = $&clkbuf_edge_ps"
echo "dcc_min_pct = $&dcc_min_pct"
echo "dcc_max_pct = $&dcc_max_pct"
echo "dcc_range_pct = $&dcc_range_pct"
echo "dcc_span_pct = $&dcc_span_pct"
echo "dcc_max_step_pct = $&dcc_max_step_pct"
echo "dcc_min_step_pct = $&dcc_min_step_pct"
echo "dcc_mid_duty_pct = $&dcc_mid_duty_pct"
echo "dcc_code_50 = $&dcc_code_50"
echo "dcc_code_50_duty_pct = $&dcc_code_50_duty_pct"
.endc
.end
