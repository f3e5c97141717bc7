# retime: output buffers into the mux slices

## Design

Each of the six retime outputs reaches its mux slice through its own retime_buf, two inverters in series. The load is one data pin of a cml_mux slice: the gate of one lvt data switch of 36 µm × scale and the complement inverter of 6/3 µm × scale inside the slice, with scale 0.3 for pre, 1 for main and 0.6 for post (spice/driver.spice). One buffer size serves all six outputs and is set by the main slice, so the pre and post pins switch faster.

| Stage | nfet | pfet | Reason |
|---|---|---|---|
| first | 2 µm | 2 µm | low trip point, so the late rising edge of the latch output is taken early |
| output | 5 µm | 10 µm | main slice data pin at a fan-out near 3 |

The retime latches and flip-flops are TSPC stages. A falling output needs only the last stage after the clock edge, while a rising output needs the last two. The buffer therefore sees its rising input about one stage later than its falling input, and an nfet as wide as the pfet in the first stage makes up for it.

## Timing at the slice

A data pin may change only while its slice branch is deselected. The e branch is selected while ck_mux is high and the o branch while it is low, with the edges taken at the crossings of ck_mux and ckb_mux. The e outputs come from latches that open when ck_ret falls, and the o outputs from flip-flops on its rising edge (pre_o straight from the capture flop), so every output moves early in the deselected phase of its branch. That phase lasts 390.6 ps at a 50% clock.

The ser testbench sets every edge of the six outputs over periods 31 to 64 against the select crossings and prints the figures below.

| Figure | Meaning |
|---|---|
| ret_edge_ps | slowest 20–80% edge of the six outputs |
| ret_settle_ps | least time from the end of an edge (80% rising, 20% falling) to the select edge of its branch |
| ret_hold_ps | least time from the deselect edge of the branch to the start of an edge |

## Sizing attempts

All runs are `signoff sim signoff/lane.toml ser --corner ss`, with retime_buf edited between runs and the same clkbuf, cml_mux and driver in each.

| Attempt | First stage n/p | Output stage n/p | ret_edge_ps | ret_settle_ps | Worst pin | ret_hold_ps |
|---|---|---|---|---|---|---|
| 1 | 1/2 µm | 4/8 µm | 64.6 | 70.1 | main_o | 146.4 |
| 2 | 1.5/3 µm | 6/12 µm | 50.2 | 76.7 | pre_o | 158.5 |
| 3 | 1.5/1.5 µm | 4/8 µm | 60.8 | 99.5 | main_o | 171.6 |
| 4 | 2/2 µm | 5/10 µm | 51.6 | 105.8 | main_o | 176.7 |
| 5 | 2.5/2.5 µm | 6/12 µm | 45.6 | 105.1 | main_o | 182.6 |

Attempt 1 was the first guess. Its rising edges ended 63 ps later than its falling edges (main_o settled 70.1 ps before selection after a rise and 133.2 ps after a fall), because the rising path passes one more latch stage. Making both stages 1.5 times larger (attempt 2) sped up the output edges by 14 ps but loaded the latch outputs more, so the settle time improved by only 7 ps. Widening the first-stage nfet to the pfet width (attempt 3) lowered its trip point, so the rising path caught up, and gained 29 ps over attempt 1. Attempt 4 keeps that ratio and adds drive, for 35.7 ps over attempt 1, and its main_o settles within 0.2 ps of the same time after a rise and after a fall. Attempt 5 sped the edges by another 6 ps but left the settle time where it was, because the larger input slows the flip-flop output that drives it. We kept attempt 4.

## Figures

Command `signoff sim signoff/lane.toml ser --corner C`, buffer of attempt 4. These runs and the attempts above used clkbuf with 28/14 µm mux clock drivers and a 14/7 µm first stage, and cml_mux with 6/3 µm × scale complement inverters.

| Corner | ret_edge_ps | ret_settle_ps | Worst pin | ret_hold_ps | mux_after_ret_ps | ser_errors |
|---|---|---|---|---|---|---|
| tt | 43.3 | 166.1 | main_o | 131.5 | 4.3 | 0 |
| ss | 51.6 | 105.8 | main_o | 176.7 | 4.0 | 0 |
| ff | 36.2 | 209.2 | main_o | 94.3 | 5.7 | 0 |

The worst pin is main_o at every corner, with pre_o within 5 ps of it. mux_after_ret_ps is the time from the ck_ret edge to the crossing of ck_mux and ckb_mux. The e outputs have 30 to 40 ps more than the o outputs. At ss ckb_ret leads the falling select crossing by 12 ps where ck_ret leads the rising one by 3 ps, and the latches reach their outputs about 20 ps sooner than the flip-flops. At ss the outputs are settled 105.8 ps before their branch is selected, about a quarter of the 391 ps deselected phase. The hold side is 94 ps or more at every corner, so no output moves before its branch is deselected.

## Delay from the clock to the slice pin

The table follows main_o at ss from the crossing of ck_mux and ckb_mux that deselects its branch, averaged over the edges of words 1 to 4. It comes from the ser deck as built by `signoff sim signoff/lane.toml ser --corner ss`, rerun in ngspice with the inner nodes written out.

| Step | Rising main_o | Falling main_o |
|---|---|---|
| ck_ret (50%) after the select crossing | −3.4 ps | −3.5 ps |
| ck_ret to the flip-flop output (50%) | 134.8 ps | 81.8 ps |
| to the middle node of retime_buf (50%) | 66.1 ps | 113.6 ps |
| to main_o (50%) | 57.8 ps | 68.4 ps |
| to the end of the edge (80% or 20%) | 29.3 ps | 22.5 ps |
| total | 284.7 ps | 282.9 ps |

The flip-flop takes one stage longer for a rising output, and the skewed first stage of the buffer gives that time back on the other edge. The buffer takes 153 ps of the rising path and 204 ps of the falling one, up to the end of the edge. A larger buffer loads the flip-flop output (a 1 µm pfet or two stacked 0.8 µm nfets in the last TSPC stage) more and gains nothing (attempt 5). More margin would need a stronger last stage in the retime flip-flops and latches.

## Short high phases

With a 240 ps high phase at the mux clock (from a variant of the deck, not kept, that drove the clkbuf inputs from a separate source through 300 ohm and chose between it and the DCC outputs with a 1 mohm and 1 Tohm resistor pair, doc/notes/ser-timing.md), the o branch is deselected for only 240 ps while the o outputs still need their full delay. The testbench still reads every bit right in the middle of its select phase, but the o outputs settle after their branch is selected at ss.

| Corner | ck_mux high phase | ret_settle_ps | Worst pin | ser_errors |
|---|---|---|---|---|
| ss | 239.9 ps | −51.1 | main_o | 0 |
| ff | 240.0 ps | 59.3 | main_o | 0 |
| ss, 240 ps low phase | 541.3 ps | 4.6 | main_e | 0 |

At ss main_o and pre_o finish their edges 51 and 37 ps into the selected phase, so the first 51 ps of those UIs carry part of the previous o bit. With a 240 ps low phase the e outputs just make it (4.6 ps). As the delay table shows, a larger buffer cannot recover this, and a stronger retime output stage could. retime.spice was left unchanged, because its capture and hold timing and the bit order hold with the new buffers at every corner and phase. Phases this short occur only at the DCC end codes (252 ps or more at ss, doc/notes/dcc-delay-design.md), which a working loop never holds, and the divider and the bit order are unaffected there.
