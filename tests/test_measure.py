import numpy as np
import pytest

from cadcabledrive.measure import MeasureError, align_and_count, align_pattern, eye, power_mw, settle_time

UI = 390.625e-12
AMPLITUDE = 0.1  # levels +-100 mV, a 200 mV eye
LATENCY = 37
SAMPLES_PER_UI = 64


def prbs7(count):
    state = 0x7F
    bits = []
    for _ in range(count):
        new = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | new) & 0x7F
        bits.append(new)
    return np.array(bits)


def nrz(levels, latency, edge=1.0, shifts=None, tail_bits=2):
    """Raised-cosine NRZ, bit k from (latency + k) UI, each edge `edge` UI long."""
    levels = np.asarray(levels, dtype=float)
    shifts = np.zeros(levels.size) if shifts is None else np.asarray(shifts)
    t = np.arange(int((latency + levels.size + tail_bits) * SAMPLES_PER_UI)) * (UI / SAMPLES_PER_UI)
    v = np.full_like(t, levels[0])
    for k in range(1, levels.size):
        if levels[k] != levels[k - 1]:
            x = np.clip((t / UI - latency - k - shifts[k]) / edge, -0.5, 0.5)
            v += (levels[k] - levels[k - 1]) * 0.5 * (1 + np.sin(np.pi * x))
    return t, v


def delayed(v):
    return np.concatenate((np.full(SAMPLES_PER_UI, v[0]), v[:-SAMPLES_PER_UI]))


BITS = prbs7(160)
SENT = BITS[:127]


def levels_of(bits):
    return AMPLITUDE * (2 * np.asarray(bits) - 1)


# ALIGNMENT

def test_align_clean():
    t, v = nrz(levels_of(BITS), LATENCY)
    result = align_and_count(t, v, SENT, UI, 0.0, 127)
    assert (result.errors, result.bits, result.latency) == (0, 127, LATENCY)
    assert result.phase == pytest.approx(0.5, abs=1 / 32)


def test_align_half_ui_late():
    t, v = nrz(levels_of(BITS), LATENCY + 0.5)
    result = align_and_count(t, v, SENT, UI, 0.0, 127)
    assert result.errors == 0
    assert result.latency + result.phase == pytest.approx(LATENCY + 1.0, abs=1 / 32)


def test_align_with_isi():
    t, v = nrz(levels_of(BITS), LATENCY)
    v = v + 0.25 * delayed(v)
    result = align_and_count(t, v, SENT, UI, 0.0, 127)
    assert (result.errors, result.latency) == (0, LATENCY)
    assert result.phase == pytest.approx(0.5, abs=1 / 32)


def test_inverted_fails():
    t, v = nrz(levels_of(BITS), LATENCY)
    result = align_and_count(t, -v, SENT, UI, 0.0, 127)
    assert result.errors >= 60


def test_one_bit_late_at_fixed_latency_fails():
    t, v = nrz(levels_of(BITS), LATENCY + 1)
    assert align_and_count(t, v, SENT, UI, 0.0, 127, latency=LATENCY + 1).errors == 0
    assert align_and_count(t, v, SENT, UI, 0.0, 127, latency=LATENCY).errors >= 50


def test_random_data_fails():
    other = np.random.default_rng(7).integers(0, 2, BITS.size)
    t, v = nrz(levels_of(other), LATENCY)
    assert align_and_count(t, v, SENT, UI, 0.0, 127).errors >= 40


def test_one_injected_error():
    bits = BITS.copy()
    bits[50] ^= 1
    t, v = nrz(levels_of(bits), LATENCY)
    result = align_and_count(t, v, SENT, UI, 0.0, 127)
    assert (result.errors, result.latency) == (1, LATENCY)


def test_short_waveform_raises():
    t, v = nrz(levels_of(BITS[:100]), LATENCY)
    with pytest.raises(MeasureError, match="waveform covers"):
        align_and_count(t, v, SENT, UI, 0.0, 127)


@pytest.mark.parametrize("change", ["nan", "bits", "few_bits", "backwards"])
def test_bad_alignment_input_raises(change):
    t, v = nrz(levels_of(BITS), LATENCY)
    sent = SENT
    if change == "nan":
        v[500] = np.nan
    elif change == "bits":
        sent = SENT * 2
    elif change == "few_bits":
        sent = SENT[:100]
    else:
        t[10], t[11] = t[11], t[10]
    with pytest.raises(MeasureError):
        align_and_count(t, v, sent, UI, 0.0, 127)


# EYE

def test_eye_clean():
    t, v = nrz(levels_of(BITS), LATENCY)
    result = eye(t, v, SENT, UI, 0.0, LATENCY, 0.5)
    assert result.height_mv == pytest.approx(200.0, abs=1.0)
    assert result.width_ui == pytest.approx(1.0, abs=0.01)
    assert result.phase == pytest.approx(0.5, abs=1 / 64)


