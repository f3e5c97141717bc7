import numpy as np
import pytest

from cadcabledrive.taps import (
    TapError, combine_pulse, gain_table, peak_distortion_eye, search_codes)

CODE = np.arange(32)
LINEAR = CODE.astype(float)

# Main: pre-cursor 0.1, cursor 1.0, first post-cursor 0.5. Pre and post
# cancel one sample each, 0.01 and 0.02 per code on a linear DAC, so
# codes 10 and 25 cancel exactly.
MAIN = np.array([0.0, 0.1, 1.0, 0.5, 0.0])
PRE = np.array([0.0, -0.31, 0.0, 0.0, 0.0])
POST = np.array([0.0, 0.0, 0.0, -0.62, 0.0])


def test_peak_distortion_eye():
    assert peak_distortion_eye([0.1, 1.0, -0.3], 1) == pytest.approx(0.6)
    assert peak_distortion_eye([-0.3, 1.0, 0.1], 1) == pytest.approx(0.6)
    assert peak_distortion_eye([0.1, -1.0, 0.3], 1) == pytest.approx(-1.4)


def test_zero_forcing_codes():
    result = search_codes((PRE, MAIN, POST), (LINEAR, LINEAR, LINEAR))
    assert result.best[:3] == (10, 31, 25)
    assert result.best.score == pytest.approx(1.0, abs=1e-12)
    assert result.cursor == 2
    second = result.top[1]
    assert second.score == pytest.approx(0.99, abs=1e-12)
    assert second[:3] in [(9, 31, 25), (11, 31, 25)]
    assert all(a.score >= b.score for a, b in zip(result.top, result.top[1:]))


def test_main_code_bound():
    # Main at 20: cursor 20/31, residues |0.3226 - 0.32| and |0.0645 - 0.06|.
    result = search_codes((PRE, MAIN, POST), (LINEAR, LINEAR, LINEAR), max_main_code=20)
    assert result.best[:3] == (6, 20, 16)
    assert result.best.score == pytest.approx(20 / 31 - (10 / 31 - 0.32) - (2 / 31 - 0.06), abs=1e-12)
    assert np.all(np.isinf(result.scores[:, 21:, :]))


def test_nonlinear_post_dac():
    # Amplitude grows as code squared: 0.5 needs 500/961 of full scale, code
    # 22 (484) rather than the code 16 a linear table would give.
    post = np.array([0.0, 0.0, 0.0, -0.961, 0.0])
    result = search_codes((PRE, MAIN, post), (LINEAR, LINEAR, LINEAR ** 2))
    assert result.best[:3] == (10, 31, 22)
    assert result.best.score == pytest.approx(1.0 - 0.016, abs=1e-12)


def test_post_sign_swapped():
    result = search_codes((PRE, MAIN, -POST), (LINEAR, LINEAR, LINEAR))
    assert result.best[:3] == (10, 31, 0)
    assert result.best.score == pytest.approx(0.5, abs=1e-12)


def test_pre_sign_swapped():
    result = search_codes((-PRE, MAIN, POST), (LINEAR, LINEAR, LINEAR))
    assert result.best[:3] == (0, 31, 25)
    assert result.best.score == pytest.approx(0.9, abs=1e-12)


def test_closed_channel_is_not_hidden_by_zero_codes():
    # A second post-cursor larger than the cursor, out of reach of the taps,
    # closes the eye at every code, and all-zero codes would score 0.
    main = np.array([0.0, 0.0, 1.0, 0.0, 1.2])
    result = search_codes((PRE, main, POST), (LINEAR, LINEAR, LINEAR), cursor=2)
    assert result.best[:3] == (0, 1, 0)
    assert result.best.score == pytest.approx(-0.2 / 31, abs=1e-12)
    assert np.isinf(result.scores[0, 0, 0])


def test_combine_pulse_on_full_waveform():
    time = np.linspace(0, 4, 81)
    shape = np.exp(-((time - 2) ** 2))
    total = combine_pulse((10, 31, 25), (shape, 2 * shape, -shape), (LINEAR, LINEAR, LINEAR))
    np.testing.assert_allclose(total, (10 / 31 + 2 - 25 / 31) * shape)


def test_gain_table_scaled_to_full_code():
    table = gain_table(3.6 * LINEAR / 31)
    assert table[31] == 1.0
    assert table[10] == pytest.approx(10 / 31)


@pytest.mark.parametrize("change", ["empty", "nan", "length", "table_nan", "table_short", "table_zero",
                                    "cursor", "main_negative", "bound", "no_cursor"])
def test_degenerate_input_raises(change):
    pulses = [PRE, MAIN, POST]
    tables = [LINEAR, LINEAR, LINEAR]
    options = {}
    if change == "empty":
        pulses[2] = np.array([])
    elif change == "nan":
        pulses[0] = np.where(CODE[:5] == 1, np.nan, PRE)
    elif change == "length":
        pulses[1] = np.append(MAIN, 0.0)
    elif change == "table_nan":
        tables[1] = np.where(CODE == 4, np.nan, LINEAR)
    elif change == "table_short":
        tables[2] = LINEAR[:31]
    elif change == "table_zero":
        tables[0] = np.zeros(32)
    elif change == "cursor":
        options["cursor"] = 5
    elif change == "main_negative":
        pulses[1] = -MAIN
    elif change == "bound":
        options["max_main_code"] = 32
    else:
        options["max_main_code"] = 0
    with pytest.raises(TapError):
        search_codes(pulses, tables, **options)
