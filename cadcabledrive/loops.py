import json
import math
import random
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.linalg import expm

DCC_CODES = 128
TERM_CODES = 16
REPLICA_CODES = 32  # half codes, {code, half}
DCC_MID = 64
TERM_MID = 8
OPEN_REXT_V = 1.2  # vrep - vext with REXT open, vext near 0 V
COMPARATOR_MODES = ("normal", "stuck0", "stuck1")


class CurvesError(ValueError):
    pass


# CURVES FILE

def _number(value, where, positive=False):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise CurvesError(f"{where} is {value!r}, not a finite number")
    if positive and value <= 0:
        raise CurvesError(f"{where} is {value!r}, must be above zero")
    return float(value)


def _code(value, where, codes):
    if isinstance(value, bool) or not isinstance(value, int):
        raise CurvesError(f"{where} is {value!r}, not a whole code")
    if not 0 <= value < codes:
        raise CurvesError(f"{where} is {value}, outside 0 to {codes - 1}")
    return value


def _pairs(data, key, codes, where):
    """[[code, value], ...] as (codes, values), codes strictly increasing."""
    rows = data[key]
    if not isinstance(rows, list) or len(rows) < 2:
        raise CurvesError(f"{where}: '{key}' must be a list of at least two [code, value] pairs")
    found_codes, values = [], []
    for index, row in enumerate(rows):
        if not isinstance(row, list) or len(row) != 2:
            raise CurvesError(f"{where}: '{key}' row {index} is {row!r}, not [code, value]")
        found_codes.append(_code(row[0], f"{where}: '{key}' row {index} code", codes))
        values.append(_number(row[1], f"{where}: '{key}' row {index} value"))
    if any(later <= earlier for earlier, later in zip(found_codes, found_codes[1:])):
        raise CurvesError(f"{where}: '{key}' codes must increase strictly")
    return tuple(found_codes), tuple(values)


def _table(data, key, where, codes=TERM_CODES):
    """A value for every code 0 to codes - 1."""
    found, values = _pairs(data, key, codes, where)
    if found != tuple(range(codes)):
        missing = sorted(set(range(codes)) - set(found))
        raise CurvesError(f"{where}: '{key}' needs every code 0 to {codes - 1}, missing {missing}")
    return values


@dataclass(frozen=True)
class Curves:
    vdd: float
    dcc_codes: tuple
    dcc_duty_pct: tuple  # at ck_mux for a 50 % input
    clkrx_error_pct: float
    r1: float
    c1: float
    r2: float
    c2: float
    replica_v: tuple  # vrep - vext by replica half code
    term_ohm: tuple
    source: str

    def dcc_curve(self, code):
        return float(np.interp(code, self.dcc_codes, self.dcc_duty_pct))

    def duty(self, code, duty_in):
        """Duty of ck_mux, in %; ckb_mux has 100 minus this."""
        return duty_in + self.clkrx_error_pct + (self.dcc_curve(code) - 50.0)

    def ideal_dcc_code(self, duty_in):
        return min(range(DCC_CODES), key=lambda code: abs(self.duty(code, duty_in) - 50.0))

    def term_difference(self, half_code, swap, open_rext=False, sink_error=0.0):
        """inp - inn of the termination comparator; sink_error adds to vrep - vext and is not swapped away."""
        difference = OPEN_REXT_V if open_rext else self.replica_v[half_code] + sink_error
        return -difference if swap else difference

    def resistance(self, code):
        return self.term_ohm[code]

    def nearest_term_code(self):
        return min(range(TERM_CODES), key=lambda code: abs(self.term_ohm[code] - 50.0))

    def replica_crossing(self, sink_error=0.0):
        """Where vrep - vext + sink_error crosses zero, in termination codes, from the half codes around it."""
        values = [value + sink_error for value in self.replica_v]
        if values[0] >= 0:
            return 0.0
        for half_code in range(1, REPLICA_CODES):
            if values[half_code] >= 0:
                below, above = values[half_code - 1], values[half_code]
                return (half_code - 1 + -below / (above - below)) / 2
        return (REPLICA_CODES - 1) / 2

    def trim_codes(self, sink_error=0.0, resolution=0.25):
        """Termination codes that a loop resolving the crossing to within resolution codes may choose."""
        crossing = self.replica_crossing(sink_error)
        return sorted({min(TERM_CODES - 1, max(0, math.floor(crossing + shift + 0.5)))
                       for shift in (-resolution, resolution)})


