import numpy as np
import pytest
from scipy import special

from cadcabledrive import model
from cadcabledrive.model import Conditions, ModelError, TapPulses

UI = model.UI
SAMPLES_PER_UI = 64
TIME = np.arange(-4 * SAMPLES_PER_UI, 12 * SAMPLES_PER_UI + 1) * (UI / SAMPLES_PER_UI)
LINEAR = np.arange(32.0)
FULL = (31, 31, 31)
QUIET = Conditions(jitter_rms=0.0, noise_rms=0.0)
Q_1E12 = np.sqrt(2) * special.erfcinv(2e-12)  # 7.034


def spikes(cursors, time=TIME):
    """A pulse that is one sample of the given height at each whole UI, zero elsewhere."""
    pulse = np.zeros_like(time)
    for ui, value in cursors.items():
        pulse[np.argmin(np.abs(time - ui * UI))] = value
    return pulse


def taps(main, pre=None, post=None, time=TIME, taken=FULL, tables=(LINEAR, LINEAR, LINEAR)):
    zero = np.zeros_like(time)
    return TapPulses(time, zero if pre is None else pre, main, zero if post is None else post, taken, tables)


def prbs7():
    state, bits = 0x7F, []
    for _ in range(127):
        bit = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | bit) & 0x7F
        bits.append(bit)
    return np.array(bits)


def ideal_bit(height, time=TIME):
    """One UI of height about the main cursor, half height on the two edge samples."""
    edge = np.isclose(np.abs(time), UI / 2, atol=1e-3 * UI / SAMPLES_PER_UI)
    return np.where(edge, height / 2, np.where(np.abs(time) < UI / 2, height, 0.0))


# KNOWN EYES

def test_single_cursor_is_exact():
    pulses = taps(spikes({0: 0.137}))
    eye = model.statistical_eye(pulses, (0, 31, 0), QUIET)
    assert eye.height_mv == pytest.approx(137.0, rel=1e-12)
    assert eye.phase_ui == 0.0
    ones, zeros = eye.contour()
    assert ones[eye.phases == 0.0][0] == pytest.approx(0.0685, rel=1e-12)
    assert zeros[eye.phases == 0.0][0] == pytest.approx(-0.0685, rel=1e-12)

    deterministic = model.deterministic_eye(pulses, (0, 31, 0), prbs7(), QUIET)
    assert deterministic.height_mv == pytest.approx(137.0, abs=1e-9)
    assert deterministic.errors == 0
    assert deterministic.phase_ui == pytest.approx(0.0, abs=1e-9)


def test_pattern_waveform_levels():
    # Every main cursor time holds (b - 1/2) h, bit k of the measured repeat
    # at t_start + (k + 1/2) UI.
    bits = prbs7()
    wave = model.pattern_waveform(taps(spikes({0: 0.1})), (0, 31, 0), bits, QUIET)
    times = wave.t_start + (np.arange(bits.size) + 0.5) * UI
    np.testing.assert_allclose(np.interp(times, wave.time, wave.voltage), 0.1 * (bits - 0.5), atol=1e-12)
    np.testing.assert_array_equal(wave.bits, bits)


@pytest.mark.parametrize("later", [1, 3, -1])
@pytest.mark.parametrize("sign", [1, -1])
def test_one_isi_cursor_either_sign(later, sign):
    pulses = taps(spikes({0: 0.2, later: sign * 0.05}))
    eye = model.statistical_eye(pulses, (0, 31, 0), QUIET)
    assert eye.height_mv == pytest.approx(150.0, abs=eye.level_step_mv)
    deterministic = model.deterministic_eye(pulses, (0, 31, 0), prbs7(), QUIET)
    assert deterministic.height_mv == pytest.approx(150.0, abs=1e-9)


@pytest.mark.parametrize("sigma", [8e-3, 12e-3])
def test_noise_against_gaussian_tail(sigma):
    height = 0.1
    eye = model.statistical_eye(taps(spikes({0: height})), (0, 31, 0), Conditions(jitter_rms=0.0, noise_rms=sigma))
    centre = np.flatnonzero(eye.phases == 0.0)[0]
    assert eye.ber[centre] == pytest.approx(0.5 * special.erfc(height / (2 * sigma * np.sqrt(2))), rel=1e-6)
    assert Q_1E12 == pytest.approx(7.034, abs=1e-3)
    assert eye.height_mv == pytest.approx(1e3 * (height - 2 * Q_1E12 * sigma), abs=1e-2 * 1e3 * sigma)


