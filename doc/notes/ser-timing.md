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

The e outputs change only while ck_ret is low and the o outputs only while it is high. Each output drives its mux slice data pin through a retime_buf (doc/notes/retime-buffer.md). See the retime note on short high phases for why the e outputs use latches.

## Clock phases after reset

All four divided clocks are low during reset. Let edge 0 be the first rising edge of ck_div after rst falls. Then ck640, ck320, ck160 and ck80 all rise in response to edge 0, and afterwards ck160 rises on every edge n with n a multiple of 8 and ck80 on every multiple of 16. The rising edge of ck80 follows the rising edge of ck160 that shares its ck_div edge. A release within about 100 ps of a ck_div edge is a race in div2, and the testbench checks that its release lies further away. The delays from the ck_div edge (50% points) were measured in the ser testbench, with ck_div from clkbuf.

| Corner | ck160 after its ck_div edge | ck80 after its ck_div edge |
|---|---|---|
| tt | 613 ps | 796 ps |
| ss | 770 ps | 1017 ps |
| ff | 489 ps | 620 ps |

## Latency

The logic launches a half word on the rising edge of ck160 at ck_div edge 8k. The row captures it on the next rising edge, at edge 8k+8. Bit 0 of that word is on main_e for the high phase of ck_ret that starts at edge 8k+24, so the latency is 16 periods of ck_div (12.5 ns) from the ck_div edge behind the capture edge, or 12.5 ns less the ck160 delay above from the capture edge itself (11.9 ns at tt, 11.7 ns at ss, 12.0 ns at ff). main_o carries bit 1 in the low phase of the same period and bit 15 leaves main_o at the end of period 8k+31.

## Timing margins

The ser testbench sets every crossing of the 8:4 outputs against the grid of ck640 rising edges, and every crossing of the 4:2 outputs against the grid of ck_ret rising edges. The setup time of the tspc_mux2 stage, found by moving the data edges towards the clock edge at ss, is between 140 and 150 ps. The retime capture flop has the same devices.

| Corner | Arrival before the 4:2 edge | Hold after it | Arrival before the retime edge | Hold after it |
|---|---|---|---|---|
| tt | 1197 ps | 290 ps | 457 ps | 236 ps |
| ss | 1090 ps | 384 ps | 364 ps | 315 ps |
| ff | 1275 ps | 220 ps | 524 ps | 178 ps |

With a setup time of 150 ps the setup margin at ss is 940 ps at the 4:2 stage and 214 ps at the retime. ck_div and ck_ret now both come from clkbuf, and ck_ret rises 1.4 to 2.2 ps before ck_div over the corners, so the divider and the retime see the same edge.

## Testbench

The ser testbench (benches/ser.sp) runs the serializer inside the clock tree and load of the lane. A floating 1.28 GHz source with 60 ps edges drives the clock pads through 50 ohm per side (400 mVppd at the pins), into clkrx, dcc_delay at code 64 and clkbuf, wired as in spice/lane.spice. ck_mux and ckb_mux clock the driver level (spice/driver.spice) and ck_ret, ckb_ret and ck_div the serializer. The driver is biased from its bias cell with 100 µA, its taps are at full codes and its termination at code 8, and its outputs go through the output pads into 100 ohm, so each retime output drives the data pin of its real mux slice. Every code pin is driven through 1 kohm.

The tree delays ck_ret by 658 ps at ff, 802 ps at tt and 980 ps at ss from the crossing at the clock pins (clock_tree_delay_ps), which is more than a period at tt and ss. The deck therefore takes every edge from the waveforms. Edge 0 is the first rising edge of ck_div after reset, and the ck_ret edge and the crossing of ck_mux and ckb_mux that go with it are found around it. Reset is released 395 ps after source edge 0, at least 189 ps from every ck_div edge at every corner (reset_lead_ps, 592 ps before edge 0 at ss and 269 ps at ff).

The words 0x6B1D, 0x0001, 0x8000, 0x00FF, 0xA5C3, 0x3A97 and 0x0000 come from PWL sources with 100 ps edges through 100 ohm. Each starts to change 4.25 ns after source edge 8k, near the middle of the ck160 cycle that the tree delay leaves, and the deck checks that every change lies at least 1 ns from a ck160 edge (word_margin_ps, 2.5 ns or more). It reads pre_e, main_e and post_e in the middle of each phase in which ck_mux is above ckb_mux, and the o outputs in the middle of each phase in which it is below, for the 64 bits of the middle four words, and compares main, pre and post with d[n], d[n+1] and d[n−1]. A copy of the deck as built at tt that expected d[n] on post reported 13 errors, which is the number of bit changes in that stretch, so the comparison does catch a post tap one bit late. The settle and hold figures of the retime outputs against the select edges are described in the retime buffer note.

A high phase other than half a period cannot come through the front end. At ss clkrx stops toggling with a 240 ps phase at its pins, and dcc_delay at code 64 narrows a 240 ps phase at its inputs to 175 ps at ck_mux. The short-phase rows of the table below come from a variant of the deck, not kept, that drove the clkbuf inputs from a separate source through 300 ohm and chose between it and the DCC outputs with a 1 mohm and 1 Tohm resistor pair. That pair was a switch between two blocks of the IP, so the committed deck runs only the whole front end at a 50% clock, and the 240 ps phases are covered by the div2 bench and the DCC end-code runs. The high phase at ck_mux is printed as ck_mux_high_ps.

| Corner | High phase at ck_mux | ser_errors | ser_bits |
|---|---|---|---|
| tt | 391.0 ps | 0 | 192 |
| ss | 391.2 ps | 0 | 192 |
| ss | 239.9 ps | 0 | 192 |
| ss | 541.3 ps | 0 | 192 |
| ff | 391.4 ps | 0 | 192 |
| ff | 240.0 ps | 0 | 192 |

Command: `signoff sim signoff/lane.toml ser --corner C` for the 50% rows, with clkbuf and cml_mux as given in the retime buffer note; the short-phase rows came from the variant described above. A run takes about 7 minutes of CPU at tt and 9.5 at ss.