def test_eye_with_isi():
    # A post-cursor of 0.25 takes 25% of the height and moves the left
    # crossing to where the edge reaches 0.25, at asin(0.25)/pi UI.
    t, v = nrz(levels_of(BITS), LATENCY)
    v = v + 0.25 * delayed(v)
    result = eye(t, v, SENT, UI, 0.0, LATENCY, 0.5)
    assert result.height_mv == pytest.approx(150.0, abs=1.0)
    assert result.width_ui == pytest.approx(1 - np.arcsin(0.25) / np.pi, abs=0.005)
    assert result.phase == pytest.approx(0.5, abs=1 / 64)


def test_eye_with_edge_jitter():
    # Edges into even bits come 0.15 UI late and into odd bits 0.15 UI early,
    # so every even bit is 0.3 UI short.
    jitter = 0.15
    shifts = np.where(np.arange(BITS.size) % 2 == 0, jitter, -jitter)
    t, v = nrz(levels_of(BITS), LATENCY, shifts=shifts)
    result = eye(t, v, SENT, UI, 0.0, LATENCY, 0.5)
    assert result.width_ui == pytest.approx(1 - 2 * jitter, abs=0.005)
    expected = 2e3 * AMPLITUDE * (2 * np.cos(np.pi * jitter) - 1)
    assert result.height_mv == pytest.approx(expected, abs=1.0)


@pytest.mark.parametrize("early, late", [((0.12, -0.07), (0.16, -0.11)), ((0.16, -0.11), (0.12, -0.07))])
def test_eye_picks_worst_levels(early, late):
    # Only bits with both neighbours of the other value are changed, so that
    # every phase off the flat top is worse than the top itself.
    levels = 0.2 * (2 * BITS - 1.0)
    lone = (BITS[1:126] != BITS[:125]) & (BITS[1:126] != BITS[2:127])
    ones = 1 + np.flatnonzero(lone & (BITS[1:126] == 1))
    zeros = 1 + np.flatnonzero(lone & (BITS[1:126] == 0))
    levels[ones[2]], levels[zeros[3]] = early
    levels[ones[12]], levels[zeros[14]] = late
    t, v = nrz(levels, LATENCY, edge=0.3)
    result = eye(t, v, SENT, UI, 0.0, LATENCY, 0.5)
    assert result.height_mv == pytest.approx(190.0, abs=0.5)


def test_eye_inverted_is_closed():
    t, v = nrz(levels_of(BITS), LATENCY)
    result = eye(t, -v, SENT, UI, 0.0, LATENCY, 0.5)
    assert result.height_mv < -100
    assert result.width_ui == 0.0


def test_eye_bad_input_raises():
    t, v = nrz(levels_of(BITS), LATENCY)
    with pytest.raises(MeasureError, match="both ones and zeros"):
        eye(t, v, np.ones(127, dtype=int), UI, 0.0, LATENCY, 0.5)
    with pytest.raises(MeasureError, match="waveform covers"):
        eye(t, v, SENT, UI, 0.0, LATENCY + 40, 0.5)


# POWER

def test_power_sine_on_uneven_grid():
    period = 1e-9
    t = np.sort(np.random.default_rng(3).uniform(0, 10 * period, 4000))
    t = np.concatenate(([0.0], t, [10 * period]))
    current = -(10e-3 + 5e-3 * np.sin(2 * np.pi * t / period))
    assert power_mw(t, current, 1.8, 0.0, 10 * period) == pytest.approx(18.0, rel=1e-3)


def test_power_window_between_samples():
    t = np.arange(11) * 1e-9
    current = np.where(t <= 5e-9, -10e-3, -20e-3)
    # 2.5 ns at 10 mA, 1 ns ramp averaging 15 mA, 2.5 ns at 20 mA
    assert power_mw(t, current, 1.8, 2.5e-9, 8.5e-9) == pytest.approx(27.0, rel=1e-9)


@pytest.mark.parametrize("current_sign, vdd, t0, t1, message", [
    (-1, 1.8, -1e-9, 5e-9, "outside the data"),
    (-1, 1.8, 5e-9, 11e-9, "outside the data"),
    (-1, 1.8, 5e-9, 5e-9, "empty window"),
    (-1, 0.0, 1e-9, 5e-9, "vdd must be positive"),
    (+1, 1.8, 1e-9, 5e-9, "absorbs power"),
])
def test_power_bad_input_raises(current_sign, vdd, t0, t1, message):
    t = np.arange(11) * 1e-9
    with pytest.raises(MeasureError, match=message):
        power_mw(t, current_sign * np.full(11, 10e-3), vdd, t0, t1)


# EYE AT THE 0 V SLICER

OFFSET = 0.05  # half the amplitude


def offset_width(offset, amplitude=AMPLITUDE, edge=1.0):
    # Raised-cosine edges cross 0 V asin(offset / amplitude) / pi edges away from the bit boundary.
    return 1 - 2 * edge * np.arcsin(offset / amplitude) / np.pi


@pytest.mark.parametrize("offset", [OFFSET, -OFFSET])
def test_eye_width_taken_at_zero_volts(offset):
    # The inner opening stays positive across the whole UI, so a width taken
    # where the opening is positive would read 1.0 for either sign.
    t, v = nrz(levels_of(BITS), LATENCY)
    result = eye(t, v + offset, SENT, UI, 0.0, LATENCY, 0.5)
    assert result.width_ui == pytest.approx(offset_width(abs(offset)), abs=0.01)
    assert result.width_ui < 0.7
    assert result.height_mv == pytest.approx(200.0, abs=1.0)
    assert result.phase == pytest.approx(0.5, abs=1 / 64)


