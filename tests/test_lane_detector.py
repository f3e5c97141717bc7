import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT / "benches") not in sys.path:
    sys.path.insert(0, str(ROOT / "benches"))

import lane  # noqa: E402
from cadcabledrive import spice  # noqa: E402

PARTS = (1998.0, 4.30e-12, 19970.0, 0.40e-12)


def ladder_line(frequency, r1, c1, r2, c2):
    s = 2j * math.pi * frequency
    mid = (1 / r1) / (1 / r1 + s * c1 + 1 / (r2 + 1 / (s * c2)))
    output = mid / (1 + s * r2 * c2)
    drawn = (1 - mid) / r1
    values = [mid.real, mid.imag, output.real, output.imag, drawn.real, drawn.imag]
    return f"detector_ac {frequency:.6g} " + " ".join(f"{value:.9g}" for value in values)


def measure(monkeypatch, tmp_path, lines):
    monkeypatch.setattr(lane.spice, "run", lambda run_dir, name, deck: "\n".join(lines) + "\n")
    return lane.measure_detector(spice.Bench("header", "netlist", tmp_path, 1.8, "tt"))


def test_detector_deck_known_answer(monkeypatch, tmp_path):
    parts = measure(monkeypatch, tmp_path, [ladder_line(hz, *PARTS) for hz in lane.DETECTOR_HZ])
    for key, value in zip(("r1", "c1", "r2", "c2"), PARTS):
        assert parts[key] == pytest.approx(value, rel=1e-5)


def test_detector_deck_missing_point_fails(monkeypatch, tmp_path):
    with pytest.raises(SystemExit):
        measure(monkeypatch, tmp_path, [ladder_line(hz, *PARTS) for hz in lane.DETECTOR_HZ[:-1]])


def test_detector_deck_parts_that_move_with_frequency_fail(monkeypatch, tmp_path):
    lines = [ladder_line(hz, *PARTS) for hz in lane.DETECTOR_HZ[:-1]]
    lines.append(ladder_line(lane.DETECTOR_HZ[-1], PARTS[0], 2 * PARTS[1], PARTS[2], PARTS[3]))
    with pytest.raises(SystemExit):
        measure(monkeypatch, tmp_path, lines)


def test_detector_deck_garbled_line_fails(monkeypatch, tmp_path):
    lines = [ladder_line(hz, *PARTS) for hz in lane.DETECTOR_HZ]
    lines[1] = lines[1].rsplit(" ", 1)[0] + " nan"
    with pytest.raises((SystemExit, spice.SpiceError)):
        measure(monkeypatch, tmp_path, lines)
