from typing import NamedTuple

import numpy as np


class MeasureError(ValueError):
    pass


class Alignment(NamedTuple):
    errors: int
    bits: int
    latency: int  # whole UIs after t_start
    phase: float  # sampling point in the UI, 0 to 1
    opening: float  # lowest one minus highest zero of the correct bits there, volts


class Eye(NamedTuple):
    height_mv: float
    width_ui: float
    phase: float  # phase of the largest opening in the open span, UI after latency


def _check_waveform(t, v):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or t.size < 2:
        raise MeasureError("t and v must be 1-D arrays of the same length, at least 2 points")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise MeasureError("waveform has values that are not finite")
    if np.any(np.diff(t) <= 0):
        raise MeasureError("time must increase strictly")
    return t, v


def _check_bits(bits, n_bits):
    bits = np.asarray(bits)
    if bits.ndim != 1 or not np.all((bits == 0) | (bits == 1)):
        raise MeasureError("bits must be a 1-D sequence of 0 and 1")
    if n_bits < 1 or bits.size < n_bits:
        raise MeasureError(f"{n_bits} bits asked for, {bits.size} given")
    return bits[:n_bits].astype(bool)


def _sample(t, v, times):
    if times.min() < t[0] or times.max() > t[-1]:
        raise MeasureError(
            f"waveform covers {t[0]:.6g} to {t[-1]:.6g} s, the bits need "
            f"{times.min():.6g} to {times.max():.6g} s")
    return np.interp(times, t, v)


def _inner_opening(samples, ones, valid=None):
    """Lowest one minus highest zero along the last axis."""
    ones_mask = ones if valid is None else ones & valid
    zeros_mask = ~ones if valid is None else ~ones & valid
    lowest_one = np.where(ones_mask, samples, np.inf).min(axis=-1)
    highest_zero = np.where(zeros_mask, samples, -np.inf).max(axis=-1)
    return lowest_one - highest_zero


def _plateau_centre(score, best):
    """Middle of the run of equal best scores that holds index best."""
    level = score[best]
    tolerance = 1e-9 * max(abs(level), 1e-12)
    first = best
    while first > 0 and abs(score[first - 1] - level) <= tolerance:
        first -= 1
    last = best
    while last < score.size - 1 and abs(score[last + 1] - level) <= tolerance:
        last += 1
    return (first + last) // 2


def align_and_count(t, v, sent_bits, ui, t_start, n_bits, threshold=0.0,
                    max_lag_bits=64, min_lag_bits=0, latency=None, phase_steps=32):
    """Find latency and sampling phase of a differential waveform, then count bit errors.

    Sent bit k is sampled at t_start + (k + latency + phase) * ui. The search
    covers whole-UI latencies from min_lag_bits to max_lag_bits (or only
    `latency` when it is given) and phase_steps phases in each UI. It takes
    the fewest errors and, among those, the widest opening of the correctly
    decided bits. Polarity is never searched, so an inverted signal fails.
    """
    t, v = _check_waveform(t, v)
    sent = _check_bits(sent_bits, n_bits)
    if not ui > 0:
        raise MeasureError(f"ui must be positive, got {ui}")
    if latency is not None:
        min_lag_bits = max_lag_bits = int(latency)
    if min_lag_bits < 0 or max_lag_bits < min_lag_bits:
        raise MeasureError(f"bad latency window {min_lag_bits} to {max_lag_bits}")
    if phase_steps < 2:
        raise MeasureError("phase_steps must be at least 2")

    # sample every offset
    offsets = np.arange(min_lag_bits * phase_steps, (max_lag_bits + 1) * phase_steps) / phase_steps
    times = t_start + (offsets[:, None] + np.arange(n_bits)[None, :]) * ui
    samples = _sample(t, v, times)

    # errors and opening per offset
    decided = samples > threshold
    errors = np.count_nonzero(decided != sent[None, :], axis=1)
    opening = _inner_opening(samples, sent[None, :], valid=decided == sent[None, :])

    fewest = errors.min()
    score = np.where(errors == fewest, opening, -np.inf)
    if np.isfinite(score.max()):
        best = _plateau_centre(score, int(np.argmax(score)))
    else:
        best = int(np.argmax(errors == fewest))
    offset = offsets[best]
    whole = int(np.floor(offset + 1e-9))
    return Alignment(int(errors[best]), int(n_bits), whole, float(offset - whole), float(opening[best]))


