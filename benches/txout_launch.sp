txout_launch: the drawn output stage alone, launch swing into 100 ohm through the pads, main full, pre and post off, 1010 at 2.56 Gb/s
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/txout.spice
.include ../spice/bias.spice
.include ../spice/pad.spice

.param vdd=1.8
.param period=781.25p
.param edge=40p

* SUPPLY AND REFERENCE
vsup vdd 0 {vdd}
iref vdd iref 100u
xbias iref ib_pre ib_main ib_post ib_mpre ib_mmain ib_mpost vdd 0 bias

* CLOCK
* CMOS half-rate clock pair at the slice pins, each through 100 ohm
vck sck 0 pulse(0 {vdd} 0 {edge} {edge} {period/2-edge} {period})
vckb sckb 0 pulse({vdd} 0 0 {edge} {edge} {period/2-edge} {period})
rck sck ck 100
rckb sckb ckb 100

* DATA
* e = 1 and o = 0 make 1010 at the output, each pin through 300 ohm
vhigh high 0 {vdd}
rmain_e high main_e 300
rmain_o 0 main_o 300
rpre_e 0 pre_e 300
rpre_o 0 pre_o 300
rpost_e 0 post_e 300
rpost_o 0 post_o 300

* CODES
vt0 t0 0 0
vt1 t1 0 0
vt2 t2 0 0
vt3 t3 0 0

xdut pre_e pre_o main_e main_o post_e post_o ck ckb 0 0 0 0 0 high high high high high 0 0 0 0 0 t0 t1 t2 t3 ib_mpre ib_mmain ib_mpost ib_pre ib_main ib_post txp txn vdd 0 txout
xpadp txp pinp vdd 0 pad
xpadn txn pinn vdd 0 pad
rload pinp pinn 100

* TERMINATION REPLICA FOR THE TRIM SEARCH
* a second block with its slices, taps and bias lines off, each side held 0.3 V below the supply
vrp rp 0 {vdd-0.3}
vrn rn 0 {vdd-0.3}
xrep 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 t0 t1 t2 t3 0 0 0 0 0 0 rp rn vdd 0 txout

.control
set num_threads=1

* Under KLU direct Newton solves most of the search's operating points at ss (12 of 16),
* where Sparse solved none of them and each ended in gmin stepping.
option klu

* TRIM SEARCH
* the code whose DC resistance is nearest 50 ohm per side, as the termination loop finds against REXT
let vv = @vsup[dc]
set vvs = $&vv
set best = -1
set besterr = 1e9
foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let x0 = $vvs * ($k - 2*floor($k/2))
  let x1 = $vvs * (floor($k/2) - 2*floor($k/4))
  let x2 = $vvs * (floor($k/4) - 2*floor($k/8))
  let x3 = $vvs * floor($k/8)
  alter vt0 dc = $&x0
  alter vt1 dc = $&x1
  alter vt2 dc = $&x2
  alter vt3 dc = $&x3
  op
  let err = abs(0.3 / abs(i(vrp)) - 50)
  if err < $besterr
    set besterr = $&err
    set best = $k
  end
end
if $best < 0
  echo "trim search found no code"
  quit 1
end
let x0 = $vvs * ($best - 2*floor($best/2))
let x1 = $vvs * (floor($best/2) - 2*floor($best/4))
let x2 = $vvs * (floor($best/4) - 2*floor($best/8))
let x3 = $vvs * floor($best/8)
alter vt0 dc = $&x0
alter vt1 dc = $&x1
alter vt2 dc = $&x2
alter vt3 dc = $&x3

* LAUNCH
* the last two periods of 4 ns
tran 5p 4n
let dpin = v(pinp) - v(pinn)
let dmax = 0
let dmin = 0
meas tran dmax max dpin from=2.4375n to=4n
meas tran dmin min dpin from=2.4375n to=4n
if (dmax - dmin) <= 0
  echo "launch measures did not run"
  quit 1
end
let launch = 1000 * (dmax - dmin)
echo "term_code = $best"
echo "launch_mvppd = $&launch"
.endc
.end
