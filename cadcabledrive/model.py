from dataclasses import dataclass
from pathlib import Path
from typing import NamedTuple

import numpy as np
from scipy import special

from cadcabledrive import measure, waveform

UI = 390.625e-12
CODES = 32
TAPS = ("pre", "main", "post")
REGISTERS = (0x01, 0x02, 0x03)  # TAP_PRE, TAP_MAIN, TAP_POST
PULSE_COLUMNS = ("time",) + TAPS
TARGET_BER = 1e-12
LEVELS = 4096  # voltage grid of a statistical eye
NOISE_REACH = 10.0  # noise kernel half-width, sigmas
JITTER_REACH = 8.5  # jitter kernel half-width, sigmas
SCREEN_PHASES = np.arange(-4, 5) / 16  # UI from the main cursor; a post tap moves the best phase early
SCREEN_EXACT = 16  # cursors kept exact in the screen
SCREEN_THETAS = np.logspace(0.0, 3.0, 19)  # Chernoff parameter times the rms of ISI and noise
FINALISTS = 24


class ModelError(ValueError):
    pass


# INPUTS

def _vector(values, name):
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise ModelError(f"{name} is not an array of numbers") from None
    if array.ndim != 1 or array.size < 2:
        raise ModelError(f"{name} must be a 1-D array of at least 2 points, got shape {array.shape}")
    if not np.all(np.isfinite(array)):
        raise ModelError(f"{name} has values that are not finite")
    return array


def _code(code, name):
    if isinstance(code, (bool, np.bool_)) or not isinstance(code, (int, np.integer)):
        raise ModelError(f"{name} code {code!r} is not a whole number")
    if not 0 <= code < CODES:
        raise ModelError(f"{name} code {code} is outside 0 to {CODES - 1}")
    return int(code)


def check_codes(codes):
    """(pre, main, post) as plain ints, each 0..31."""
    codes = tuple(codes)
    if len(codes) != len(TAPS):
        raise ModelError(f"need three codes (pre, main, post), got {len(codes)}")
    return tuple(_code(code, tap) for code, tap in zip(codes, TAPS))


@dataclass
class TapPulses:
    """Far-end response of each tap to one isolated 1, less the all-zeros baseline.

    The three pulses share `time` (s) and are in volts, taken with every tap
    biased at the codes `taken` (pre, main, post). Pre and post subtract, so
    their pulses are negative. `tables` holds each tap's DAC amplitude against
    code 0..31 in any unit, and the pulse at code c is
    pulse * table[c] / table[taken]. Each pulse must start at its baseline
    before the bit, and the three are aligned as the mux slices send them.
    """
    time: np.ndarray
    pre: np.ndarray
    main: np.ndarray
    post: np.ndarray
    taken: tuple
    tables: tuple

    def __post_init__(self):
        self.time = _vector(self.time, "time")
        if np.any(np.diff(self.time) <= 0):
            raise ModelError("time must increase strictly")
        for tap in TAPS:
            pulse = _vector(getattr(self, tap), f"{tap} pulse")
            if pulse.shape != self.time.shape:
                raise ModelError(f"{tap} pulse has {pulse.size} points, time has {self.time.size}")
            setattr(self, tap, pulse)
        self.taken = check_codes(self.taken)

        if len(self.tables) != len(TAPS):
            raise ModelError(f"need three DAC tables (pre, main, post), got {len(self.tables)}")
        tables = []
        for tap, table, code in zip(TAPS, self.tables, self.taken):
            table = _vector(table, f"{tap} DAC table")
            if table.size != CODES:
                raise ModelError(f"{tap} DAC table has {table.size} entries, expected {CODES}")
            if table[code] == 0:
                raise ModelError(f"{tap} DAC table is zero at the code {code} the pulse was taken at")
            tables.append(table)
        self.tables = tuple(tables)
        if not self.main.max() > 0:
            raise ModelError("main pulse has no positive peak")

    @property
    def stack(self):
        return np.stack([getattr(self, tap) for tap in TAPS])

    def gains(self, codes=None):
        """table[c] / table[taken] for each tap, at `codes` or at every code (3, 32)."""
        full = np.stack([table / table[code] for table, code in zip(self.tables, self.taken)])
        if codes is None:
            return full
        return full[np.arange(len(TAPS)), check_codes(codes)]


