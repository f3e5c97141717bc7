# Termination trim and capacitance

Each side has 23 fixed unit legs of res_high_po (1.41 µm by 5.5 µm, about 1.54 kohm at tt) and 15 switched unit legs in binary groups (code3 MSB, 8 legs). Each switched leg has its own pfet_01v8 switch of 70 µm at the supply end, driven through an inverter so that a code bit of 1 turns its legs on. The switch is 3.0% of its leg at tt, ss and ff.

| Corner | Code nearest 50 ohm | DC resistance |
|---|---|---|
| tt | 8 | 50.2 ohm |
| ss | 13 | 50.3 ohm |
| ff | 3 | 50.1 ohm |

At tt the codes span 67.2 ohm (code 0) to about 41 ohm (code 15), a ratio of 1.63, which is ±24.5% about the geometric mid-point. The steps run from 4.1% at the low codes to 2.6% at the high codes, with a mean of 3.3%.

## Capacitance

The rl bench prints the per-side capacitance at 1.28 GHz from the differential port impedance, pads and wire estimates included: 0.78 pF at tt, 0.71 pF at ss and 0.84 pF at ff (`signoff sim signoff/lane.toml rl --corner C`, with the mux slices clocked from the real clock tree). It is highest at ff because at code 3 most switch drains hang behind their legs. The worst return loss to 1.28 GHz is −16.3 dB at tt, −17.1 dB at ss and −15.7 dB at ff.

## What failed

With 300 µm tap pairs the per-side capacitance at ff was 0.99 pF, just under the 1.0 pF limit (rl bench, ff). Narrowing the pairs to 220 µm, which the mux time constant needed as well, brought it to 0.86 pF. The switch width cannot come down much, because the switch share would pass 4% at ss.
