import importlib.util
from pathlib import Path

import pytest

from cadcabledrive.replay import Strobe

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("rl_bench", ROOT / "benches" / "rl.py")
rl = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(rl)

# code 0 from the reset code, the same with the inputs swapped, then a half step
STROBES = [Strobe(0, 0, 0, 0), Strobe(0, 0, 1, 1), Strobe(0, 1, 1, 1)]


def test_state_numbers():
    assert [rl.state_number(*strobe[:3]) for strobe in STROBES] == [0, 1, 3]
    assert rl.state_number(15, 1, 1) == 63


def test_settling_sorts_swaps_from_code_steps():
    settled = [(0, 0, -201.0), (1, 1, 201.0), (2, 3, 190.0)]
    inputs = [-201.0 + 0.001, 201.0 - 0.004, 190.0 + 0.002]
    worst = rl.settling(STROBES, inputs, settled)
    assert worst["swap"] == pytest.approx(0.004)
    assert worst["code"] == pytest.approx(0.002)


def test_settling_of_the_first_strobe_counts_as_a_code_step():
    worst = rl.settling(STROBES[:1], [-200.5], [(0, 0, -201.0)])
    assert worst == {"code": pytest.approx(0.5), "swap": 0.0}


def test_settled_inputs_in_order():
    text = "settled 0 0 -201.257\nsettled 1 1 201.257\nother\nsettled 2 3 1.5e-01\n"
    assert rl.settled_inputs(text, [0, 1, 3]) == [(0, 0, -201.257), (1, 1, 201.257), (2, 3, 0.15)]


@pytest.mark.parametrize("text", [
    "settled 0 0 -201.257\nsettled 1 1 201.257\n",
    "settled 0 0 -201.257\nsettled 1 2 201.257\nsettled 2 3 0.15\n",
    "settled 0 0 -201.257\nsettled 2 3 0.15\nsettled 1 1 201.257\n",
    "settled 0 0 -201.257\nsettled 1 1 nan\nsettled 2 3 0.15\n",
    "",
])
def test_missing_or_garbled_settled_inputs_fail(text):
    with pytest.raises(SystemExit):
        rl.settled_inputs(text, [0, 1, 3])

