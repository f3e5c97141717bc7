import json
import math
from pathlib import Path

import pytest

from cadcabledrive import loops
from cadcabledrive.loops import Comparator, CurvesError, Detector

CURVES = Path(__file__).resolve().parent / "cases" / "loop_curves_known.json"


def two_sections(r1, c1, r2, c2, t):
    """Step response across C2 of R1-C1 followed by R2-C2, from the poles of the ladder."""
    a = r1 * c1 * r2 * c2
    b = r1 * c1 + r2 * c2 + r1 * c2
    root = math.sqrt(b * b - 4 * a)
    p1 = (-b + root) / (2 * a)
    p2 = (-b - root) / (2 * a)
    return 1 - (p2 * math.exp(p1 * t) - p1 * math.exp(p2 * t)) / (p2 - p1)


# DETECTOR

@pytest.mark.parametrize("parts", [(3e3, 2e-12, 3e3, 2e-12), (2e3, 1e-12, 5e3, 3e-12)])
def test_detector_step(parts):
    detector = Detector(*parts)
    for step in range(1, 25):
        detector.advance(1.0, 12.5e-9)
        t = step * 12.5e-9
        assert detector.output == pytest.approx(two_sections(*parts, t), abs=1e-9)

    # one long step agrees with many short ones
    single = Detector(*parts)
    single.advance(1.0, 24 * 12.5e-9)
    assert single.output == pytest.approx(detector.output, abs=1e-12)


def test_detector_tolerance_catches_a_factor_of_two():
    r, c, t = 3e3, 2e-12, 12.5e-9
    detector = Detector(r, c, r, c)
    detector.advance(1.0, t)
    for doubled in ((2 * r, c, r, c), (r, 2 * c, r, c), (r, c, 2 * r, c), (r, c, r, 2 * c)):
        assert abs(two_sections(*doubled, t) - detector.output) > 1e-3


def test_detector_settles_to_input_from_any_start():
    detector = Detector(3e3, 2e-12, 3e3, 2e-12, volts=1.8)
    detector.advance(0.9, 1e-6)
    assert detector.output == pytest.approx(0.9, abs=1e-9)


def ladder_response(r1, c1, r2, c2, frequency):
    """Voltages at C1 and C2 and the current drawn, for 1 V at the pin."""
    s = 2j * math.pi * frequency
    load = s * c1 + 1 / (r2 + 1 / (s * c2))
    mid = (1 / r1) / (1 / r1 + load)
    return mid, mid / (1 + s * r2 * c2), (1 - mid) / r1


@pytest.mark.parametrize("frequency", [5e6, 10e6, 15e6])
def test_detector_parts_known_answer(frequency):
    parts = {"r1": 1998.0, "c1": 4.30e-12, "r2": 19970.0, "c2": 0.40e-12}
    found = loops.detector_parts(frequency, *ladder_response(*parts.values(), frequency))
    for key, value in parts.items():
        assert found[key] == pytest.approx(value, rel=1e-6)


def test_detector_parts_tell_a_doubled_capacitor():
    found = loops.detector_parts(10e6, *ladder_response(2e3, 8.6e-12, 2e4, 0.4e-12, 10e6))
    assert found["c1"] == pytest.approx(8.6e-12, rel=1e-6)
    assert found["c2"] == pytest.approx(0.4e-12, rel=1e-6)


@pytest.mark.parametrize("garble", [
    lambda mid, output, drawn: (output, mid, drawn),             # capacitors swapped
    lambda mid, output, drawn: (mid, output, -drawn),            # current of the wrong sign
    lambda mid, output, drawn: (mid, output.conjugate(), drawn), # lagging turned leading
    lambda mid, output, drawn: (mid, complex("nan"), drawn),
    lambda mid, output, drawn: (mid, 0, drawn),
])
def test_detector_parts_reject_a_garbled_response(garble):
    response = ladder_response(1998.0, 4.30e-12, 19970.0, 0.40e-12, 10e6)
    with pytest.raises(ValueError):
        loops.detector_parts(10e6, *garble(*response))


# COMPARATOR

@pytest.mark.parametrize("difference, offset, q", [
    (0.010, 0.0, 1), (-0.010, 0.0, 0),
    (0.010, -0.015, 0), (-0.010, 0.015, 1),
    (0.020, -0.015, 1), (-0.020, 0.015, 0),
])
def test_comparator_sign_and_offset(difference, offset, q):
    assert Comparator(offset=offset).decide(difference) == q


def test_comparator_stuck_modes():
    assert [Comparator(mode="stuck0").decide(1.0) for _ in range(3)] == [0, 0, 0]
    assert Comparator(mode="stuck1").decide(-1.0) == 1
    late = Comparator(mode="stuck1", after=2)
    assert [late.decide(-1.0) for _ in range(4)] == [0, 0, 1, 1]
    with pytest.raises(ValueError):
        Comparator(mode="stuck")