def align_pattern(t, v, period_bits, ui, t_start, n_bits, threshold=0.0, phase_steps=32):
    """Rotation and sampling phase of a repeating pattern that fit a waveform best.

    Bit k of the pattern rotated by r is sampled at t_start + (k + phase) * ui,
    phase in [0, 1). Each rotation's phases tile the time axis with the next
    one's, so the eye's centre lies in exactly one rotation's window. The
    choice is the fewest errors and then the widest opening, never the first
    rotation that decides every bit. Returns (Alignment, rotation, sent bits).
    """
    period = np.asarray(period_bits)
    if period.ndim != 1 or period.size < 2:
        raise MeasureError("the pattern must be a 1-D sequence of at least 2 bits")
    best = None
    for rotation in range(period.size):
        sent = np.resize(np.roll(period, -rotation), n_bits)
        found = align_and_count(t, v, sent, ui, t_start, n_bits, threshold=threshold, latency=0,
                                phase_steps=phase_steps)
        key = (found.errors, -found.opening)
        if best is None or key < best[0]:
            best = (key, found, rotation, sent)
    return best[1], best[2], best[3]


def eye(t, v, bits, ui, t_start, latency, phase, threshold=0.0, phase_steps=128):
    """Eye of the waveform folded on the UI, from the known bits, at a slicer level.

    Phases from one UI before to one UI after `phase` are scanned, so an eye
    whose centre lies near the edge of the alignment's window is still seen
    whole. A phase is open where the lowest one is above the threshold and
    the highest zero below it. The width (UI) is the open span with the
    largest opening, its ends interpolated between phase steps; the height
    (mV, v in volts) is the largest lowest-one minus highest-zero in that
    span. With no open phase the width is 0 and the height is the best
    opening, which is then negative or off the threshold.
    """
    t, v = _check_waveform(t, v)
    ones = _check_bits(bits, np.size(bits))
    if ones.all() or not ones.any():
        raise MeasureError("bits must hold both ones and zeros")
    if not ui > 0:
        raise MeasureError(f"ui must be positive, got {ui}")
    if phase_steps < 8:
        raise MeasureError("phase_steps must be at least 8")

    # levels over two UIs around the given phase
    phases = phase + np.arange(-phase_steps, phase_steps + 1) / phase_steps
    times = t_start + (latency + phases[:, None] + np.arange(ones.size)[None, :]) * ui
    samples = _sample(t, v, times)
    lowest_one = np.where(ones[None, :], samples, np.inf).min(axis=1)
    highest_zero = np.where(~ones[None, :], samples, -np.inf).max(axis=1)
    opening = lowest_one - highest_zero
    margin = np.minimum(lowest_one - threshold, threshold - highest_zero)

    is_open = margin > 0
    if not is_open.any():
        best = _plateau_centre(opening, int(np.argmax(opening)))
        return Eye(1e3 * float(opening[best]), 0.0, float(phases[best]))

    # open spans, the one with the largest opening
    edges = np.diff(np.concatenate(([0], is_open.astype(int), [0])))
    starts = np.flatnonzero(edges == 1)
    stops = np.flatnonzero(edges == -1) - 1
    heights = [opening[first:last + 1].max() for first, last in zip(starts, stops)]
    chosen = int(np.argmax(heights))
    first, last = starts[chosen], stops[chosen]
    inside = np.where((np.arange(phases.size) >= first) & (np.arange(phases.size) <= last), opening, -np.inf)
    best = _plateau_centre(inside, int(np.argmax(inside)))

    # ends interpolated on the margin
    step = 1.0 / phase_steps
    low = phases[first]
    if first > 0:
        low -= step * margin[first] / (margin[first] - margin[first - 1])
    high = phases[last]
    if last < phases.size - 1:
        high += step * margin[last] / (margin[last] - margin[last + 1])
    width = min(high - low, 1.0)
    return Eye(1e3 * float(opening[best]), float(width), float(phases[best]))


