dcc_sweep: duty at ck_mux over all 128 DCC codes
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/clkrx.spice
.include ../spice/dcc_delay.spice
.include ../spice/clkbuf.spice

.param vdd=1.8
.param duty_in=0.5
.param period=781.25p
.param edge=60p
.param vswing=0.8

* SUPPLY
vsup vdd 0 {vdd}

* CLOCK SOURCE
* floating differential source through 50 ohm per side, 400 mVppd at the pins
vclk sp sn pulse({-vswing/2} {vswing/2} 200p {edge} {edge} {duty_in*period-edge} {period})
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

* MUX CLOCK LOADS
* each cml_mux clock pin taken as two W=4 L=0.15 gates and 10 fF of wire
xg1 0 ck_mux 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 m=6 ad=1.16 as=1.16 pd=8.58 ps=8.58
cw1 ck_mux 0 30f
xg2 0 ckb_mux 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 m=6 ad=1.16 as=1.16 pd=8.58 ps=8.58
cw2 ckb_mux 0 30f

* RETIME AND DIVIDER LOADS
cret ck_ret 0 40f
cretb ckb_ret 0 40f
cdiv ck_div 0 10f

.control
set num_threads=1
op
* persistent values live in the const plot, which every plot can read
let vsup_level = v(vdd)
setplot const
let vhi = op1.vsup_level
let vmid = vhi/2
let v20 = 0.2*vhi
let v80 = 0.8*vhi
let edge_worst = -1
let codes = 128
let periods = 3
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
  save v(ck_mux) v(ckb_mux) v(ck_ret) v(ckb_ret) v(ck_div)
  tran 1p 6.6n 3n 2p
  let acc = 0
  let misses = 0
  let k = 1
  while k <= periods
    let tr = -1
    let tf = -1
    let tn = -1
    meas tran tr when v(ck_mux)=$&vmid rise=$&k td=3n
    meas tran tf when v(ck_mux)=$&vmid fall=1 td=$&tr
    meas tran tn when v(ck_mux)=$&vmid rise=1 td=$&tf
    if tr < 0 or tf < 0 or tn < 0
      let misses = misses + 1
    end
    let acc = acc + (tf - tr)/(tn - tr)
    let k = k + 1
  end

  * clkbuf edges, 20 to 80%, at the mid code
  let edge = 0
  if code = 64
    foreach node ck_mux ckb_mux ck_ret ckb_ret ck_div
      let ta = -1
      let tb = -1
      let tc = -1
      let td = -1
      meas tran ta when v($node)=$&v20 rise=1 td=3n
      meas tran tb when v($node)=$&v80 rise=1 td=$&ta
      meas tran tc when v($node)=$&v80 fall=1 td=3n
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
  set run_duty = "$&acc"
  set run_misses = "$&misses"
  set run_plot = $curplot
  setplot const
  destroy $run_plot
  let duty[code] = 100*$run_duty/periods
  let failed = failed + $run_misses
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
