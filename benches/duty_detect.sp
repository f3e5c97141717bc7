duty_detect: ripple, settling and strobe kick of the duty detector at the mux clock pins
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/duty_detect.spice
.include ../spice/strongarm.spice
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.param vdd=1.8
.param period=781.25p
.param edge=50p
.param duty_a=0.45
.param duty_b=0.55
* the first period at duty_b starts at 74 periods
.param t_step={74*period}
.param t_strobe={t_step-37.5n}

* SUPPLY
vsup vdd 0 {vdd}

* CLOCK SOURCE
* Both pulse trains are low for the last 100 ps of each period, so the
* switch from one to the other at t_step - 100 ps leaves no glitch.
vca ca 0 pulse(0 {vdd} 0 {edge} {edge} {duty_a*period-edge} {period})
vcb cb 0 pulse(0 {vdd} 0 {edge} {edge} {duty_b*period-edge} {period})
bck sck 0 v = time < {t_step-100p} ? v(ca) : v(cb)
bckb sckb 0 v = {vdd} - (time < {t_step-100p} ? v(ca) : v(cb))
* clkbuf's output stage
rck sck ck 100
rckb sckb ckb 100

* DETECTOR AND COMPARATOR
* detector starts at its means for duty_a
xdet ck ckb avg_p avg_n vdd 0 duty_detect
.ic v(xdet.mid_p)={duty_a*vdd} v(avg_p)={duty_a*vdd} v(xdet.mid_n)={(1-duty_a)*vdd} v(avg_n)={(1-duty_a)*vdd}
* A strobe 37.5 ns before the step, as the loop changes its code, then one
* strobe interval after the step and one more a strobe interval later. In
* the loop the next strobe comes 62.5 ns after the code changes.
vstb strobe 0 pwl(0 0 {t_strobe} 0 {t_strobe+100p} {vdd} {t_strobe+12.5n} {vdd} {t_strobe+12.6n} 0
+ {t_step+100n} 0 {t_step+100.1n} {vdd} {t_step+112.5n} {vdd} {t_step+112.6n} 0
+ {t_step+200n} 0 {t_step+200.1n} {vdd} {t_step+212.5n} {vdd} {t_step+212.6n} 0)
xcmp avg_p avg_n strobe q vdd 0 strongarm
* first synchroniser flip-flop of the logic
xsync ck80 q 0 0 vdd vdd qs sky130_fd_sc_hd__dfxtp_1
vck80 ck80 0 0
* wire estimate
cwq q 0 10f

.control
set num_threads=1
save v(avg_p) v(avg_n) v(q)
tran 5p 286n 0 20p
let vdiff = v(avg_p) - v(avg_n)
let tclk = 781.25e-12
let t_step = 74*tclk
let t_next = t_step + 100e-9
let t_last = t_step + 200e-9

* SETTLED WINDOWS
* Before the step: six periods ending at the step, 20 ns after the first
* strobe's falling edge. After it: six periods ending 0.1 ns before the
* third strobe, over 80 ns after the second strobe's falling edge, where
* the step and the kick have decayed to a few microvolts at every corner.
let w_end = t_last - 0.1e-9
let w_start = w_end - 6*tclk
let i_start = t_step - 6*tclk
meas tran initial avg vdiff from=$&i_start to=$&t_step
meas tran final avg vdiff from=$&w_start to=$&w_end
meas tran pmax max v(avg_p) from=$&w_start to=$&w_end
meas tran pmin min v(avg_p) from=$&w_start to=$&w_end
meas tran nmax max v(avg_n) from=$&w_start to=$&w_end
meas tran nmin min v(avg_n) from=$&w_start to=$&w_end
let err = abs(vdiff - final)
meas tran err_settled max err from=$&w_start to=$&w_end

* SETTLING
* last exit from the 1% band before the second strobe, one strobe interval
* after the step; if the band is not reached by then, the search runs on to
* the third strobe, kick included
let tol = 0.01*abs(final - initial)
let t_end = t_next - 10e-12
meas tran err_end find err at=$&t_end
if err_end > tol
  let t_end = w_end
end
meas tran t_in when err=$&tol cross=last from=$&t_step to=$&t_end

* KICK
* After the third strobe, through its falling edge and 12.5 ns beyond. The
* differential part follows the gate charge of each input, so it grows with
* avg_p - avg_n and is largest at this 10% duty step.
let k_end = t_last + 25e-9
meas tran err_kick max err from=$&t_last to=$&k_end

let detect_step_mv = 1000*(final - initial)
let detect_settle_ns = 1e9*(t_in - t_step)
let detect_ripple_mv = 1000*max(pmax - pmin, nmax - nmin)
let detect_kick_mv = 1000*(err_kick - err_settled)
echo "detect_step_mv = $&detect_step_mv"
echo "detect_settle_ns = $&detect_settle_ns"
echo "detect_ripple_mv = $&detect_ripple_mv"
echo "detect_kick_mv = $&detect_kick_mv"
.endc
.end