@dataclass(frozen=True)
class Conditions:
    """Impairments that every statistical figure assumes.

    duty_error_pct is the duty error d left on the half-rate clock (duty
    50% + d), which makes even bits UI (1 + 2d) long and odd bits UI (1 - 2d).
    """
    ui: float = UI
    jitter_rms: float = 1e-12  # s
    noise_rms: float = 1e-3  # V at the receiver
    duty_error_pct: float = 0.0

    def __post_init__(self):
        values = {"ui": self.ui, "jitter_rms": self.jitter_rms,
                  "noise_rms": self.noise_rms, "duty_error_pct": self.duty_error_pct}
        for name, value in values.items():
            if not np.isfinite(value):
                raise ModelError(f"{name} is not finite")
        if not self.ui > 0:
            raise ModelError(f"ui must be positive, got {self.ui}")
        if self.jitter_rms < 0 or self.noise_rms < 0:
            raise ModelError("jitter and noise must not be negative")
        if not abs(self.duty_error_pct) < 25:
            raise ModelError(f"duty error {self.duty_error_pct}% leaves an odd UI under half a UI")

    @property
    def stretch(self):
        """How far (s) each edge of an even bit moves out, and of an odd bit in."""
        return self.duty_error_pct / 100 * self.ui

    def describe(self):
        return (f"random jitter {1e12 * self.jitter_rms:.2f} ps rms, "
                f"noise {1e3 * self.noise_rms:.2f} mV rms at the receiver, "
                f"duty error {self.duty_error_pct:+.2f}% "
                f"(even UI {1e12 * (self.ui + 2 * self.stretch):.1f} ps, "
                f"odd UI {1e12 * (self.ui - 2 * self.stretch):.1f} ps)")

    def as_dict(self):
        return {"ui_ps": 1e12 * self.ui, "jitter_rms_ps": 1e12 * self.jitter_rms,
                "noise_rms_mv": 1e3 * self.noise_rms, "duty_error_pct": self.duty_error_pct}


# PULSE FILE

def write_pulses(path, time, pre, main, post):
    """Write a pulse file: the header 'time pre main post', then one row a time point (s, V)."""
    columns = [_vector(values, name) for name, values in zip(PULSE_COLUMNS, (time, pre, main, post))]
    if len({column.size for column in columns}) != 1:
        raise ModelError(f"columns differ in length: {[column.size for column in columns]}")
    rows = np.column_stack(columns)
    text = " ".join(PULSE_COLUMNS) + "\n" + "".join(
        " ".join(f"{value:.9e}" for value in row) + "\n" for row in rows)
    Path(path).write_text(text)


def read_pulses(path, taken, tables):
    """Read a pulse file into TapPulses taken at codes `taken` with DAC `tables`.

    The file is plain text. Its first line names the columns time, pre, main
    and post, in any order, and every further line holds one number for each,
    time in seconds and the pulses in volts, with time increasing.
    """
    path = Path(path)
    lines = waveform.token_lines(path, ModelError)

    # header
    header = lines[0][1]
    for name in header:
        if header.count(name) > 1:
            raise ModelError(f"{path}: column {name!r} is named twice")
        if name not in PULSE_COLUMNS:
            raise ModelError(f"{path}: unknown column {name!r}, expected {' '.join(PULSE_COLUMNS)}")
    for name in PULSE_COLUMNS:
        if name not in header:
            raise ModelError(f"{path}: no column {name!r} in the header {' '.join(header)!r}")
    if len(lines) < 3:
        raise ModelError(f"{path}: fewer than 2 data rows")

    # rows
    rows = []
    for number, tokens in lines[1:]:
        if len(tokens) != len(header):
            raise ModelError(f"{path}:{number}: {len(tokens)} values, expected {len(header)}")
        try:
            row = [float(token) for token in tokens]
        except ValueError:
            raise ModelError(f"{path}:{number}: not a number in {' '.join(tokens)!r}") from None
        if not all(np.isfinite(row)):
            raise ModelError(f"{path}:{number}: value is not finite")
        rows.append(row)
    table = np.array(rows)
    columns = {name: table[:, header.index(name)] for name in PULSE_COLUMNS}

    steps = np.diff(columns["time"])
    if np.any(steps <= 0):
        number = lines[2 + int(np.argmax(steps <= 0))][0]
        raise ModelError(f"{path}:{number}: time does not increase")
    return TapPulses(columns["time"], columns["pre"], columns["main"], columns["post"], taken, tables)


# PULSES AND CURSORS

