#!/usr/bin/env python3

import json
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

# the runner hands sys.path to the simulator's Python
for folder in (ROOT, ROOT / "tb"):
    if str(folder) not in sys.path:
        sys.path.insert(0, str(folder))

from cocotb_tools.runner import get_results, get_runner  # noqa: E402

from cadcabledrive import loops  # noqa: E402
from cadcabledrive.spice import cpu_seconds  # noqa: E402

# The tt curves carry every case. The ss and ff curves, whose nearest termination codes
# are far from the mid code, carry the closed loops.
CURVES = {corner: ROOT / "tests" / "cases" / f"logic_curves_{corner}.json" for corner in ("tt", "ss", "ff")}
BUILD = ROOT / "build" / "logic"

# Bias settle is cut from 256 to 16 cycles to keep each case short. The loops do not depend on it.
BIAS_SETTLE = 16
PARAMETERS = {"BIAS_SETTLE": BIAS_SETTLE, "CTRL_RESET": 0x05}  # PRBS7 running from reset

CLOSED_LOOP_CASES = ["nominal", "duty_45", "duty_55", "offset_plus_15mv", "offset_minus_15mv",
                     "offset_plus_10mv", "offset_minus_10mv", "offset_11mv_sink_2mv",
                     "offset_minus_11mv_sink_minus_2mv", "offset_8mv_sink_4mv"]
CASES = CLOSED_LOOP_CASES + [
    "duty_53",
    "dcc_stuck0",
    "dcc_stuck1",
    "term_stuck0",
    "term_stuck1",
    "term_swap_stuck",
    "dcc_stuck_after_check",
    "dcc_stuck0_after_ready",
    "dcc_stuck1_after_ready",
    "open_rext",
    "term_timeout",
    "timeout_zero",
    "override_during_loop",
    "override_stranded_dcc",
    "override_stranded_term",
    "restart_training",
    "reset_during_training",
    "reset_unknowns",
]


def run_case(runner, curves_path, case, build_dir):
    folder = build_dir / case
    folder.mkdir(parents=True, exist_ok=True)
    record_file = folder / f"{case}.json"
    record_file.unlink(missing_ok=True)
    log = folder / "sim.log"
    try:
        xml = runner.test(test_module="logic_test", hdl_toplevel="lane_logic", testcase=case,
                          build_dir=build_dir, test_dir=folder, results_xml=str(folder / "results.xml"),
                          extra_env={"LOOP_CURVES": str(curves_path), "LOOP_RESULTS": str(folder),
                                     "LOOP_BIAS_SETTLE": str(BIAS_SETTLE)},
                          seed=1, log_file=log)
        total, failed = get_results(xml)
    except (Exception, SystemExit) as error:
        return {"ran": False, "passed": False, "note": f"did not run ({error}), see {log}"}
    if total != 1:
        return {"ran": False, "passed": False, "note": f"{total} tests ran, not 1, see {log}"}

    # a test that stopped before writing its record fails
    record = json.loads(record_file.read_text()) if record_file.exists() else {}
    passed = not failed and record.get("passed") is True
    note = "; ".join(record.get("problems", [])) or ("" if passed else f"no record of the checks, see {log}")
    result = {key: value for key, value in record.items() if key not in ("case", "passed", "problems")}
    return {**result, "ran": True, "passed": passed, "note": note}


def run_cases(curves_path, cases, build_dir):
    """{case: {'passed', 'ran', 'note', and the figures the case recorded}} for lane_logic on one curves file."""
    build_dir = Path(build_dir).resolve()
    curves_path = Path(curves_path).resolve()
    try:
        loops.load_curves(curves_path)
    except loops.CurvesError as error:
        return {case: {"ran": False, "passed": False, "note": str(error)} for case in cases}

    build_dir.mkdir(parents=True, exist_ok=True)
    runner = get_runner("icarus")
    try:
        runner.build(sources=sorted((ROOT / "rtl").glob("*.sv")), hdl_toplevel="lane_logic",
                     parameters=PARAMETERS, build_dir=build_dir, always=True, log_file=build_dir / "build.log")
    except (Exception, SystemExit) as error:
        note = f"build failed ({error}), see {build_dir / 'build.log'}"
        return {case: {"ran": False, "passed": False, "note": note} for case in cases}
    return {case: run_case(runner, curves_path, case, build_dir) for case in cases}


def loop_failures(results):
    return sum(not results.get(case, {}).get("passed", False) for case in CLOSED_LOOP_CASES)


def summary(result):
    if not result.get("passed"):
        return "fail: " + result.get("note", "")
    figures = []
    if "dcc_code" in result and "duty_error_pct" in result:
        figures.append(f"dcc code {result['dcc_code']}, duty error {result['duty_error_pct']:+.2f} %")
    if "term_code" in result and "term_ohm" in result:
        figures.append(f"term code {result['term_code']}, {result['term_ohm']:.2f} ohm")
    if "unknown_bits" in result:
        figures.append(f"{result['unknown_bits']} unknown output bits")
    return "pass" + (f" ({'; '.join(figures)})" if figures else "")


def main():
    results = {}
    for corner, path in CURVES.items():
        cases = CASES if corner == "tt" else CLOSED_LOOP_CASES
        for case, result in run_cases(path, cases, BUILD / corner).items():
            results[f"{case} on {corner}"] = result
    ran = sum(result["ran"] for result in results.values())
    failures = sum(not result["passed"] for result in results.values())

    print(f"failures = {failures}")
    unknowns = results["reset_unknowns on tt"].get("unknown_bits")
    if isinstance(unknowns, int):
        print(f"reset_unknowns = {unknowns}")
    else:
        print("reset_unknowns not measured: " + results["reset_unknowns on tt"]["note"])
    print(f"cases = {len(results)}")
    for case, result in results.items():
        print(f"  {case}: {summary(result)}")
    for corner, path in CURVES.items():
        try:
            print(f"curves on {corner}: {path.relative_to(ROOT)}, {loops.load_curves(path).source}")
        except loops.CurvesError as error:
            print(f"curves on {corner}: {error}")
    # this process and the Icarus runs it waited for
    print(f"cpu_s = {cpu_seconds():.1f}")
    if not ran:
        raise SystemExit("logic: no case ran")


if __name__ == "__main__":
    main()
