from pathlib import Path
from typing import NamedTuple

import numpy as np


class WaveformError(ValueError):
    pass


class Trace(NamedTuple):
    time: np.ndarray
    value: np.ndarray


def _parse_row(tokens, path, line_number):
    try:
        return [float(token) for token in tokens]
    except ValueError:
        raise WaveformError(f"{path}:{line_number}: non-numeric line: {' '.join(tokens)!r}") from None


def _is_header(tokens):
    for token in tokens:
        try:
            float(token)
        except ValueError:
            continue
        return False
    return True


def token_lines(path, error=None):
    """Return the non-blank lines of a text file as (line number, tokens).

    A missing, unreadable or empty file raises `error` (WaveformError unless given).
    """
    error = error or WaveformError
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise error(f"{path}: no such file") from None
    except OSError as reason:
        raise error(f"{path}: cannot read ({reason})") from None
    lines = [(number, line.split()) for number, line in enumerate(text.splitlines(), 1)]
    lines = [(number, tokens) for number, tokens in lines if tokens]
    if not lines:
        raise error(f"{path}: empty file")
    return lines


def read_wrdata(path, names=None, single_scale=False):
    """Read an ngspice wrdata file into {name: Trace}.

    By default every vector has its own time column (time v1 time v2 ...).
    With single_scale=True the file has one time column (set wr_singlescale).
    Names come from the header line that `set wr_vecnames` writes, or from
    `names`, or default to v0, v1, ...
    """
    path = Path(path)
    lines = token_lines(path)

    # header line
    header = None
    if _is_header(lines[0][1]):
        header = lines[0][1]
        lines = lines[1:]
    if not lines:
        raise WaveformError(f"{path}: no data rows")

    # data rows
    width = len(lines[0][1])
    rows = []
    for number, tokens in lines:
        if len(tokens) != width:
            raise WaveformError(f"{path}:{number}: {len(tokens)} columns, expected {width}")
        rows.append(_parse_row(tokens, path, number))
    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        number = lines[int(np.argmax(~np.all(np.isfinite(table), axis=1)))][0]
        raise WaveformError(f"{path}:{number}: value is not finite")

    # column layout
    if single_scale:
        if width < 2:
            raise WaveformError(f"{path}: {width} columns, need time and at least one vector")
        count = width - 1
        time_columns = [0] * count
        value_columns = list(range(1, width))
    else:
        if width < 2 or width % 2:
            raise WaveformError(f"{path}: {width} columns, expected time/value pairs")
        count = width // 2
        time_columns = list(range(0, width, 2))
        value_columns = list(range(1, width, 2))

    if header is not None:
        if len(header) != width:
            raise WaveformError(f"{path}: header has {len(header)} names for {width} columns")
        header_names = [header[column] for column in value_columns]
        scale_names = {header[column] for column in time_columns}
        if len(scale_names) != 1 or scale_names & set(header_names):
            layout = "one time column" if single_scale else "time/value pairs"
            raise WaveformError(f"{path}: header {' '.join(header)!r} does not match {layout}")
    if names is not None:
        names = list(names)
        if len(names) != count:
            raise WaveformError(f"{path}: {count} vectors in the file, {len(names)} names given")
    elif header is not None:
        names = header_names
    else:
        names = [f"v{index}" for index in range(count)]

    traces = {}
    for name, time_column, value_column in zip(names, time_columns, value_columns):
        time = table[:, time_column]
        value = table[:, value_column]
        steps = np.diff(time)
        if np.any(steps < 0):
            index = int(np.argmax(steps < 0)) + 1
            raise WaveformError(
                f"{path}:{lines[index][0]}: time of {name} goes backwards "
                f"({time[index - 1]:.6g} then {time[index]:.6g})")

        # A repeated time point keeps its last value, so that np.interp sees a function.
        keep = np.append(steps > 0, True)
        traces[name] = Trace(time[keep], value[keep])
    return traces


def resample(time, value, step, start=None, stop=None):
    """Linear interpolation onto start, start + step, ... up to stop (inclusive)."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape or time.size < 2:
        raise WaveformError("time and value must be 1-D arrays of the same length, at least 2 points")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise WaveformError("waveform has values that are not finite")
    if np.any(np.diff(time) <= 0):
        raise WaveformError("time must increase strictly")
    if not step > 0:
        raise WaveformError(f"step must be positive, got {step}")

    start = time[0] if start is None else float(start)
    stop = time[-1] if stop is None else float(stop)
    slack = 1e-9 * step
    if start < time[0] - slack or stop > time[-1] + slack or stop <= start:
        raise WaveformError(
            f"grid {start:.6g} to {stop:.6g} is not inside the data {time[0]:.6g} to {time[-1]:.6g}")

    count = int(np.floor((stop - start) / step + 1e-9)) + 1
    grid = start + step * np.arange(count)
    return grid, np.interp(grid, time, value)
