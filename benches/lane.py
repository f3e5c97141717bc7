#!/usr/bin/env python3

import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from cadcabledrive import cable, measure, prbs, spice, waveform  # noqa: E402

UI = 1.0 / 2.56e9
CK_PERIOD = 2 * UI
T_CK160 = 8 * CK_PERIOD
RTL = ["rtl/prbs_gen.sv", "rtl/regs.sv", "rtl/ser32to16.sv", "rtl/lane_logic.sv", "benches/lane_words_tb.sv"]
LEVELS = ["spice/ser16to2.spice", "spice/driver.spice", "spice/lane.spice"]
CODE_WIDTHS = {"pre": 5, "main": 5, "post": 5, "term": 4, "dcc": 7}
# Integration method by corner: with the trapezoidal rule the ss run crawled at
# 1e-16 s steps for minutes at a time, and with gear the tt run did
# (doc/notes/lane-bench-speed.md).
METHOD = {"ss": "gear"}

# RUN LENGTH
T_FIRST_EDGE = 3.3e-9   # expected first ck160 edge after reset; the run measures the real one
LAUNCH_MARGIN = 1.5e-9  # least distance between a word change at the flip-flop row and a ck160 edge
T_DATA = 19e-9          # far-end data valid from here on (reset and pipeline fill)
N_BITS = 130            # compared bits, more than one PRBS7 period
T_STOP = T_DATA + (N_BITS + 6) * UI


def load_codes():
    codes = {}
    for name in ("taps_tt.toml", "blocks_tt.toml"):
        with open(ROOT / "codes" / name, "rb") as handle:
            codes.update(tomllib.load(handle))
    return codes


def logic_words(run_dir, codes):
    vvp = run_dir / "lane_words.vvp"
    params = {
        "TAP_PRE_RESET": codes["taps"]["pre"],
        "TAP_MAIN_RESET": codes["taps"]["main"],
        "TAP_POST_RESET": codes["taps"]["post"],
        "TERM_RESET": codes["term"]["code"],
        "DCC_RESET": codes["dcc"]["code"],
    }
    command = ["iverilog", "-g2012", "-o", str(vvp), "-s", "lane_words"]
    command += [f"-Plane_words.{key}={value}" for key, value in params.items()]
    command += [str(ROOT / path) for path in RTL]
    subprocess.run(command, check=True)
    text = subprocess.run(["vvp", "-n", str(vvp)], check=True, capture_output=True, text=True).stdout
    (run_dir / "lane_words.log").write_text(text)

    words, registers = [], None
    for line in text.splitlines():
        parts = line.split()
        if parts[:1] == ["word"]:
            if len(parts) != 3 or int(parts[1]) != len(words) or any(mark in parts[2] for mark in "xzXZ"):
                raise SystemExit(f"lane: bad word line from the logic: {line}")
            words.append(int(parts[2], 16))
        elif parts[:1] == ["codes"]:
            if len(parts) != 6:
                raise SystemExit(f"lane: bad codes line from the logic: {line}")
            registers = dict(zip(CODE_WIDTHS, (int(part) for part in parts[1:])))
    if not words or registers is None:
        raise SystemExit("lane: the logic printed no words or no codes")

    # The idle half words of the reset synchronisers and the 32:16 pipeline are
    # left out, so the row captures the first PRBS word on the first ck160 edge.
    busy = [index for index, word in enumerate(words) if word]
    if not busy or busy[0] == 0:
        raise SystemExit("lane: the logic sent no idle word before its first data")
    words = words[busy[0]:]
    last = int((T_STOP - T_FIRST_EDGE) / T_CK160)
    if len(words) <= last:
        raise SystemExit(f"lane: the logic printed {len(words)} words after reset, {last + 1} are needed")
    return words[:last], registers


def word_changes(words):
    # Word k reaches the flip-flop row in the middle of the ck160 cycle before edge k.
    return [T_FIRST_EDGE + (index - 0.5) * T_CK160 for index in range(1, len(words))]


def word_sources(words, changes, vdd, edge=80e-12):
    lines = []
    for bit in range(16):
        levels = [(word >> bit) & 1 for word in words]
        points = [(0.0, levels[0] * vdd)]
        for index, when in enumerate(changes, start=1):
            if levels[index] != levels[index - 1]:
                points.append((when - edge / 2, levels[index - 1] * vdd))
                points.append((when + edge / 2, levels[index] * vdd))
        text = " ".join(f"{when:.6e} {level:.4g}" for when, level in points)
        lines.append(f"vw{bit} sw{bit} 0 pwl({text})")
        lines.append(f"rw{bit} sw{bit} w{bit} 300")
    return "\n".join(lines)


def bus(prefix, width):
    return " ".join(f"{prefix}{bit}" for bit in range(width))


