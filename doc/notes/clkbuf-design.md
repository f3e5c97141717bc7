# Clock buffer tree (clkbuf)

## Design

The tree takes out and outb from the DCC and drives the clock pins of the mux slices, the retime block and the first divider. Every output goes through two inverters, so it is in phase with its input.

- The first stage (pfet 8, nfet 4) drives nodes n1 and m1, which a cross-coupled pair (2/1) keeps in antiphase.
- Separate final inverters drive ck_mux and ckb_mux (14/7), ck_ret and ckb_ret (8/4) and ck_div (2/1). ck_ret and ckb_ret share n1 and m1 with the mux drivers, so they switch on the same edges.
- m1 carries a dummy divider driver with an inverter-sized gate load, so n1 and m1 see the same load.

| Port | Direction | Load taken in the benches |
|---|---|---|
| in, inb | in | from dcc_delay out and outb |
| ck_mux, ckb_mux | out | 3 cml_mux clock pins, each two nfet gates of W=4 L=0.15 and 10 fF of wire |
| ck_ret, ckb_ret | out | 40 fF of retime flip-flop clocks |
| ck_div | out | 10 fF in dcc_sweep, the first div2 in dcc_ends |
| vdd, vss | supply | |

## Results

The worst 20–80% edge over all five outputs at code 64 is printed by `benches/dcc_sweep.sp` as clkbuf_edge_ps (command `signoff sim CONFIG dcc_sweep --corner C`).

| Corner | clkbuf_edge_ps |
|---|---|
| tt | 50.4 |
| ss | 60.4 |
| ff | 44.0 |

## Failures met

- **Mux clock edges close to the limit (dcc_sweep, ss).** The first sizing (first stage 6/3, mux drivers 10/5, retime drivers 6/3) gave 72.7 ps at ss against the 80 ps budget. We raised the first stage to 8/4, the mux drivers to 14/7 and the retime drivers to 8/4, which gives 60.4 ps.