def combined_pulse(pulses, codes):
    """Far-end pulse at codes (pre, main, post): the sum of each tap's pulse times its gain."""
    return pulses.gains(codes) @ pulses.stack


def main_cursor_time(pulses):
    """Time of the main tap's peak (middle of a flat top), the zero of every phase axis."""
    peak = pulses.main.max()
    top = np.flatnonzero(pulses.main == peak)
    run = top[:np.argmax(np.append(np.diff(top) > 1, True)) + 1]
    return float(0.5 * (pulses.time[run[0]] + pulses.time[run[-1]]))


def step_response(time, pulse, ui):
    """s(t) = sum over j >= 0 of p(t - j UI), the response to a run of ones."""
    count = int(np.ceil((time[-1] - time[0]) / ui)) + 1
    step = np.zeros_like(pulse)
    for shift in range(count):
        step += np.interp(time - shift * ui, time, pulse, left=0.0)
    return step


def bit_responses(time, pulse, at, conditions):
    """Responses of an even and an odd bit at times `at`, stacked (2, ...).

    A duty error moves each edge of an even bit dUI out and each edge of an
    odd bit dUI in, so with the step response s and both bits centred on
    their nominal slots
        r_even(t) = s(t + dUI) - s(t - UI - dUI)
        r_odd(t)  = s(t - dUI) - s(t - UI + dUI).
    With no duty error both are the pulse itself.
    """
    at = np.asarray(at, dtype=float)
    shift, ui = conditions.stretch, conditions.ui
    if shift == 0:
        response = np.interp(at, time, pulse, left=0.0, right=0.0)
        return np.stack((response, response))
    step = step_response(time, pulse, ui)

    def settled(t):
        return np.interp(t, time, step, left=0.0)

    return np.stack((settled(at + shift) - settled(at - ui - shift),
                     settled(at - shift) - settled(at - ui + shift)))


def cursor_samples(time, pulse, t_cursor, phases, conditions):
    """Cursors h[eye, phase, k] of bit n - k on the decision of bit n, and the column of k = 0.

    Bit n is sampled at n UI + t_cursor + phase, so bit n - k adds its
    response at t_cursor + phase + k UI. Eye 0 decides even bits and eye 1
    odd bits, and bit n - k is even in eye e when e + k is even. There is one
    eye when the duty error is zero. k covers every UI the pulse holds.
    """
    phases = np.asarray(phases, dtype=float)
    ui = conditions.ui
    first = int(np.floor((time[0] - t_cursor - phases.max()) / ui)) - 2
    last = int(np.ceil((time[-1] - t_cursor - phases.min()) / ui)) + 2
    k = np.arange(first, last + 1)
    at = t_cursor + phases[:, None] + k[None, :] * ui
    even, odd = bit_responses(time, pulse, at, conditions)
    odd_k = k % 2 == 1
    eyes = np.stack((np.where(odd_k, odd, even), np.where(odd_k, even, odd)))
    return eyes[:1 if conditions.stretch == 0 else 2], -first


# STATISTICAL EYE

class _Grid(NamedTuple):
    step: float  # V
    anchor: float  # V, a level that the grid holds exactly
    anchor_index: int
    points: int

    @property
    def levels(self):
        return self.anchor + (np.arange(self.points) - self.anchor_index) * self.step


def _level_grid(cursors, column, anchor, noise_rms, points):
    """Grid of the ones' levels at every eye and phase, with room for the noise kernel."""
    count = cursors.shape[-1]
    if points & (points - 1) or points > 2 ** 16:
        raise ModelError(f"voltage levels must be a power of two up to 65536, got {points}")
    if points < 4 * count + 64:
        raise ModelError(f"{points} voltage levels are too few for {count} cursors")
    centre = cursors[..., column] / 2
    spread = (np.abs(cursors).sum(axis=-1) - np.abs(cursors[..., column])) / 2
    low = (centre - spread).min() - NOISE_REACH * noise_rms
    high = (centre + spread).max() + NOISE_REACH * noise_rms
    step = (high - low) / (points - count - 16)
    if not step > 0:
        step = 1e-9 * max(abs(low), abs(high), 1e-3)
    anchor_index = int(np.ceil((anchor - low) / step)) + count // 2 + 8
    return _Grid(float(step), float(anchor), anchor_index, points)