def test_eye_wholly_off_zero_volts_is_closed():
    t, v = nrz(levels_of(BITS), LATENCY)
    result = eye(t, v + 1.5 * AMPLITUDE, SENT, UI, 0.0, LATENCY, 0.5)
    assert result.width_ui == 0.0


@pytest.mark.parametrize("given", [0.02, 0.98])
def test_eye_centred_near_the_window_edge(given):
    # The eye's centre is 0.5 UI into the bit, but the alignment hands over a
    # phase near either end of its window.
    t, v = nrz(levels_of(BITS), LATENCY)
    result = eye(t, v + OFFSET, SENT, UI, 0.0, LATENCY, given)
    assert result.width_ui == pytest.approx(offset_width(OFFSET), abs=0.01)
    assert result.phase == pytest.approx(0.5, abs=1 / 64)


# PATTERN ALIGNMENT

PERIOD = prbs7(127)


def test_pattern_rotation_and_phase():
    rotation = 40
    levels = levels_of(np.resize(np.roll(PERIOD, -rotation), 160))
    t, v = nrz(levels, LATENCY)
    found, found_rotation, sent = align_pattern(t, v, PERIOD, UI, LATENCY * UI, 130)
    assert (found.errors, found.bits, found_rotation) == (0, 130, rotation)
    assert found.phase == pytest.approx(0.5, abs=1 / 32)
    assert np.array_equal(sent, np.resize(np.roll(PERIOD, -rotation), 130))


@pytest.mark.parametrize("late", [0.47, -0.47])
def test_pattern_eye_near_a_rotation_boundary(late):
    # With the centre 0.03 UI from a rotation's window edge, two rotations
    # decide every bit; the one holding the centre must win, and the eye
    # measured there must be whole.
    rotation = 40
    levels = levels_of(np.resize(np.roll(PERIOD, -rotation), 160))
    t, v = nrz(levels, LATENCY + late)
    found, _, sent = align_pattern(t, v + OFFSET, PERIOD, UI, LATENCY * UI, 130)
    assert found.errors == 0
    result = eye(t, v + OFFSET, sent, UI, LATENCY * UI, found.latency, found.phase)
    assert result.width_ui == pytest.approx(offset_width(OFFSET), abs=0.01)
    assert (found.phase - 0.5 - late) % 1.0 == pytest.approx(0.0, abs=1 / 32) or \
        (found.phase - 0.5 - late) % 1.0 == pytest.approx(1.0, abs=1 / 32)


def test_pattern_bad_input_raises():
    t, v = nrz(levels_of(BITS), LATENCY)
    with pytest.raises(MeasureError):
        align_pattern(t, v, [1], UI, 0.0, 127)
    with pytest.raises(MeasureError):
        align_pattern(t, v, PERIOD, UI, 0.0, 400)


# SETTLING

def approach(tau, start=1e-6, final=100.0, sign=-1.0, stop=20e-6, step=1e-9):
    t = np.arange(0, stop, step)
    v = final * (1 + sign * np.exp(-np.clip(t - start, 0, None) / tau))
    v[t < start] = final * (1 + sign)
    return t, v


@pytest.mark.parametrize("sign", [-1.0, 1.0])
def test_settle_time_of_an_exponential(sign):
    # within 1% after tau ln(100), from below or from above
    t, v = approach(0.5e-6, sign=sign)
    assert settle_time(t, v, 100.0, 0.01, 1e-6) == pytest.approx(0.5e-6 * np.log(100), rel=1e-3)


def test_settle_time_already_settled_is_zero():
    t = np.linspace(0, 1e-6, 11)
    assert settle_time(t, np.full(11, 50.0), 50.2, 0.01, 0.5e-6) == 0.0


def test_settle_time_unsettled_gives_whole_span():
    t, v = approach(5e-6, stop=4e-6)
    assert settle_time(t, v, 100.0, 0.01, 1e-6) == pytest.approx(t[-1] - 1e-6)


def test_settle_time_wrong_sign_of_final_never_settles():
    t, v = approach(0.1e-6)
    assert settle_time(t, v, -100.0, 0.01, 1e-6) == pytest.approx(t[-1] - 1e-6)


@pytest.mark.parametrize("final, tolerance, start", [(0.0, 0.01, 0.0), (np.nan, 0.01, 0.0), (1.0, 1.5, 0.0),
                                                      (1.0, 0.01, 2e-6)])
def test_settle_time_bad_arguments_raise(final, tolerance, start):
    t = np.linspace(0, 1e-6, 11)
    with pytest.raises(MeasureError):
        settle_time(t, np.ones(11), final, tolerance, start)


def test_settle_time_nan_in_waveform_raises():
    t = np.linspace(0, 1e-6, 11)
    v = np.ones(11)
    v[4] = np.nan
    with pytest.raises(MeasureError):
        settle_time(t, v, 1.0, 0.01, 0.0)
