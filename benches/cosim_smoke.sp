* cadcabledrive lane logic in Icarus through d_cosim, PRBS7 on w[15:0]

.param vdd=1.8
.param tck=6.25n

* BENCH CLOCKS AND RESET
* ck80 follows ck160 by 150 ps, as it would out of the divider
vck160 ck160 0 pulse(0 {vdd} 1n 100p 100p {tck/2-100p} {tck})
vck80 ck80 0 pulse(0 {vdd} 1.15n 100p 100p {tck-100p} {2*tck})
vrst rst 0 pwl(0 {vdd} 20n {vdd} 20.1n 0)

* Equal thresholds: a gap would pass the clocks through the unknown state,
* which Icarus counts as a second rising edge.
abridge [rst ck160 ck80] [drst dck160 dck80] adc_in
.model adc_in adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p)

* LOGIC
* Run from the work tree root after building the wrapper with
* iverilog -g2012 -s lane_cosim -o build/cosim/lane_cosim.vvp rtl/*.sv
alogic [drst dck160 dck80]
+ [dw0 dw1 dw2 dw3 dw4 dw5 dw6 dw7 dw8 dw9 dw10 dw11 dw12 dw13 dw14 dw15
+ dpre0 dpre1 dpre2 dpre3 dpre4 dmain0 dmain1 dmain2 dmain3 dmain4
+ dpost0 dpost1 dpost2 dpost3 dpost4 dterm0 dterm1 dterm2 dterm3
+ ddcc0 ddcc1 ddcc2 ddcc3 ddcc4 ddcc5 ddcc6] logic
.model logic d_cosim simulation="ivlng" sim_args=["build/cosim/lane_cosim.vvp"]

aout [dw0 dw1 dw2 dw3 dw4 dw5 dw6 dw7 dw8 dw9 dw10 dw11 dw12 dw13 dw14 dw15
+ dpre0 dpre1 dpre2 dpre3 dpre4 dmain0 dmain1 dmain2 dmain3 dmain4
+ dpost0 dpost1 dpost2 dpost3 dpost4 dterm0 dterm1 dterm2 dterm3
+ ddcc0 ddcc1 ddcc2 ddcc3 ddcc4 ddcc5 ddcc6]
+ [w0 w1 w2 w3 w4 w5 w6 w7 w8 w9 w10 w11 w12 w13 w14 w15
+ pre0 pre1 pre2 pre3 pre4 main0 main1 main2 main3 main4
+ post0 post1 post2 post3 post4 term0 term1 term2 term3
+ dcc0 dcc1 dcc2 dcc3 dcc4 dcc5 dcc6] dac_out
.model dac_out dac_bridge(out_low=0 out_high={vdd} t_rise=50p t_fall=50p)

.tran 50p 250n

.control
set num_threads=1
run
linearize

* SAMPLE W IN THE MIDDLE OF EACH CK160 PERIOD
let periods = 36
let serial = vector(periods*16)
let period = 0
while period lt periods
  let index = floor((1n + (period + 0.5)*6.25n + 200p)/50p + 0.5)
  let bit = 0
  while bit lt 16
    let trace = v(w$&bit)
    let serial[period*16 + bit] = trace[index] gt 0.9
    let bit = bit + 1
  end
  let period = period + 1
end

* ALIGN ON THE FIRST ONE, WHICH IS B[6] OF PRBS7
let first = -1
let position = 0
while position lt length(serial)
  if first lt 0
    if serial[position] gt 0.5
      let first = position - 6
    end
  end
  let position = position + 1
end

* REFERENCE B[N] = B[N-6] XOR B[N-7], ONES BEFORE B[0]
* A stream with no one in it, or too short for 64 bits, counts 64 errors.
set bits = ""
let errors = 64
if first ge 0
  if first + 64 le length(serial)
    let errors = 0
    let h1 = 1
    let h2 = 1
    let h3 = 1
    let h4 = 1
    let h5 = 1
    let h6 = 1
    let h7 = 1
    let count = 0
    while count lt 64
      let expected = (h6 + h7) % 2
      let got = serial[first + count]
      let errors = errors + abs(got - expected)
      set bits = "$bits$&got"
      let h7 = h6
      let h6 = h5
      let h5 = h4
      let h4 = h3
      let h3 = h2
      let h2 = h1
      let h1 = expected
      let count = count + 1
    end
  end
end

let tap_main = (v(main0)[index] gt 0.9) + 2*(v(main1)[index] gt 0.9) + 4*(v(main2)[index] gt 0.9) + 8*(v(main3)[index] gt 0.9) + 16*(v(main4)[index] gt 0.9)

echo "cosim_first_bit = $&first"
echo "cosim_bits = $bits"
echo "cosim_errors = $&errors"
echo "cosim_tap_main = $&tap_main"
.endc
.end