def test_comparator_noise_is_seeded():
    first = Comparator(noise=1e-3, seed=7)
    second = Comparator(noise=1e-3, seed=7)
    decisions = [first.decide(0.0) for _ in range(64)]
    assert decisions == [second.decide(0.0) for _ in range(64)]
    assert 0 < sum(decisions) < 64


# DUTY CURVE

def test_duty_curve_at_and_between_points():
    curves = loops.load_curves(CURVES)
    assert curves.dcc_curve(0) == pytest.approx(39.7)
    assert curves.dcc_curve(64) == pytest.approx(50.2)
    assert curves.dcc_curve(127) == pytest.approx(60.6)
    assert curves.dcc_curve(32) == pytest.approx((39.7 + 50.2) / 2)
    assert curves.dcc_curve(100) == pytest.approx(50.2 + (60.6 - 50.2) * 36 / 63)
    assert curves.duty(64, 45.0) == pytest.approx(45.0 + 0.3 + 0.2)


def test_termination_difference_and_swap():
    curves = loops.load_curves(CURVES)
    assert curves.term_difference(0, 0) < 0 < curves.term_difference(31, 0)
    assert curves.term_difference(5, 1) == -curves.term_difference(5, 0)
    assert all(curves.term_difference(code, 0, open_rext=True) == pytest.approx(1.2) for code in range(32))

    # half code 2c is termination code c, which sits at 1540 / (23 + c) ohm
    assert curves.term_difference(8, 0) == pytest.approx(0.012 * (50 - 1540 / 27), abs=1e-6)
    assert curves.term_difference(9, 0) == pytest.approx(0.012 * (50 - 1540 / 27.5), abs=1e-6)
    assert curves.nearest_term_code() == 8


def test_replica_crossing():
    curves = loops.load_curves(CURVES)
    # 1540 / (23 + x) = 50 at x = 7.8, and the replica is linear in ohm between half codes
    assert curves.replica_crossing() == pytest.approx(7.8, abs=0.01)
    assert curves.trim_codes() == [8]
    # +12 mV of sink error is 1 ohm at 12 mV/ohm, so the crossing moves to 51 ohm, code 7.2
    assert curves.replica_crossing(0.012) == pytest.approx(7.2, abs=0.01)
    assert curves.trim_codes(0.012) == [7]
    assert curves.replica_crossing(-0.012) > curves.replica_crossing()
    # 50.49 ohm sits at code 7.5, where either neighbour is within the resolution
    assert curves.trim_codes(0.012 * 0.49) == [7, 8]


def test_sink_error_is_not_swapped_away():
    curves = loops.load_curves(CURVES)
    straight = curves.term_difference(16, 0, sink_error=0.002)
    swapped = curves.term_difference(16, 1, sink_error=0.002)
    assert straight == pytest.approx(curves.term_difference(16, 0) + 0.002)
    assert swapped == pytest.approx(-straight)


# CURVES FILE

def write(tmp_path, change):
    data = json.loads(CURVES.read_text())
    change(data)
    path = tmp_path / "curves.json"
    path.write_text(json.dumps(data))
    return path


def test_curves_file_missing(tmp_path):
    with pytest.raises(CurvesError, match="cannot read"):
        loops.load_curves(tmp_path / "none.json")


def test_curves_file_not_json(tmp_path):
    path = tmp_path / "curves.json"
    path.write_text('{"vdd": 1.8,')
    with pytest.raises(CurvesError, match="not JSON"):
        loops.load_curves(path)


@pytest.mark.parametrize("change, message", [
    (lambda data: data.pop("detector"), "missing detector"),
    (lambda data: data.pop("source"), "missing source"),
    (lambda data: data.update(vdd="1.8"), "vdd"),
    (lambda data: data["detector"].pop("c2"), "no c2"),
    (lambda data: data["detector"].update(r1=-3000), "above zero"),
    (lambda data: data.update(dcc=[[0, 39.7], [64, 50.2]]), "code 127"),
    (lambda data: data.update(dcc=[[0, 39.7], [127, 60.6], [64, 50.2]]), "increase"),
    (lambda data: data["replica"].pop(3), "missing \\[3\\]"),
    (lambda data: data["replica"].pop(), "missing \\[31\\]"),
    (lambda data: data["term_ohm"][2].append(1), "not \\[code, value\\]"),
    (lambda data: data.update(clkrx_error_pct=None), "clkrx_error_pct"),
    (lambda data: data.update(source=" "), "source"),
])
def test_curves_file_garbled(tmp_path, change, message):
    with pytest.raises(CurvesError, match=message):
        loops.load_curves(write(tmp_path, change))
