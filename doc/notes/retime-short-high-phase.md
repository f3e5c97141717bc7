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
