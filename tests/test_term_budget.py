import importlib.util
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("term_budget", ROOT / "tools" / "term_budget.py")
budget = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(budget)

# 10 mV a half code, crossing between half codes 16 and 17
INPUTS = (np.arange(32) - 16.4) * 10e-3


def log_text(codes=range(16)):
    return "".join(f"replica {code} {INPUTS[2 * code]:.6g} {INPUTS[2 * code + 1]:.6g} {60 - code}\n" for code in codes)


@pytest.mark.parametrize("offset, sink, code", [
    (0.0, 0.0, 8),
    (15e-3, 0.0, 8),        # searches end on 14 and 17
    (0.0, 12e-3, 8),        # both on 15
    (0.0, -25e-3, 9),       # both on 18
    (0.0, 40e-3, 6),        # both on 12
])
def test_loop_codes(offset, sink, code):
    assert budget.loop_codes(INPUTS, np.array([offset]), np.array([sink]))[0] == code


def test_search_ends_on_the_last_half_code_below_the_threshold():
    assert budget.search(INPUTS, np.array([-15e-3, 15e-3, -1.0, 1.0])).tolist() == [14, 17, 0, 31]


def test_read_curves_and_errors():
    inputs, side = budget.read_curves("junk\n" + log_text())
    assert np.allclose(inputs, INPUTS, atol=1e-9)
    assert budget.errors_pct(side, np.array([10, 12])).tolist() == pytest.approx([0.0, 4.0])


@pytest.mark.parametrize("text", [
    log_text(range(15)),
    log_text() + "replica 3 0.1 0.2 55\n",
    log_text().replace("replica 7 ", "replica 7 nan "),
    "",
])
def test_missing_or_garbled_curves_fail(text):
    with pytest.raises(ValueError):
        budget.read_curves(text)
