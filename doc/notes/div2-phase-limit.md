# div2: narrowest clock phase

## Design

div2 is a nine-transistor TSPC flip-flop with its inverted output fed back, followed by two inverters for q and qb. The active-high reset holds the first dynamic node high and pulls the output node high, so q is low. Because the first node is held high, a reset released in a high phase of ck does not toggle q at once. The first toggle comes on the next full rising edge, so the phase of every divided clock after reset is set by the release and the clock alone. The four stages form a ripple chain, each clocked by the q of the stage before it. Each stage edge therefore follows the edge of the faster clock by one clock-to-output delay, which is the relation the mux tree needs, and no extra retiming is used.

## Runs

The div2 testbench clocks two four-stage chains from the clock tree. Each chain has its own clkrx, dcc_delay and clkbuf as in the lane, driven through 50 ohm per side with 60 ps edges. Chain a runs at DCC code 0 and gets a short high phase, chain b runs at code 127 and gets a short low phase. The deck searches the input duty of each chain by bisection until the phase at ck_div lies within 0.75 ps of a goal 2 ps under the parameter `phase`, so the row (at most 240 ps) always sees a phase just under 240 ps. Run a is released from reset 250 ps before the fifth rising edge, in a low phase, and run b 100 ps after the fourth, in a high phase. The mux and retime outputs of the two clkbuf cells are left open, because each output has its own driver after the first stage. The loads are estimates of the tree, the flip-flop row and the logic (26, 52, 150 and 40 fF on the 640, 320, 160 and 80 MHz outputs). A run fails when an output period or high phase is off its nominal value by more than a quarter of an input period, or when a stage does not start on the first edge after reset.

| Corner | phase | Input duty a / b | div2_failures | div2_min_phase_ps | CPU s |
|---|---|---|---|---|---|
| tt | 240 ps | 41.1% / 58.0% | 0 | 237.9 | 83 |
| ss | 240 ps | 43.6% / 56.3% | 0 | 237.8 | 86 |
| ff | 240 ps | 40.0% / 57.7% | 0 | 237.9 | 91 |

Command: `signoff sim signoff/lane.toml div2 --corner C`.

At ss the phase at the end codes moves about twice as fast as the input phase, and five times as fast below 200 ps, where the dcc_delay output pulses at code 0 no longer reach the supply. A one-to-one update of the input duty then overshoots, which is why the deck bisects.

## Narrowest phase

The first version of the testbench drove the chains from ideal sources with 50 ps edges through 100 ohm (command `signoff sim CONFIG div2 --corner ss --at phase=110p` on that version).

| Corner | phase | div2_failures | div2_min_phase_ps |
|---|---|---|---|
| ss | 240 ps | 0 | 239.9 |
| tt | 240 ps | 0 | 239.9 |
| ff | 240 ps | 0 | 239.8 |
| ss | 150 ps | 0 | 149.9 |
| ss | 125 ps | 0 | 124.9 |
| ss | 110 ps | 0 | 110.0 |
| ss | 100 ps | 1 | 100.0 |

With the clock tree as the source the chains give nearly the same limit at ss.

| Corner | phase | div2_failures | div2_min_phase_ps |
|---|---|---|---|
| ss | 125 ps | 0 | 122.9 |
| ss | 110 ps | 1 | 107.3 |

Command: `signoff sim signoff/lane.toml div2 --corner ss --at phase=125p` (and 110p).

## The 100 ps failure

At ss with a 100 ps high phase from the ideal source, and with 107 ps from the clock tree, the first stage of chain a gives a 640 MHz output whose high phase (and, from the clock tree, period) is wrong, so the run fails. The internal nodes were not probed in these runs. The likely cause is that the precharged second stage and the output stage, which both evaluate only while ck is high, cannot finish in so short a phase. Chain b, with the same low phase, still divides. The narrowest phase that works at ss is therefore about 110 ps (between 100 and 110 ps from the ideal source, between 107 and 123 ps from the clock tree), well below the 240 ps that the DCC end codes can leave.
