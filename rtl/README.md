# Lane logic

The logic runs on the two clocks that the transistor divider exports. The 80 MHz word clock (ck80) clocks the register block, the word port, the pattern generators and the word register. The 160 MHz clock (ck160) clocks the 32:16 stage, which hands 16 bits a period to the kit flip-flop row. ck80 is ck160 divided by 2, so every ck80 rising edge falls on a ck160 rising edge, a divider delay later.

Bit 0 of a word is sent first. The 32:16 stage sends word[15:0] and then word[31:16], and the lane sends w[0] first, so the serial order is bit 0 to bit 31.

The sequencer, the DCC loop and the termination loop are not in this version. STATUS reads 0, the start and override bits are stored and read back only, and the tap, TERM and DCC codes go straight from their registers to the lane.

## Ports of lane_logic

| Port | Width | Direction | Clock | Notes |
|---|---|---|---|---|
| rst | 1 | in | async | active high, released in each clock domain by two flip-flops |
| ck80 | 1 | in | | word clock from the lane |
| ck160 | 1 | in | | 32:16 clock from the lane |
| addr | 8 | in | ck80 | register address |
| wdata | 8 | in | ck80 | written on a ck80 rising edge while we is high |
| we | 1 | in | ck80 | |
| rdata | 8 | out | ck80 | the register at addr on the previous edge |
| word | 32 | in | ck80 | encoded word, bit 0 sent first |
| w | 16 | out | ck160 | half word to the flip-flop row, w[0] sent first |
| tap_pre, tap_main, tap_post | 5 each | out | ck80 | tail DAC codes |
| term_code | 4 | out | ck80 | termination trim |
| dcc_code | 7 | out | ck80 | DCC delay code |

Every output is known from the moment rst is asserted, with no clock running.

| Parameter | Default | Sets the reset value of |
|---|---|---|
| CTRL_RESET | 8'h00 | CTRL |
| TAP_PRE_RESET | 0 | TAP_PRE |
| TAP_MAIN_RESET | 31 | TAP_MAIN |
| TAP_POST_RESET | 0 | TAP_POST |
| TERM_RESET | 8 | TERM (override in bit 4) |
| DCC_RESET | 64 | DCC (override in bit 7) |

## Registers

| Address | Register | Bits | Access |
|---|---|---|---|
| 0x00 | CTRL | [0] run, [1] start training, [4:2] pattern | read/write |
| 0x01 | TAP_PRE | [4:0] code | read/write |
| 0x02 | TAP_MAIN | [4:0] code | read/write |
| 0x03 | TAP_POST | [4:0] code | read/write |
| 0x04 | TERM | [3:0] code, [4] override | read/write |
| 0x05 | DCC | [6:0] code, [7] override | read/write |
| 0x06 | STATUS | [0] term done, [1] term fail, [2] dcc done, [3] dcc fail, [4] ready, [7:5] state | read only |
| 0x07 | TIMEOUT | [7:0] decisions allowed to each loop, 64 at reset | read/write |

Unused bits read 0. Other addresses read 0 and ignore writes. rdata is registered, so a read takes one ck80 edge and returns the value before any write on that edge.

| pattern | Sent | Word |
|---|---|---|
| 0 | word port | |
| 1 | PRBS7, x^7 + x^6 + 1 | |
| 2 | PRBS31, x^31 + x^28 + 1 | |
| 3 | 1010 | 32'h5555_5555 |
| 4 | 1100 | 32'h3333_3333 |
| 5 | 11110000 | 32'h0F0F_0F0F |
| 6, 7 | zeros | 32'h0000_0000 |

While run is 0 the lane sends zeros.

The PRBS generators obey b[n] = b[n−6] xor b[n−7] and b[n] = b[n−28] xor b[n−31], with all ones before b[0]. They start at reset and run on every ck80 cycle, so selecting a pattern does not restart it. The first PRBS7 word after reset carries b[0] to b[31], and the sequence begins 0000001000001100. cadcabledrive/prbs.py gives the same bits.

## Word port timing

The encoder launches a word on a rising edge of ck80 and the lane captures it on the next rising edge. The window below is referred to the ck80 rising edge at the lane's ck80 output and holds for the register port too.

| Figure | Value | As an input delay on ck80 (12.5 ns) |
|---|---|---|
| Setup before the capturing edge | 2.0 ns | max 10.5 ns |
| Hold after the capturing edge | 1.0 ns | min 1.0 ns |

The word bench drives word unknown (x) outside this window, so a capture on any other edge shows up as an unknown or wrong bit.

## 32:16 stage timing

The word register changes just after a ck80 rising edge. The 32:16 stage takes it on the ck160 rising edge half a word clock later, where it has been stable for 6.25 ns. To find that edge, the stage samples a toggle of the word register on the falling edge of ck160, 3.125 ns from any ck80 edge. The word bench passes with ck80 from 400 ps ahead of to 1.2 ns behind ck160.

w changes only just after a ck160 rising edge and holds for a full ck160 period. A word launched by the encoder on ck80 edge k leaves on w three ck160 periods later (low half) and four periods later (high half).

## Cosimulation wrapper

lane_cosim wraps lane_logic for d_cosim in ngspice with Icarus. The register and word ports are tied off, so the codes and the pattern come from the parameters. CTRL_RESET defaults to 8'h05 (run, PRBS7).

| Port | Width | Nodes in the d_cosim line, in order |
|---|---|---|
| in | 3 | rst ck160 ck80 |
| half_word | 16 | w0 to w15 |
| codes | 26 | pre0 to pre4, main0 to main4, post0 to post4, term0 to term3, dcc0 to dcc6 |

d_cosim gives the first node of a port its most significant bit, and the wrapper reverses each bus to put bit 0 first. The outputs are two ports because the Icarus shim holds at most 32 bits a port. The clocks must reach d_cosim through an adc_bridge with in_low equal to in_high. With a gap between them the bridge passes through the unknown state on every edge, and Icarus counts 0 to x and x to 1 as two rising edges.

The wrapper is built from the work tree root with

    iverilog -g2012 -s lane_cosim -o build/cosim/lane_cosim.vvp rtl/*.sv

and reset values are set with -Plane_cosim.NAME=VALUE. benches/cosim_smoke.sp runs it from the work tree root (`ngspice -b benches/cosim_smoke.sp`) and prints the first 64 bits and cosim_errors.

## Checks

| Command | Checks |
|---|---|
| `python3 tb/run_tests.py` | every test below, ending with a line 'N passed, N failed' |
| `python3 -m pytest tests/test_prbs.py` | the Python sequences, and each generator in Icarus against them |
| `python3 -m pytest tests/test_wordport.py` | reset with no unknown output, registers, word port bit order and latency, patterns (cocotb on Icarus) |
| `python3 -m pytest tests/test_cosim_smoke.py` | builds the wrapper and runs the smoke deck in ngspice |
| `yosys -p "read_slang --top lane_logic rtl/*.sv; synth -top lane_logic"` | synthesis |
| `iverilog -g2012 -Wall -o /dev/null -s lane_logic rtl/*.sv` | compile |

The tests need PYTHONPATH set to the work tree root and cocotb installed. read_slang needs --top because lane_cosim is the only module that nothing instantiates.
