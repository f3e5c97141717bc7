dcc_preset: the dcc bench's detector preset against the detector settled on the real clocks, near the trip point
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
.include ../spice/duty_detect.spice
.include ../spice/strongarm.spice
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.param vdd=1.8
.param duty_in=0.45
.param period=781.25p
.param edge=60p
.param vswing=0.8

* DETECTOR PRESETS, SET BY THE CONTROL LOOP
.param pre_p1=0.9
.param pre_p2=0.9
.param pre_n1=0.9
.param pre_n2=0.9
.param t_strobe=100n

* SUPPLY
vsup vdd 0 {vdd}

* CLOCK SOURCE
* floating differential source through 50 ohm per side, 400 mVppd at the pins
vclk sp sn pulse({-vswing/2} {vswing/2} 0 {edge} {edge} {duty_in*period-edge} {period})
rsp sp ckin_p 50
rsn sn ckin_n 50

* CODE INPUTS
* parameters too, so that the reset before each strobe keeps the code
.param c0=0 c1=0 c2=0 c3=0 c4=0 c5=0 c6=0
vc0 code0 0 dc {c0}
vc1 code1 0 dc {c1}
vc2 code2 0 dc {c2}
vc3 code3 0 dc {c3}
vc4 code4 0 dc {c4}
vc5 code5 0 dc {c5}
vc6 code6 0 dc {c6}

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
* even and odd streams as 1100 and 1010 through a gate's output resistance
ve se 0 pulse(0 {vdd} 1.25n 50p 50p {2*period-50p} {4*period})
vo so 0 pulse(0 {vdd} 1.25n 50p 50p {period-50p} {2*period})
re se even 300
ro so odd 300
xret even odd ck_ret ckb_ret pre_e pre_o main_e main_o post_e post_o vdd 0 retime

* DIVIDER CHAIN ON CK_DIV
vrst srst 0 pwl(0 {vdd} 0.2n {vdd} 0.3n 0)
rrst srst rst 100
xd1 ck_div rst q640 q640b vdd 0 div2
xd2 q640 rst q320 q320b vdd 0 div2
xd3 q320 rst q160 q160b vdd 0 div2
xd4 q160 rst q80 q80b vdd 0 div2
c640 q640 0 26f
c320 q320 0 52f
c160 q160 0 150f
c80 q80 0 40f

* DUTY DETECTOR AND COMPARATOR AT THE MUX CLOCK PINS
xdet ck_mux ckb_mux avg_p avg_n vdd 0 duty_detect
.ic v(xdet.mid_p)={pre_p1} v(avg_p)={pre_p2} v(xdet.mid_n)={pre_n1} v(avg_n)={pre_n2}
* strobe from a word-clock flip-flop of the logic, through a gate's output resistance
vstb sstb 0 pulse(0 {vdd} {t_strobe} 100p 100p 12.4n 100n)
rstb sstb strobe 300
xcmp avg_p avg_n strobe q vdd 0 strongarm
* the first synchroniser flip-flop of the logic
xsync ck80 q 0 0 vdd vdd qs sky130_fd_sc_hd__dfxtp_1
vck80 ck80 0 0
* wire estimate, comparator to the logic
cwq q 0 10f

.control
set num_threads=1
setplot const
let vhi = @vsup[dc]
let vmid = vhi/2
let tclk = 781.25e-12
let strobe_at = 1.2e-9
let step_v = 7.2e-3
* 64 periods, a whole number of divider and retimer cycles
let settle_periods = 64

let code = 64
let last_code = -1
let last_diff = 0
let slope = step_v
let passes = 0
let confirm = 0
let near = 0

