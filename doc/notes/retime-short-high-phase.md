# retime: bits lost with a 240 ps high phase

## What failed

The first retime made the three e outputs with falling-edge TSPC flip-flops (clocked by ckb) fed from the rising-edge capture flops. The ser testbench at ss (1.71 V, 85 °C) with a 240 ps high phase of ck_ret gave ser_errors = 11 of 192 bits. Every miss was on pre_e, main_e or post_e, and only on some data transitions. With a 50% clock and with a 240 ps low phase the same netlist gave no errors.

Run: `signoff sim /tmp/dev_ser.toml ser --corner ss --at high=240p`.

## Cause

A rising-edge flop feeding a falling-edge flop has only the high phase for its clock-to-output delay and the next flop's setup. At ss each is about two TSPC stages, and the sum is close to 240 ps.

## Fix

The e outputs now come from TSPC n-latches clocked by ckb, transparent while ck is low. The rising-edge flop output is settled long before the latch opens, so no path has to fit in a high phase. The latch closes on the rising edge of ck, while its input moves one clock-to-output delay after that edge, which is a hold margin of one flop delay inside one block.

| Run at ss | High phase of ck_ret | ser_errors | ser_bits |
|---|---|---|---|
| falling-edge flops | 240 ps | 11 | 192 |
| n-latches on ckb | 240 ps | 0 | 192 |
| n-latches on ckb | 390.6 ps | 0 | 192 |
| n-latches on ckb | 541.25 ps | 0 | 192 |

## With the mux slices as load

The ser testbench now loads the retime outputs with the driver's mux slices and clocks them from clkbuf. The short-phase runs below came from a variant of the deck, not kept, that drove the clkbuf inputs from a separate source through 300 ohm and chose between it and the DCC outputs with a 1 mohm and 1 Tohm resistor pair (doc/notes/ser-timing.md). The bit order still holds with 240 ps phases. The o outputs, however, change in the high phase of ck_ret, and at ss they need longer than 240 ps to settle, so they settle after their mux branch is selected (ret_settle_ps below, from doc/notes/retime-buffer.md).

| Corner | High phase at ck_mux | ser_errors | ser_bits | ret_settle_ps | Worst pin |
|---|---|---|---|---|---|
| ss | 239.9 ps | 0 | 192 | −51.1 | main_o |
| ss | 541.3 ps | 0 | 192 | 4.6 | main_e |
| ff | 240.0 ps | 0 | 192 | 59.3 | main_o |

Command: that variant of the ser deck, run with `signoff sim` at each corner with `--at high=240p` (541.25p for the long high phase).
