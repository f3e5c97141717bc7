#!/usr/bin/env python3

import json
import sys
import tomllib
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from cadcabledrive import cable, spice, taps, waveform  # noqa: E402

UI = 1.0 / 2.56e9
CK_PERIOD = 2 * UI
TAPS = ("pre", "main", "post")

# PULSE PLAN
# One isolated 1 on each tap, 48 UI apart, over a run of 0s on every tap, all in one
# run; a second run with no pulse gives the background to subtract. The cable's
# lossless delay lines are left out, which only moves the far end earlier.
FIRST_UI = 16
SPACING_UI = 48
PRE_UI = 4
POST_UI = 40
N_UI = FIRST_UI + SPACING_UI * len(TAPS) + 8


def pwl_bits(bits, t_first, period, edge, vdd):
    points = [(0.0, bits[0] * vdd)]
    for index in range(1, len(bits)):
        if bits[index] != bits[index - 1]:
            t = t_first + index * period
            points.append((t - edge / 2, bits[index - 1] * vdd))
            points.append((t + edge / 2, bits[index] * vdd))
    return "pwl(" + " ".join(f"{t:.4e} {v:.4g}" for t, v in points) + ")"


def serial_to_pair(serial):
    return serial[0::2], serial[1::2]


def tap_sources(pulsed, vdd):
    # e is sent while ck is high, so it changes a quarter period before the rising edge;
    # o changes a quarter period after it.
    lines = []
    for tap in TAPS:
        serial = np.zeros(N_UI, dtype=int)
        if pulsed:
            serial[FIRST_UI + SPACING_UI * TAPS.index(tap)] = 1
        even, odd = serial_to_pair(serial)
        lines.append(f"v{tap}e {tap}_es 0 {pwl_bits(even, -CK_PERIOD / 4, CK_PERIOD, 40e-12, vdd)}")
        lines.append(f"v{tap}o {tap}_os 0 {pwl_bits(odd, CK_PERIOD / 4, CK_PERIOD, 40e-12, vdd)}")
        lines.append(f"r{tap}e {tap}_es {tap}_e 100")
        lines.append(f"r{tap}o {tap}_os {tap}_o 100")
    return "\n".join(lines)


def code_sources(codes, vdd):
    lines = []
    for tap in TAPS:
        for bit in range(5):
            level = vdd if (codes[tap] >> bit) & 1 else 0.0
            lines.append(f"v{tap}{bit} {tap}{bit} 0 {level}")
    for bit in range(4):
        level = vdd if (codes["term"] >> bit) & 1 else 0.0
        lines.append(f"vterm{bit} term{bit} 0 {level}")
    return "\n".join(lines)


def deck_text(header, netlist, vdd, codes, pulsed, out_file, t_stop):
    codes_bus = " ".join(f"{tap}{bit}" for tap in TAPS for bit in range(5)) + " term0 term1 term2 term3"
    return f"""* cadcabledrive driver pulse responses through the 15 dB cable
.include {header}
.include {netlist}
.include {ROOT / 'spice' / 'driver.spice'}
.include cable15_ladder.spice

vsupply vdd 0 {vdd}
iref 0 iref 100u

* HALF-RATE CLOCK, CMOS EDGES
vck cks 0 pulse(0 {vdd} 0 30p 30p {CK_PERIOD / 2 - 30e-12} {CK_PERIOD})
vckb ckbs 0 pulse({vdd} 0 0 30p 30p {CK_PERIOD / 2 - 30e-12} {CK_PERIOD})
rck cks ck 20
rckb ckbs ckb 20

* TAP DATA AND CODES
{tap_sources(pulsed, vdd)}
{code_sources(codes, vdd)}

xdrv pre_e pre_o main_e main_o post_e post_o ck ckb {codes_bus} iref txp txn vdd 0 driver
xpadp txp tx_p vdd 0 pad
xpadn txn tx_n vdd 0 pad
xcable tx_p tx_n rx_p rx_n cable15
crxp rx_p 0 200f
crxn rx_n 0 200f
rrx rx_p rx_n 100

.tran 2p {t_stop} 0 5p
.control
set num_threads=1
run
wrdata {out_file} v(rx_p)-v(rx_n)
quit
.endc
.end
"""


