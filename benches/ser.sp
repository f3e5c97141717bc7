ser16to2 at 1.28 GHz, four words through the tree and the retime

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/div2.spice
.include ../spice/dff_row.spice
.include ../spice/tspc_mux2.spice
.include ../spice/retime.spice
.include ../spice/ser16to2.spice

.param vdd = 1.8
.param period = 781.25p
.param edge = 50p
.param high = {period/2}

* SUPPLY
vsup vdd 0 {vdd}

* CLOCKS
* ck_ret has the edges of ck_div, as ck_mux will. Rising edge n = 0 at
* 4.150 ns is the first after reset. The high phase is a parameter so
* that the 240 ps phases of the DCC end codes can be run.
vckdiv sckdiv 0 pulse(0 {vdd} 1n {edge} {edge} {high-edge} {period})
vckret sckret 0 pulse(0 {vdd} 1n {edge} {edge} {high-edge} {period})
vckbret sckbret 0 pulse({vdd} 0 1n {edge} {edge} {high-edge} {period})
rckdiv sckdiv ck_div 50
rckret sckret ck_ret 50
rckbret sckbret ckb_ret 50

* RESET
* released in the low phase before edge 0
vrst rst 0 pwl(0 {vdd} 3.9n {vdd} 4.0n 0)

* WORDS
* Word k changes 1.5 ns after ck_div edge 8k, shortly after the ck160 edge
* that launches it: 0x6B1D, 0x0001, 0x8000, 0x00FF, 0xA5C3, 0x3A97, 0x0000.
vw0 sw0 0 pwl(0.0000n 0 5.6500n 0 5.7500n {vdd} 18.1500n {vdd} 18.2500n 0 24.4000n 0 24.5000n {vdd} 43.1500n {vdd} 43.2500n 0)
rw0 sw0 w0 100
vw1 sw1 0 pwl(0.0000n 0 24.4000n 0 24.5000n {vdd} 43.1500n {vdd} 43.2500n 0)
rw1 sw1 w1 100
vw2 sw2 0 pwl(0.0000n 0 5.6500n 0 5.7500n {vdd} 11.9000n {vdd} 12.0000n 0 24.4000n 0 24.5000n {vdd} 30.6500n {vdd} 30.7500n 0 36.9000n 0 37.0000n {vdd} 43.1500n {vdd} 43.2500n 0)
rw2 sw2 w2 100
vw3 sw3 0 pwl(0.0000n 0 5.6500n 0 5.7500n {vdd} 11.9000n {vdd} 12.0000n 0 24.4000n 0 24.5000n {vdd} 30.6500n {vdd} 30.7500n 0)
rw3 sw3 w3 100
vw4 sw4 0 pwl(0.0000n 0 5.6500n 0 5.7500n {vdd} 11.9000n {vdd} 12.0000n 0 24.4000n 0 24.5000n {vdd} 30.6500n {vdd} 30.7500n 0 36.9000n 0 37.0000n {vdd} 43.1500n {vdd} 43.2500n 0)
rw4 sw4 w4 100
vw5 sw5 0 pwl(0.0000n 0 24.4000n 0 24.5000n {vdd} 30.6500n {vdd} 30.7500n 0)
rw5 sw5 w5 100
vw6 sw6 0 pwl(0.0000n 0 24.4000n 0 24.5000n {vdd} 36.9000n {vdd} 37.0000n 0)
rw6 sw6 w6 100
vw7 sw7 0 pwl(0.0000n 0 24.4000n 0 24.5000n {vdd} 43.1500n {vdd} 43.2500n 0)
rw7 sw7 w7 100
vw8 sw8 0 pwl(0.0000n 0 5.6500n 0 5.7500n {vdd} 11.9000n {vdd} 12.0000n 0 30.6500n 0 30.7500n {vdd} 36.9000n {vdd} 37.0000n 0)
rw8 sw8 w8 100
vw9 sw9 0 pwl(0.0000n 0 5.6500n 0 5.7500n {vdd} 11.9000n {vdd} 12.0000n 0 36.9000n 0 37.0000n {vdd} 43.1500n {vdd} 43.2500n 0)
rw9 sw9 w9 100
vw10 sw10 0 pwl(0.0000n 0 30.6500n 0 30.7500n {vdd} 36.9000n {vdd} 37.0000n 0)
rw10 sw10 w10 100
vw11 sw11 0 pwl(0.0000n 0 5.6500n 0 5.7500n {vdd} 11.9000n {vdd} 12.0000n 0 36.9000n 0 37.0000n {vdd} 43.1500n {vdd} 43.2500n 0)
rw11 sw11 w11 100
vw12 sw12 0 pwl(0.0000n 0 36.9000n 0 37.0000n {vdd} 43.1500n {vdd} 43.2500n 0)
rw12 sw12 w12 100
vw13 sw13 0 pwl(0.0000n 0 5.6500n 0 5.7500n {vdd} 11.9000n {vdd} 12.0000n 0 30.6500n 0 30.7500n {vdd} 43.1500n {vdd} 43.2500n 0)
rw13 sw13 w13 100
vw14 sw14 0 pwl(0.0000n 0 5.6500n 0 5.7500n {vdd} 11.9000n {vdd} 12.0000n 0)
rw14 sw14 w14 100
vw15 sw15 0 pwl(0.0000n 0 18.1500n 0 18.2500n {vdd} 24.4000n {vdd} 24.5000n 0 30.6500n 0 30.7500n {vdd} 36.9000n {vdd} 37.0000n 0)
rw15 sw15 w15 100

