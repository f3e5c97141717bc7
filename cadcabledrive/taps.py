from typing import NamedTuple

import numpy as np

CODES = 32


class TapError(ValueError):
    pass


class TapCodes(NamedTuple):
    pre: int
    main: int
    post: int
    score: float  # peak-distortion inner eye, units of the pulses


class TapSearch(NamedTuple):
    best: TapCodes
    top: list
    scores: np.ndarray  # [pre, main, post], -inf where not allowed or cursor not positive
    cursor: int


def _check_pulses(pulses):
    if len(pulses) != 3:
        raise TapError("need three pulses: pre, main, post")
    arrays = []
    for name, pulse in zip(("pre", "main", "post"), pulses):
        pulse = np.asarray(pulse, dtype=float)
        if pulse.ndim != 1 or pulse.size == 0:
            raise TapError(f"{name} pulse must be a non-empty 1-D array")
        if not np.all(np.isfinite(pulse)):
            raise TapError(f"{name} pulse has values that are not finite")
        arrays.append(pulse)
    if len({pulse.size for pulse in arrays}) != 1:
        raise TapError(f"pulses differ in length: {[pulse.size for pulse in arrays]}")
    return np.stack(arrays)


def gain_table(amplitudes):
    """DAC amplitude against code 0..31, scaled to 1 at full code."""
    amplitudes = np.asarray(amplitudes, dtype=float)
    if amplitudes.shape != (CODES,):
        raise TapError(f"amplitude table must have {CODES} entries, got shape {amplitudes.shape}")
    if not np.all(np.isfinite(amplitudes)):
        raise TapError("amplitude table has values that are not finite")
    if not amplitudes[-1] > 0:
        raise TapError(f"full-code amplitude must be positive, got {amplitudes[-1]}")
    return amplitudes / amplitudes[-1]


def _gains(tables):
    if len(tables) != 3:
        raise TapError("need three amplitude tables: pre, main, post")
    return np.stack([gain_table(table) for table in tables])


def peak_distortion_eye(samples, cursor):
    """Cursor minus the sum of |ISI| over the other UI-spaced samples (last axis)."""
    samples = np.asarray(samples, dtype=float)
    if samples.shape[-1] == 0 or not 0 <= cursor < samples.shape[-1]:
        raise TapError(f"cursor {cursor} is outside the pulse")
    main = samples[..., cursor]
    return main - (np.abs(samples).sum(axis=-1) - np.abs(main))


def combine_pulse(codes, pulses, tables):
    """Far-end pulse at codes (pre, main, post) from pulses taken at full code.

    Works the same on UI-spaced samples and on full waveforms, as long as the
    three pulses share one time axis. Pre and post carry their own sign.
    """
    shapes = {np.shape(pulse) for pulse in pulses}
    if len(pulses) != 3 or len(shapes) != 1:
        raise TapError("need three pulses of one shape")
    pulses = [np.asarray(pulse, dtype=float) for pulse in pulses]
    if pulses[0].size == 0 or not all(np.all(np.isfinite(pulse)) for pulse in pulses):
        raise TapError("pulses must be non-empty and finite")
    gains = _gains(tables)
    total = np.zeros_like(pulses[0])
    for tap, (code, pulse) in enumerate(zip(codes, pulses)):
        if not 0 <= code < CODES:
            raise TapError(f"code {code} is outside 0 to {CODES - 1}")
        total += gains[tap, code] * pulse
    return total


def search_codes(pulses, tables, cursor=None, max_main_code=CODES - 1, top=5):
    """Score every (pre, main, post) code and return the best few.

    pulses are the far-end single-bit responses of each tap at full code,
    sampled once per UI at the cursor phase, on one time axis. tables are
    the measured DAC amplitudes of each tap against code. The score is the
    peak-distortion inner eye at the cursor (default the peak of the main
    pulse). Main codes above max_main_code are not allowed, to bound the
    swing, and neither is any code set whose cursor is not positive.
    """
    samples = _check_pulses(pulses)
    gains = _gains(tables)
    if cursor is None:
        cursor = int(np.argmax(samples[1]))
    if not 0 <= cursor < samples.shape[1]:
        raise TapError(f"cursor {cursor} is outside the pulse")
    if not samples[1, cursor] > 0:
        raise TapError(f"main pulse is not positive at the cursor ({samples[1, cursor]:.6g})")
    if not 0 <= max_main_code < CODES:
        raise TapError(f"max_main_code {max_main_code} is outside 0 to {CODES - 1}")
    if top < 1:
        raise TapError("top must be at least 1")

    # every code at once, one pre code a slice
    main_post = (gains[1][:, None, None] * samples[1]
                 + gains[2][None, :, None] * samples[2])
    scores = np.empty((CODES, CODES, CODES))
    for pre in range(CODES):
        combined = main_post + gains[0][pre] * samples[0]
        scores[pre] = np.where(combined[..., cursor] > 0, peak_distortion_eye(combined, cursor), -np.inf)
    scores[:, max_main_code + 1:, :] = -np.inf

    # A code set with no positive cursor (all codes 0, for one) would score
    # 0 and win over a closed channel, so it is never a candidate.
    if not np.isfinite(scores).any():
        raise TapError("no allowed code gives a positive cursor")

    # best few, ties in code order
    flat = scores.ravel()
    order = np.argsort(-flat, kind="stable")[:min(top, np.count_nonzero(np.isfinite(flat)))]
    ranked = [TapCodes(*map(int, np.unravel_index(index, scores.shape)), float(flat[index]))
              for index in order]
    return TapSearch(ranked[0], ranked, scores, cursor)