def power_mw(t, i_supply, vdd, t0, t1):
    """Average power (mW) delivered by a supply source over t0 to t1.

    i_supply is the source current as ngspice gives it, flowing from the +
    node through the source, so a supply that delivers power has a negative
    current. A net positive current means the wrong vector or sign was
    passed, and it raises rather than giving a power of the wrong sign.
    """
    t, i_supply = _check_waveform(t, i_supply)
    if not vdd > 0:
        raise MeasureError(f"vdd must be positive, got {vdd}")
    if not t1 > t0:
        raise MeasureError(f"empty window {t0} to {t1}")
    if t0 < t[0] or t1 > t[-1]:
        raise MeasureError(f"window {t0:.6g} to {t1:.6g} s is outside the data {t[0]:.6g} to {t[-1]:.6g} s")

    # trapezoid with interpolated window ends
    inside = (t > t0) & (t < t1)
    times = np.concatenate(([t0], t[inside], [t1]))
    current = np.interp(times, t, i_supply)
    charge = np.sum(0.5 * (current[1:] + current[:-1]) * np.diff(times))
    average = charge / (t1 - t0)
    if average > 0:
        raise MeasureError(
            f"supply current averages +{average:.6g} A, so the source absorbs power; "
            "pass the current of the supply source itself (negative when it delivers)")
    return -1e3 * vdd * average


def rising_edges(t, v, threshold):
    """Times at which v rises through threshold, by linear interpolation."""
    t, v = _check_waveform(t, v)
    above = v >= threshold
    index = np.nonzero(~above[:-1] & above[1:])[0]
    if index.size == 0:
        raise MeasureError(f"no rising edge through {threshold} V")
    fraction = (threshold - v[index]) / (v[index + 1] - v[index])
    return t[index] + fraction * (t[index + 1] - t[index])


def launch_margin(edges, changes):
    """Least time between a data change and a clock edge, with change k before edge k.

    Change k (k = 1, 2, ...) must fall between edges k - 1 and k; one outside
    that window means the data were launched in the wrong cycle, which raises.
    """
    edges = np.asarray(edges, dtype=float)
    changes = np.asarray(changes, dtype=float)
    if changes.size == 0:
        raise MeasureError("no data changes")
    if edges.size < changes.size + 1:
        raise MeasureError(f"{edges.size} clock edges for {changes.size} data changes")
    before = changes - edges[:changes.size]
    after = edges[1:changes.size + 1] - changes
    if np.any(before <= 0) or np.any(after <= 0):
        raise MeasureError("a data change falls outside its clock cycle")
    return float(min(before.min(), after.min()))


def settle_time(t, v, final, tolerance, start):
    """Time from start until v stays within tolerance (a fraction) of final.

    The crossing back into the band is interpolated. A waveform still outside
    the band at its last point gives the whole span after start, so a run too
    short to show the settling reads as too slow rather than settled.
    """
    t, v = _check_waveform(t, v)
    if not (np.isfinite(final) and final != 0):
        raise MeasureError(f"final value must be finite and non-zero, got {final}")
    if not 0 < tolerance < 1:
        raise MeasureError(f"tolerance must be a fraction between 0 and 1, got {tolerance}")
    if not t[0] <= start < t[-1]:
        raise MeasureError(f"start {start:.6g} s is outside the data {t[0]:.6g} to {t[-1]:.6g} s")

    error = np.abs(v - final) - tolerance * abs(final)
    outside = np.nonzero(error > 0)[0]
    if outside.size == 0:
        return 0.0
    last = outside[-1]
    if last == t.size - 1:
        return float(t[-1] - start)

    # back into the band between the last sample outside and the next
    fraction = error[last] / (error[last] - error[last + 1])
    entry = t[last] + fraction * (t[last + 1] - t[last])
    return float(max(entry - start, 0.0))