* SERIALIZER
xdut w0 w1 w2 w3 w4 w5 w6 w7 w8 w9 w10 w11 w12 w13 w14 w15 ck_div ck_ret ckb_ret rst ck160 ck80
+ pre_e pre_o main_e main_o post_e post_o vdd 0 ser16to2

* LOADS
* logic clock inputs and the mux slice inputs, as estimates
cck160 ck160 0 20f
cck80 ck80 0 20f
cpree pre_e 0 10f
cpreo pre_o 0 10f
cmaine main_e 0 10f
cmaino main_o 0 10f
cposte post_e 0 10f
cposto post_o 0 10f

.control
set num_threads=1
tran 10p 55.5n

meas tran vhi max v(vdd)
let half = vhi/2
let lo = 0.2*vhi
let hi = 0.8*vhi
let tclk = 781.25e-12
let errors = 0
let bits = 0
let tzero = -1
let thigh = -1
meas tran tzero when v(ck_ret)=$&half rise=5
meas tran thigh trig v(ck_ret) val=$&half rise=5 targ v(ck_ret) val=$&half fall=5
if tzero < 0 | thigh < 0
  let errors = errors + 1000
  echo "ck_ret not measured"
end

* DIVIDED CLOCK PHASES
let t160 = -1
let t80 = -1
meas tran t160 when v(ck160)=$&half rise=1
meas tran t80 when v(ck80)=$&half rise=1
let ck160_lag_ps = (t160 - tzero)*1e12
let ck80_lag_ps = (t80 - tzero)*1e12
echo "ck160_lag_ps = $&ck160_lag_ps"
echo "ck80_lag_ps = $&ck80_lag_ps"
* The words are timed from edge 0, so ck160 must rise on it and before
* the words move.
if t160 < tzero | t160 > tzero + 1.3e-9 | t80 < t160
  let errors = errors + 1000
  echo "ck160 or ck80 not on the first edge after reset"
end

* SENT STREAM
* bits of the words in order, bit 0 first
compose sent values 1 0 1 1 1 0 0 0 1 1 0 1 0 1 1 0 1 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 1 1 1 1 1 1 1 1 1 0 0 0 0 0 0 0 0 1 1 0 0 0 0 1 1 1 0 1 0 0 1 0 1 1 1 1 0 1 0 0 1 0 1 0 1 1 1 0 0