def _level_spectra(cursors, column, grid):
    """DFT of the ones' level distribution, per eye and phase.

    For random equiprobable data the ones sit at h0/2 + sum over k != 0 of
    +-h_k/2. With h0/2 at grid index c and h_k/2 rounded to m_k steps, the
    distribution on the grid has the DFT
        P(f) = exp(-2 pi i f c / N) * product over k of cos(2 pi f m_k / N).
    """
    size = grid.points
    wrap = size - 1  # size is a power of two, so & wrap is the remainder
    frequency = np.arange(size // 2 + 1, dtype=np.int32)
    cosine = np.cos(2 * np.pi * np.arange(size) / size)
    product = np.ones(cursors.shape[:-1] + frequency.shape)
    for k in range(cursors.shape[-1]):
        steps = np.rint(np.abs(cursors[..., k]) / (2 * grid.step)).astype(np.int32)
        if k == column or not steps.any():
            continue
        product *= cosine[(steps[..., None] * frequency) & wrap]
    centre = grid.anchor_index + np.rint((cursors[..., column] / 2 - grid.anchor) / grid.step).astype(np.int32)
    angle = 2 * np.pi / size * ((centre[..., None] * frequency) & wrap)
    return product * np.exp(-1j * angle)


def _psi(x):
    """Integral of Phi up to x: x Phi(x) + phi(x)."""
    return x * special.ndtr(x) + np.exp(-0.5 * x * x) / np.sqrt(2 * np.pi)


def jitter_weights(jitter_rms, phase_step):
    """Weights w_l of the phase l steps away in the random-jitter average (2L + 1 of them).

    The sampling instant moves by a Gaussian offset, so every distribution is
    averaged over phase with Gaussian weights. Taken as linear in phase
    between grid phases, that average is exactly
        w_l = (sigma / step) [psi(-(l - 1) a) - 2 psi(-l a) + psi(-(l + 1) a)],
    with a = step / sigma and psi(x) = x Phi(x) + phi(x).
    """
    if jitter_rms == 0:
        return np.ones(1)
    ratio = phase_step / jitter_rms
    reach = int(np.ceil(JITTER_REACH / ratio)) + 1
    offset = np.arange(reach + 1)
    half = (_psi(-(offset - 1) * ratio) - 2 * _psi(-offset * ratio) + _psi(-(offset + 1) * ratio)) / ratio
    half = np.clip(half, 0.0, None)
    return np.concatenate((half[:0:-1], half))


def _noise_spectrum(noise_rms, grid):
    """DFT of d_l = Phi(l dv / sigma) - Phi((l - 1) dv / sigma).

    A running sum of the level distribution convolved with d gives the
    distribution function of level plus noise, exact at every grid level.
    """
    kernel = np.zeros(grid.points)
    if noise_rms == 0:
        kernel[0] = 1.0
    else:
        reach = int(np.ceil(NOISE_REACH * noise_rms / grid.step)) + 1
        offset = np.arange(-reach, reach + 2)
        upper = offset * grid.step / noise_rms
        lower = (offset - 1) * grid.step / noise_rms
        kernel[offset % grid.points] = np.where(
            offset > 0, special.ndtr(-lower) - special.ndtr(-upper), special.ndtr(upper) - special.ndtr(lower))
    return np.fft.rfft(kernel)


def _lower_quantile(levels, cdf, probability, smooth):
    """Level per row that the ones fall below with the given probability."""
    index = np.argmax(cdf > probability, axis=-1)
    rows = np.arange(cdf.shape[0])
    upper = levels[index]
    if not smooth:
        return upper
    below = cdf[rows, np.maximum(index - 1, 0)]
    above = cdf[rows, index]
    fraction = np.ones_like(upper)
    usable = (index > 0) & (below > 0)
    fraction[usable] = np.log(probability / below[usable]) / np.log(above[usable] / below[usable])
    return upper - (1.0 - fraction) * (levels[1] - levels[0])


def _plateau_centre(score, best):
    tolerance = 1e-9 * max(abs(score[best]), 1e-12)
    first = last = best
    while first > 0 and abs(score[first - 1] - score[best]) <= tolerance:
        first -= 1
    while last < score.size - 1 and abs(score[last + 1] - score[best]) <= tolerance:
        last += 1
    return (first + last) // 2


def _crossing(phase_in, phase_out, ber_in, ber_out, target):
    """Phase between an open and a closed phase where the error rate reaches target."""
    if ber_in > 0:
        fraction = np.log(target / ber_in) / np.log(ber_out / ber_in)
    else:
        fraction = target / ber_out
    return phase_in + fraction * (phase_out - phase_in)


def bathtub_width(phases, ber, best, target=TARGET_BER):
    """Span of phases around `best` where the error rate stays below target.

    The ends are interpolated in log error rate, and an end that reaches the
    edge of the phase axis stops there.
    """
    if not ber[best] < target:
        return 0.0
    left = right = best
    while left > 0 and ber[left - 1] < target:
        left -= 1
    while right < ber.size - 1 and ber[right + 1] < target:
        right += 1
    low = phases[left] if left == 0 else _crossing(
        phases[left], phases[left - 1], ber[left], ber[left - 1], target)
    high = phases[right] if right == ber.size - 1 else _crossing(
        phases[right], phases[right + 1], ber[right], ber[right + 1], target)
    return float(high - low)


def _rate(ber):
    # The FFTs leave about 1e-16 of rounding, so lower rates are not resolved.
    return "below 1e-15" if ber < 1e-15 else f"{ber:.1e}"


@dataclass
class StatisticalEye:
    """Statistical eye at one set of codes. Error rates are estimates.

    phases are in UI from the main cursor, ber is the error rate at the 0 V
    slicer against phase (the bathtub), and ones_cdf[phase, level] the
    probability that a one is sampled below levels[level] (V). Zeros mirror
    the ones about 0 V.
    """
    codes: tuple
    conditions: Conditions
    target: float
    phases: np.ndarray
    ber: np.ndarray
    levels: np.ndarray
    ones_cdf: np.ndarray
    smooth: bool
    height_mv: float
    width_ui: float
    phase_ui: float
    level_step_mv: float

    def contour(self, ber=None):
        """Levels (V) of the ones' and zeros' contours at an error rate, per phase."""
        ones = _lower_quantile(self.levels, self.ones_cdf, self.target if ber is None else ber, self.smooth)
        return ones, -ones

    def as_dict(self):
        return {"codes": dict(zip(TAPS, self.codes)), "assumed": self.conditions.as_dict(),
                "ber_target": self.target, "eye_height_mv": self.height_mv,
                "eye_width_ui": self.width_ui, "best_phase_ui": self.phase_ui,
                "level_step_mv": self.level_step_mv, "ber_is_estimate": True}

    def report(self):
        pre, main, post = self.codes
        return "\n".join([
            f"statistical eye at codes pre {pre}, main {main}, post {post}",
            f"assumed: {self.conditions.describe()}",
            f"eye height at BER {self.target:.0e} (estimate): {self.height_mv:.2f} mV "
            f"at {self.phase_ui:+.3f} UI from the main cursor",
            f"eye width at BER {self.target:.0e} (estimate): {self.width_ui:.3f} UI at a 0 V slicer",
            f"lowest BER on the bathtub (estimate): {_rate(self.ber.min())}",
        ])


def statistical_eye(pulses, codes, conditions=Conditions(), phase_steps=256, window=1.0,
                    target=TARGET_BER, points=LEVELS):
    """Statistical eye of the combined pulse at codes (pre, main, post).

    The ones' levels at each phase come from the cursor products of
    _level_spectra, averaged over the even and odd eyes (each bit position
    half the time), then over the random jitter with jitter_weights, then
    convolved with the Gaussian noise. The slicer error rate is the chance
    that a one falls below 0 V, which by symmetry equals that of a zero
    above it. The eye height at `target` is twice the ones' lower contour at
    the best phase, and the width is the bathtub span where the error rate
    stays below `target`. Phases cover `window` UI either side of the main
    cursor in steps of UI / phase_steps, so the decided bit's eye is whole
    even where it does not centre on the main cursor.

    Levels are rounded to a grid of about `points` steps that holds the
    cursor of the central phase exactly, so a level is off by at most half a
    step per cursor, and jitter takes the distributions as linear in phase
    between grid phases. Nothing else is approximated.
    """
    codes = check_codes(codes)
    if phase_steps < 8 or not 0 < window <= 1.0:
        raise ModelError("need phase_steps >= 8 and 0 < window <= 1")
    step = conditions.ui / phase_steps
    weights = jitter_weights(conditions.jitter_rms, step)
    reach = weights.size // 2
    count = int(round(window * phase_steps))
    offsets = np.arange(-count - reach, count + reach + 1)

    # cursors, without those that are zero everywhere
    t_cursor = main_cursor_time(pulses)
    cursors, column = cursor_samples(pulses.time, combined_pulse(pulses, codes), t_cursor,
                                     offsets * step, conditions)
    keep = np.any(cursors != 0, axis=(0, 1))
    keep[column] = True
    column = int(np.count_nonzero(keep[:column]))
    cursors = cursors[..., keep]

    # levels of the ones, both eyes, jitter
    noise = conditions.noise_rms
    grid = _level_grid(cursors, column, cursors[0, count + reach, column] / 2, noise, points)
    spectra = _level_spectra(cursors, column, grid).mean(axis=0)
    outputs = 2 * count + 1
    spectra = sum(weight * spectra[shift:shift + outputs] for shift, weight in enumerate(weights))
    levels = grid.levels

    # slicer error rate and the ones' distribution with noise
    distribution = np.fft.irfft(spectra, grid.points)
    if noise > 0:
        ber = distribution @ special.ndtr(-levels / noise)
    else:
        ber = distribution @ ((levels < 0) + 0.5 * (levels == 0))
    ber = np.clip(ber, 0.0, 1.0)
    ones_cdf = np.cumsum(np.fft.irfft(spectra * _noise_spectrum(noise, grid), grid.points), axis=-1)

    # height, phase and width
    phases = offsets[reach:reach + outputs] / phase_steps
    ones = _lower_quantile(levels, ones_cdf, target, noise > 0)
    best = _plateau_centre(ones, int(np.argmax(ones)))
    width = bathtub_width(phases, ber, best, target)
    return StatisticalEye(codes, conditions, target, phases, ber, levels, ones_cdf, noise > 0,
                          float(2e3 * ones[best]), min(width, 1.0), float(phases[best]),
                          1e3 * grid.step)


# CODE SEARCH

def _log_cosh(x):
    x = np.abs(x)
    return x + np.log1p(np.exp(-2.0 * x)) - np.log(2.0)


def _combine(pre_gain, gains, values):
    """values[tap, ...] weighted by this pre gain and every main and post gain, [main, post, ...]."""
    extra = (1,) * (values.ndim - 1)
    return (pre_gain * values[0] + gains[1].reshape(-1, 1, *extra) * values[1]
            + gains[2].reshape(1, -1, *extra) * values[2])


def _tail_power(pre_gain, gains, gram):
    """Sum of h_k^2 over the tail cursors, from their Gram matrix, [main, post, eye, phase]."""
    main = gains[1].reshape(-1, 1, 1, 1)
    post = gains[2].reshape(1, -1, 1, 1)
    return (pre_gain ** 2 * gram[0, 0] + main ** 2 * gram[1, 1] + post ** 2 * gram[2, 2]
            + 2 * (pre_gain * main * gram[0, 1] + pre_gain * post * gram[0, 2] + main * post * gram[1, 2]))


def screen_heights(samples, column, gains, noise_rms, target=TARGET_BER):
    """Chernoff bound on the eye height (V) of every code, jitter left out.

    samples[tap, eye, phase, k] are the tap cursors at the taken codes and
    gains[tap, code] the DAC ratios. For the ones at h0/2 + X, with X the
    ISI and noise, every theta > 0 gives
        P(one below y) <= exp(theta y) * mean over eyes of exp(Lambda(theta) - theta h0 / 2)
        Lambda(theta) = sum over k != 0 of log cosh(theta h_k / 2) + theta^2 sigma^2 / 2.
    Setting the bound to the target gives a level y(theta) that the ones'
    contour never lies below, so twice the best y over SCREEN_THETAS never
    exceeds the statistical eye height at that phase without jitter. The
    SCREEN_EXACT largest cursors stay exact and the rest enter through
    log cosh(x) <= x^2 / 2, which keeps the bound and costs a quadratic
    form. Returns heights[pre, main, post, phase].
    """
    eyes, phases, count = samples.shape[1:]
    others = np.delete(np.arange(count), column)
    size = np.abs(samples[..., others]).max(axis=(1, 2)) * np.abs(gains).max(axis=1)[:, None]
    ranked = others[np.argsort(-size.max(axis=0), kind="stable")]
    exact, tail = ranked[:SCREEN_EXACT], ranked[SCREEN_EXACT:]
    gram = np.einsum("aepk,bepk->abep", samples[..., tail], samples[..., tail])
    floor = (1e-9 * np.abs(samples[..., column]).max()) ** 2 + 1e-30

    heights = np.empty((CODES, CODES, CODES, phases))
    for pre in range(CODES):
        cursor = _combine(gains[0, pre], gains, samples[..., column])
        isi = _combine(gains[0, pre], gains, samples[..., exact])
        tail_power = _tail_power(gains[0, pre], gains, gram)

        # theta scaled by the rms of ISI and noise, common to both eyes
        variance = noise_rms ** 2 + (tail_power + np.sum(isi ** 2, axis=-1)) / 4
        theta = SCREEN_THETAS / np.sqrt(np.maximum(variance.mean(axis=2), floor))[..., None]
        theta_eye = theta[:, :, None]

        spread = np.sum(_log_cosh(theta_eye[..., None] * isi[..., None, :] / 2), axis=-1)
        spread += theta_eye ** 2 * (noise_rms ** 2 + tail_power[..., None] / 4) / 2
        mixed = np.logaddexp.reduce(spread - theta_eye * cursor[..., None] / 2, axis=2) - np.log(eyes)
        heights[pre] = 2 * np.max((np.log(target) - mixed) / theta, axis=-1)
    return heights


class Candidate(NamedTuple):
    pre: int
    main: int
    post: int
    height_mv: float  # statistical eye height at the target BER, estimate
    phase_ui: float  # best phase from the main cursor

    @property
    def codes(self):
        return (self.pre, self.main, self.post)


@dataclass
class Search:
    best: Candidate
    top: list
    screen_mv: np.ndarray  # [pre, main, post] bound from screen_heights, -inf where the cursor is not positive
    conditions: Conditions
    target: float

    def as_dict(self):
        return {"codes": dict(zip(TAPS, self.best.codes)), "assumed": self.conditions.as_dict(),
                "ber_target": self.target, "eye_height_mv": self.best.height_mv,
                "best_phase_ui": self.best.phase_ui, "ber_is_estimate": True,
                "top": [candidate._asdict() for candidate in self.top]}

    def report(self):
        lines = [f"tap search over {CODES ** 3} codes on the statistical eye",
                 f"assumed: {self.conditions.describe()}",
                 f"score: eye height at BER {self.target:.0e} (estimate) within "
                 f"{np.abs(SCREEN_PHASES).max():.3f} UI of the main cursor"]
        for rank, candidate in enumerate(self.top, 1):
            lines.append(f"{rank}. pre {candidate.pre:2d} main {candidate.main:2d} post {candidate.post:2d}: "
                         f"{candidate.height_mv:8.2f} mV at {candidate.phase_ui:+.3f} UI")
        return "\n".join(lines)


def search_codes(pulses, conditions=Conditions(), top=5, finalists=FINALISTS, phase_steps=256,
                 target=TARGET_BER):
    """Best (pre, main, post) codes on the statistical eye, and the top few.

    Every code is screened by screen_heights at SCREEN_PHASES. That bound is
    never above the jitter-free statistical eye, and it is tightest where
    the eye is open and the residual ISI is small, which is where the best
    codes lie. The `finalists` best of the screen get the full statistical
    eye over the same quarter UI either side of the main cursor, jitter included,
    and its height at the target is the score. A code whose cursor (combined
    pulse at the main cursor) is not positive is never a candidate.
    """
    if top < 1 or finalists < top:
        raise ModelError("need 1 <= top <= finalists")
    t_cursor = main_cursor_time(pulses)
    gains = pulses.gains()

    # positive cursor only
    at_cursor = gains * np.array([np.interp(t_cursor, pulses.time, getattr(pulses, tap)) for tap in TAPS])[:, None]
    cursor = at_cursor[0][:, None, None] + at_cursor[1][None, :, None] + at_cursor[2][None, None, :]
    allowed = np.count_nonzero(cursor > 0)
    if allowed == 0:
        raise ModelError("no code gives a positive cursor")

    # screen
    samples = []
    for tap in TAPS:
        cursors, column = cursor_samples(pulses.time, getattr(pulses, tap), t_cursor,
                                         SCREEN_PHASES * conditions.ui, conditions)
        samples.append(cursors)
    screen = screen_heights(np.stack(samples), column, gains, conditions.noise_rms, target).max(axis=-1)
    screen = np.where(cursor > 0, screen, -np.inf)

    # full eye on the finalists
    window = float(np.abs(SCREEN_PHASES).max())
    scored = []
    for index in np.argsort(-screen.ravel(), kind="stable")[:min(finalists, allowed)]:
        codes = tuple(int(code) for code in np.unravel_index(index, screen.shape))
        eye = statistical_eye(pulses, codes, conditions, phase_steps, window, target)
        scored.append(Candidate(*codes, eye.height_mv, eye.phase_ui))
    scored.sort(key=lambda candidate: -candidate.height_mv)
    return Search(scored[0], scored[:top], 1e3 * screen, conditions, target)


# REGISTER WRITES

def register_writes(codes):
    """(address, data) pairs that load the codes into TAP_PRE, TAP_MAIN and TAP_POST."""
    return [(address, code) for address, code in zip(REGISTERS, check_codes(codes))]


def register_script(codes):
    """The writes as lines 'write AA DD' in hex, as a testbench reads them with $fscanf."""
    return "".join(f"write {address:02x} {data:02x}\n" for address, data in register_writes(codes))


# DETERMINISTIC EYE

class PatternWaveform(NamedTuple):
    time: np.ndarray  # s
    voltage: np.ndarray  # V about the mid level
    t_start: float  # half a UI before the main cursor of the first measured bit
    bits: np.ndarray  # the measured bits


class DeterministicEye(NamedTuple):
    height_mv: float
    width_ui: float
    phase_ui: float  # best phase from the main cursor
    errors: int


def pattern_waveform(pulses, codes, bits, conditions=Conditions(), samples_per_ui=64):
    """Waveform of a bit pattern sent over and over, built from the combined pulse.

        v(t) = sum over n of (b_n - 1/2) r_n(t - n UI)
    about the mid level, with r_n the even or odd bit response of
    bit_responses (bit n is even when n is even). Jitter and noise are off.
    The pattern repeats often enough that the measured repeat has its whole
    history and future, and the grid holds every main cursor time.
    """
    codes = check_codes(codes)
    bits = np.asarray(bits)
    if bits.ndim != 1 or bits.size < 2 or not np.all((bits == 0) | (bits == 1)):
        raise ModelError("bits must be a 1-D sequence of 0 and 1")
    if samples_per_ui < 8:
        raise ModelError("samples_per_ui must be at least 8")
    ui = conditions.ui
    t_cursor = main_cursor_time(pulses)
    before = int(np.ceil((t_cursor - pulses.time[0]) / ui)) + 1
    after = int(np.ceil((pulses.time[-1] - t_cursor) / ui)) + 2
    offsets = np.arange(-before * samples_per_ui, after * samples_per_ui) * (ui / samples_per_ui)
    responses = bit_responses(pulses.time, combined_pulse(pulses, codes), t_cursor + offsets, conditions)
    responses = responses.reshape(2, before + after, samples_per_ui)

    # history, the measured repeat, future
    history = -(-after // bits.size)
    repeats = history + 1 + -(-before // bits.size)
    sent = np.tile(bits, repeats) - 0.5
    even = np.arange(sent.size) % 2 == 0

    # Sample q of every UI is a convolution of the bits with sample q of every UI of the responses.
    voltage = np.zeros((sent.size, samples_per_ui))
    for sample in range(samples_per_ui):
        for parity, response in zip((even, ~even), responses):
            voltage[:, sample] += np.convolve(np.where(parity, sent, 0.0),
                                              response[:, sample])[before:before + sent.size]
    time = t_cursor + (np.arange(sent.size)[:, None] + np.arange(samples_per_ui)[None, :] / samples_per_ui) * ui
    first = history * bits.size
    return PatternWaveform(time.ravel(), voltage.ravel(), t_cursor + (first - 0.5) * ui, bits.copy())


def deterministic_eye(pulses, codes, bits, conditions=Conditions(), samples_per_ui=64):
    """Eye of the model's waveform over `bits`, measured as the lane bench measures transistors.

    Jitter and noise are off, and the duty error of `conditions` stretches
    the even and odd bits. measure.align_and_count finds the phase of the
    measured repeat and measure.eye takes the eye around it at a 0 V slicer.
    """
    wave = pattern_waveform(pulses, codes, bits, conditions, samples_per_ui)
    ui = conditions.ui
    alignment = measure.align_and_count(wave.time, wave.voltage, wave.bits, ui, wave.t_start,
                                        wave.bits.size, latency=0)
    eye = measure.eye(wave.time, wave.voltage, wave.bits, ui, wave.t_start,
                      alignment.latency, alignment.phase)
    return DeterministicEye(eye.height_mv, eye.width_ui, eye.phase - 0.5, alignment.errors)
