clkrx: duty error and edge rate of the clock receiver
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/clkrx.spice
.include ../spice/dcc_delay.spice

.param vdd=1.8
.param duty_in=0.5
.param period=781.25p
.param edge=60p
* source swing, halved by the 50 ohm source against the 50 ohm termination
.param vswing=0.8

* SUPPLY
vsup vdd 0 {vdd}

* CLOCK SOURCE
* Floating differential source, so the receiver sets its own common mode.
* The crossings are edge/2 into each pulse, which makes the high time duty_in*period.
vclk sp sn pulse({-vswing/2} {vswing/2} 200p {edge} {edge} {duty_in*period-edge} {period})
rsp sp ckin_p 50
rsn sn ckin_n 50

* DUT
xrx ckin_p ckin_n ck ckb vdd 0 clkrx

* LOAD
* the dcc_delay at mid code, its outputs loaded as by the clkbuf input
* (14/7 first stage, 26 fF of charge per volt on an edge at tt)
vcode code6 0 {vdd}
xdcc ck ckb 0 0 0 0 0 0 code6 dout doutb vdd 0 dcc_delay
cload dout 0 26f
cloadb doutb 0 26f

.control
set num_threads=1
tran 1p 14n 6n 1p
let vmid = v(vdd)[0]/2
let v20 = v(vdd)[0]*0.2
let v80 = v(vdd)[0]*0.8
let vdiff = v(ckin_p) - v(ckin_n)
let periods = 8
let failed = 0

* DUTY AT THE PINS AND AT CK
let sum_in = 0
let sum_out = 0
let sum_outb = 0
let sum_rise = 0
let k = 1
while k <= periods
  let tr = -1
  let tf = -1
  let tn = -1
  meas tran tr when vdiff=0 rise=$&k td=7n
  meas tran tf when vdiff=0 fall=1 td=$&tr
  meas tran tn when vdiff=0 rise=1 td=$&tf
  if tr < 0 or tf < 0 or tn < 0
    let failed = 1
  end
  let sum_in = sum_in + (tf - tr)/(tn - tr)
  let tr = -1
  let tf = -1
  let tn = -1
  meas tran tr when v(ck)=$&vmid rise=$&k td=7n
  meas tran tf when v(ck)=$&vmid fall=1 td=$&tr
  meas tran tn when v(ck)=$&vmid rise=1 td=$&tf
  if tr < 0 or tf < 0 or tn < 0
    let failed = 1
  end
  let sum_out = sum_out + (tf - tr)/(tn - tr)
  let tr = -1
  let tf = -1
  let tn = -1
  meas tran tr when v(ckb)=$&vmid rise=$&k td=7n
  meas tran tf when v(ckb)=$&vmid fall=1 td=$&tr
  meas tran tn when v(ckb)=$&vmid rise=1 td=$&tf
  if tr < 0 or tf < 0 or tn < 0
    let failed = 1
  end
  let sum_outb = sum_outb + (tf - tr)/(tn - tr)
  let t20 = -1
  let t80 = -1
  meas tran t20 when v(ck)=$&v20 rise=$&k td=7n
  meas tran t80 when v(ck)=$&v80 rise=1 td=$&t20
  if t20 < 0 or t80 < 0
    let failed = 1
  end
  let sum_rise = sum_rise + (t80 - t20)
  let k = k + 1
end

if failed > 0
  echo "clkrx: a measurement did not run"
  quit 1
end
let duty_pins = 100*sum_in/periods
let duty_ck = 100*sum_out/periods
let duty_ckb = 100*sum_outb/periods
let clkrx_duty_in_pct = duty_pins
let clkrx_duty_err_pct = duty_ck - duty_pins
let clkrx_duty_err_b_pct = (100 - duty_ckb) - duty_pins
let clkrx_duty_err_abs_pct = abs(clkrx_duty_err_pct)
if abs(clkrx_duty_err_b_pct) > clkrx_duty_err_abs_pct
  let clkrx_duty_err_abs_pct = abs(clkrx_duty_err_b_pct)
end
let clkrx_rise_ps = 1e12*sum_rise/periods
let vpp = 1000*(vecmax(vdiff) - vecmin(vdiff))
let clkrx_pins_mvppd = vpp
let clkrx_vcm_v = mean(v(xrx.vcm))
* receiver and dcc_delay together, over eight periods
let isup = 1
meas tran isup avg i(vsup) from=7n to=13.25n
if isup > 0
  echo "clkrx: supply measurement did not run"
  quit 1
end
let clkrx_dcc_supply_ma = -1000*isup
echo "clkrx_duty_in_pct = $&clkrx_duty_in_pct"
echo "clkrx_duty_err_pct = $&clkrx_duty_err_pct"
echo "clkrx_duty_err_b_pct = $&clkrx_duty_err_b_pct"
echo "clkrx_duty_err_abs_pct = $&clkrx_duty_err_abs_pct"
echo "clkrx_rise_ps = $&clkrx_rise_ps"
echo "clkrx_pins_mvppd = $&clkrx_pins_mvppd"
echo "clkrx_vcm_v = $&clkrx_vcm_v"
echo "clkrx_dcc_supply_ma = $&clkrx_dcc_supply_ma"
.endc
.end
