strongarm: input offset and decision time of the comparator behind the duty detector
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/duty_detect.spice
.include ../spice/strongarm.spice
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.param vdd=1.8
.param vcm=0.9
.param vin=0

* SUPPLY
vsup vdd 0 {vdd}

* INPUTS
* DC levels through the detector, so the comparator sees its source impedance and kickback
vsp dp 0 {vcm+vin/2}
vsn dn 0 {vcm-vin/2}
xdet dp dn inp inn vdd 0 duty_detect

* COMPARATOR
* one strobe at 1 ns; q starts low, as after a decision for inn
vclk clk 0 pulse(0 {vdd} 1n 100p 100p 12.4n 100n)
xcmp inp inn clk q vdd 0 strongarm
.ic v(q)=0 v(xcmp.qb)={vdd}
* first synchroniser flip-flop of the logic
xsync ck80 q 0 0 vdd vdd qs sky130_fd_sc_hd__dfxtp_1
vck80 ck80 0 0
* wire estimate, comparator to the logic
cwq q 0 10f

.control
set num_threads=1
op
let vsup_level = v(vdd)
setplot const
let vhi = op1.vsup_level
let vmid = vhi/2
let unresolved = 0

* OFFSET SEARCHES
* Ten halvings of +-40 mV leave 0.08 mV. Each step starts from the
* operating point, so no decision carries over to the next.
let offsets = vector(2)
let index = 0
foreach cm 0.9 1.3
  alterparam vcm = $cm
  let lo = -0.04
  let hi = 0.04
  let step = 0
  while step < 10
    let mid = (lo + hi)/2
    alterparam vin = $&mid
    reset
    save v(q)
    tran 2p 4n 0 10p
    let qend = v(q)[length(v(q)) - 1]
    set run_q = "$&qend"
    set run_plot = $curplot
    setplot const
    destroy $run_plot
    if $run_q > 0.2*vhi and $run_q < 0.8*vhi
      let unresolved = unresolved + 1
    end
    if $run_q > vmid
      let hi = mid
    else
      let lo = mid
    end
    let step = step + 1
  end
  let offsets[index] = (lo + hi)/2
  let index = index + 1
end

* CHECK BELOW THE OFFSET
* 1 mV under the offset at 0.9 V must leave q low, which also shows that
* the sample's mismatch held through the search
alterparam vcm = 0.9
let below = offsets[0] - 1e-3
alterparam vin = $&below
reset
save v(q)
tran 2p 4n 0 10p
let qend = v(q)[length(v(q)) - 1]
set run_q = "$&qend"
set run_plot = $curplot
setplot const
destroy $run_plot
let wrong = 0
if $run_q > vmid
  let wrong = 1
end

* DECISION TIME
* 1 mV over the offset, so a mismatch sample decides the same way as the typical run
let above = offsets[0] + 1e-3
alterparam vin = $&above
reset
save v(q) v(clk)
tran 1p 4n 0 5p
meas tran t_clk when v(clk)=$&vmid rise=1
meas tran t_q when v(q)=$&vmid rise=1
let decision = t_q - t_clk

if wrong > 0
  echo "strongarm: q went high 1 mV under the offset found"
  quit 1
end
if unresolved > 0
  echo "strongarm: $&unresolved search steps left q between the rails"
  quit 1
end
if abs(offsets[0]) > 0.0399 or abs(offsets[1]) > 0.0399
  echo "strongarm: an offset lies outside the search range of +-40 mV"
  quit 1
end
let offset_mv = 1000*offsets[0]
let offset_hi_mv = 1000*offsets[1]
let decision_ns = 1e9*decision
echo "offset_mv = $&offset_mv"
echo "offset_hi_mv = $&offset_hi_mv"
echo "decision_ns = $&decision_ns"
.endc
.end