def dac_deck_text(header, netlist, vdd, codes):
    # DC level at the far end against each tap's code, the other taps at their codes.
    codes_bus = " ".join(f"{tap}{bit}" for tap in TAPS for bit in range(5)) + " term0 term1 term2 term3"
    sweeps = []
    for tap in TAPS:
        sweeps.append("let code = 0")
        sweeps.append("while code < 32")
        for bit in range(5):
            sweeps.append(f"  let level = {vdd} * (floor(code / {2 ** bit}) % 2)")
            sweeps.append(f"  alter v{tap}{bit} dc = $&level")
        sweeps.append("  op")
        sweeps.append("  let level = v(rx_p) - v(rx_n)")
        sweeps.append(f"  echo \"dac_level {TAPS.index(tap)} $&code $&level\"")
        sweeps.append("  let code = code + 1")
        sweeps.append("end")
        for bit in range(5):
            level = vdd if (codes[tap] >> bit) & 1 else 0.0
            sweeps.append(f"alter v{tap}{bit} dc = {level}")
    sweep_text = "\n".join(sweeps)
    return f"""* cadcabledrive tap DAC levels at the far end
.include {header}
.include {netlist}
.include {ROOT / 'spice' / 'driver.spice'}
.include cable15_ladder.spice

vsupply vdd 0 {vdd}
iref 0 iref 100u
vck ck 0 {vdd}
vckb ckb 0 0
vpree pre_e 0 {vdd}
vpreo pre_o 0 {vdd}
vmaine main_e 0 {vdd}
vmaino main_o 0 {vdd}
vposte post_e 0 {vdd}
vposto post_o 0 {vdd}
{code_sources(codes, vdd)}

xdrv pre_e pre_o main_e main_o post_e post_o ck ckb {codes_bus} iref txp txn vdd 0 driver
xpadp txp tx_p vdd 0 pad
xpadn txn tx_n vdd 0 pad
xcable tx_p tx_n rx_p rx_n cable15
rrx rx_p rx_n 100

.control
set num_threads=1
{sweep_text}
quit
.endc
.end
"""


def main():
    bench = spice.bench_env("pulses")
    header, netlist, run_dir, vdd = bench.header, bench.netlist, bench.run_dir, bench.vdd
    with open(ROOT / "codes" / "blocks_tt.toml", "rb") as handle:
        term_code = tomllib.load(handle)["term"]["code"]
    full = {"pre": 31, "main": 31, "post": 31, "term": term_code}

    (run_dir / "cable15_ladder.spice").write_text(cable.without_delay((ROOT / "spice" / "cable15.spice").read_text()))
    t_stop = N_UI * UI + 5e-9
    spice.run(run_dir, "baseline", deck_text(header, netlist, vdd, full, False, run_dir / "baseline.txt", t_stop))
    spice.run(run_dir, "pulsed", deck_text(header, netlist, vdd, full, True, run_dir / "pulsed.txt", t_stop))
    time, base = waveform.read_wrdata(run_dir / "baseline.txt", names=["v"])["v"]
    t_pulsed, v_pulsed = waveform.read_wrdata(run_dir / "pulsed.txt", names=["v"])["v"]
    response = (t_pulsed, v_pulsed - np.interp(t_pulsed, time, base))

    log = spice.run(run_dir, "dac", dac_deck_text(header, netlist, vdd, full))
    levels = np.zeros((len(TAPS), 32))
    seen = np.zeros((len(TAPS), 32), dtype=bool)
    for index, code, level in spice.echoed(log, "dac_level", 3):
        levels[int(index), int(code)] = level
        seen[int(index), int(code)] = True
    if not seen.all():
        raise SystemExit("pulses: the DAC sweep did not report every code")
    # Pre and post are wired to subtract, so their far-end level falls with the code.
    tables = [taps.gain_table((row - row[0]) * np.sign(row[-1] - row[0])) for row in levels]

    # A 1 in the pre stream at slot s is data bit s + 1, and in the post stream bit s - 1.
    bit_time = {tap: (FIRST_UI + SPACING_UI * TAPS.index(tap) + shift) * UI
                for tap, shift in zip(TAPS, (1, 0, -1))}
    t_main, v_main = response
    window = (t_main > bit_time["main"]) & (t_main < bit_time["main"] + 5e-9)
    phase = t_main[window][np.argmax(v_main[window])] - bit_time["main"]
    offsets = np.arange(-PRE_UI, POST_UI + 1) * UI
    samples = {tap: np.interp(bit_time[tap] + phase + offsets, *response) for tap in TAPS}
    found = taps.search_codes(tuple(samples[tap] for tap in TAPS), tuple(tables), cursor=PRE_UI)
    best = found.best

    record = {
        "corner": bench.corner,
        "cursor_delay_ns": 1e9 * phase,
        "samples_mv": {tap: (1e3 * samples[tap]).round(3).tolist() for tap in TAPS},
        "gains": {tap: np.round(table, 4).tolist() for tap, table in zip(TAPS, tables)},
        "codes": {"pre": int(best.pre), "main": int(best.main), "post": int(best.post)},
        "pd_eye_mv": float(1e3 * best.score),
    }
    (run_dir / "codes.json").write_text(json.dumps(record, indent=1))

    print(f"main_cursor_mv = {1e3 * samples['main'][PRE_UI]:.2f}")
    print(f"pd_eye_mv = {1e3 * best.score:.2f}")
    print(f"code_pre = {best.pre}")
    print(f"code_main = {best.main}")
    print(f"code_post = {best.post}")
    print(f"cpu_s = {spice.cpu_seconds():.1f}")


if __name__ == "__main__":
    main()