def test_jitter_on_ramp_edges():
    # The cursor falls linearly through zero at +-0.3 UI and nothing else is
    # sampled, so the error rate is the chance that the jitter carries the
    # sampling instant past a zero crossing.
    samples = 256
    time = np.arange(-4 * samples, 8 * samples + 1) * (UI / samples)
    span = 0.6 * UI
    main = np.where(np.abs(time) <= UI / 2, 0.2 * (1 - 2 * np.abs(time) / span), 0.0)
    pulses = taps(main, time=time)
    sigma = 3e-12

    eye = model.statistical_eye(pulses, (0, 31, 0), Conditions(jitter_rms=sigma, noise_rms=0.0), phase_steps=512)
    assert eye.width_ui == pytest.approx(0.6 - 2 * Q_1E12 * sigma / UI, abs=0.5 / 512)
    # at the centre the ones fall below y when |offset| > (1 - 2y/h) span/2, on either side
    both_sides = np.sqrt(2) * special.erfcinv(1e-12)
    assert eye.height_mv == pytest.approx(200 * (1 - 2 * both_sides * sigma / span), rel=2e-3)

    still = model.statistical_eye(pulses, (0, 31, 0), QUIET, phase_steps=512)
    assert still.width_ui == pytest.approx(0.6, abs=1 / 512)
    assert still.height_mv == pytest.approx(200.0, rel=1e-12)


@pytest.mark.parametrize("duty", [5.0, -5.0])
def test_duty_error_on_ideal_bits(duty):
    # Odd bits last 0.9 UI, so they close 0.05 UI before the even bits on
    # each side, where half the odd bits fail: a rate of 1/4 over both.
    pulses = taps(ideal_bit(0.2))
    conditions = Conditions(jitter_rms=0.0, noise_rms=0.0, duty_error_pct=duty)
    eye = model.statistical_eye(pulses, (0, 31, 0), conditions)
    assert eye.width_ui == pytest.approx(0.9, abs=1 / 256)
    assert eye.height_mv == pytest.approx(200.0, rel=1e-9)
    for phase in (-0.48, 0.48):
        assert eye.ber[np.argmin(np.abs(eye.phases - phase))] == pytest.approx(0.25, abs=1e-9)

    mirrored = Conditions(jitter_rms=0.0, noise_rms=0.0, duty_error_pct=-duty)
    other = model.statistical_eye(pulses, (0, 31, 0), mirrored)
    np.testing.assert_allclose(other.ber, eye.ber, atol=1e-12)

    deterministic = model.deterministic_eye(pulses, (0, 31, 0), prbs7(), conditions)
    assert deterministic.width_ui == pytest.approx(0.9, abs=0.02)
    assert deterministic.height_mv == pytest.approx(200.0, rel=1e-6)