def load_curves(path):
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise CurvesError(f"{path}: cannot read the curves file ({error.strerror})") from None
    try:
        data = json.loads(text)
    except json.JSONDecodeError as error:
        raise CurvesError(f"{path}: not JSON ({error})") from None
    if not isinstance(data, dict):
        raise CurvesError(f"{path}: must hold a JSON object")
    missing = [key for key in ("vdd", "dcc", "clkrx_error_pct", "detector", "replica", "term_ohm", "source")
               if key not in data]
    if missing:
        raise CurvesError(f"{path}: missing {', '.join(missing)}")

    # DCC CURVE
    dcc_codes, dcc_duty = _pairs(data, "dcc", DCC_CODES, path)
    if dcc_codes[0] != 0 or dcc_codes[-1] != DCC_CODES - 1:
        raise CurvesError(f"{path}: 'dcc' must run from code 0 to code {DCC_CODES - 1}, "
                          f"it runs from {dcc_codes[0]} to {dcc_codes[-1]}")
    if not all(0 < duty < 100 for duty in dcc_duty):
        raise CurvesError(f"{path}: 'dcc' duty must lie between 0 and 100 %")

    # DETECTOR
    detector = data["detector"]
    if not isinstance(detector, dict):
        raise CurvesError(f"{path}: 'detector' must be an object with r1, c1, r2, c2")
    parts = {}
    for key in ("r1", "c1", "r2", "c2"):
        if key not in detector:
            raise CurvesError(f"{path}: 'detector' has no {key}")
        parts[key] = _number(detector[key], f"{path}: detector {key}", positive=True)

    # TERMINATION
    term_ohm = _table(data, "term_ohm", path)
    if not all(ohm > 0 for ohm in term_ohm):
        raise CurvesError(f"{path}: 'term_ohm' must be above zero at every code")

    source = data["source"]
    if not isinstance(source, str) or not source.strip():
        raise CurvesError(f"{path}: 'source' must name the run that gave the figures")

    return Curves(vdd=_number(data["vdd"], f"{path}: vdd", positive=True),
                  dcc_codes=dcc_codes, dcc_duty_pct=dcc_duty,
                  clkrx_error_pct=_number(data["clkrx_error_pct"], f"{path}: clkrx_error_pct"),
                  replica_v=_table(data, "replica", path, REPLICA_CODES), term_ohm=term_ohm, source=source, **parts)


# DETECTOR

class Detector:
    """Two RC sections in series on one clock, read across C2.

    The input is VDD times the duty, the clock's mean. The ripple at the
    clock rate is neglected. With 3 kohm and 2 pF sections it is about 1 mV
    between ck and ckb at 1.28 GHz.
    """

    def __init__(self, r1, c1, r2, c2, volts=0.0):
        self.matrix = np.array([[-(1 / r1 + 1 / r2) / c1, 1 / (r2 * c1)],
                                [1 / (r2 * c2), -1 / (r2 * c2)]])
        self.state = np.full(2, float(volts))
        self.steps = {}

    def advance(self, volts, seconds):
        """Exact for an input held at volts; both nodes settle to the input."""
        if seconds < 0:
            raise ValueError(f"detector asked to go back {-seconds:.3g} s")
        if seconds == 0:
            return
        key = round(seconds * 1e15)
        if key not in self.steps:
            self.steps[key] = expm(self.matrix * seconds)
        self.state = volts + self.steps[key] @ (self.state - volts)

    @property
    def output(self):
        return float(self.state[1])


