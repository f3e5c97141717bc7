#!/usr/bin/env python3

import json
import subprocess
import sys
from pathlib import Path
from typing import NamedTuple

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from cadcabledrive import cable, loops, measure, model, prbs, spice, waveform  # noqa: E402

import logic  # noqa: E402

UI = 1.0 / 2.56e9
CK_PERIOD = 2 * UI
T_CK160 = 8 * CK_PERIOD
TAPS = ("pre", "main", "post")
CODE_WIDTHS = {"pre": 5, "main": 5, "post": 5, "term": 4, "dcc": 7}
REGISTERS = {"term": 0x04, "dcc": 0x05, "ctrl": 0x00}
OVERRIDE = {"term": 0x10, "dcc": 0x80}
CTRL_RUN_PRBS7 = 0x05
RTL = ["rtl/prbs_gen.sv", "rtl/regs.sv", "rtl/ser32to16.sv", "rtl/term_loop.sv", "rtl/dcc_loop.sv", "rtl/sequencer.sv",
       "rtl/lane_logic.sv", "benches/lane_words_tb.sv"]
LEVELS = ["spice/ser16to2.spice", "spice/driver.spice", "spice/lane.spice"]
CABLES = {name: cable.read_subcircuit(ROOT / "spice" / f"{name}.spice") for name in ("cable15", "cable18")}

# MODEL ASSUMPTIONS
JITTER_RMS = 1e-12      # random jitter at the far end, s
NOISE_RMS = 1e-3        # noise at the receiver, V
FIRST_CODES = {"pre": 1, "main": 31, "post": 26}  # taps in the calibration decks: the codes trained at tt
# The first pulse run is biased at the codes that the training ended on at each
# corner (the lane bench on commit 963a74f at tt, ss and ff), and at FIRST_CODES
# elsewhere. A search that ends on other codes takes the pulses again at its
# own, so these decide only whether that second run is needed. The 18 dB pulses
# of the model bench are biased at them too.
FIRST_BIAS = {"tt": FIRST_CODES, "ss": {"pre": 1, "main": 31, "post": 27}, "ff": {"pre": 3, "main": 31, "post": 25}}

# PULSE PLAN
# One isolated 1 on each tap over a run of 0s on every tap; the quiet
# stretch before the first pulse gives the baseline.
# The clock starts at t = 0 from the operating point with it stopped, and the extracted block's
# slices take about 25 ns to settle from that start, so the baseline is read 64 to 70 UI in.
SETTLE_UI = 72
SPACING_UI = 48
PRE_UI = 4
POST_UI = 40
PULSE_UI = SETTLE_UI + SPACING_UI * len(TAPS) + 8

# LANE RUN
T_FIRST_EDGE = 3.3e-9   # expected first ck160 edge after reset; the run measures the real one
LAUNCH_MARGIN = 1.5e-9  # least distance between a word change at the flip-flop row and a ck160 edge
T_DATA = 19e-9 + CABLES["cable15"].delay  # far-end data valid from here on
N_BITS = 130            # compared bits, more than one PRBS7 period
T_STOP = T_DATA + (N_BITS + 6) * UI
T_SUPPLY = 10e-9        # the on-chip supply has settled from here on


LEDGER = spice.Ledger()
MODEL_STAGES = ("replica", "dcc curve", "detector", "loops", "clock", "dac tables", "pulses", "search", "eye")


class Clock(NamedTuple):
    dcc_code: int
    duty_pct: float     # time with ck_mux above ckb_mux over the period
    rise_s: float       # a ck_mux rising edge, from the start of the source's period


class Training(NamedTuple):
    term_code: int
    term_ohm: float
    clock: Clock
    codes: dict             # pre, main, post and term
    start: tuple            # bias of the first pulses
    first: tuple            # codes found on the first pulses
    start_tables: tuple     # DAC tables at the bias of the first pulses
    pulses: model.TapPulses
    conditions: model.Conditions
    search: model.Search
    eye: model.StatisticalEye
    loop_failures: int      # closed-loop cases of the RTL on the model that missed, None where only the nominal ran


# DECK PIECES

def pins(name, width, value, vdd):
    """Static code pins, each through a gate's output resistance."""
    lines = []
    for bit in range(width):
        level = vdd if (value >> bit) & 1 else 0.0
        lines.append(f"v{name}{bit} s{name}{bit} 0 {level}")
        lines.append(f"r{name}{bit} s{name}{bit} {name}{bit} 1k")
    return "\n".join(lines)


def set_code(name, width, variable, vdd):
    """Control lines that set the pins made by pins() to the value of a vector."""
    return f"""  let rest = {variable}
  let bit = 0
  while bit < {width}
    let level = {vdd} * (rest - 2 * floor(rest / 2))
    let rest = floor(rest / 2)
    alter v{name}$&bit dc = $&level
    let bit = bit + 1
  end"""


def bus(prefix, width):
    return " ".join(f"{prefix}{bit}" for bit in range(width))


def driver_pins(codes, vdd):
    return "\n".join([pins(tap, 5, codes[tap], vdd) for tap in TAPS] + [pins("term", 4, codes["term"], vdd)])


