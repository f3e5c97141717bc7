import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "benches" / "bias_settle.py"


def write_ramp(path, ramp, tau, final=100.0, vdd=1.8, stop=8e-6):
    # supply ramp to ramp, then a current that approaches final with tau from the ramp's end
    time = np.linspace(0, stop, 801)
    supply = np.clip(time / ramp, 0, 1) * vdd
    current = final * (1 - np.exp(-np.clip(time - ramp, 0, None) / tau))
    np.savetxt(path, np.column_stack([time, supply, current]))


def bench_folder(tmp_path, log="slice_ref_op_ua = 100\n"):
    (tmp_path / "run.log").write_text(log)
    write_ramp(tmp_path / "ramp_fast.txt", 2e-6, 0.2e-6)
    write_ramp(tmp_path / "ramp_long.txt", 4e-6, 0.4e-6)
    return tmp_path


def run_post(folder):
    env = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, str(SCRIPT)], capture_output=True, text=True, env=env, cwd=ROOT)


def figures(text):
    return {name.strip(): float(value) for name, value in (line.split("=") for line in text.splitlines())}


def test_settle_figures_known_answer(tmp_path):
    result = run_post(bench_folder(tmp_path))
    assert result.returncode == 0, result.stderr
    found = figures(result.stdout)
    assert found["settle_fast_us"] == pytest.approx(0.2 * np.log(100), rel=0.02)
    assert found["settle_long_us"] == pytest.approx(0.4 * np.log(100), rel=0.02)
    assert found["bias_settle_us"] == found["settle_long_us"]


@pytest.mark.parametrize("log", ["", "slice_ref_op_ua = 100\nslice_ref_op_ua = 90\n", "slice_ref_op_ua = oops\n"])
def test_settle_bad_reference_fails(tmp_path, log):
    assert run_post(bench_folder(tmp_path, log)).returncode != 0


def test_settle_missing_ramp_fails(tmp_path):
    folder = bench_folder(tmp_path)
    (folder / "ramp_long.txt").unlink()
    assert run_post(folder).returncode != 0


def test_settle_garbled_ramp_fails(tmp_path):
    folder = bench_folder(tmp_path)
    (folder / "ramp_fast.txt").write_text("0 0 0\n1e-9 0.1\n")
    assert run_post(folder).returncode != 0


def test_settle_without_signoff_dir_fails():
    env = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    assert subprocess.run([sys.executable, str(SCRIPT)], capture_output=True, env=env, cwd=ROOT).returncode != 0