* TRIP POINT
* Secant steps on the difference of the clock means, from code 64 and the
* typical slope of a DCC step, until it is within one step; then one more
* pass at that code. Each pass starts from the presets of the one before,
* as the dcc bench's first pass starts from its last strobe: the detector's
* load current moves the clock means by several millivolts while it settles.
while near = 0
  * the first pass runs on the netlist as loaded
  if passes > 0
    reset
  end
  let rest = code
  let bit = 0
  while bit < 7
    let level = vhi*(rest - 2*floor(rest/2))
    let rest = floor(rest/2)
    alter vc$&bit dc = $&level
    alterparam c$&bit = $&level
    let bit = bit + 1
  end

  * PASS 1: MEANS AT THE MUX PINS, AS IN THE DCC BENCH
  save v(ck_mux) v(ckb_mux) v(xdet.mid_p)
  tran 1p 2.6n 0 5p
  let tr = -1
  let tf = -1
  let t0 = -1
  meas tran tr when v(ck_mux)=$&vmid rise=2
  meas tran tf when v(ck_mux)=$&vmid fall=1 td=$&tr
  meas tran t0 when v(ck_mux)=$&vmid cross=1
  set run_miss = 0
  if tr < 0 or tf < 0 or t0 < 0
    set run_miss = 1
  end
  let tend = tr + tclk
  if tend > 2.6e-9
    set run_miss = 1
  end
  meas tran mean_p avg v(ck_mux) from=$&tr to=$&tend
  meas tran mean_n avg v(ckb_mux) from=$&tr to=$&tend
  let level0 = v(ck_mux)[0]
  meas tran v1_rise find v(xdet.mid_p) at=$&tr
  meas tran v1_fall find v(xdet.mid_p) at=$&tf
  let tau1 = (vhi - (v1_rise + v1_fall)/2)*(tf - tr)/(v1_fall - v1_rise)
  set run_tau1 = "$&tau1"
  set run_tr = "$&tr"
  set run_tf = "$&tf"
  set run_t0 = "$&t0"
  set run_mp = "$&mean_p"
  set run_mn = "$&mean_n"
  set run_l0 = "$&level0"
  set run_plot = $curplot
  setplot const
  destroy $run_plot
  if $run_miss > 0
    echo "dcc_preset: a clock edge was not found at code $&code"
    quit 1
  end
  let mp = $run_mp
  let mn = $run_mn
  let tau1 = $run_tau1
  if tau1 < 1e-9 or tau1 > 50e-9
    echo "dcc_preset: the detector's first section measured $&tau1 s at code $&code"
    quit 1
  end

  * DETECTOR PRESET, AS IN THE DCC BENCH
  let duty = ($run_tf - $run_tr)/tclk
  let ripple = vhi*duty*(1 - duty)*tclk/tau1
  if $run_l0 < vmid
    let p1 = mp - ripple/2 + mp*$run_t0/tau1
    let n1 = mn + ripple/2 - (vhi - mn)*$run_t0/tau1
  else
    let p1 = mp + ripple/2 - (vhi - mp)*$run_t0/tau1
    let n1 = mn - ripple/2 + mn*$run_t0/tau1
  end
  alterparam pre_p1 = $&p1
  alterparam pre_p2 = $&mp
  alterparam pre_n1 = $&n1
  alterparam pre_n2 = $&mn

  let diff = mp - mn
  let diff_mv = 1000*diff
  echo "trip_search pass $&passes code $&code detector_mv $&diff_mv"
  let passes = passes + 1

  if confirm = 1
    let near = 1
  else
    if abs(diff) < step_v
      let confirm = 1
    else
      if passes >= 5
        let near = 2
      else
        if last_code >= 0 and code <> last_code
          let slope = (diff - last_diff)/(code - last_code)
        end
        if slope < step_v/4
          echo "dcc_preset: the detector difference does not rise with the code ($&slope V a code)"
          quit 1
        end
        let last_code = code
        let last_diff = diff
        let code = code - floor(diff/slope + 0.5)
        if code < 0 or code > 127
          echo "dcc_preset: the trip point lies outside the codes (next trial $&code)"
          quit 1
        end
      end
    end
  end
end
* Five DCC steps from the trip point, as in the dcc bench's decisions that a preset can turn.
if near = 2 or abs(diff) > 5*step_v
  echo "dcc_preset: code $&code is $&diff_mv mV from the trip point after $&passes passes"
  quit 1
end

* PRESET AND SETTLED DETECTOR
* One run from the preset with the real clocks and no strobe. The difference
* at the strobe time is what the dcc bench's strobe sees, and the difference
* a whole number of periods later is the settled one at the same phase.
reset
save v(avg_p) v(avg_n)
let t_preset = strobe_at - 10p
let t_before = t_preset + (settle_periods - 16)*tclk
let t_settled = t_preset + settle_periods*tclk
let tstop = t_settled + 50p
tran 1p $&tstop 0 5p
let at_preset = -1
let at_before = -1
let at_settled = -1
let vdet = v(avg_p) - v(avg_n)
meas tran at_preset find vdet at=$&t_preset
meas tran at_before find vdet at=$&t_before
meas tran at_settled find vdet at=$&t_settled
* the difference is near zero here, so a failed measure is marked by a level no detector reaches
if at_preset = -1 or at_before = -1 or at_settled = -1
  echo "dcc_preset: a detector measure failed"
  quit 1
end

* FIGURES
* The drift over the last 16 periods is added to the error. The detector's
* slower pole is 15 ns at ss and faster elsewhere, so over 16 periods what is
* left falls by more than half and the drift exceeds it.
let error_v = abs(at_preset - at_settled)
let drift_v = abs(at_settled - at_before)
let preset_error_mv = 1000*(error_v + drift_v)
let settled_mv = 1000*at_settled
let preset_mv = 1000*at_preset
let drift_mv = 1000*drift_v
echo "trip_code = $&code"
echo "clock_difference_mv = $&diff_mv"
echo "preset_mv = $&preset_mv"
echo "settled_mv = $&settled_mv"
echo "settle_drift_mv = $&drift_mv"
echo "preset_error_mv = $&preset_error_mv"
.endc
.end
