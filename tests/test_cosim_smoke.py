import re
import shutil
import subprocess
from pathlib import Path

import pytest

from cadcabledrive import prbs

ROOT = Path(__file__).resolve().parent.parent
VVP = ROOT / "build" / "cosim" / "lane_cosim.vvp"
DECK = ROOT / "benches" / "cosim_smoke.sp"


def build_vvp(parameters=None):
    VVP.parent.mkdir(parents=True, exist_ok=True)
    command = ["iverilog", "-g2012", "-s", "lane_cosim", "-o", str(VVP)]
    command += [f"-Plane_cosim.{key}={value}" for key, value in (parameters or {}).items()]
    command += sorted(str(path) for path in (ROOT / "rtl").glob("*.sv"))
    subprocess.run(command, check=True)


def run_deck():
    result = subprocess.run(["ngspice", "-b", str(DECK)], cwd=ROOT, capture_output=True, text=True, timeout=300)
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    figures = dict(re.findall(r"^(cosim_\w+) = (\S*)$", result.stdout, re.MULTILINE))
    assert {"cosim_bits", "cosim_errors", "cosim_first_bit"} <= figures.keys(), result.stdout[-2000:]
    return figures


@pytest.fixture(scope="module")
def tools():
    for tool in ("iverilog", "ngspice"):
        assert shutil.which(tool), f"{tool} is not installed"


def test_prbs7_through_d_cosim(tools):
    build_vvp()
    figures = run_deck()
    assert figures["cosim_bits"] == "".join(map(str, prbs.prbs7(64)))
    assert float(figures["cosim_errors"]) == 0
    assert float(figures["cosim_tap_main"]) == 31


def test_deck_counts_errors_on_a_wrong_pattern(tools):
    # PRBS31 starts with 28 zeros, then ones where PRBS7 has none
    build_vvp({"CTRL_RESET": 0x09})
    try:
        figures = run_deck()
    finally:
        build_vvp()
    assert float(figures["cosim_errors"]) > 10


def test_deck_fails_on_a_stream_without_data(tools):
    build_vvp({"CTRL_RESET": 0x04})
    try:
        figures = run_deck()
    finally:
        build_vvp()
    assert float(figures["cosim_errors"]) == 64
