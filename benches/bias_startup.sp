bias start-up: the supply ramps from zero, the bandgap core must reach its operating point
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/cml_mux.spice
.include ../spice/drv_tap.spice
.include ../spice/term.spice
.include ../spice/bias.spice
.include ../spice/driver.spice

.param vdd=1.8
* a 2 us ramp, fast enough that the core's own capacitors lag the supply
.param tramp=2u

* SUPPLY AND REFERENCE
* both sources hold their full value in the operating point and ramp from zero in the transient
vsup vdd 0 dc {vdd} pwl(0 0 {tramp} {vdd})
iref vdd iref dc 100u pwl(0 0 {tramp} 100u)

* LOAD
* the whole driver, as the bias cell feeds it in the lane; clock, data and codes tied to the rails,
* so the slices and taps sit at one static state
xdut hi lo hi lo hi lo hi lo hi hi hi hi hi hi hi hi hi hi hi hi hi hi hi hi hi hi hi iref txp txn vdd 0 driver
vhi hi vdd 0
vlo lo 0 0
xpadp txp pinp vdd 0 pad
xpadn txn pinn vdd 0 pad
rload pinp pinn 100
.include ../spice/pad.spice

.control
set num_threads=1
save v(vdd) @m.xdut.xbias.xp5.msky130_fd_pr__pfet_01v8[id]

* OPERATING POINT, the reference for the ramps
op
let i_op = 1e6 * abs(@m.xdut.xbias.xp5.msky130_fd_pr__pfet_01v8[id])
let vv = v(vdd)
set iop = $&i_op
set vvs = $&vv
echo "slice_ref_op_ua = $iop"

* SLOW RAMP
* a DC sweep of the supply from zero, each point started from the last, as a ramp far slower than the core
dc vsup 0 $vvs 0.01
let n = length(v(vdd)) - 1
let i_s = 1e6 * abs(@m.xdut.xbias.xp5.msky130_fd_pr__pfet_01v8[id][n])
let v_s = v(vdd)[n]
set islow = $&i_s
echo "slow_ramp_end_v = $&v_s"
echo "slice_ref_slow_ua = $islow"

* FAST RAMP
tran 5n 12u uic
meas tran i_ramp avg @m.xdut.xbias.xp5.msky130_fd_pr__pfet_01v8[id] from=10u to=12u
let i_r = 1e6 * abs(i_ramp)
set iramp = $&i_r
echo "slice_ref_ramp_ua = $iramp"

* the worse of the two ramps against the operating point, the one farther from 1 either way
let r_ramp = $iramp / $iop
let r_slow = $islow / $iop
let r_worst = r_ramp
if abs(r_slow - 1) > abs(r_ramp - 1)
  let r_worst = r_slow
end
echo "start_ratio_ramp = $&r_ramp"
echo "start_ratio_slow = $&r_slow"
echo "start_ratio_worst = $&r_worst"
.endc
.end
