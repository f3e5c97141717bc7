dcc: DCC loop closed in transistors, a trim search within one sample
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
.param duty_in=0.5
.param period=781.25p
.param edge=60p
.param vswing=0.8

* DETECTOR PRESETS AND STROBE, SET PER PASS BY THE CONTROL LOOP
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

* SOLVER
* Most operating points of this deck end in gmin stepping, so it starts there, and KLU
* factors the matrix faster. The bias core stayed in its working state in every one of
* the 680 operating points of the bench under these options.
.option klu noopiter

.control
set num_threads=1
setplot const
let vhi = @vsup[dc]
let vmid = vhi/2
let tclk = 781.25e-12
let strobe_at = 1.2e-9
let settle_after = 1.3e-9
let limit = 64
let pass1_stop = 1
let low_rail = 0.1*vhi
let high_rail = 0.9*vhi

let steps = 0
let state = 0
let code = 0
let result = 0
let weight = 64
let pending = 0
let pending_up = 0
let moved = 0
let moved_up = 0
let duty_at = 0*vector(128) - 1
let single_at = 0*vector(128) - 1
let done = 0
let fail = 0
let done_code = -1
let unresolved = 0
let misses = 0

* STROBES
* state 0 and 1: end codes, 2: successive approximation, 3: tracking until the first disagreement
while state < 4
  if state = 0
    let code = 0
  end
  if state = 1
    let code = 127
  end
  if state = 2
    let code = result + weight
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

  * PASS 1: MEANS AND DUTY AT THE MUX PINS
  * Only the presets need a reload, so this pass runs on the circuit as the
  * last strobe left it, with the code sources altered in place and the strobe
  * (the vstb pulse with its delay at 100n) held off.
  alter @vstb[pulse] = [ 0 $&vhi 100n 100p 100p 12.4n 100n ]
  delete all
  save v(ck_mux) v(ckb_mux) v(xdet.mid_p)
  * The period after the second rise of ck_mux ends by 2.63 ns at ss and code 0 with the
  * drawn block's clock load; a window past the run counts as a missed edge.
  * From the second strobe on, the run pauses 40 ps after the last strobe's window
  * ended. A pause leaves the time points before it as they were, but a resume does
  * not continue with the same steps, so a window that ends past the pause is run
  * again whole.
  if pass1_stop < 2.8e-9
    stop when time > $&pass1_stop
  end
  tran 1p 2.8n 0 5p
  let tr = -1
  meas tran tr when v(ck_mux)=$&vmid rise=2
  let tlast = time[length(time) - 1]
  if tlast < 2.8e-9 and (tr < 0 or tr + tclk > tlast)
    set run_plot = $curplot
    setplot const
    destroy $run_plot
    delete all
    save v(ck_mux) v(ckb_mux) v(xdet.mid_p)
    tran 1p 2.8n 0 5p
    let tr = -1
    meas tran tr when v(ck_mux)=$&vmid rise=2
  end
  let tf = -1
  let trb = -1
  let tfb = -1
  let t0 = -1
  let trd = -1
  let tfd = -1
  meas tran tf when v(ck_mux)=$&vmid fall=1 td=$&tr
  * ckb_mux may cross a few ps ahead of ck_mux, so its high phase is the
  * one that starts near the ck_mux fall of the period before
  let tb_from = tf - tclk - 100e-12
  meas tran trb when v(ckb_mux)=$&vmid rise=1 td=$&tb_from
  meas tran tfb when v(ckb_mux)=$&vmid fall=1 td=$&trb
  meas tran t0 when v(ck_mux)=$&vmid cross=1
  * the select switches steer at the crossing of ck_mux and ckb_mux
  let tdd_from = tr - 100e-12
  let dck = v(ck_mux) - v(ckb_mux)
  meas tran trd when dck=0 rise=1 td=$&tdd_from
  meas tran tfd when dck=0 fall=1 td=$&trd
  set run_miss = 0
  if tr < 0 or tf < 0 or trb < 0 or tfb < 0 or t0 < 0 or trd < 0 or tfd < 0
    set run_miss = 1
  end
  let tend = tr + tclk
  let pass1_stop = tend + 40e-12
  if tend > 2.8e-9
    set run_miss = 1
  end
  meas tran mean_p avg v(ck_mux) from=$&tr to=$&tend
  meas tran mean_n avg v(ckb_mux) from=$&tr to=$&tend
  let level0 = v(ck_mux)[0]
  meas tran v1_rise find v(xdet.mid_p) at=$&tr
  meas tran v1_fall find v(xdet.mid_p) at=$&tf
  * first section time constant from its slope over the high phase
  let tau1 = (vhi - (v1_rise + v1_fall)/2)*(tf - tr)/(v1_fall - v1_rise)
  set run_tau1 = "$&tau1"
  set run_tr = "$&tr"
  set run_tf = "$&tf"
  set run_trb = "$&trb"
  set run_tfb = "$&tfb"
  set run_t0 = "$&t0"
  set run_trd = "$&trd"
  set run_tfd = "$&tfd"
  set run_mp = "$&mean_p"
  set run_mn = "$&mean_n"
  set run_l0 = "$&level0"
  set run_plot = $curplot
  setplot const
  destroy $run_plot
  if $run_miss > 0
    let misses = misses + 1
    break
  end
  let duty = ($run_tf - $run_tr)/tclk
  let duty_b = ($run_tfb - $run_trb)/tclk
  let duty_d = ($run_tfd - $run_trd)/tclk
  let mp = $run_mp
  let mn = $run_mn
  let tau1 = $run_tau1
  if tau1 < 1e-9 or tau1 > 50e-9
    echo "dcc: the detector's first section measured $&tau1 s at code $&code"
    quit 1
  end

  * DETECTOR PRESET
  * The second sections start at the means. The first sections ripple by
  * about vdd d (1 - d) T / tau1 about their means, so each starts where
  * that triangle is at t = 0: ck_mux holds its op level until its first
  * edge. tau1 comes from the slope of the first section in pass 1, so the
  * preset follows the res and cap corner. The dcc_preset bench holds this
  * preset against the detector settled on the real clocks.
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
  alterparam t_strobe = $&strobe_at

  * PASS 2: ONE STROBE
  * The run pauses once the latch has decided and q is at the rail that it sets,
  * which the latch holds until the strobe falls 12.4 ns later. A strobe that
  * does not resolve runs to the end and reads as unresolved.
  reset
  delete all
  save v(q) v(xcmp.setb) v(xcmp.resetb)
  stop when v(xcmp.setb) < $&low_rail when v(xcmp.resetb) > $&high_rail when v(q) > $&high_rail
  stop when v(xcmp.resetb) < $&low_rail when v(xcmp.setb) > $&high_rail when v(q) < $&low_rail
  let tstop = strobe_at + settle_after
  tran 1p $&tstop 0 5p
  let qend = v(q)[length(v(q)) - 1]
  set run_q = "$&qend"
  set run_plot = $curplot
  setplot const
  destroy $run_plot
  let qv = $run_q
  let dec = 0
  if qv > vmid
    let dec = 1
  end
  if qv > 0.2*vhi and qv < 0.8*vhi
    let unresolved = unresolved + 1
  end
  let dpn = 1000*(mp - mn)
  let duty_pct = 100*duty
  let duty_b_pct = 100*duty_b
  let duty_d_pct = 100*duty_d
  let duty_at[code] = duty_d_pct
  let single_at[code] = max(abs(duty_pct - 50), abs(duty_b_pct - 50))
  echo "decision $&steps code $&code q $&dec duty_pct $&duty_d_pct ck_mux_pct $&duty_pct ckb_mux_pct $&duty_b_pct detector_mv $&dpn"
  let steps = steps + 1

  * LOOP, AS THE LOGIC DECIDES
  * Tracking moves one code on two agreeing decisions and is done on the
  * first pair that disagrees or the first move that turns back.
  let up = 1 - dec
  if state = 3
    if pending = 1 and pending_up = up
      let code = code + 2*up - 1
      if code < 0
        let code = 0
      end
      if code > 127
        let code = 127
      end
      let pending = 0
      if moved = 1 and moved_up <> up
        let done = 1
      end
      let moved = 1
      let moved_up = up
    else
      if pending = 1
        let done = 1
      end
      let pending = 1
      let pending_up = up
    end
    if done = 1
      let done_code = code
      let state = 4
    end
  end
  if state = 2
    if dec = 0
      let result = result + weight
    end
    let weight = floor(weight/2)
    if weight < 1
      let state = 3
      let code = result
    end
  end
  if state = 1
    if dec = 1
      let state = 2
    else
      let fail = 1
      let state = 4
    end
  end
  if state = 0
    if dec = 0
      let state = 1
    else
      let fail = 1
      let state = 4
    end
  end
  if steps >= limit and state < 4
    let fail = 1
    let state = 4
  end
end

if misses > 0
  echo "dcc: a clock edge was not found at code $&code"
  quit 1
end
if fail > 0
  echo "dcc: the loop failed after $&steps strobes"
end

* FIGURES
* The duty is that of ck_mux - ckb_mux, where the select switches steer. A
* loop that turns back ends on a code that it ran before.
let error_pct = 100
let final_duty = -1
let single_pct = -1
if done = 1
  let final_duty = duty_at[done_code]
  let single_pct = single_at[done_code]
  if final_duty < 0
    echo "dcc: the final code $&done_code was never run"
    quit 1
  end
  let error_pct = abs(final_duty - 50)
end
echo "final_code = $&done_code"
echo "loop_fail = $&fail"
echo "strobes = $&steps"
echo "unresolved = $&unresolved"
echo "final_duty_pct = $&final_duty"
echo "single_ended_error_pct = $&single_pct"
echo "error_pct = $&error_pct"
.endc
.end
