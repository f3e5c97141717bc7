bias start-up: the supply ramps from zero, the bandgap core must reach its operating point
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/txout.spice
.include ../spice/bias.spice
.include ../spice/driver.spice

.param vdd=1.8
* 2 us for the first ramp, fast enough that the core's own capacitors lag the supply, and 100 us for the second
.param tramp=2u

* SUPPLY AND REFERENCE
* both sources hold their full value in the operating point and ramp from zero in the transients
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

* REFERENCE STATE
* The operating point starts from the working state (tt values), because a plain op can land in a
* false state of the core, and a ramp that lands there too would then pass against it. The
* nodesets only start Newton there, and every corner, temperature and sample finds its own solution.
* The transients start with uic, so the nodesets do not reach them.
.nodeset v(xdut.xbias.pgb)=0.48 v(xdut.xbias.bo)=0.67 v(xdut.xbias.bda)=0.68 v(xdut.xbias.bt)=1.23
.nodeset v(xdut.xbias.na)=0.76 v(xdut.xbias.nb)=0.76 v(xdut.xbias.ta)=0.38 v(xdut.xbias.tb)=0.38
.nodeset v(xdut.xbias.sx)=0.57 v(xdut.xbias.ct)=1.49 v(xdut.xbias.c1)=0 v(xdut.xbias.sv)={vdd}

.control
set num_threads=1
set wr_singlescale
save v(vdd) @m.xdut.xbias.xp5.msky130_fd_pr__pfet_01v8[id]
save @q.xdut.xbias.xq1.qsky130_fd_pr__pnp_05v5_w3p40l3p40[ic] @q.xdut.xbias.xq1.qsky130_fd_pr__pnp_05v5_w3p40l3p40[ib]

* OPERATING POINT
* Q1 carries 15 to 30 uA in the working state and well under 1 uA in a false one.
op
let i_op = 1e6 * abs(@m.xdut.xbias.xp5.msky130_fd_pr__pfet_01v8[id])
let i_pnp = -1e6 * (@q.xdut.xbias.xq1.qsky130_fd_pr__pnp_05v5_w3p40l3p40[ic] + @q.xdut.xbias.xq1.qsky130_fd_pr__pnp_05v5_w3p40l3p40[ib])
let vv = v(vdd)
set iop = $&i_op
set vvs = $&vv
echo "slice_ref_op_ua = $iop"
echo "ref_pnp_ua = $&i_pnp"

* FAST RAMP
tran 20n 8u uic
meas tran i_ramp avg @m.xdut.xbias.xp5.msky130_fd_pr__pfet_01v8[id] from=7u to=8u
let i_r = 1e6 * abs(i_ramp)
set iramp = $&i_r
echo "slice_ref_ramp_ua = $iramp"
let i_fast = 1e6 * abs(@m.xdut.xbias.xp5.msky130_fd_pr__pfet_01v8[id])
wrdata ramp_fast.txt v(vdd) i_fast

* LONG RAMP
* The step is left to the solver, which takes long steps while the supply climbs.
alterparam tramp=100u
reset
save v(vdd) @m.xdut.xbias.xp5.msky130_fd_pr__pfet_01v8[id]
tran 100n 106u uic
meas tran i_long avg @m.xdut.xbias.xp5.msky130_fd_pr__pfet_01v8[id] from=104u to=106u
let i_l = 1e6 * abs(i_long)
set ilong = $&i_l
echo "slice_ref_long_ua = $ilong"
let i_slow = 1e6 * abs(@m.xdut.xbias.xp5.msky130_fd_pr__pfet_01v8[id])
wrdata ramp_long.txt v(vdd) i_slow

* SLOW RAMP
* A 1 ms ramp, far slower than the core. A DC sweep cannot stand in for it, because with the
* kit's ngbehavior=hsa every point of a sweep starts again from the first guess and the nodesets.
alterparam tramp=1m
reset
save v(vdd) @m.xdut.xbias.xp5.msky130_fd_pr__pfet_01v8[id]
tran 1u 1.006m uic
meas tran i_end avg @m.xdut.xbias.xp5.msky130_fd_pr__pfet_01v8[id] from=1.004m to=1.006m
let i_s = 1e6 * abs(i_end)
let v_s = v(vdd)[length(v(vdd)) - 1]
set islow = $&i_s
echo "slow_ramp_end_v = $&v_s"
echo "slice_ref_slow_ua = $islow"

* the worst of the three ramps against the operating point, the one farthest from 1 either way
let r_ramp = $iramp / $iop
let r_slow = $islow / $iop
let r_long = $ilong / $iop
let r_worst = r_ramp
if abs(r_slow - 1) > abs(r_worst - 1)
  let r_worst = r_slow
end
if abs(r_long - 1) > abs(r_worst - 1)
  let r_worst = r_long
end
echo "start_ratio_ramp = $&r_ramp"
echo "start_ratio_slow = $&r_slow"
echo "start_ratio_long = $&r_long"
echo "start_ratio_worst = $&r_worst"
.endc
.end