* SERIAL STREAM
* Bit g = 2p - 48 + h goes out in period p of ck_ret, in the high phase
* (h = 0, e outputs) or the low phase (h = 1, o outputs), sampled in its
* middle. Periods 32 to 63 carry words 1 to 4.
let tmid = vector(2)
let tmid[0] = thigh/2
let tmid[1] = (thigh + tclk)/2
let p = 32
while p < 64
  let h = 0
  while h < 2
    let g = 2*p - 48 + h
    let ts = tzero + p*tclk + tmid[h]
    let vpre = half
    let vmain = half
    let vpost = half
    if h = 0
      meas tran vpre find v(pre_e) at=$&ts
      meas tran vmain find v(main_e) at=$&ts
      meas tran vpost find v(post_e) at=$&ts
    else
      meas tran vpre find v(pre_o) at=$&ts
      meas tran vmain find v(main_o) at=$&ts
      meas tran vpost find v(post_o) at=$&ts
    end
    let got = vector(3)
    let got[0] = vpre
    let got[1] = vmain
    let got[2] = vpost
    let j = 0
    while j < 3
      let want = sent[g + 1 - j]
      let ok = 0
      if want = 1 & got[j] > hi
        let ok = 1
      end
      if want = 0 & got[j] < lo
        let ok = 1
      end
      if ok = 0
        let errors = errors + 1
        let tns = ts*1e9
        echo "mismatch: tap $&j bit $&g at $&tns ns"
      end
      let bits = bits + 1
      let j = j + 1
    end
    let h = h + 1
  end
  let p = p + 1
end

* ARRIVAL AT THE 4:2 STAGE AND AT THE RETIME
* Every crossing of the 8:4 outputs is set against the grid of ck640 rising
* edges, and every crossing of the 4:2 outputs against that of ck_ret: the
* time to the next edge is the setup side, the time from the last one the
* hold side. Crossings are interpolated between time points.
let t640 = -1
meas tran t640 when v(xdut.ck640)=$&half rise=2
if t640 < 0
  let errors = errors + 1000
  echo "ck640 not measured"
end
let npts = length(time)
let ta = time[0,npts-2]
let tb = time[1,npts-1]
let setup = vector(2)
let hold = vector(2)
let setup[0] = 1
let hold[0] = 1
let setup[1] = 1
let hold[1] = 1
let stage = 0
let count = 0
foreach net t0 t1 t2 t3 even odd
  if stage = 0
    let tref = t640
    let tper = 2*tclk
  else
    let tref = tzero
    let tper = tclk
  end
  let va = v(xdut.$net)[0,npts-2]
  let vb = v(xdut.$net)[1,npts-1]
  let cross = abs((va lt half) - (vb lt half))
  let den = (vb - va)*cross + 1 - cross
  let tc = ta + (half - va)/den*(tb - ta)
  let after = tc - tref - floor((tc - tref)/tper)*tper
  let mask = cross*(tc gt tref)
  let worst = vecmin((tper - after)*mask + 1 - mask)
  if worst < setup[stage]
    let setup[stage] = worst
  end
  let worst = vecmin(after*mask + 1 - mask)
  if worst < hold[stage]
    let hold[stage] = worst
  end
  if vecmax(mask) < 1
    let errors = errors + 1000
    echo "no crossing of $net"
  end
  let count = count + 1
  if count = 4
    let stage = 1
  end
end
let ser_arrival_4to2_ps = setup[0]*1e12
let ser_hold_4to2_ps = hold[0]*1e12
let ser_arrival_retime_ps = setup[1]*1e12
let ser_hold_retime_ps = hold[1]*1e12

echo "ser_errors = $&errors"
echo "ser_bits = $&bits"
echo "ser_arrival_4to2_ps = $&ser_arrival_4to2_ps"
echo "ser_hold_4to2_ps = $&ser_hold_4to2_ps"
echo "ser_arrival_retime_ps = $&ser_arrival_retime_ps"
echo "ser_hold_retime_ps = $&ser_hold_retime_ps"
.endc

.end