DRIVER = ("xdrv pre_e pre_o main_e main_o post_e post_o ck_mux ckb_mux "
          + " ".join(bus(tap, 5) for tap in TAPS) + " " + bus("term", 4) + " iref txp txn vdd 0 driver\n"
          "xpadp txp tx_p vdd 0 pad\n"
          "xpadn txn tx_n vdd 0 pad")


def clock_tree(vdd, dcc_code, running=True, retime_out="r"):
    """CKIN through 50 ohm per side into the pads, clkrx, the DCC and clkbuf, with
    clkbuf's retime and divider outputs loaded by their real blocks. With
    retime_out empty the retimer drives the mux slices' data pins."""
    outputs = " ".join(f"{retime_out}{tap}_{side}" for tap in TAPS for side in "eo")
    if running:
        source = (f"vckp ckp_src 0 pulse(0.7 1.1 0 60p 60p {CK_PERIOD / 2 - 60e-12} {CK_PERIOD})\n"
                  f"vckn ckn_src 0 pulse(1.1 0.7 0 60p 60p {CK_PERIOD / 2 - 60e-12} {CK_PERIOD})")
    else:
        source = "vckp ckp_src 0 1.1\nvckn ckn_src 0 0.7"
    tree = f"""{source}
rckp ckp_src ckin_p 50
rckn ckn_src ckin_n 50
{pins("dcc", 7, dcc_code, vdd)}
xpadckp ckp ckin_p vdd 0 pad
xpadckn ckn ckin_n vdd 0 pad
xclkrx ckp ckn ck ckb vdd 0 clkrx
xdcc ck ckb {bus("dcc", 7)} dck dckb vdd 0 dcc_delay
xclkbuf dck dckb ck_mux ckb_mux ck_ret ckb_ret ck_div vdd 0 clkbuf"""
    if not running:
        # A load of gates draws no current at DC, and the dynamic nodes of the
        # retimer and divider have no operating point of their own.
        return tree
    return tree + f"""

* RETIME AND DIVIDER ON THE TREE
vrst rst_src 0 pwl(0 {vdd} 2n {vdd} 2.1n 0)
rrst rst_src rst 100
vlow low_src 0 0
rlowe low_src ret_e 300
rlowo low_src ret_o 300
xretime ret_e ret_o ck_ret ckb_ret {outputs} vdd 0 retime
xdiv640 ck_div rst ck640 ck640b vdd 0 div2
xdiv320 ck640 rst ck320 ck320b vdd 0 div2
xdiv160 ck320 rst ck160 ck160b vdd 0 div2
xdiv80 ck160 rst ck80 ck80b vdd 0 div2"""


CHANNEL_NODES = ("xcable.", "tx_", "rx_")
SWEPT_NODES = tuple(f"x{tap}" for tap in TAPS)


# Every operating point of these decks ends in gmin stepping at ff, so the direct
# Newton attempt is skipped. KLU gave the same replica rows, curve points, clock
# and pulses as Sparse, and the bias core has one operating point since its
# start-up repair.
FAST_OP = ".option klu noopiter"


def far_end(cable_name):
    return f"""xcable tx_p tx_n rx_p rx_n {cable_name}
crxp rx_p 0 200f
crxn rx_n 0 200f
rrx rx_p rx_n 100"""


def includes(header, netlist, cable_name=None):
    lines = [f".include {header}", f".include {netlist}", f".include {ROOT / 'spice' / 'driver.spice'}"]
    if cable_name:
        lines.append(f".include {ROOT / 'spice' / f'{cable_name}.spice'}")
    return "\n".join(lines)


# CALIBRATION CURVES AT THE CORNER

DCC_POINTS = list(range(0, 128, 8)) + [127]
# At ss the period after the second ck_mux rise ends at 2.63 ns for code 0, which a
# 2.6 ns run cut short (a curve point 0.5 % off); the curve deck now fails such a window.
DCC_CURVE_STOP = 2.8e-9
REXT_OHM = 500.0        # bench precision resistor, ten times the termination per side
DETECTOR_HZ = (5e6, 10e6, 15e6)     # the middle one gives the parts, the others check them


def replica_deck(header, netlist, vdd, codes, corner):
    # The replica and REXT against the replica's half code, rep0 being the half
    # leg, and the real termination beside it at the code above, each side held
    # 0.3 V below the supply. REXT is an off-chip pin behind a pad.
    return f"""* cadcabledrive termination replica and termination against the code
{includes(header, netlist)}
.include {ROOT / 'spice' / 'term_replica.spice'}
vsupply vdd 0 {vdd}
iref 0 iref 100u
{clock_tree(vdd, 64, running=False)}
{driver_pins(codes, vdd)}
vhigh high_src 0 {vdd}
{chr(10).join(f"r{tap}{side} high_src b{tap}_{side} 300" for tap in TAPS for side in "eo")}
{chr(10).join(f"xb{tap}_{side} b{tap}_{side} {tap}_{side} vdd 0 retime_buf" for tap in TAPS for side in "eo")}
{DRIVER}
rload tx_p tx_n 100
{pins("rep", 5, 0, vdd)}
{pins("swap", 1, 0, vdd)}
rext vdd rext_pin {REXT_OHM}
xpadrext rext rext_pin vdd 0 pad
xreplica rep1 rep2 rep3 rep4 rep0 swap0 iref rext outp outn vdd 0 term_replica
vrp rp 0 {vdd - 0.3}
vrn rn 0 {vdd - 0.3}
* the output stage with its slices, taps and bias lines off, so that only the termination
* conducts at the pins
xterm 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 rep1 rep2 rep3 rep4 0 0 0 0 0 0 rp rn vdd 0 txout
{"" if corner == "tt" else FAST_OP}
.control
set num_threads=1
let code = 0
while code < {loops.REPLICA_CODES}
{set_code("rep", 5, "code", vdd)}
  op
  let difference = v(outp) - v(outn)
  let ohm = 0.3 / abs(i(vrp))
  echo "replica $&code $&difference $&ohm"
  destroy
  let code = code + 1
end
quit
.endc
.end
"""


