import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("dcc_sweep_bench", ROOT / "benches" / "dcc_sweep.py")
dcc_sweep = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(dcc_sweep)

CODES = "".join(f"code {code} duty_pct {40 + 0.15 * code:.4f}\n" for code in range(128))
FIGURES = "".join(f"{name} = 1.25\n" for name in dcc_sweep.FIGURES)


def test_code_and_figure_lines_in_order():
    text = "Note: op\n" + CODES + "tr = 1.5e-09\n" + FIGURES
    codes = dcc_sweep.code_lines(text)
    assert len(codes) == 128 and codes[0] == "code 0 duty_pct 40.0000" and codes[-1] == "code 127 duty_pct 59.0500"
    assert dcc_sweep.figure_lines(text) == [f"{name} = 1.25" for name in dcc_sweep.FIGURES]


@pytest.mark.parametrize("text", [
    CODES.replace("code 5 duty_pct", "code 6 duty_pct"),
    CODES.replace("code 127 duty_pct 59.0500\n", ""),
    CODES.replace("duty_pct 41.5000", "duty_pct nan"),
    CODES.replace("duty_pct 41.5000", "duty_pct 41.5x"),
    CODES + "code 127 duty_pct 59.0500\n",
    "",
])
def test_missing_or_garbled_code_lines_fail(text):
    with pytest.raises(SystemExit):
        dcc_sweep.code_lines(text)


@pytest.mark.parametrize("text", [
    FIGURES.replace("dcc_span_pct = 1.25\n", ""),
    FIGURES + "dcc_span_pct = 1.25\n",
    FIGURES.replace("dcc_code_50 = 1.25", "dcc_code_50 = -nan"),
    FIGURES.replace("clkbuf_edge_ps = 1.25", "clkbuf_edge_ps = inf"),
])
def test_missing_or_garbled_figures_fail(text):
    with pytest.raises(SystemExit):
        dcc_sweep.figure_lines(text)
