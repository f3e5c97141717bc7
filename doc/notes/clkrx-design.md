# Clock receiver (clkrx)

## Design

The receiver terminates the 1.28 GHz differential clock in 100 ohm and turns it into rail-to-rail ck and ckb.

- Each side has 50 ohm to a mid-point node (vcm), built from five res_high_po legs of w=2.85 l=0.94 (about 250 ohm each). The value moves from 42.7 ohm at ff to 57.5 ohm at ss.
- A shorted inverter (pfet 4, nfet 2) drives vcm, with a 20 × 20 µm MIM capacitor to vss. This sets the input common mode at the trip point of the first stage at every corner, so the bench can drive the pins without any common mode of its own.
- Each pin feeds its own inverter chain of four stages with the same P/N ratio as the bias copy. Every stage is then centred on the trip point of the next one.
- A shorted inverter (pfet 1, nfet 0.5) loads each first-stage output and holds its gain near 3.
- Cross-coupled inverter pairs between the two chains after stages 2 and 3 pull the halves into antiphase. ck and ckb then switch together at the differential crossing.

| Port | Direction | Notes |
|---|---|---|
| ckin_p, ckin_n | in | pins, 400 mVppd, terminated inside |
| ck, ckb | out | CMOS, ck in phase with ckin_p |
| vdd, vss | supply | |

## Results

Bench `benches/clkrx.sp`, loaded by dcc_delay at code 64. Command: `signoff sim CONFIG clkrx --corner C --at duty_in=0.45,0.5,0.55`.

| Corner | duty_in | clkrx_duty_err_pct | ckb error | clkrx_rise_ps (20–80%) | pins mVppd |
|---|---|---|---|---|---|
| tt | 0.45 / 0.50 / 0.55 | 0.06 / 0.20 / 0.34 | −0.34 / −0.20 / −0.06 | 22.3 | 400 |
| ss | 0.45 / 0.50 / 0.55 | −0.46 / 0.15 / 0.77 | −0.77 / −0.15 / 0.46 | 27.4 | 428 |
| ff | 0.45 / 0.50 / 0.55 | 0.00 / 0.02 / 0.04 | −0.04 / −0.02 / 0.00 | 18.0 | 368 |

The bench drives the pins from a floating differential source through 50 ohm per side. The pin swing therefore follows the termination corner.

## Failures met

- **Duty error grew with input duty (clkrx bench, ss).** In the first cut the input inverters had no load other than the next stage. Their gain was high and their outputs did not settle within a phase, so the output duty depended on the previous phase. At ss the error was −0.34, +1.18 and +2.69% for inputs of 45, 50 and 55%, which is over the 2% budget at 55%. Stronger cross-coupling after stage 2 (2/1 instead of 1/0.5) removed the common part (+0.54% at 50%), but not the slope. The shorted-inverter loads on the first-stage outputs fixed it (−0.46 to +0.77%).
- **Chain latched (clkrx bench, ss).** With a first-stage load of 2/1 the gain fell so far that the cross-coupled pair after stage 2 held its state, and ck stopped toggling. We kept the load at 1/0.5, where the first-stage output still swings well past the hysteresis of that pair at every corner.
