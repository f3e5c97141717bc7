# Lane logic

The logic runs on the two clocks that the transistor divider exports. The 80 MHz word clock (ck80) clocks the register block, the word port, the pattern generators and the word register. The 160 MHz clock (ck160) clocks the 32:16 stage, which hands 16 bits a period to the kit flip-flop row. ck80 is ck160 divided by 2, so every ck80 rising edge falls on a ck160 rising edge, a divider delay later.

Bit 0 of a word is sent first. The 32:16 stage sends word[15:0] and then word[31:16], and the lane sends w[0] first, so the serial order is bit 0 to bit 31.

After reset a sequencer waits for the bias, trains the termination against REXT and then the clock duty, loads the tap codes and reports ready. The termination loop (term_loop) and the DCC loop (dcc_loop) each clock their own StrongARM comparator and read its SR output back through their own synchroniser. Every part of the logic runs on ck80 except the 32:16 stage.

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
| term_q | 1 | in | async | termination StrongARM SR output |
| term_strobe | 1 | out | ck80 | termination StrongARM clock |
| term_swap | 1 | out | ck80 | exchanges the termination comparator's inputs |
| term_half | 1 | out | ck80 | the termination replica's half leg |
| dcc_q | 1 | in | async | DCC StrongARM SR output |
| dcc_strobe | 1 | out | ck80 | DCC StrongARM clock |
| status | 8 | out | ck80 | STATUS, for benches |

Every output is known from the moment rst is asserted, with no clock running.

| Parameter | Default | Sets the reset value of |
|---|---|---|
| CTRL_RESET | 8'h00 | CTRL |
| TAP_PRE_RESET | 0 | TAP_PRE |
| TAP_MAIN_RESET | 31 | TAP_MAIN |
| TAP_POST_RESET | 0 | TAP_POST |
| TERM_RESET | 8 | TERM (override in bit 4), and the termination loop's code before its first run |
| DCC_RESET | 64 | DCC (override in bit 7), and the DCC loop's code before its first run |

BIAS_SETTLE (default 256, i.e. 3.2 us) is the number of ck80 cycles that the sequencer waits after reset before it starts the termination loop.

## Registers

| Address | Register | Bits | Access |
|---|---|---|---|
| 0x00 | CTRL | [0] run, [1] start training, [4:2] pattern | read/write, bit 1 reads 0 |
| 0x01 | TAP_PRE | [4:0] code | read/write |
| 0x02 | TAP_MAIN | [4:0] code | read/write |
| 0x03 | TAP_POST | [4:0] code | read/write |
| 0x04 | TERM | [3:0] code, [4] override | read/write, the code reads back the code in use |
| 0x05 | DCC | [6:0] code, [7] override | read/write, the code reads back the code in use |
| 0x06 | STATUS | [0] term done, [1] term fail, [2] dcc done, [3] dcc fail, [4] ready, [7:5] state | read only |
| 0x07 | TIMEOUT | [7:0] decisions allowed to each loop, 64 at reset | read/write |

Unused bits read 0. Other addresses read 0 and ignore writes. rdata is registered, so a read takes one ck80 edge and returns the value before any write on that edge.

Writing CTRL with bit 1 set gives a one-cycle start pulse to the sequencer and the bit is not stored. The code in use is the written code while the override bit is set and the loop's code otherwise, so a TERM or DCC read shows the trained code after training.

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

## Sequencer

The sequencer state is STATUS[7:5].

| State | Name | Action | Leaves for |
|---|---|---|---|
| 0 | reset | held while rst80 is high | bias settle, on the next edge |
| 1 | bias settle | counts BIAS_SETTLE cycles | termination, with a start pulse to both loops |
| 2 | termination | the termination loop runs | DCC when the loop is done or failed, or TERM[4] is set |
| 3 | DCC | the DCC loop runs | tap load when the loop is done or failed, or DCC[7] is set |
| 4 | tap load | the active tap codes are loaded from the TAP registers (one cycle) | ready |
| 5 | ready | STATUS[4] is set and the DCC loop tracks | termination, on a start pulse |

A start pulse in states 2 to 5 clears ready and the done and fail bits of both loops and runs termination, DCC, tap load and ready again, while the data keeps flowing. A start pulse in states 0 and 1 is ignored. A failed loop holds its mid code and the sequencer goes on. The DCC loop is held idle outside states 3 to 5, so its start pulse on entry to state 2 only clears its done and fail bits.

The active taps take the TAP registers' reset values at reset, are loaded at tap load and follow every TAP write at once in ready. A bench that sets the taps by parameters therefore sees them from reset. While an override bit is set, the code to the lane is the register's code field at once, the loop is idle and the sequencer passes over its step. A loop that is running when its override is written stops. When the override is cleared, the code returns to the code that the loop holds.

## Loops

Each loop sends its StrongARM a strobe that is high for one ck80 cycle every STROBE_INTERVAL (8) cycles. q is taken through two flip-flops, and the code changes on the third edge after the strobe's rise, so the analog side has 5 cycles (62.5 ns) to settle before the next strobe. q = 1 means lower the code. The first strobe comes 5 cycles after the start pulse has set the first trial code.

The DCC loop (7 bits, mid code 64) works as follows.

