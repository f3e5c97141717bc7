# div2: narrowest clock phase

## Design

div2 is a nine-transistor TSPC flip-flop with its inverted output fed back, followed by two inverters for q and qb. The active-high reset holds the first dynamic node high and pulls the output node high, so q is low. Because the first node is held high, a reset released in a high phase of ck does not toggle q at once. The first toggle comes on the next full rising edge, so the phase of every divided clock after reset is set by the release and the clock alone. The four stages form a ripple chain, each clocked by the q of the stage before it. Each stage edge therefore follows the edge of the faster clock by one clock-to-output delay, which is the relation the mux tree needs, and no extra retiming is used.

## Runs

The div2 testbench drives two four-stage chains with 50 ps edges through 100 ohm. Chain a gets a short high phase and chain b a short low phase, both set by the parameter `phase`. The loads are estimates of the tree, the flip-flop row and the logic (26, 52, 150 and 40 fF on the 640, 320, 160 and 80 MHz outputs). A run fails when an output period or high phase is off its nominal value by more than a quarter of an input period, or when a stage does not start on the first edge after reset.

| Corner | phase | div2_failures | div2_min_phase_ps |
|---|---|---|---|
| ss | 240 ps | 0 | 239.9 |
| tt | 240 ps | 0 | 239.9 |
| ff | 240 ps | 0 | 239.8 |
| ss | 150 ps | 0 | 149.9 |
| ss | 125 ps | 0 | 124.9 |
| ss | 110 ps | 0 | 110.0 |
| ss | 100 ps | 1 | 100.0 |

Command: `signoff sim CONFIG div2 --corner ss --at phase=110p`.

## The 100 ps failure

At ss with a 100 ps high phase the first stage of chain a gives a 640 MHz output whose high phase is wrong, so the run fails. The internal nodes were not probed in this run. The likely cause is that the precharged second stage and the output stage, which both evaluate only while ck is high, cannot finish within 100 ps. Chain b, with a 100 ps low phase, still divides. The narrowest phase that works at ss is therefore about 110 ps, well below the 240 ps that the DCC end codes can leave.
