# ser16to2: bit order, clock phases and timing

## Structure

The serializer is a ripple divider of four div2 stages, the kit flip-flop row on ck160, a TSPC mux tree of 8, 4 and 2 tspc_mux2 cells on ck160, ck320 and ck640, and the retime block on ck_ret and ckb_ret. The level contains no other devices.

Each tspc_mux2 samples both inputs on the rising edge of its clock. Input a goes through a latch that is open while ck is low, input b through a rising-edge flip-flop, and an AOI22 select sends the latched a while ck is high and the flopped b while ck is low. A cell whose inputs are the streams A0, A1 … and B0, B1 … therefore sends A0, B0, A1, B1 …. The tree is wired as follows.

| Stage | Clock | Cell n takes a, b | Output stream |
|---|---|---|---|
| 16:8 | ck160 | w[n], w[n+8] | w[n], w[n+8] |
| 8:4 | ck320 | 16:8 out n, n+4 | w[n], w[n+4], w[n+8], w[n+12] |
| 4:2 | ck640 | 8:4 out n, n+2 | even: w0, w2 … w14, odd: w1, w3 … w15 |

Every divided clock edge follows the rising edge of the faster clock by one div2 delay. A stage output thus changes one clock-to-output delay after the edge on which the next, faster stage samples, and it is sampled one faster period later. This is an ordinary flip-flop pipeline in which the hold margin is the divider and select delay.

## Retime

The retime captures even and odd on the rising edge of ck_ret (e1, o1) and derives the three pairs from them. In the table, e[k] and o[k] are the pair captured on rising edge k, and period k+1 of ck_ret sends e[k] in its high phase and o[k] in its low phase.

| Output | Made by | Carries in period k+1 | Serial bit |
|---|---|---|---|
| main_e | n-latch on ckb of e1 | e[k] | d[n] |
| main_o | rising-edge flop of o1 | o[k] | d[n] |
| pre_e | n-latch on ckb of o1 | o[k] | d[n+1] |
| pre_o | e1 | e[k+1] | d[n+1] |
| post_e | n-latch on ckb of main_o | o[k−1] | d[n−1] |
| post_o | rising-edge flop of e1 | e[k] | d[n−1] |

The e outputs change only while ck_ret is low and the o outputs only while it is high. See the retime note on short high phases for why the e outputs use latches.

## Clock phases after reset

All four divided clocks are low during reset. Let edge 0 be the first rising edge of ck_div after rst falls. The testbenches release rst 200 ps or more before edge 0, and the shortest release time that still works has not been searched. Then ck640, ck320, ck160 and ck80 all rise in response to edge 0, and afterwards ck160 rises on every edge n with n a multiple of 8 and ck80 on every multiple of 16. The rising edge of ck80 follows the rising edge of ck160 that shares its ck_div edge. The delays from the ck_div edge (50% points) were measured in the ser testbench.

| Corner | ck160 after its ck_div edge | ck80 after its ck_div edge |
|---|---|---|
| tt | 605 ps | 790 ps |
| ss | 754 ps | 1003 ps |
| ff | 485 ps | 616 ps |

## Latency

The logic launches a half word on the rising edge of ck160 at ck_div edge 8k. The row captures it on the next rising edge, at edge 8k+8. Bit 0 of that word is on main_e for the high phase of ck_ret that starts at edge 8k+24, so the latency is 16 periods of ck_div (12.5 ns) from the ck_div edge behind the capture edge, or 12.5 ns less the ck160 delay above from the capture edge itself (11.9 ns at tt, 11.7 ns at ss). main_o carries bit 1 in the low phase of the same period and bit 15 leaves main_o at the end of period 8k+31.

## Timing margins

The ser testbench sets every crossing of the 8:4 outputs against the grid of ck640 rising edges, and every crossing of the 4:2 outputs against the grid of ck_ret rising edges. The setup time of the tspc_mux2 stage, found by moving the data edges towards the clock edge at ss, is between 140 and 150 ps. The retime capture flop has the same devices.

| Corner | Arrival before the 4:2 edge | Hold after it | Arrival before the retime edge | Hold after it |
|---|---|---|---|---|
| tt | 1198 ps | 291 ps | 466 ps | 227 ps |
| ss | 1090 ps | 384 ps | 378 ps | 300 ps |
| ff | 1275 ps | 219 ps | 530 ps | 171 ps |

With a setup time of 150 ps the setup margin at ss is 940 ps at the 4:2 stage and 228 ps at the retime. These margins assume that ck_ret has the edges of ck_div. From the figures, ck_ret may lead ck_div by about 200 ps at ss before the retime setup margin is used up, and the hold side allows a similar lag at ss and less at ff. No run with skew between the two clocks was made.

## Testbench

The ser testbench drives ck_div, ck_ret and ckb_ret with 50 ps edges through 50 ohm, releases rst 200 ps before edge 0, and sends the words 0x6B1D, 0x0001, 0x8000, 0x00FF, 0xA5C3, 0x3A97 and 0x0000 from PWL sources with 100 ps edges through 100 ohm, each changing 1.5 ns after ck_div edge 8k. It samples main_e, pre_e and post_e in the middle of each high phase of ck_ret, and the o outputs in the middle of each low phase, for the 64 bits of the middle four words, and compares main, pre and post with d[n], d[n+1] and d[n−1]. A copy of the deck that expected d[n] on post reported 13 errors at tt, which is the number of bit changes in that stretch, so the comparison does catch a post tap one bit late.

| Corner | High phase of ck_ret | ser_errors | ser_bits |
|---|---|---|---|
| tt | 390.6 ps | 0 | 192 |
| ss | 390.6 ps | 0 | 192 |
| ss | 240 ps | 0 | 192 |
| ss | 541.25 ps | 0 | 192 |
| ff | 390.6 ps | 0 | 192 |
| ff | 240 ps | 0 | 192 |

Command: `signoff sim CONFIG ser --corner ss --at high=240p`, about 2 minutes of CPU a run.
