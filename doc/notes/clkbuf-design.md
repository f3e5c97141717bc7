# Clock buffer tree (clkbuf)

## Design

The tree takes out and outb from the DCC and drives the clock pins of the three mux slices, the retime block and the first divider. Every output goes through two inverters, so it is in phase with its input.

- The first stage (pfet 14, nfet 7) drives nodes n1 and m1, which a cross-coupled pair (2/1) keeps in antiphase. Each node carries about 60 µm of final-driver gate, a fan-out near 3.
- Separate final inverters drive ck_mux and ckb_mux (28/14), ck_ret and ckb_ret (8/4) and ck_div (3/1.5). All of them hang on n1 and m1, so they switch on the same edges.
- m1 carries a dummy divider driver with an inverter-sized gate load, so n1 and m1 see the same load.
- Each output has a wire estimate in the cell: 30 fF along the three mux slices, 10 fF to the retime block and 5 fF to the divider.

The input takes 26 fF of charge per volt on an edge (the dcc_sweep circuit at code 64 and tt, run directly in ngspice), which is the load that the clkrx bench puts on the dcc_delay outputs.

| Port | Direction | Load taken in the benches |
|---|---|---|
| in, inb | in | from dcc_delay out and outb |
| ck_mux, ckb_mux | out | the `driver` level: select switches of the three cml_mux slices (scale 0.3, 1 and 0.6, 36 µm × scale of nfet_01v8_lvt each, 68.4 µm in all), biased from the bias cell with 100 µA, taps at full codes, termination at code 8, pad cells and 100 ohm |
| ck_ret, ckb_ret | out | the retime block (16 µm of clocked gate on ck, 5 µm on ckb), its data from sources through 300 ohm and its outputs on the driver's mux data pins |
| ck_div | out | the first of four div2 in a chain, with the reset as in ser16to2 |
| vdd, vss | supply | |

## Results

`benches/dcc_sweep.sp` prints the slowest 20–80% edge of all five outputs, rising and falling, at code 64 as clkbuf_edge_ps. The row allows 80 ps at every corner.

| Corner | clkbuf_edge_ps | Command |
|---|---|---|
| tt | 42.3 | `signoff sim signoff/lane.toml dcc_sweep --corner tt` |
| ss | 52.8 | `signoff sim signoff/lane.toml dcc_sweep --corner ss` |
| ff | 33.7 | `signoff sim signoff/lane.toml dcc_sweep --corner ff` |

At ss the slowest edges are the rises of ck_mux and ckb_mux. The mid-level crossings of ck_mux and ckb_mux lie within 4 ps of each other on both edges, and ckb_ret leads ck_ret by 8 to 10 ps because it carries a third of the gate.

## Failures met

- **Mux clock edges close to the limit (dcc_sweep, ss).** The first sizing (first stage 6/3, mux drivers 10/5, retime drivers 6/3) gave 72.7 ps at ss against the 80 ps budget, with 24 µm of standard nfet and 30 fF as the mux load. The first stage was raised to 8/4, the mux drivers to 14/7 and the retime drivers to 8/4, which gave 60.4 ps.
- **Clock tree benched with a fraction of its load (dcc_sweep and dcc_ends, every corner).** Both benches loaded ck_mux and ckb_mux with 24 µm of standard nfet and 30 fF, ck_ret and ckb_ret with 40 fF and ck_div with 10 fF. The real load on each mux clock is the select switches of three lvt mux slices, and the output wires were nowhere in the netlist. With the real blocks instantiated and the wire estimates added, the 8/4 and 14/7 tree gave 88.9 ps at ss, over the row. Without the wire it gave 72.2 ps at ss, 57.9 ps at tt and 46.5 ps at ff, and with three slices at full scale (108 µm) about 100 ps at ss. The load also moves the duty at ck_mux. With the real load and the resized tree, code 64 at tt gives 50.83% against 51.08% before, and the code nearest 50% moved from 57 to 58. Both benches now instantiate the driver, the retime block and the divider chain, and we resized the tree as below.

The figures of the committed tree in the real load come from the new dcc_sweep deck limited to code 64 and run directly in ngspice with the old cell. The sizing attempts used the same circuit at code 64 and ss, with the sizes as subcircuit parameters.

| Attempt | First stage | Mux drivers | Divider driver | Output wire (mux, ret, div) | ck_mux / ckb_mux rise at ss (ps) | Slowest other edge at ss (ps) |
|---|---|---|---|---|---|---|
| committed | 8/4 | 14/7 | 2/1 | none | 70.2 / 70.6 | m1 69.3 |
| 1 | 12/6 | 24/12 | 2/1 | 20, 10, 5 fF | 53.9 / 54.8 | ck_div 64.1 |
| 2 | 12/6 | 24/12 | 3/1.5 | 20, 10, 5 fF | 54.1 / 55.1 | ck_div 47.8 |
| 3 | 12/6 | 24/12 | 3/1.5 | 30, 10, 5 fF | 57.6 / 58.5 | ck_div 47.9 |
| 4, kept | 14/7 | 28/14 | 3/1.5 | 30, 10, 5 fF | 51.4 / 52.3 | ck_div 47.6 |

Attempt 4 with three slices at full scale gave 66.2 and 67.2 ps, so the tree keeps the row even if the slices go back to 108 µm. The larger first stage slows the dcc_delay outputs from 49 to 64 ps at ss, which costs nothing in the DCC rows (doc/notes/dcc-delay-design.md).
