dcc_ends: divider chain at both DCC end codes with 45% and 55% input duty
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
.param duty_in=0.45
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
* set from the control loop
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
* as in ser16to2, reset asserted for the first 2 ns, then released
vrst srst 0 pwl(0 {vdd} 2n {vdd} 2.1n 0)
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
* KLU gives the same results as Sparse in less time. Every op of the runs at
* ss and ff needed gmin stepping, which starts over from zero, so the direct
* attempt is skipped.
.option klu noopiter

.control
set num_threads=1
* persistent values live in the const plot, which every plot can read
setplot const
let vhi = @vsup[dc]
let vmid = vhi/2
let tclk = 781.25e-12
let tolerance = tclk/4
let failures = 0
let short_phase = 1
let run = 0
let reload = 0

foreach duty 0.45 0.55
  * The netlist is loaded at a 45% input, so only the change to 55% reloads
  * it. Each transient's own operating point starts from scratch whatever ran
  * before.
  if reload = 1
    alterparam duty_in = $duty
    reset
  end
  let reload = 1
  foreach code 0 127
    let rest = $code
    let bit = 0
    while bit < 7
      let level = vhi*(rest - 2*floor(rest/2))
      let rest = floor(rest/2)
      alter vc$&bit dc = $&level
      let bit = bit + 1
    end
    save v(ck_mux) v(ck_div) v(q640) v(q320) v(q160) v(q80)
    * Steps of 8 ps at most moved the shortest phase by 0.5 ps at ss against
    * steps of 4 ps, and cost 40% fewer iterations. The run ends 1.3 ns after
    * the last edge that the divider check reads (41.2 ns at ss and -40 C).
    tran 2p 42.5n 0 8p

    * CK_MUX PHASES
    let shortest = 1
    let misses = 0
    let k = 1
    while k <= 8
      let tr = -1
      let tf = -1
      let tn = -1
      meas tran tr when v(ck_mux)=$&vmid rise=$&k td=5n
      meas tran tf when v(ck_mux)=$&vmid fall=1 td=$&tr
      meas tran tn when v(ck_mux)=$&vmid rise=1 td=$&tf
      if tr < 0 or tf < 0 or tn < 0
        let misses = misses + 1
      end
      if tf - tr < shortest
        let shortest = tf - tr
      end
      if tn - tf < shortest
        let shortest = tn - tf
      end
      let k = k + 1
    end

    * DIVIDED CLOCKS
    * Over the window from 8 ns each output must show whole periods of
    * exactly 2, 4, 8 and 16 clock periods (two periods of the 80 MHz
    * output), each within a quarter of a clock period.
    let bad = 0
    let ratio = 2
    foreach node q640 q320 q160 q80
      let cycles = 32/ratio
      let t0 = -1
      meas tran t0 when v($node)=$&vmid rise=1 td=8n
      if t0 < 0
        let bad = bad + 1
      end
      let j = 1
      while j <= cycles
        let ta = -1
        let tb = -1
        let j2 = j + 1
        meas tran ta when v($node)=$&vmid rise=$&j td=8n
        meas tran tb when v($node)=$&vmid rise=$&j2 td=8n
        if ta < 0 or tb < 0
          let bad = bad + 1
        else
          if abs(tb - ta - ratio*tclk) > tolerance
            let bad = bad + 1
          end
        end
        let j = j + 1
      end
      let ratio = ratio*2
    end

    set run_short = "$&shortest"
    set run_misses = "$&misses"
    set run_bad = "$&bad"
    set run_plot = $curplot
    setplot const
    destroy $run_plot
    let run_short_ps = 1e12*$run_short
    echo "run duty_in=$duty code=$code: shortest ck_mux phase $&run_short_ps ps, divider faults $run_bad"
    if $run_misses > 0
      echo "dcc_ends: ck_mux measurement did not run"
      quit 1
    end
    if $run_short < short_phase
      let short_phase = $run_short
    end
    if $run_bad > 0
      let failures = failures + 1
    end
    let run = run + 1
  end
end

let dcc_ends_short_phase_ps = 1e12*short_phase
let dcc_ends_failures = failures
let dcc_ends_runs = run
echo "dcc_ends_short_phase_ps = $&dcc_ends_short_phase_ps"
echo "dcc_ends_failures = $&dcc_ends_failures"
echo "dcc_ends_runs = $&dcc_ends_runs"
.endc
.end
