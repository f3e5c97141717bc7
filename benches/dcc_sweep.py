#!/usr/bin/env python3

import math
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from cadcabledrive import spice  # noqa: E402

DECK = ROOT / "benches" / "dcc_sweep.sp"
CELLS = ["clkrx", "dcc_delay", "clkbuf", "txout", "bias", "pad", "retime_buf", "retime", "div2"]
CODES = 128
FIGURES = ["clkbuf_edge_ps", "dcc_min_pct", "dcc_max_pct", "dcc_range_pct", "dcc_span_pct", "dcc_max_step_pct",
           "dcc_min_step_pct", "dcc_mid_duty_pct", "dcc_code_50", "dcc_code_50_duty_pct"]
SOLVER = ".option klu noopiter\n"
SOLVER_FROM_NODESETS = ".option klu\n"
DYNAMIC_GMIN_FAILED = "Dynamic gmin stepping failed"
CODE_LINE = re.compile(r"^code (\S+) duty_pct (\S+)\s*$", re.MULTILINE)


def number(text, line):
    try:
        value = float(text)
    except ValueError:
        raise SystemExit(f"dcc_sweep: garbled line: {line}") from None
    if not math.isfinite(value):
        raise SystemExit(f"dcc_sweep: not a finite number: {line}")
    return value


def code_lines(text):
    """The deck's 'code N duty_pct D' lines, which must name every code once and in order."""
    found = CODE_LINE.findall(text)
    codes = [number(code, f"code {code}") for code, _ in found]
    if codes != list(range(CODES)):
        raise SystemExit(f"dcc_sweep: the deck printed {len(found)} code lines, not codes 0 to {CODES - 1} in order")
    for code, duty in found:
        number(duty, f"code {code} duty_pct {duty}")
    return [f"code {code} duty_pct {duty}" for code, duty in found]


def figure_lines(text):
    lines = []
    for name in FIGURES:
        values = re.findall(rf"^{name} = (\S+)\s*$", text, re.MULTILINE)
        if len(values) != 1:
            raise SystemExit(f"dcc_sweep: the deck printed {len(values)} values of {name}")
        number(values[0], f"{name} = {values[0]}")
        lines.append(f"{name} = {values[0]}")
    return lines


def main():
    bench = spice.bench_env("dcc_sweep")
    text = spice.project_deck(DECK, bench.header, bench.netlist, CELLS)
    if text.count(SOLVER) != 1:
        raise SystemExit("dcc_sweep: the deck has no solver line to replace")
    from_nodesets = text.replace(SOLVER, SOLVER_FROM_NODESETS)

    # CODE 0 OPERATING POINT
    op_log, from_op = spice.own_operating_point(bench.run_dir, "dcc_sweep", from_nodesets)

    # SWEEP
    # Where dynamic gmin stepping fails (ff), every code's operating point starts true gmin stepping over
    # from the first guess. From .nodeset lines of the code 0 operating point the direct attempt converged
    # at 97 of the 128 codes instead. At tt and ss dynamic gmin stepping converges, and there the nodesets
    # saved 1% of the CPU time but moved the duty of code 14 at ss by 0.005%, so the deck runs as it stands.
    log = spice.run(bench.run_dir, "dcc_sweep", from_op if DYNAMIC_GMIN_FAILED in op_log else text)

    for line in code_lines(log) + figure_lines(log):
        print(line)
    print(f"cpu_s = {spice.cpu_seconds():.1f}")


if __name__ == "__main__":
    main()
