# Training the lane at its corner

The lane and model benches (benches/lane.py) find every code that the lane runs with at the corner itself, from transistor runs made in the same bench. Nothing is read from an earlier run.

## Steps

1. Termination: the term cell as a replica, each side held 0.3 V below the supply, at all 16 codes (operating points). The code nearest 50 ohm per side wins, as the rl bench's search does, until the termination loop exists.
2. DCC: clkrx, dcc_delay and clkbuf from the clock pads, with the driver on ck_mux and ckb_mux, the retimer on ck_ret and ckb_ret and the divider chain on ck_div. A successive approximation over the 7-bit code runs one short transient per step and measures the ck_mux duty over two periods. The duty rises with the code, so the search ends on the last code at or under 50 % and has also run the code above it; the nearer of the two wins.
3. DAC tables: the far-end DC level against each tap's code, the other taps at their codes, through the real clock tree held static.
4. Pulses: one isolated 1 on each tap, 48 UI apart, through the mux slices (each data pin driven through a copy of retime_buf), the taps, the termination, the pads and the 15 dB cable with its T lines, into 200 fF and 100 ohm on each side. The first run biases the taps at the codes that training ended on at the corner on 963a74f (1/31/26 at tt, 1/31/27 at ss, 3/31/25 at ff, a code 0 counted as 1); when the model picks other codes, the pulses and DAC tables are taken again at those codes, so the compression of the shared output is that of the codes in use. The bench says which happened. The pulse runs end when the post pulse's window closes.
5. The model searches all 32,768 codes on the statistical eye at 1e-12 and writes the best through the register port. The lane's Icarus run writes TAP_PRE, TAP_MAIN, TAP_POST, TERM and DCC (with their override bits) and then CTRL, reads each register back, and the bench checks that the codes the registers hold are the ones the training wrote.

In the sign-off, steps 3 to 5 on the 15 dB cable run in the lane bench alone, which prints the trained codes and the statistical eye (the row model_eye_height reads it there). The model bench runs every closed-loop case of the loops and takes the DAC tables and the 18 dB cable's pulses at the same first bias. `make train` runs the model bench with the 15 dB steps added.

## Failures met

| Seen | Cause | Fix |
|---|---|---|
| The DCC search read 25.9 % at code 64 while a plot of ck_mux showed about 50 % | the duty was the sum of two high phases over two periods with a factor of 50 instead of 100 | factor 100; every step's duty is now printed and the bench refuses a step whose two periods are not 2 clock periods long or whose duty lies outside 20 to 80 % |
| The duty at code 64 read 50.52 % with a 20 ps step limit and 50.82 % with 5 ps | ngspice's error control lets the edges of ck_mux fall between coarse steps | 10 ps step limit (50.80 %, 0.02 % from the fine result, a tenth of a code), 13 CPU s a step instead of 20 |
| At ss the second pulse run failed with "pre DAC table is zero at the code 0 the pulse was taken at" | the first search chose pre code 0, and a tap at code 0 has no pulse to scale to other codes | each tap is biased at its code but at least at code 1 for the pulses |
| The best phase of the search sat at the edge of its window (−0.125 UI) at tt and ss | the post tap moves the best sampling point early, and the screen only looked a UI/8 either side of the main cursor | the screen looks a quarter UI either side |
| The DAC sweep took 68 CPU s | the retimer's and divider's dynamic nodes have no operating point of their own, and each of the 96 operating points had to find one | the static clock tree leaves the retimer and divider out, because a load of gates draws no current at DC (43 CPU s) |

The figures in the first three rows are from runs of the bench's decks at tt, made by hand from benches/lane.py with the cells of the time.
