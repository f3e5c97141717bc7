import json
import sys
from pathlib import Path

import pytest
from cocotb_tools.runner import get_results, get_runner

ROOT = Path(__file__).resolve().parent.parent
RTL = sorted(str(path) for path in (ROOT / "rtl").glob("*.sv"))
BUILD = ROOT / "build" / "cocotb"

# the runner hands sys.path to the simulator's Python
for folder in (ROOT, ROOT / "tb"):
    if str(folder) not in sys.path:
        sys.path.insert(0, str(folder))

PRESET = {
    "CTRL_RESET": 0x05,
    "TAP_PRE_RESET": 3,
    "TAP_MAIN_RESET": 22,
    "TAP_POST_RESET": 9,
    "TERM_RESET": 0x1B,
    "DCC_RESET": 0xD1,
}

DEFAULT_CASES = [
    "reset_leaves_no_unknown",
    "reset_values_follow_parameters",
    "registers_write_and_read",
    "word_port_bit_order",
    "word_port_random_words",
    "prbs_patterns",
    "clock_patterns_and_idle",
    "sequencer_to_ready",
]
PRESET_CASES = ["reset_leaves_no_unknown", "reset_values_follow_parameters", "prbs7_from_reset", "sequencer_to_ready"]

# ck80 after (positive) or before (negative) the coincident ck160 edge, in ps
SKEWS = [150, 0, -400, 1200]


def build(name, parameters):
    runner = get_runner("icarus")
    runner.build(
        sources=RTL,
        hdl_toplevel="lane_logic",
        parameters=parameters,
        build_dir=BUILD / name,
        always=True,
    )
    return runner


@pytest.fixture(scope="module")
def default_runner():
    return build("lane_logic", {})


@pytest.fixture(scope="module")
def preset_runner():
    return build("lane_logic_preset", PRESET)


def run_case(runner, name, case, environment):
    results = runner.test(
        test_module="lane_logic_test",
        hdl_toplevel="lane_logic",
        testcase=case,
        build_dir=BUILD / name,
        test_dir=BUILD / name,
        results_xml=str(BUILD / name / f"{case}.xml"),
        extra_env=environment,
        seed=1,
    )
    total, failed = get_results(results)
    assert total == 1, f"{case} did not run"
    assert failed == 0, f"{case} failed, see the log above"


@pytest.mark.parametrize("case", DEFAULT_CASES)
def test_lane_logic(default_runner, case):
    run_case(default_runner, "lane_logic", case, {})


@pytest.mark.parametrize("skew", SKEWS)
def test_word_port_with_clock_skew(default_runner, skew):
    run_case(default_runner, "lane_logic", "word_port_bit_order", {"CK80_DELAY_PS": str(skew)})


@pytest.mark.parametrize("case", PRESET_CASES)
def test_lane_logic_preset(preset_runner, case):
    run_case(preset_runner, "lane_logic_preset", case, {"LANE_RESET_VALUES": json.dumps(PRESET)})