def detector_parts(frequency, mid, output, admittance, tolerance=0.02):
    """r1, c1, r2 and c2 of the two sections from their small-signal response to
    the clock pin at one frequency: mid and output are the voltages at the two
    capacitors and admittance the current drawn, all for 1 V at the pin."""
    values = [complex(value) for value in (mid, output, admittance)]
    if not (math.isfinite(frequency) and frequency > 0) or not all(map(np.isfinite, values)):
        raise ValueError("detector response: not a finite response at a positive frequency")
    mid, output, admittance = values
    if output == 0 or admittance == 0:
        raise ValueError("detector response: no signal at the output or no current drawn")
    omega = 2 * math.pi * frequency

    # The second section alone gives mid / output = 1 + s r2 c2, and the ladder
    # 1 / output = 1 + s (r1 c1 + r2 c2 + r1 c2) + s^2 r1 c1 r2 c2.
    ratio = mid / output
    inverse = 1 / output
    r1_complex = (1 - mid) / admittance
    if abs(ratio.real - 1) > tolerance or abs(r1_complex.imag) > tolerance * abs(r1_complex.real):
        raise ValueError(f"detector response: not two RC sections at {frequency:.3g} Hz "
                         f"(mid/output {ratio:.4g}, r1 {r1_complex:.4g})")
    tau2 = ratio.imag / omega
    first = inverse.imag / omega
    second = (1 - inverse.real) / omega ** 2
    r1 = r1_complex.real
    if min(tau2, second, r1) <= 0:
        raise ValueError(f"detector response: a time constant or r1 is not above zero at {frequency:.3g} Hz")
    tau1 = second / tau2
    coupling = first - tau1 - tau2
    if coupling <= 0:
        raise ValueError(f"detector response: r1 c2 is not above zero at {frequency:.3g} Hz")
    c1 = tau1 / r1
    c2 = coupling / r1
    return {"r1": r1, "c1": c1, "r2": tau2 / c2, "c2": c2}


# COMPARATOR

class Comparator:
    """StrongARM with SR output: q = 1 when inp - inn + offset + noise > 0.

    A stuck mode holds q at 0 or 1 from strobe after + 1 on.
    """

    def __init__(self, offset=0.0, noise=0.0, seed=1, mode="normal", after=0):
        if mode not in COMPARATOR_MODES:
            raise ValueError(f"comparator mode {mode!r} is not one of {', '.join(COMPARATOR_MODES)}")
        self.offset = offset
        self.noise = noise
        self.random = random.Random(seed)
        self.mode = mode
        self.after = after
        self.strobes = 0

    def decide(self, difference):
        self.strobes += 1
        noise = self.random.gauss(0.0, self.noise) if self.noise else 0.0
        if self.mode != "normal" and self.strobes > self.after:
            return int(self.mode == "stuck1")
        return int(difference + self.offset + noise > 0)


# LOOP PLANTS

class DccPlant:
    """Clock receiver, DCC delay, duty detector and StrongARM of the DCC loop."""

    def __init__(self, curves, duty_in, comparator, code=DCC_MID):
        self.curves = curves
        self.duty_in = duty_in
        self.comparator = comparator
        self.code = code
        self.time = 0.0

        # clocks assumed running long before training, so the detector starts settled
        duty = self.duty()
        parts = (curves.r1, curves.c1, curves.r2, curves.c2)
        self.positive = Detector(*parts, curves.vdd * duty / 100)
        self.negative = Detector(*parts, curves.vdd * (100 - duty) / 100)

    def duty(self):
        return self.curves.duty(self.code, self.duty_in)

    def advance(self, time):
        duty = self.duty()
        self.positive.advance(self.curves.vdd * duty / 100, time - self.time)
        self.negative.advance(self.curves.vdd * (100 - duty) / 100, time - self.time)
        self.time = time

    def set_code(self, code, time):
        self.advance(time)
        self.code = code

    def difference(self):
        return self.positive.output - self.negative.output

    def settled_difference(self):
        return self.curves.vdd * (2 * self.duty() - 100) / 100

    def strobe(self, time):
        self.advance(time)
        return self.comparator.decide(self.difference())


class TermPlant:
    """Replica, REXT and StrongARM of the termination loop, static at each half code.

    sink_error is the replica's sink against REXT's, as a difference of drops.
    """

    def __init__(self, curves, comparator, open_rext=False, sink_error=0.0):
        self.curves = curves
        self.comparator = comparator
        self.open_rext = open_rext
        self.sink_error = sink_error

    def strobe(self, half_code, swap):
        difference = self.curves.term_difference(half_code, swap, self.open_rext, self.sink_error)
        return self.comparator.decide(difference)
