#!/usr/bin/env python3

import re
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from cadcabledrive import spice  # noqa: E402
from cadcabledrive.replay import compare, read_run, run_rtl  # noqa: E402

LOOP_DECK = ROOT / "benches" / "term_loop.sp"
RL_DECK = ROOT / "benches" / "rl.sp"
CELLS = ["clkrx", "dcc_delay", "clkbuf", "div2", "dff_row", "tspc_mux2", "retime", "retime_buf", "txout",
         "term_replica", "bias", "pad", "strongarm"]
RESET_STATE = (8, 0, 0)     # code, half and swap that the logic holds before its start pulse
SETTLED = re.compile(r"^settled (\d+) (\d+) (-?[0-9.eE+-]+)\s*$", re.MULTILINE)


def state_number(code, half, swap):
    return 4 * code + 2 * half + swap


def settled_inputs(text, states):
    rows = [(int(index), int(state), float(value)) for index, state, value in SETTLED.findall(text)]
    if [row[:2] for row in rows] != [(index, state) for index, state in enumerate(states)]:
        raise SystemExit(f"rl: the rl deck printed {len(rows)} settled inputs for {len(states)} states, or others")
    return rows


def settling(strobes, inputs, settled):
    """Worst distance of the strobed input from its settled value, after a swap and after a code step alone."""
    worst = {"code": 0.0, "swap": 0.0}
    before = RESET_STATE
    for strobe, value, (_, _, reference) in zip(strobes, inputs, settled):
        miss = abs(value - reference)
        if strobe.swap != before[2]:
            worst["swap"] = max(worst["swap"], miss)
        elif (strobe.code, strobe.half) != before[:2]:
            worst["code"] = max(worst["code"], miss)
        before = (strobe.code, strobe.half, strobe.swap)
    return worst


def main():
    bench = spice.bench_env("rl")

    # LOOP
    loop_log = spice.run(bench.run_dir, "loop", spice.project_deck(LOOP_DECK, bench.header, bench.netlist, CELLS))
    run = read_run(loop_log, "term")
    inputs = [float(value) for value in re.findall(r"^decision \d+ .* input_mv (\S+)\s*$", loop_log, re.MULTILINE)]
    if len(inputs) != len(run.strobes):
        raise SystemExit("rl: a decision line has no input difference")
    for line in re.findall(r"^decision .*$", loop_log, re.MULTILINE):
        print(line)

    # REPLAY
    with tempfile.TemporaryDirectory(dir=bench.run_dir) as work:
        rtl = run_rtl("term", [strobe.q for strobe in run.strobes], work)
    mismatches = compare(run, rtl)
    for line in mismatches:
        print(f"replay: {line}")

    # DRIVER AT THE LOOP'S CODE
    if run.code < 0:
        raise SystemExit("rl: the loop printed no code")
    states = [state_number(strobe.code, strobe.half, strobe.swap) for strobe in run.strobes]
    text = spice.project_deck(RL_DECK, bench.header, bench.netlist, CELLS)
    if text.count("set loop_code = 8\n") != 1 or text.count("set states = ( 32 )\n") != 1:
        raise SystemExit("rl: the rl deck has no place for the loop's result")
    text = text.replace("set loop_code = 8\n", f"set loop_code = {run.code}\n")
    text = text.replace("set states = ( 32 )\n", f"set states = ( {' '.join(map(str, states))} )\n")
    rl_log = spice.run(bench.run_dir, "rl", text)
    settled = settled_inputs(rl_log, states)
    worst = settling(run.strobes, inputs, settled)

    for name in ("term_error_pct", "term_ohm", "worst_db", "rl_1g28_db", "side_pf", "side_ohm_low_freq"):
        values = re.findall(rf"^{name} = (\S+)\s*$", rl_log, re.MULTILINE)
        if len(values) != 1:
            raise SystemExit(f"rl: the rl deck printed {len(values)} values of {name}")
        print(f"{name} = {values[0]}")
    for name in ("term_fail", "term_done", "term_strobes", "unresolved"):
        values = re.findall(rf"^{name} = (\S+)\s*$", loop_log, re.MULTILINE)
        if len(values) != 1:
            raise SystemExit(f"rl: the loop deck printed {len(values)} values of {name}")
        print(f"{name} = {values[0]}")
    print(f"term_code = {run.code}")
    print(f"settle_code_uv = {1000 * worst['code']:.1f}")
    print(f"settle_swap_uv = {1000 * worst['swap']:.1f}")
    print(f"replay_strobes = {len(run.strobes)}")
    print(f"replay_mismatches = {len(mismatches)}")
    print(f"cpu_s = {spice.cpu_seconds():.1f}")


if __name__ == "__main__":
    main()