- The end check applies code 0 and expects q = 0, then code 127 and expects q = 1. Any other answer sets fail and the mid code, and the loop stops.
- A SAR of 7 decisions, MSB first, keeps a bit when the trial decides up.
- Tracking starts from the SAR result. The code moves by one when two successive decisions agree, and the pair is then used up. done is set at the first reversal, which is either a move opposite to the previous move or two successive decisions that disagree. Tracking goes on after done while the loop is enabled and not overridden.
- After done, tracking stays within 8 codes of the code at done and never moves onto code 0 or 127. A move past that sets fail, clears done, holds the code at done and stops the loop, because only a broken comparator drives the code that far.

The termination loop (4 bits, mid code 8) compares the replica with REXT on half codes. The replica has its own half leg (half), so its half code k = 2 × code + half matches the termination at code k/2.

- The end check strobes half code 0 with swap = 0 and then swap = 1, and expects up from both, then half code 31 (code 15 and the half leg) with swap = 0 and swap = 1, and expects down from both. Any other answer sets fail and the mid code, and the loop stops. A stuck comparator fails on the second strobe, and so does a swap that does not swap.
- A SAR of 5 decisions over the half codes runs with swap = 0 and ends on r1, the last half code that decided up. A second SAR runs with swap = 1 and ends on r2. The loop inverts q while swap is 1.
- The comparator's offset moves the two thresholds by the same amount in opposite directions, so their centre, (r1 + r2 + 1) / 2 in half codes, is the replica's crossing to within half a half code. The loop applies the termination code nearest that centre, min(15, (r1 + r2 + 2) >> 2), with the half leg off, and is done. A centre that falls exactly between two codes takes the lower code. There is no tracking.

Both loops count decisions from the start pulse (the DCC end check counts 2, the termination end check 4 and each search decision 1, so a termination run takes 14). If the count reaches TIMEOUT before done, the loop sets fail, takes its mid code and stops. A loop that is done on its TIMEOUT-th decision is done. TIMEOUT = 0 fails on the start pulse, with no strobe. A start pulse while a loop runs restarts it from the end check and clears done and fail.

An override written while a loop runs unfinished stops it as a time-out does: fail is set and the loop holds its mid code, so clearing the override never leaves a trial code on the lane. A DCC loop that is done only pauses its tracking while overridden. A loop that is idle keeps its code. A start pulse while override is high clears done and fail and, if the loop was running, sets the mid code. A retrain takes a start pulse through CTRL.

## Ports of the loops

The loops have the same ports, apart from swap, which only term_loop has.

| Port | Width | Direction | Notes |
|---|---|---|---|
| ck | 1 | in | ck80 |
| rst | 1 | in | async, active high |
| start | 1 | in | one-cycle pulse that starts a run |
| override | 1 | in | the loop idles while it is high and holds its code |
| timeout | 8 | in | decisions allowed before done |
| q | 1 | in | StrongARM SR output, async |
| strobe | 1 | out | StrongARM clock, high for one cycle |
| swap | 1 | out | term_loop only, exchanges the comparator's inputs |
| half | 1 | out | term_loop only, the replica's half leg, low outside the searches |
| code | 7 (dcc_loop) or 4 (term_loop) | out | the code to the lane |
| done | 1 | out | |
| fail | 1 | out | |

| Parameter | Default | Meaning |
|---|---|---|
| STROBE_INTERVAL | 8 | ck cycles from strobe to strobe, at least 4 |
| CODE_RESET | 64 (dcc_loop) or 8 (term_loop) | code from reset until the first run |

## Ports of the sequencer

| Port | Width | Direction | Notes |
|---|---|---|---|
| ck, rst | 1 each | in | ck80 and rst80 |
| restart | 1 | in | start pulse from CTRL |
| term_override, dcc_override | 1 each | in | TERM[4] and DCC[7] |
| term_done, term_fail, dcc_done, dcc_fail | 1 each | in | from the loops |
| term_start, dcc_start | 1 each | out | start pulses to the loops |
| dcc_enable | 1 | out | low holds the DCC loop idle |
| tap_load | 1 | out | high in tap load |
| ready | 1 | out | high in ready |
| status | 8 | out | STATUS |

Its only parameter is BIAS_SETTLE. STATUS hides the done and fail bits of a loop while its start pulse is high, because the loop clears them one edge later.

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

lane_cosim wraps lane_logic for d_cosim in ngspice with Icarus. The register and word ports are tied off, so the codes and the pattern come from the parameters. CTRL_RESET defaults to 8'h05 (run, PRBS7). The taps hold their reset values from reset. The comparator inputs are tied low, so a loop whose override bit is clear runs its end check after BIAS_SETTLE, fails and takes its mid code. To hold a chosen TERM or DCC code from reset, set its override bit in the parameter (for example TERM_RESET=27 for code 11).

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
| `python3 -m pytest tests/test_wordport.py` | reset with no unknown output, registers, word port bit order and latency, patterns, the sequencer with both comparators low (cocotb on Icarus) |
| `python3 -m pytest tests/test_cosim_smoke.py` | builds the wrapper and runs the smoke deck in ngspice |
| `yosys -p "read_slang --top lane_logic rtl/*.sv; synth -top lane_logic"` | synthesis |
| `iverilog -g2012 -Wall -o /dev/null -s lane_logic rtl/*.sv` | compile |

The tests need PYTHONPATH set to the work tree root and cocotb installed. read_slang needs --top because lane_cosim is the only module that nothing instantiates.