def lane_deck(run_dir, vdd, corner, words, changes, registers, header, netlist):
    levels = "\n".join(f".include {ROOT / path}" for path in LEVELS)
    codes_bus = " ".join(bus(name, width) for name, width in CODE_WIDTHS.items())

    # Ideal sources reach every pin through a gate's output resistance; an ideal
    # source straight onto a gate stalls the time step on its own branch current.
    drive = [word_sources(words, changes, vdd)]
    for name, width in CODE_WIDTHS.items():
        for bit in range(width):
            level = vdd if (registers[name] >> bit) & 1 else 0.0
            drive.append(f"v{name}{bit} s{name}{bit} 0 {level}")
            drive.append(f"r{name}{bit} s{name}{bit} {name}{bit} 1k")
    drive = "\n".join(drive)

    return f"""* cadcabledrive lane, PRBS7 through the 15 dB cable
.include {header}
.include {netlist}
{levels}
.include {run_dir / 'cable15_ladder.spice'}

* SUPPLY THROUGH ITS PADS
* Bond wire and pad resistance only: with 1 nH in each wire the transient
* stalled at start-up (doc/notes/lane-bench-speed.md).
vsupply vsup 0 {vdd}
rpkgp vsup vdd 0.5
rpkgn vss 0 0.5

* CLOCK, 50 OHM PER SIDE, 60 PS EDGES
vckp ckp_src 0 pulse(0.7 1.1 0 60p 60p {CK_PERIOD / 2 - 60e-12} {CK_PERIOD})
vckn ckn_src 0 pulse(1.1 0.7 0 60p 60p {CK_PERIOD / 2 - 60e-12} {CK_PERIOD})
rckp ckp_src ckin_p 50
rckn ckn_src ckin_n 50

* BIAS AND RESET
iref 0 iref 100u
vrst rst_src 0 pwl(0 {vdd} 2n {vdd} 2.1n 0)
rrst rst_src rst 100

* LOGIC
* The half words and register codes come from the RTL in Icarus
* (lane_words.log). Each half word reaches the flip-flop row in the middle of
* the ck160 cycle before the edge that captures it, and the bench checks that
* against the transistor ck160 after the run.
{drive}

* LANE
xlane ckin_p ckin_n {bus("w", 16)} rst iref {codes_bus} tx_p tx_n ck160 ck80 vdd vss lane

* CABLE AND FAR END
* The cable's ladder without its lossless delay lines (doc/notes/lane-bench-speed.md)
xcable tx_p tx_n rx_p rx_n cable15
crxp rx_p 0 200f
crxn rx_n 0 200f
rrx rx_p rx_n 100

.options abstol=1e-10 method={METHOD.get(corner, "trap")}
.tran 5p {T_STOP} 0 20p
.control
set num_threads=1
run
wrdata {run_dir / 'far.txt'} v(rx_p)-v(rx_n) i(vsupply) v(ck160)
quit
.endc
.end
"""


def main():
    bench = spice.bench_env("lane")
    header, netlist, run_dir, vdd = bench.header, bench.netlist, bench.run_dir, bench.vdd

    codes = load_codes()
    words, registers = logic_words(run_dir, codes)
    changes = word_changes(words)
    ladder = cable.without_delay((ROOT / "spice" / "cable15.spice").read_text())
    (run_dir / "cable15_ladder.spice").write_text(ladder)
    spice.run(run_dir, "lane", lane_deck(run_dir, vdd, bench.corner, words, changes, registers, header, netlist), timeout_s=6000)

    far = waveform.read_wrdata(run_dir / "far.txt", names=["vdiff", "isupply", "ck160"])
    time, vdiff = far["vdiff"]
    _, isupply = far["isupply"]
    edges = measure.rising_edges(*far["ck160"], vdd / 2)
    margin = measure.launch_margin(edges, changes)
    if margin < LAUNCH_MARGIN:
        raise SystemExit(f"lane: a word changed {1e9 * margin:.2f} ns from a ck160 edge of the transistors")

    # PRBS7 repeats every 127 bits, so the alignment is a rotation of one period.
    period = np.array(prbs.prbs7(127))
    trials = []
    for rotation in range(127):
        sent = np.resize(np.roll(period, -rotation), N_BITS)
        trials.append((measure.align_and_count(time, vdiff, sent, UI, T_DATA, N_BITS, latency=0), rotation, sent))
    found, rotation, sent = min(trials, key=lambda trial: trial[0].errors)
    opening = measure.eye(time, vdiff, sent, UI, T_DATA, found.latency, found.phase)
    power = measure.power_mw(time, isupply, vdd, T_DATA, time[-1])

    print("netlist: every block from its schematic, with junction areas and estimated wire loads")
    print(f"codes from the register block: pre {registers['pre']} main {registers['main']} "
          f"post {registers['post']} term {registers['term']} dcc {registers['dcc']}")
    print(f"logic: half words from the RTL in Icarus, placed between the transistor ck160 edges "
          f"(first edge at {1e9 * edges[0]:.2f} ns, word changes at least {1e9 * margin:.2f} ns from an edge)")
    print("cable: the 15 dB ladder without its 14.9 ns lossless delay line, so far-end times are 14.9 ns early")
    print(f"alignment: PRBS7 rotated by {rotation} bits, sampled {found.phase:.2f} UI into each bit")
    print(f"errors = {found.errors}")
    print(f"bits = {found.bits}")
    print(f"eye_height_mv = {opening.height_mv:.2f}")
    print(f"eye_width_ui = {opening.width_ui:.3f}")
    print(f"power_mw = {power:.2f}")
    print(f"cpu_s = {spice.cpu_seconds():.1f}")


if __name__ == "__main__":
    main()