def measure_replica(bench, codes):
    """vrep - vext at every half code, and the side resistance at every termination code."""
    # At tt Newton converges from the first guess under Sparse, and not under KLU
    # (6 against 24 CPU s), so the deck keeps Sparse there.
    log = spice.run(bench.run_dir, "replica", replica_deck(bench.header, bench.netlist, bench.vdd, codes, bench.corner))
    rows = spice.echoed(log, "replica", 3)
    if [int(row[0]) for row in rows] != list(range(loops.REPLICA_CODES)):
        raise SystemExit("lane: the replica deck did not report every half code")
    replica = [[int(code), difference] for code, difference, _ in rows]
    term = [[int(code) // 2, ohm] for code, _, ohm in rows if int(code) % 2 == 0]
    return replica, term


def clock_load(header, netlist, vdd, codes, dcc_code):
    """The clock tree at a DCC code, with the retimer and the driver on it, saving the mux clock pins."""
    return f"""{includes(header, netlist)}
vsupply vdd 0 {vdd}
iref 0 iref 100u
{clock_tree(vdd, dcc_code, retime_out="")}
{driver_pins(codes, vdd)}
{DRIVER}
rload tx_p tx_n 100
.save v(ck_mux) v(ckb_mux)"""


def dcc_curve_deck(header, netlist, vdd, codes):
    # The detector compares the means of ck_mux and ckb_mux, so the curve is
    # the duty that gives the same difference of means: 50 % + (mean_p - mean_n) / 2 vdd.
    points = " ".join(str(point) for point in DCC_POINTS)
    return f"""* cadcabledrive DCC curve at the mux clock pins, as the duty detector sees it
{clock_load(header, netlist, vdd, codes, 64)}
{FAST_OP}
.control
set num_threads=1
foreach point {points}
  let trial = $point
{set_code("dcc", 7, "trial", vdd)}
  tran 1p {DCC_CURVE_STOP} 0 5p
  let rise = -1
  meas tran rise when v(ck_mux)={vdd / 2} rise=2
  let until = rise + {CK_PERIOD}
  meas tran mean_p avg v(ck_mux) from=$&rise to=$&until
  meas tran mean_n avg v(ckb_mux) from=$&rise to=$&until
  let duty = 50 + 50 * (mean_p - mean_n) / {vdd}
  if rise < 0 or until > {DCC_CURVE_STOP}
    let duty = -1
  end
  echo "dcc_point $point $&duty"
  destroy
end
quit
.endc
.end
"""


def detector_deck(header, netlist, vdd):
    # The ck side at the clock's mean, with the comparator's gates on avg_p and
    # its strobe low, as between two strobes.
    return f"""* cadcabledrive duty detector sections at the corner
{includes(header, netlist)}
vsupply vdd 0 {vdd}
vck ck 0 dc {vdd / 2} ac 1
vckb ckb 0 dc {vdd / 2}
vstrobe strobe 0 0
xdet ck ckb avg_p avg_n vdd 0 duty_detect
xcmp avg_p avg_n strobe q vdd 0 strongarm
.control
set num_threads=1
ac lin {len(DETECTOR_HZ)} {DETECTOR_HZ[0]} {DETECTOR_HZ[-1]}
let mid = v(xdet.mid_p)
let drawn = -i(vck)
let point = 0
while point < {len(DETECTOR_HZ)}
  let hz = real(frequency[point])
  let mid_re = real(mid[point])
  let mid_im = imag(mid[point])
  let out_re = real(v(avg_p)[point])
  let out_im = imag(v(avg_p)[point])
  let in_re = real(drawn[point])
  let in_im = imag(drawn[point])
  echo "detector_ac $&hz $&mid_re $&mid_im $&out_re $&out_im $&in_re $&in_im"
  let point = point + 1
end
quit
.endc
.end
"""


def measure_detector(bench):
    log = spice.run(bench.run_dir, "detector", detector_deck(bench.header, bench.netlist, bench.vdd))
    rows = spice.echoed(log, "detector_ac", 7)
    if len(rows) != len(DETECTOR_HZ) or any(abs(row[0] / hz - 1) > 1e-6 for row, hz in zip(rows, DETECTOR_HZ)):
        raise SystemExit(f"lane: the detector deck reported {len(rows)} points, not {DETECTOR_HZ} Hz")
    try:
        fits = [loops.detector_parts(hz, complex(*row[1:3]), complex(*row[3:5]), complex(*row[5:7]))
                for hz, row in zip(DETECTOR_HZ, rows)]
    except ValueError as error:
        raise SystemExit(f"lane: {error}")
    # The four parts describe the sections only where the fits agree across the band.
    parts = fits[len(fits) // 2]
    for fit in fits:
        if any(abs(fit[key] / parts[key] - 1) > 0.03 for key in parts):
            raise SystemExit(f"lane: the detector's parts move with frequency: {fits}")
    print(f"detector: r1 {parts['r1']:.0f} ohm, c1 {1e12 * parts['c1']:.3f} pF, r2 {parts['r2']:.0f} ohm, "
          f"c2 {1e12 * parts['c2']:.3f} pF (ac at {bench.corner}, {DETECTOR_HZ[1] / 1e6:.0f} MHz)")
    return parts


def measure_dcc_curve(bench, codes):
    log = spice.run(bench.run_dir, "dcc_curve", dcc_curve_deck(bench.header, bench.netlist, bench.vdd, codes))
    rows = spice.echoed(log, "dcc_point", 2)
    if [int(row[0]) for row in rows] != DCC_POINTS or any(not 20 < row[1] < 80 for row in rows):
        raise SystemExit("lane: the DCC curve deck measured no clean clock at some code")
    return [[int(code), duty] for code, duty in rows]


def clock_deck(header, netlist, vdd, codes, dcc_code):
    # The duty is that of ck_mux - ckb_mux, where the select switches steer.
    return f"""* cadcabledrive clock at the mux pins at the loop's DCC code
{clock_load(header, netlist, vdd, codes, dcc_code)}
{FAST_OP}
.control
set num_threads=1
tran 5p 6.2n 3n 10p
meas tran rise1 when v(ck_mux)={vdd / 2} rise=1
let dck = v(ck_mux) - v(ckb_mux)
meas tran cross1 when dck=0 rise=1
meas tran fall1 when dck=0 fall=1 td=$&cross1
meas tran cross2 when dck=0 rise=1 td=$&fall1
meas tran fall2 when dck=0 fall=1 td=$&cross2
meas tran cross3 when dck=0 rise=1 td=$&fall2
let duty = 100 * ((fall1 - cross1) + (fall2 - cross2)) / (cross3 - cross1)
echo "clock $&duty $&rise1 $&cross1 $&cross3"
quit
.endc
.end
"""


def measure_clock(bench, codes, dcc_code):
    log = spice.run(bench.run_dir, "clock", clock_deck(bench.header, bench.netlist, bench.vdd, codes, dcc_code))
    rows = spice.echoed(log, "clock", 4)
    duty, rise, first, last = rows[-1]
    if len(rows) != 1 or not 0.9 * 2 * CK_PERIOD < last - first < 1.1 * 2 * CK_PERIOD or not 20 < duty < 80:
        raise SystemExit(f"lane: no clean clock at DCC code {dcc_code}")
    return Clock(dcc_code, duty, rise % CK_PERIOD)


# LOOPS ON THE MODEL

def run_loops(bench, codes, cases):
    """The RTL's loops in Icarus around the model, on the curves that this corner's transistors gave."""
    with LEDGER.stage("replica"):
        replica, term = measure_replica(bench, codes)
    with LEDGER.stage("dcc curve"):
        points = measure_dcc_curve(bench, codes)
    with LEDGER.stage("detector"):
        detector = measure_detector(bench)
    # The curve is taken through clkrx at a 50 % input, so its error is in the curve.
    curves = {"source": f"block runs of this lane bench at the {bench.corner} corner", "vdd": bench.vdd,
              "dcc": points, "clkrx_error_pct": 0.0, "detector": detector, "replica": replica, "term_ohm": term}
    path = bench.run_dir / "loop_curves.json"
    path.write_text(json.dumps(curves, indent=1))
    with LEDGER.stage("loops"):
        results = logic.run_cases(path, cases, bench.run_dir / "loops")
    for name in cases:
        print(f"loops: {name}: {logic.summary(results[name])}")
    nominal = results["nominal"]
    if not nominal["passed"]:
        raise SystemExit("lane: the loops found no codes on the model at 50 % input")
    term_code, dcc_code = int(nominal["term_code"]), int(nominal["dcc_code"])
    failures = logic.loop_failures(results) if set(cases) == set(logic.CLOSED_LOOP_CASES) else None
    return term_code, dict(term)[term_code], dcc_code, failures


# TAP DAC LEVELS

def swept_pins(name, width, value, vdd):
    """Code pins that follow the level of node x<name> (the code), each through a gate's output
    resistance, so that a DC sweep of vx<name> steps the code from the last solution."""
    lines = [f"vx{name} x{name} 0 {value}"]
    for bit in range(width):
        bit_of = f"floor(v(x{name})/{2 ** bit}+0.01) - 2*floor(v(x{name})/{2 ** (bit + 1)}+0.005)"
        lines.append(f"b{name}{bit} s{name}{bit} 0 v = {vdd}*({bit_of})")
        lines.append(f"r{name}{bit} s{name}{bit} {name}{bit} 1k")
    return "\n".join(lines)


def dac_deck(header, netlist, vdd, codes):
    # Far-end DC level against each tap's code, the others at their codes,
    # one DC sweep a tap.
    sweeps = []
    for index, tap in enumerate(TAPS):
        sweeps += [f"dc vx{tap} 0 31 1", "let levels = v(rx_p) - v(rx_n)", "let code = 0", "while code < 32",
                   "  let level = levels[code]", f"  echo \"dac_level {index} $&code $&level\"",
                   "  let code = code + 1", "end", "destroy"]
    sweep_text = "\n".join(sweeps)
    pins_text = "\n".join([swept_pins(tap, 5, codes[tap], vdd) for tap in TAPS] + [pins("term", 4, codes["term"], vdd)])
    return f"""* cadcabledrive tap DAC levels at the far end
{includes(header, netlist, "cable15")}
vsupply vdd 0 {vdd}
iref 0 iref 100u
{clock_tree(vdd, 64, running=False)}
{pins_text}
vhigh high_src 0 {vdd}
{chr(10).join(f"r{tap}{side} high_src b{tap}_{side} 300" for tap in TAPS for side in "eo")}
{chr(10).join(f"xb{tap}_{side} b{tap}_{side} {tap}_{side} vdd 0 retime_buf" for tap in TAPS for side in "eo")}
{DRIVER}
{far_end("cable15")}
.control
set num_threads=1
option klu
{sweep_text}
quit
.endc
.end
"""


def dac_tables(bench, codes):
    # At ff and -40 C every point of the sweep fell back to gmin stepping.
    # Newton from ngspice's own first guess does not converge where an on
    # nfet holds a node low against a weak load, and each point starts from
    # that guess. Nodesets of the circuit's operating point took the ff deck
    # from 66 to 19 CPU s with every level within 10 uV. The channel's nodes
    # get none, because nodesets there moved the far-end level by 0.9 mV.
    # The sweeps run on KLU (22 against 13 CPU s at ff) and the operating point on
    # Sparse, which is faster there. KLU refuses a nodeset on a node that has no
    # matrix entry of its own, such as the swept code nodes, so those get none.
    log = spice.run_from_operating_point(bench.run_dir, "dac", dac_deck(bench.header, bench.netlist, bench.vdd, codes),
                                         skip=CHANNEL_NODES + SWEPT_NODES)
    levels = np.full((len(TAPS), 32), np.nan)
    for index, code, level in spice.echoed(log, "dac_level", 3):
        levels[int(index), int(code)] = level
    if not np.all(np.isfinite(levels)):
        raise SystemExit("lane: the DAC sweep did not report every code")
    # Pre and post are wired to subtract, so their far-end level falls with the code.
    return {tap: np.abs(row - row[0]) for tap, row in zip(TAPS, levels)}


# PULSE RESPONSES

def data_pwl(bits, first_change, vdd, edge=40e-12):
    points = [(0.0, bits[0] * vdd)]
    for index in range(1, len(bits)):
        if bits[index] != bits[index - 1]:
            when = first_change + (index - 1) * CK_PERIOD
            points.append((when - edge / 2, bits[index - 1] * vdd))
            points.append((when + edge / 2, bits[index] * vdd))
    return "pwl(" + " ".join(f"{when:.5e} {level:.4g}" for when, level in points) + ")"


def pulse_slot(tap):
    return SETTLE_UI + SPACING_UI * TAPS.index(tap)


def pulse_deck(header, netlist, vdd, codes, clock, cable_name, out_file):
    # The retimer changes e just after ck_mux falls and o just after it rises,
    # so each settles while its branch is deselected; the sources do the same
    # on the ck_mux phase that the DCC search measured.
    high = clock.duty_pct / 100 * CK_PERIOD
    change = {"e": clock.rise_s + high + 0.12e-9, "o": clock.rise_s + CK_PERIOD + 0.12e-9}
    sources = []
    for tap in TAPS:
        serial = np.zeros(PULSE_UI, dtype=int)
        serial[pulse_slot(tap)] = 1
        for side, stream in (("e", serial[0::2]), ("o", serial[1::2])):
            sources.append(f"v{tap}{side} s{tap}_{side} 0 {data_pwl(stream, change[side], vdd)}")
            sources.append(f"r{tap}{side} s{tap}_{side} b{tap}_{side} 300")
            sources.append(f"xb{tap}_{side} b{tap}_{side} {tap}_{side} vdd 0 retime_buf")
    # the post pulse's window closes POST_UI after its slot, which opens within one clock period
    t_stop = (pulse_slot("post") + POST_UI + 2) * UI + CK_PERIOD + CABLES[cable_name].delay
    return f"""* cadcabledrive tap pulse responses through {cable_name}
{includes(header, netlist, cable_name)}
vsupply vdd 0 {vdd}
iref 0 iref 100u
{clock_tree(vdd, clock.dcc_code)}
{driver_pins(codes, vdd)}
{chr(10).join(sources)}
{DRIVER}
{far_end(cable_name)}
.save v(rx_p) v(rx_n) v(ck_mux)
{FAST_OP}
.tran 2p {t_stop} 0 10p
.control
set num_threads=1
run
wrdata {out_file} v(rx_p)-v(rx_n) v(ck_mux)
quit
.endc
.end
"""


def take_pulses(bench, codes, clock, cable_name, tables):
    name = f"pulses_{cable_name}_{codes['pre']}_{codes['main']}_{codes['post']}"
    out = bench.run_dir / f"{name}.txt"
    spice.run(bench.run_dir, name, pulse_deck(bench.header, bench.netlist, bench.vdd, codes, clock, cable_name, out))
    traces = waveform.read_wrdata(out, names=["v", "ck_mux"])
    time, v = traces["v"]
    delay = CABLES[cable_name].delay

    # Each bit slot opens at the ck_mux edge that selects it; the pulse of a
    # data bit is read from PRE_UI before to POST_UI after that slot's edge.
    rise = measure.rising_edges(*traces["ck_mux"], bench.vdd / 2)
    rise = rise[rise > 3e-9]
    slot_zero = rise[0] - CK_PERIOD * np.floor(rise[0] / CK_PERIOD)
    quiet = slot_zero + delay + np.array([SETTLE_UI - 8, SETTLE_UI - 2]) * UI
    window = (time >= quiet[0]) & (time < quiet[1])
    baseline = float(np.mean(v[window]))

    # A 1 in the pre stream at slot s is data bit s + 1, and in the post stream bit s - 1.
    grid = np.arange(-PRE_UI * UI, POST_UI * UI, UI / 32)
    pulses = {}
    for tap, shift in zip(TAPS, (1, 0, -1)):
        start = slot_zero + delay + (pulse_slot(tap) + shift) * UI
        if start + grid[-1] > time[-1]:
            raise SystemExit(f"lane: the {tap} pulse runs past the end of {name}")
        pulses[tap] = np.interp(start + grid, time, v) - baseline
    path = bench.run_dir / f"{name}.pulse"
    model.write_pulses(path, grid, pulses["pre"], pulses["main"], pulses["post"])
    return model.read_pulses(path, tuple(codes[tap] for tap in TAPS), tuple(tables[tap] for tap in TAPS))


# TRAINING

def biased_pulses(bench, codes, clock):
    with LEDGER.stage("dac tables"):
        tables = dac_tables(bench, codes)
    with LEDGER.stage("pulses"):
        return take_pulses(bench, codes, clock, "cable15", tables)


def pulse_bias(codes):
    """Each tap at its code, but at least 1: a tap at code 0 has no pulse to scale."""
    return {tap: max(code, 1) for tap, code in zip(TAPS, codes)}


class Calibration(NamedTuple):
    term_code: int
    term_ohm: float
    clock: Clock
    conditions: model.Conditions
    loop_failures: int      # closed-loop cases of the RTL on the model that missed, None where only the nominal ran


def calibrate(bench, loop_cases):
    term_code, term_ohm, dcc_code, loop_failures = run_loops(bench, dict(FIRST_CODES, term=8), loop_cases)
    with LEDGER.stage("clock"):
        clock = measure_clock(bench, dict(FIRST_CODES, term=term_code), dcc_code)
    conditions = model.Conditions(ui=UI, jitter_rms=JITTER_RMS, noise_rms=NOISE_RMS,
                                  duty_error_pct=clock.duty_pct - 50.0)
    return Calibration(term_code, term_ohm, clock, conditions, loop_failures)


def train(bench, calibration):
    term_code, term_ohm, clock, conditions, loop_failures = calibration

    # first pass at the corner's bias, second at the codes that the first found
    start = FIRST_BIAS.get(bench.corner, FIRST_CODES)
    pulses = biased_pulses(bench, dict(start, term=term_code), clock)
    with LEDGER.stage("search"):
        search = model.search_codes(pulses, conditions)
    first, start_tables = search.best.codes, pulses.tables
    if pulse_bias(first) != start:
        pulses = biased_pulses(bench, dict(pulse_bias(first), term=term_code), clock)
        with LEDGER.stage("search"):
            search = model.search_codes(pulses, conditions)
    with LEDGER.stage("eye"):
        eye = model.statistical_eye(pulses, search.best.codes, conditions)
    return Training(term_code, term_ohm, clock, dict(zip(TAPS, search.best.codes), term=term_code),
                    tuple(start[tap] for tap in TAPS), first, start_tables, pulses, conditions, search, eye,
                    loop_failures)


def register_writes(training, path):
    writes = model.register_writes(tuple(training.codes[tap] for tap in TAPS))
    writes.append((REGISTERS["term"], OVERRIDE["term"] | training.term_code))
    writes.append((REGISTERS["dcc"], OVERRIDE["dcc"] | training.clock.dcc_code))
    writes.append((REGISTERS["ctrl"], CTRL_RUN_PRBS7))
    path.write_text("".join(f"write {address:02x} {data:02x}\n" for address, data in writes))


def write_model_record(path, training):
    eye = training.eye
    ones, zeros = eye.contour()
    record = {"search": training.search.as_dict(), "eye": eye.as_dict(), "first_codes": list(training.first),
              "taken": list(training.pulses.taken), "phases_ui": eye.phases.tolist(), "ber": eye.ber.tolist(),
              "contour_ones_v": ones.tolist(), "contour_zeros_v": zeros.tolist()}
    path.write_text(json.dumps(record, indent=1))


def report_loops(calibration, corner):
    clock = calibration.clock
    print(f"corner {corner}: the loops on the model chose termination code {calibration.term_code} "
          f"({calibration.term_ohm:.1f} ohm per side in transistors) and DCC code {clock.dcc_code} "
          f"(ck_mux - ckb_mux duty {clock.duty_pct:.2f} % in transistors for a 50 % input)")


def report_training(training, corner):
    clock = training.clock
    report_loops(training, corner)
    start = "/".join(str(code) for code in training.start)
    first = "/".join(str(code) for code in training.first)
    taken = "/".join(str(code) for code in training.pulses.taken)
    second = "taken again at" if taken != start else "kept at"
    print(f"model: pulses of the transistor driver through the cable at the corner, first at codes "
          f"{start}, whose search gave {first}; the final pulses were {second} {taken}")
    for line in training.search.report().splitlines() + training.eye.report().splitlines():
        print(f"model: {line}")
    print(f"code_pre = {training.codes['pre']}")
    print(f"code_main = {training.codes['main']}")
    print(f"code_post = {training.codes['post']}")
    print(f"code_term = {training.term_code}")
    print(f"code_dcc = {clock.dcc_code}")
    print(f"dcc_duty_pct = {clock.duty_pct:.3f}")
    if training.loop_failures is not None:
        print(f"loop_failures = {training.loop_failures}")
    print(f"stat_eye_height_mv = {training.eye.height_mv:.2f}")
    print(f"stat_eye_width_ui = {training.eye.width_ui:.3f}")


# LANE TRANSIENT

def logic_words(run_dir, writes):
    vvp = run_dir / "lane_words.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(vvp), "-s", "lane_words"] + [str(ROOT / path) for path in RTL],
                   check=True)
    text = subprocess.run(["vvp", "-n", str(vvp), f"+writes={writes}"], check=True, capture_output=True,
                          text=True).stdout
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

    # The idle half words before the first PRBS word are left out, so the row
    # captures the first PRBS word on the first ck160 edge.
    busy = [index for index, word in enumerate(words) if word]
    if not busy:
        raise SystemExit("lane: the logic sent no PRBS word")
    if busy[0] == 0:
        raise SystemExit("lane: the logic sent data before its register writes")
    words = words[busy[0]:]
    last = int((T_STOP - T_FIRST_EDGE) / T_CK160)
    if len(words) <= last:
        raise SystemExit(f"lane: the logic printed {len(words)} words after its writes, {last + 1} are needed")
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


def lane_deck(run_dir, vdd, words, changes, registers, header, netlist):
    levels = "\n".join(f".include {ROOT / path}" for path in LEVELS)
    codes_bus = " ".join(bus(name, width) for name, width in CODE_WIDTHS.items())
    code_pins = "\n".join(pins(name, width, registers[name], vdd) for name, width in CODE_WIDTHS.items())
    return f"""* cadcabledrive lane, PRBS7 through the 15 dB cable
.include {header}
.include {netlist}
{levels}
.include {ROOT / 'spice' / 'cable15.spice'}

* SUPPLY THROUGH ITS PADS AND BOND WIRES
vsupply vsup 0 {vdd}
rpkgp vsup pkgp 0.5
lpkgp pkgp vdd 1n
rpkgn vss pkgn 0.5
lpkgn pkgn 0 1n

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
{word_sources(words, changes, vdd)}
{code_pins}

* LANE
xlane ckin_p ckin_n {bus("w", 16)} rst iref {codes_bus} tx_p tx_n ck160 ck80 vdd vss lane

* CABLE AND FAR END
{far_end("cable15")}

* KLU took the ff lane from 457 to 235 CPU s; the eye moved by 0.08 mV and 0.003 UI.
* Without the direct Newton attempt its operating point gave the same waveform, 3 % sooner at tt.
.save v(rx_p) v(rx_n) i(vsupply) v(ck160) v(vdd) v(vss)
.option klu noopiter
.tran 5p {T_STOP} 0 20p
.control
set num_threads=1
run
wrdata {run_dir / 'far.txt'} v(rx_p)-v(rx_n) i(vsupply) v(ck160) v(vdd)-v(vss)
quit
.endc
.end
"""


def run_lane(bench, training):
    writes = bench.run_dir / "register_writes.txt"
    register_writes(training, writes)
    words, registers = logic_words(bench.run_dir, writes)
    expected = dict(training.codes, dcc=training.clock.dcc_code)
    if registers != expected:
        raise SystemExit(f"lane: the logic holds codes {registers}, the training wrote {expected}")
    changes = word_changes(words)
    spice.run(bench.run_dir, "lane", lane_deck(bench.run_dir, bench.vdd, words, changes, registers,
                                               bench.header, bench.netlist), timeout_s=6000)

    far = waveform.read_wrdata(bench.run_dir / "far.txt", names=["vdiff", "isupply", "ck160", "supply"])
    time, vdiff = far["vdiff"]
    _, isupply = far["isupply"]
    _, supply = far["supply"]
    edges = measure.rising_edges(*far["ck160"], bench.vdd / 2)
    margin = measure.launch_margin(edges, changes)
    if margin < LAUNCH_MARGIN:
        raise SystemExit(f"lane: a word changed {1e9 * margin:.2f} ns from a ck160 edge of the transistors")

    found, rotation, sent = measure.align_pattern(time, vdiff, prbs.prbs7(127), UI, T_DATA, N_BITS)
    opening = measure.eye(time, vdiff, sent, UI, T_DATA, found.latency, found.phase)
    power = measure.power_mw(time, isupply, bench.vdd, T_DATA, time[-1])
    settled = time >= T_SUPPLY
    ripple = 1e3 * float(supply[settled].max() - supply[settled].min())
    return registers, edges, margin, found, rotation, sent, opening, power, ripple


def stretch_18db(bench, calibration, tables):
    # The 18 dB cable gets taps of its own, searched on its own pulses. The DAC
    # tables are ratios of DC levels, which a linear cable leaves as they are.
    codes = dict(FIRST_BIAS.get(bench.corner, FIRST_CODES), term=calibration.term_code)
    with LEDGER.stage("18 dB pulses"):
        pulses = take_pulses(bench, codes, calibration.clock, "cable18", dict(zip(TAPS, tables)))
    with LEDGER.stage("18 dB search"):
        search = model.search_codes(pulses, calibration.conditions)
        stretch = model.statistical_eye(pulses, search.best.codes, calibration.conditions)
    print(f"model: 18 dB cable, pulses at codes {'/'.join(str(codes[tap]) for tap in TAPS)}, "
          f"codes {'/'.join(str(code) for code in search.best.codes)}, "
          f"eye height at 1e-12 {stretch.height_mv:.2f} mV (estimate)")
    print(f"eye_width_18db_ui = {stretch.width_ui:.3f}")


def main():
    if len(sys.argv) != 2 or sys.argv[1] not in ("model", "train", "lane"):
        raise SystemExit("usage: lane.py model|train|lane")
    mode = sys.argv[1]
    bench = spice.bench_env("lane" if mode == "lane" else "model")
    print(spice.origin_line(bench.netlist))

    # MODEL BENCH
    # The sign-off's model bench runs every closed-loop case and the 18 dB cable.
    # The 15 dB taps and their statistical eye are the lane bench's, so the model
    # bench takes no 15 dB pulses; "train" (make train) adds them.
    if mode in ("model", "train"):
        calibration = calibrate(bench, logic.CLOSED_LOOP_CASES)
        if mode == "train":
            training = train(bench, calibration)
            report_training(training, bench.corner)
            tables = training.start_tables
            write_model_record(bench.run_dir / "model.json", training)
        else:
            report_loops(calibration, bench.corner)
            print(f"code_term = {calibration.term_code}")
            print(f"code_dcc = {calibration.clock.dcc_code}")
            print(f"dcc_duty_pct = {calibration.clock.duty_pct:.3f}")
            print(f"loop_failures = {calibration.loop_failures}")
            with LEDGER.stage("dac tables"):
                levels = dac_tables(bench, dict(FIRST_BIAS.get(bench.corner, FIRST_CODES),
                                                term=calibration.term_code))
            tables = tuple(levels[tap] for tap in TAPS)
        stretch_18db(bench, calibration, tables)
        print(f"cpu by stage: {LEDGER.report()}")
        print(f"cpu_s = {spice.cpu_seconds():.1f}")
        return

    # LANE BENCH
    # The lane needs only the codes of the nominal case; loop_failures is the model bench's row.
    training = train(bench, calibrate(bench, ["nominal"]))
    report_training(training, bench.corner)

    with LEDGER.stage("lane transient"):
        registers, edges, margin, found, rotation, sent, opening, power, ripple = run_lane(bench, training)
    period = np.roll(np.array(prbs.prbs7(127)), -rotation)
    modelled = model.deterministic_eye(training.pulses, training.search.best.codes, period,
                                       training.conditions)
    error_pct = 100 * abs(modelled.height_mv - opening.height_mv) / abs(opening.height_mv)
    write_model_record(bench.run_dir / "model.json", training)
    (bench.run_dir / "lane.json").write_text(json.dumps({
        "corner": bench.corner, "rotation": rotation, "latency": found.latency, "phase": found.phase,
        "eye_phase": opening.phase, "t_data": T_DATA, "ui": UI, "bits": N_BITS, "codes": registers,
        "model_phase_ui": modelled.phase_ui}, indent=1))

    print(f"codes written through the register port: pre {registers['pre']} main {registers['main']} "
          f"post {registers['post']} term {registers['term']} dcc {registers['dcc']}")
    print(f"logic: half words from the RTL in Icarus, placed between the transistor ck160 edges "
          f"(first edge at {1e9 * edges[0]:.2f} ns, word changes at least {1e9 * margin:.2f} ns from an edge)")
    print(f"cable: the 15 dB ladder and its {1e9 * CABLES['cable15'].delay:.1f} ns lossless line; "
          f"bits compared from {1e9 * T_DATA:.1f} ns")
    print(f"alignment: PRBS7 rotated by {rotation} bits, sampled {found.phase:.2f} UI into each bit; "
          f"eye taken at a 0 V slicer, best phase {opening.phase:.2f} UI")
    print(f"model: deterministic eye of the same {N_BITS} bits, jitter and noise off, "
          f"{modelled.height_mv:.2f} mV and {modelled.width_ui:.3f} UI")
    print(f"errors = {found.errors}")
    print(f"bits = {found.bits}")
    print(f"eye_height_mv = {opening.height_mv:.2f}")
    print(f"eye_width_ui = {opening.width_ui:.3f}")
    print(f"model_eye_height_mv = {modelled.height_mv:.2f}")
    print(f"model_error_pct = {error_pct:.2f}")
    print(f"power_mw = {power:.2f}")
    print(f"supply_ripple_mv = {ripple:.2f}")
    print(f"cpu by stage: {LEDGER.report()}; model part {LEDGER.total(MODEL_STAGES):.1f} s")
    print(f"cpu_s = {spice.cpu_seconds():.1f}")


if __name__ == "__main__":
    main()