def test_jitter_weights_spread():
    # Linear interpolation between phases adds step^2 / 6 to the jitter variance.
    step, sigma = 1.5e-12, 1e-12
    weights = model.jitter_weights(sigma, step)
    offsets = (np.arange(weights.size) - weights.size // 2) * step
    assert weights.sum() == pytest.approx(1.0, abs=1e-12)
    assert np.sum(weights * offsets ** 2) == pytest.approx(sigma ** 2 + step ** 2 / 6, rel=1e-9)
    np.testing.assert_allclose(weights, weights[::-1])


@pytest.mark.parametrize("ber", [
    [1e-6, 1e-18, 1e-20, 1e-14, 1e-10],
    [1e-10, 1e-14, 1e-20, 1e-18, 1e-6],
])
def test_bathtub_width_interpolates_both_edges(ber):
    # log-linear crossings at 0.5 and 3.5 or, mirrored, 0.5 and 3.5
    assert model.bathtub_width(np.arange(5.0), np.array(ber), 2) == pytest.approx(3.0, abs=1e-12)


def test_bathtub_width_closed():
    assert model.bathtub_width(np.arange(3.0), np.array([0.1, 1e-3, 0.1]), 1) == 0.0


# TAP CODES

def test_combined_pulse_scales_by_table_ratio():
    shape = np.exp(-((TIME / UI) ** 2))
    curve = LINEAR ** 2 + 1
    pulses = taps(2 * shape, pre=-shape, post=-0.5 * shape, taken=(16, 20, 8), tables=(LINEAR, curve, LINEAR))
    expected = (-4 / 16 + 2 * curve[31] / curve[20] - 0.5 * 2 / 8) * shape
    np.testing.assert_allclose(model.combined_pulse(pulses, (4, 31, 2)), expected, rtol=1e-12)


def search_case(post_sign):
    # Cursor 0.2 V with a pre-cursor of 0.02 V and a post-cursor of +-0.1 V.
    # Pre and post subtract 0.062 and 0.124 V at full code, so codes 10 and 25 cancel.
    main = spikes({-1: 0.02, 0: 0.2, 1: post_sign * 0.1})
    return taps(main, pre=spikes({-1: -0.062}), post=spikes({1: -0.124}))


def test_search_cancels_positive_post_cursor():
    conditions = Conditions(jitter_rms=0.0)
    found = model.search_codes(search_case(+1), conditions)
    assert found.best.codes == (10, 31, 25)
    assert found.best.height_mv == pytest.approx(200 - 2e3 * Q_1E12 * conditions.noise_rms, abs=0.1)
    assert found.best.phase_ui == 0.0
    assert len(found.top) == 5
    assert all(a.height_mv >= b.height_mv for a, b in zip(found.top, found.top[1:]))


def test_search_leaves_negative_post_cursor():
    conditions = Conditions(jitter_rms=0.0)
    found = model.search_codes(search_case(-1), conditions)
    assert found.best.codes == (10, 31, 0)
    # Only the half of the ones with a 1 before them sit at the inner level,
    # so their own tail reaches 2e-12 rather than 1e-12.
    half = np.sqrt(2) * special.erfcinv(4e-12)
    assert found.best.height_mv == pytest.approx(100 - 2e3 * half * conditions.noise_rms, abs=0.05)


def test_screen_is_a_lower_bound():
    # A smooth pulse with a long tail, so the screen bounds more than 16 cursors.
    rise = np.clip(TIME / UI + 1, 0, None)
    main = 0.3 * rise * np.exp(-rise)
    pulses = taps(main, pre=-0.3 * np.interp(TIME + UI, TIME, main), post=-0.6 * np.interp(TIME - UI, TIME, main))
    found = model.search_codes(pulses, Conditions(jitter_rms=0.0, duty_error_pct=2.0), finalists=8)
    for candidate in found.top:
        assert candidate.height_mv >= found.screen_mv[candidate.codes] - 0.01
        assert candidate.height_mv <= found.screen_mv[candidate.codes] + 20


def test_no_candidate_without_positive_cursor():
    # The post tap leaks 0.1 V per full code onto the cursor, so every code
    # with main <= post has a cursor of zero or below.
    pulses = taps(spikes({0: 0.1}), post=spikes({0: -0.1, 1: -0.05}))
    found = model.search_codes(pulses, Conditions(jitter_rms=0.0), finalists=5)
    main = np.arange(32)[None, :, None]
    post = np.arange(32)[None, None, :]
    closed = np.broadcast_to(main <= post, found.screen_mv.shape)
    assert np.all(np.isneginf(found.screen_mv[closed]))
    assert np.all(np.isfinite(found.screen_mv[~closed]))
    assert found.best.main > found.best.post


def test_no_code_at_all_raises():
    pulses = taps(spikes({0: 0.1}), post=spikes({0: -0.2}), tables=(LINEAR, LINEAR, np.full(32, 1.0)))
    with pytest.raises(ModelError, match="positive cursor"):
        model.search_codes(pulses, QUIET)


# REPORTS

def test_reports_state_assumptions():
    conditions = Conditions(jitter_rms=1e-12, noise_rms=1e-3, duty_error_pct=1.3)
    pulses = search_case(+1)
    eye = model.statistical_eye(pulses, (10, 31, 25), conditions, phase_steps=64)
    found = model.search_codes(pulses, conditions, top=1, finalists=1, phase_steps=64)
    for text in (eye.report(), found.report()):
        assert "random jitter 1.00 ps rms" in text
        assert "noise 1.00 mV rms" in text
        assert "duty error +1.30%" in text
        assert "(estimate)" in text
    for record in (eye.as_dict(), found.as_dict()):
        assert record["assumed"] == conditions.as_dict()
        assert record["ber_is_estimate"] is True


# REGISTER WRITES

def test_register_writes():
    assert model.register_writes((8, 31, 25)) == [(0x01, 8), (0x02, 31), (0x03, 25)]
    assert model.register_script((8, 31, 0)) == "write 01 08\nwrite 02 1f\nwrite 03 00\n"
    assert model.register_writes(np.array([0, 1, 2])) == [(1, 0), (2, 1), (3, 2)]


@pytest.mark.parametrize("codes", [(-1, 31, 0), (0, 32, 0), (0, 31, 2.5), (0, 31), (0, 31, 0, 1), (True, 1, 1)])
def test_register_writes_out_of_range(codes):
    with pytest.raises(ModelError):
        model.register_writes(codes)


# PULSE FILES

def test_pulse_file_round_trip(tmp_path):
    path = tmp_path / "pulses.txt"
    pre, main, post = -0.1 * np.sin(TIME / UI), np.cos(TIME / UI), -0.2 * np.cos(TIME / UI)
    model.write_pulses(path, TIME, pre, main, post)
    assert path.read_text().splitlines()[0] == "time pre main post"
    pulses = model.read_pulses(path, FULL, (LINEAR, LINEAR, LINEAR))
    np.testing.assert_allclose(pulses.time, TIME, rtol=1e-9)
    np.testing.assert_allclose(pulses.post, post, rtol=1e-9, atol=1e-15)


def test_pulse_file_columns_in_any_order(tmp_path):
    path = tmp_path / "pulses.txt"
    path.write_text("main time post pre\n0.1 0 -0.01 -0.02\n0.3 1e-12 -0.03 -0.04\n0.2 2e-12 0 0\n")
    pulses = model.read_pulses(path, FULL, (LINEAR, LINEAR, LINEAR))
    np.testing.assert_allclose(pulses.main, [0.1, 0.3, 0.2])
    np.testing.assert_allclose(pulses.pre, [-0.02, -0.04, 0])
    np.testing.assert_allclose(pulses.time, [0, 1e-12, 2e-12])


GOOD_ROWS = "0 0 0.1 0\n1e-12 -0.01 0.3 -0.02\n2e-12 0 0.2 0\n"


@pytest.mark.parametrize("text, message", [
    (None, "no such file"),
    ("", "empty file"),
    ("time pre main post\n", "fewer than 2 data rows"),
    ("time pre main post\n0 0 0.1 0\n1e-12 x 0.3 0\n", ":3: not a number"),
    ("time pre main post\n0 0 0.1 0\n1e-12 0 0.3\n2e-12 0 0.2 0\n", ":3: 3 values, expected 4"),
    ("time pre main post\n0 0 0.1 0\n1e-12 0 nan 0\n", ":3: value is not finite"),
    ("time pre main post\n0 0 0.1 0\n1e-12 0 inf 0\n", ":3: value is not finite"),
    ("time pre main\n0 0 0.1\n1e-12 0 0.3\n", "no column 'post'"),
    ("time pre main main\n" + GOOD_ROWS, "named twice"),
    ("time pre main pots\n" + GOOD_ROWS, "unknown column 'pots'"),
    ("time pre main post\n0 0 0.1 0\n2e-12 0 0.3 0\n1e-12 0 0.2 0\n", ":4: time does not increase"),
    ("time pre main post\n0 0 0.1 0\n0 0 0.3 0\n", ":3: time does not increase"),
])
def test_bad_pulse_file_raises(tmp_path, text, message):
    path = tmp_path / "pulses.txt"
    if text is not None:
        path.write_text(text)
    with pytest.raises(ModelError, match=message):
        model.read_pulses(path, FULL, (LINEAR, LINEAR, LINEAR))


@pytest.mark.parametrize("change, message", [
    ("length", "main pulse has"),
    ("backwards", "increase strictly"),
    ("taken", "outside 0 to 31"),
    ("short_table", "31 entries"),
    ("zero_at_taken", "zero at the code"),
    ("no_peak", "no positive peak"),
    ("nan", "not finite"),
])
def test_bad_pulses_raise(change, message):
    time, main, taken, tables = TIME.copy(), spikes({0: 0.1}), FULL, [LINEAR, LINEAR, LINEAR]
    if change == "length":
        main = main[:-1]
    elif change == "backwards":
        time[5], time[6] = time[6], time[5]
    elif change == "taken":
        taken = (31, 32, 31)
    elif change == "short_table":
        tables[2] = LINEAR[:31]
    elif change == "zero_at_taken":
        taken = (0, 31, 31)
    elif change == "no_peak":
        main = -main
    else:
        main[3] = np.nan
    with pytest.raises(ModelError, match=message):
        TapPulses(time, np.zeros_like(time), main, np.zeros_like(time), taken, tuple(tables))


@pytest.mark.parametrize("options", [{"noise_rms": -1e-3}, {"jitter_rms": np.nan}, {"duty_error_pct": 30.0},
                                     {"ui": 0.0}])
def test_bad_conditions_raise(options):
    with pytest.raises(ModelError):
        Conditions(**options)


def test_bad_bits_raise():
    pulses = taps(spikes({0: 0.1}))
    with pytest.raises(ModelError, match="0 and 1"):
        model.deterministic_eye(pulses, (0, 31, 0), 2 * prbs7(), QUIET)
