import json
import os
from pathlib import Path
from typing import NamedTuple

import cocotb
from cocotb.triggers import FallingEdge, First, ReadOnly, RisingEdge, Timer
from cocotb.types import Logic
from cocotb.utils import get_sim_time

from cadcabledrive import loops, prbs
from cadcabledrive.loops import DCC_MID, TERM_MID, Comparator
from lane_logic_test import CK80_PS, read, run_clocks, write

BIAS_SETTLE = int(os.environ.get("LOOP_BIAS_SETTLE", "16"))
RESULTS = Path(os.environ.get("LOOP_RESULTS", "."))

ADDR_CTRL = 0x00
ADDR_TERM = 0x04
ADDR_DCC = 0x05
ADDR_TIMEOUT = 0x07
RUN_PRBS7 = 0x05  # CTRL: run, pattern 1
START = 0x02

# STATUS
TERM_DONE = 0x01
TERM_FAIL = 0x02
DCC_DONE = 0x04
DCC_FAIL = 0x08
READY = 0x10
STATE_TERM = 2
STATE_DCC = 3
STATE_READY = 5

SMALL_NOISE = 0.5e-3  # V rms
DCC_SEED = 11
TERM_SEED = 12
Q_DELAY_NS = 1  # strobe rise to q, inside the 2 ns of the StrongARM

DUTY_LIMIT_PCT = 1.5
TERM_LIMIT = 0.03
READY_CYCLES = 2000
TRACK_CYCLES = 64  # eight DCC strobes of tracking after ready
END_CHECK_EDGES = 4  # strobe to fail bit, two synchroniser stages and the code register
SETTLE_EDGES = 5  # code held before a strobe, for the detector and the replica

OUTPUTS = ["rdata", "w", "tap_pre", "tap_main", "tap_post", "term_code", "term_half", "dcc_code",
           "term_strobe", "term_swap", "dcc_strobe", "status"]
RESET_VALUES = {"rdata": 0, "w": 0, "tap_pre": 0, "tap_main": 31, "tap_post": 0, "term_code": TERM_MID,
                "term_half": 0, "dcc_code": DCC_MID, "term_strobe": 0, "term_swap": 0, "dcc_strobe": 0,
                "status": 0}


def level(signal):
    value = signal.value
    if not value.is_resolvable:
        return None
    return int(value) if isinstance(value, Logic) else value.to_unsigned()


def now_ns():
    return get_sim_time(unit="ps") / 1000


# ANALOG MODEL

class Analog:
    """DCC and termination plants behind the two StrongARMs, driven by lane_logic's outputs."""

    def __init__(self, dut, curves, duty_in=50.0, dcc=None, term=None, open_rext=False, sink_error=0.0,
                 swap_works=True):
        self.dut = dut
        self.swap_works = swap_works
        self.dcc = loops.DccPlant(curves, duty_in, dcc or Comparator(noise=SMALL_NOISE, seed=DCC_SEED))
        self.term = loops.TermPlant(curves, term or Comparator(noise=SMALL_NOISE, seed=TERM_SEED), open_rext,
                                    sink_error)
        # (ns, code, swap, q, detector lag in V); the termination's code is the replica's half code
        self.decisions = {"dcc": [], "term": []}

    async def drive(self, signal, q):
        await Timer(Q_DELAY_NS, unit="ns")
        signal.value = q

    async def run(self):
        dut = self.dut
        dut.dcc_q.value = 0
        dut.term_q.value = 0
        watched = (dut.dcc_code, dut.dcc_strobe, dut.term_code, dut.term_half, dut.term_strobe, dut.term_swap)
        strobes = {"dcc": level(dut.dcc_strobe) or 0, "term": level(dut.term_strobe) or 0}
        while True:
            await First(*(signal.value_change for signal in watched))
            await ReadOnly()
            time_s = get_sim_time(unit="ps") * 1e-12

            # DCC strobe sees the detector as it stands, then the code takes effect
            dcc_strobe = level(dut.dcc_strobe) or 0
            if dcc_strobe and not strobes["dcc"]:
                q = self.dcc.strobe(time_s)
                lag = self.dcc.difference() - self.dcc.settled_difference()
                self.decisions["dcc"].append((now_ns(), self.dcc.code, 0, q, lag))
                cocotb.start_soon(self.drive(dut.dcc_q, q))
            strobes["dcc"] = dcc_strobe
            code = level(dut.dcc_code)
            if code is not None and code != self.dcc.code:
                self.dcc.set_code(code, time_s)

            term_strobe = level(dut.term_strobe) or 0
            if term_strobe and not strobes["term"]:
                code, half, swap = level(dut.term_code), level(dut.term_half), level(dut.term_swap)
                if code is None or half is None or swap is None:
                    raise AssertionError(f"term_code {dut.term_code.value}, term_half {dut.term_half.value} or "
                                         f"term_swap {dut.term_swap.value} unknown at a strobe, {now_ns():.1f} ns")
                code = 2 * code + half
                q = self.term.strobe(code, swap if self.swap_works else 0)
                self.decisions["term"].append((now_ns(), code, swap, q, 0.0))
                cocotb.start_soon(self.drive(dut.term_q, q))
            strobes["term"] = term_strobe


# TRACE OF EVERY WORD CLOCK EDGE

class Row(NamedTuple):
    time: float  # ns
    status: int
    term_code: int
    dcc_code: int
    term_strobe: int
    dcc_strobe: int
    term_swap: int
    term_half: int


class Trace:
    def __init__(self, dut):
        self.dut = dut
        self.rows = []

    async def run(self):
        dut = self.dut
        while True:
            await RisingEdge(dut.ck80)
            await ReadOnly()
            self.rows.append(Row(now_ns(), level(dut.status), level(dut.term_code), level(dut.dcc_code),
                                 level(dut.term_strobe), level(dut.dcc_strobe), level(dut.term_swap),
                                 level(dut.term_half)))

    def after(self, time):
        return next((index for index, row in enumerate(self.rows) if row.time > time), len(self.rows))

    def strobes(self, loop, start=0, end=None):
        """Indices of the edges where the loop's strobe rose."""
        name = f"{loop}_strobe"
        end = len(self.rows) if end is None else end
        return [index for index in range(max(start, 1), end)
                if getattr(self.rows[index], name) == 1 and getattr(self.rows[index - 1], name) != 1]

    def first(self, mask, start=0):
        return next((index for index in range(start, len(self.rows))
                     if self.rows[index].status is not None and self.rows[index].status & mask), None)

    def states(self, start=0):
        """STATUS[7:5] from start on, with repeats merged, as (state, edges)."""
        runs = []
        for row in self.rows[start:]:
            state = None if row.status is None else row.status >> 5
            if runs and runs[-1][0] == state:
                runs[-1][1] += 1
            else:
                runs.append([state, 1])
        return [tuple(run) for run in runs]


# BRING-UP AND WAITS

def load():
    return loops.load_curves(os.environ["LOOP_CURVES"])


async def power_up(dut, analog, timeout=None):
    """rst with the clocks running, then release; the model and the trace run from the start."""
    dut.rst.value = 1
    for name in ("we", "addr", "wdata", "word"):
        getattr(dut, name).value = 0
    trace = Trace(dut)
    cocotb.start_soon(analog.run())
    cocotb.start_soon(trace.run())
    cocotb.start_soon(run_clocks(dut))
    for _ in range(4):
        await RisingEdge(dut.ck80)
    await FallingEdge(dut.ck80)
    dut.rst.value = 0
    for _ in range(4):
        await RisingEdge(dut.ck80)
    if timeout is not None:
        await write(dut, ADDR_TIMEOUT, timeout)
    return trace


async def wait_for(dut, condition, cycles):
    for _ in range(cycles):
        await RisingEdge(dut.ck80)
        await ReadOnly()
        if condition():
            return True
    return False


async def cycles(dut, count):
    for _ in range(count):
        await RisingEdge(dut.ck80)


def is_ready(dut):
    status = level(dut.status)
    return status is not None and bool(status & READY)


async def write_at(dut, address, value):
    """Writes a register, returning the time (ns) of the edge that took it."""
    await write(dut, address, value)
    return now_ns() - CK80_PS / 2000


async def record_halves(dut, halves):
    while True:
        await FallingEdge(dut.ck160)
        halves.append(level(dut.w))


async def data_flowing(dut, problems, count=64):
    halves = []
    task = cocotb.start_soon(record_halves(dut, halves))
    await cycles(dut, count // 2 + 1)
    task.cancel()
    check_prbs7(halves, problems)


def check_prbs7(halves, problems):
    if None in halves:
        problems.append(f"w unknown in half word {halves.index(None)} of {len(halves)}")
        return
    bits = prbs.from_words(halves, 16)
    if not any(bits):
        problems.append(f"w sent zeros only over {len(halves)} half words")
        return
    broken = [n for n in range(7, len(bits)) if bits[n] != bits[n - 6] ^ bits[n - 7]]
    if broken:
        problems.append(f"w leaves the PRBS7 sequence at bit {broken[0]} of {len(bits)}")


def report(name, problems, **figures):
    record = {"case": name, "passed": not problems, "problems": problems, **figures}
    (RESULTS / f"{name}.json").write_text(json.dumps(record, indent=1) + "\n")
    assert not problems, "; ".join(problems)


def flags(bits):
    names = [name for bit, name in ((TERM_DONE, "term done"), (TERM_FAIL, "term fail"), (DCC_DONE, "dcc done"),
                                    (DCC_FAIL, "dcc fail"), (READY, "ready")) if bits & bit]
    return ", ".join(names) or "no flag"


def status_text(status):
    return "unknown" if status is None else f"state {status >> 5}, {flags(status)}"


def expect_status(status, wanted, unwanted, problems, where):
    if status is None or (status & wanted) != wanted or status & unwanted:
        problems.append(f"STATUS {where} reads {status_text(status)}, expected {flags(wanted)} "
                        f"and no {flags(unwanted)}")


def check_settling(trace, problems):
    """Each strobe one cycle wide, with its loop's code and swap held for the SETTLE_EDGES before it."""
    for loop in ("dcc", "term"):
        for index in trace.strobes(loop):
            if index + 1 < len(trace.rows) and getattr(trace.rows[index + 1], f"{loop}_strobe") != 0:
                problems.append(f"{loop} strobe at {trace.rows[index].time} ns is wider than one cycle")
            held = {(getattr(row, f"{loop}_code"), (row.term_swap, row.term_half) if loop == "term" else 0)
                    for row in trace.rows[max(index - SETTLE_EDGES, 0):index + 1]}
            if len(held) > 1:
                problems.append(f"{loop} code or swap changed within {SETTLE_EDGES} cycles before the strobe at "
                                f"{trace.rows[index].time} ns")
                break


# CLOSED LOOPS

async def closed_loop(dut, name, duty_in, offset=0.0, noise=SMALL_NOISE, code_check=True, sink_error=0.0):
    curves = load()
    analog = Analog(dut, curves, duty_in, Comparator(offset, noise, DCC_SEED), Comparator(offset, noise, TERM_SEED),
                    sink_error=sink_error)
    trace = await power_up(dut, analog)
    problems = []
    ideal = curves.ideal_dcc_code(duty_in)
    figures = {"duty_in_pct": duty_in, "offset_v": offset, "noise_v": noise, "sink_error_v": sink_error,
               "ideal_dcc_code": ideal, "nearest_term_code": curves.nearest_term_code()}

    if not await wait_for(dut, lambda: is_ready(dut), READY_CYCLES):
        problems.append(f"not ready after {READY_CYCLES} ck80 cycles, {status_text(level(dut.status))}")
        report(name, problems, **figures)
    dcc_code, term_code = level(dut.dcc_code), level(dut.term_code)
    if dcc_code is None or term_code is None:
        problems.append(f"codes unknown at ready: dcc_code {dut.dcc_code.value}, term_code {dut.term_code.value}")
        report(name, problems, **figures)
    expect_status(level(dut.status), TERM_DONE | DCC_DONE | READY, TERM_FAIL | DCC_FAIL, problems, "at ready")
    await cycles(dut, TRACK_CYCLES)
    ready_at = trace.first(READY)

    # final codes, taken at ready
    duty_error = curves.duty(dcc_code, duty_in) - 50.0
    ohm = curves.resistance(term_code)
    figures.update(dcc_code=dcc_code, term_code=term_code, duty_error_pct=round(duty_error, 4), term_ohm=ohm,
                   term_error_pct=round(100 * (ohm - 50) / 50, 3), ready_ns=trace.rows[ready_at].time,
                   dcc_strobes=len(analog.decisions["dcc"]), term_strobes=len(analog.decisions["term"]))
    if abs(duty_error) > DUTY_LIMIT_PCT:
        problems.append(f"duty error {duty_error:+.2f} % at DCC code {dcc_code}, limit {DUTY_LIMIT_PCT} %")
    if code_check and abs(dcc_code - ideal) > 1:
        problems.append(f"DCC code {dcc_code} is more than one code from the ideal {ideal}")
    if abs(ohm - 50) / 50 > TERM_LIMIT:
        problems.append(f"termination {ohm:.2f} ohm at code {term_code}, more than 3 % from 50 ohm")
    # the two searches cancel the offset, so the code is the replica's crossing to within a quarter code
    allowed = curves.trim_codes(sink_error)
    figures["term_crossing_code"] = round(curves.replica_crossing(sink_error), 3)
    if term_code not in allowed:
        problems.append(f"termination code {term_code}, where the replica crosses REXT at code "
                        f"{figures['term_crossing_code']} (codes {allowed} allowed)")

    check_settling(trace, problems)

    # tracking after ready
    tracked = sorted({row.dcc_code for row in trace.rows[ready_at:] if row.dcc_code is not None})
    figures["tracked_dcc_codes"] = tracked
    figures["dcc_decisions"] = [[code, q, round(1e3 * lag, 3)] for _, code, _, q, lag in analog.decisions["dcc"]]
    figures["term_decisions"] = [[code, swap, q] for _, code, swap, q, _ in analog.decisions["term"]]
    for code in tracked:
        if abs(curves.duty(code, duty_in) - 50.0) > DUTY_LIMIT_PCT or (code_check and abs(code - ideal) > 1):
            problems.append(f"tracking in ready moved the DCC code to {code} (ideal {ideal})")
    report(name, problems, **figures)


@cocotb.test(timeout_time=200, timeout_unit="us")
async def nominal(dut):
    await closed_loop(dut, "nominal", 50.0)


@cocotb.test(timeout_time=200, timeout_unit="us")
async def duty_45(dut):
    await closed_loop(dut, "duty_45", 45.0)


@cocotb.test(timeout_time=200, timeout_unit="us")
async def duty_55(dut):
    await closed_loop(dut, "duty_55", 55.0)


# The SAR decides 62.5 ns after each code step, with the detector still a few mV short.
@cocotb.test(timeout_time=200, timeout_unit="us")
async def duty_53(dut):
    await closed_loop(dut, "duty_53", 53.0, noise=0.0)


@cocotb.test(timeout_time=200, timeout_unit="us")
async def offset_plus_15mv(dut):
    await closed_loop(dut, "offset_plus_15mv", 50.0, offset=15e-3, code_check=False)


@cocotb.test(timeout_time=200, timeout_unit="us")
async def offset_minus_15mv(dut):
    await closed_loop(dut, "offset_minus_15mv", 50.0, offset=-15e-3, code_check=False)


# Offsets and sink errors that leave the two termination searches one half code apart,
# whose centre integer searches could not settle.
@cocotb.test(timeout_time=200, timeout_unit="us")
async def offset_plus_10mv(dut):
    await closed_loop(dut, "offset_plus_10mv", 50.0, offset=10e-3, code_check=False)


@cocotb.test(timeout_time=200, timeout_unit="us")
async def offset_minus_10mv(dut):
    await closed_loop(dut, "offset_minus_10mv", 50.0, offset=-10e-3, code_check=False)


@cocotb.test(timeout_time=200, timeout_unit="us")
async def offset_11mv_sink_2mv(dut):
    await closed_loop(dut, "offset_11mv_sink_2mv", 50.0, offset=11e-3, code_check=False, sink_error=2e-3)


@cocotb.test(timeout_time=200, timeout_unit="us")
async def offset_minus_11mv_sink_minus_2mv(dut):
    await closed_loop(dut, "offset_minus_11mv_sink_minus_2mv", 50.0, offset=-11e-3, code_check=False,
                      sink_error=-2e-3)


@cocotb.test(timeout_time=200, timeout_unit="us")
async def offset_8mv_sink_4mv(dut):
    await closed_loop(dut, "offset_8mv_sink_4mv", 50.0, offset=8e-3, code_check=False, sink_error=4e-3)


# FAILED CALIBRATION

def check_failed_loop(trace, loop, problems, decisions=None):
    """The loop's fail bit, its mid code from then on, and no strobe after it; returns the fail edge."""
    fail_bit, done_bit, mid = {"dcc": (DCC_FAIL, DCC_DONE, DCC_MID), "term": (TERM_FAIL, TERM_DONE, TERM_MID)}[loop]
    failed = trace.first(fail_bit)
    if failed is None:
        problems.append(f"{loop} fail never set")
        return None
    strobes = trace.strobes(loop, end=failed + 1)
    if decisions is not None and len(strobes) != decisions:
        problems.append(f"{loop} failed after {len(strobes)} strobes, not {decisions}")
    if decisions is None and not 1 <= len(strobes) <= 2:
        problems.append(f"{loop} failed after {len(strobes)} strobes, not at the end check")
    if strobes and failed - strobes[-1] > END_CHECK_EDGES:
        problems.append(f"{loop} fail set {failed - strobes[-1]} edges after its last strobe, "
                        f"limit {END_CHECK_EDGES}")
    later = trace.strobes(loop, start=failed + 1)
    if later:
        problems.append(f"{len(later)} {loop} strobes after the fail bit, the first at {trace.rows[later[0]].time} ns")
    codes = sorted({getattr(row, f"{loop}_code") for row in trace.rows[failed:]})
    if codes != [mid]:
        problems.append(f"{loop} code after the fail bit takes {codes}, not the mid code {mid}")
    if trace.first(done_bit) is not None:
        problems.append(f"{loop} done set at {trace.rows[trace.first(done_bit)].time} ns in a failed calibration")
    return failed


async def failed_calibration(dut, analog, loop, timeout=None, decisions=None, both=False):
    """A loop that must fail; with both, the other loop must fail as well."""
    trace = await power_up(dut, analog, timeout)
    problems = []
    if await wait_for(dut, lambda: is_ready(dut), READY_CYCLES):
        await cycles(dut, TRACK_CYCLES)
        other = {"dcc": (TERM_DONE, TERM_FAIL), "term": (DCC_DONE, DCC_FAIL)}[loop]
        if both:
            other = other[::-1]
        expect_status(level(dut.status), READY | other[0], other[1], problems, "after ready")
    else:
        problems.append(f"not ready after {READY_CYCLES} ck80 cycles, {status_text(level(dut.status))}")
    failed = check_failed_loop(trace, loop, problems, decisions)
    await data_flowing(dut, problems)
    figures = {"term_code": level(dut.term_code), "dcc_code": level(dut.dcc_code),
               "dcc_strobes": len(analog.decisions["dcc"]), "term_strobes": len(analog.decisions["term"]),
               "fail_ns": None if failed is None else trace.rows[failed].time}
    return trace, failed, problems, figures


async def stuck(dut, name, loop, mode):
    curves = load()
    comparator = Comparator(mode=mode)
    analog = Analog(dut, curves, dcc=comparator if loop == "dcc" else None,
                    term=comparator if loop == "term" else None)
    _, _, problems, figures = await failed_calibration(dut, analog, loop)
    report(name, problems, **figures)


@cocotb.test(timeout_time=200, timeout_unit="us")
async def dcc_stuck0(dut):
    await stuck(dut, "dcc_stuck0", "dcc", "stuck0")


@cocotb.test(timeout_time=200, timeout_unit="us")
async def dcc_stuck1(dut):
    await stuck(dut, "dcc_stuck1", "dcc", "stuck1")


@cocotb.test(timeout_time=200, timeout_unit="us")
async def term_stuck0(dut):
    await stuck(dut, "term_stuck0", "term", "stuck0")


@cocotb.test(timeout_time=200, timeout_unit="us")
async def term_stuck1(dut):
    await stuck(dut, "term_stuck1", "term", "stuck1")


@cocotb.test(timeout_time=200, timeout_unit="us")
async def dcc_stuck_after_check(dut):
    timeout = 20
    analog = Analog(dut, load(), dcc=Comparator(mode="stuck0", after=2))
    trace, failed, problems, figures = await failed_calibration(dut, analog, "dcc", timeout, decisions=timeout)

    # "up" on every decision drives the SAR to the top code, where tracking never reverses
    if failed is not None:
        started = trace.strobes("dcc")[0] if trace.strobes("dcc") else failed
        figures["dcc_highest_code"] = max(row.dcc_code for row in trace.rows[started:failed])
        if trace.rows[failed - 1].dcc_code != 127:
            problems.append(f"DCC code {trace.rows[failed - 1].dcc_code} before the time-out, not the end code 127")
        figures["dcc_loop_ns"] = trace.rows[failed].time - trace.rows[started].time
    report("dcc_stuck_after_check", problems, timeout=timeout, **figures)


# The comparator's inputs stay straight whatever swap says, so the second end strobe fails.
@cocotb.test(timeout_time=200, timeout_unit="us")
async def term_swap_stuck(dut):
    analog = Analog(dut, load(), swap_works=False)
    _, _, problems, figures = await failed_calibration(dut, analog, "term", decisions=2)
    report("term_swap_stuck", problems, **figures)


@cocotb.test(timeout_time=200, timeout_unit="us")
async def open_rext(dut):
    analog = Analog(dut, load(), open_rext=True)
    _, _, problems, figures = await failed_calibration(dut, analog, "term")
    report("open_rext", problems, **figures)


# REGISTER WRITES DURING TRAINING

async def override(dut, trace, analog, loop, address, value, code, problems):
    """Writes the override after the loop's fourth strobe and checks that the loop lets go."""
    if not await wait_for(dut, lambda: len(analog.decisions[loop]) >= 4, READY_CYCLES):
        problems.append(f"the {loop} loop made {len(analog.decisions[loop])} strobes, not 4")
        return
    taken = await write_at(dut, address, value)
    await cycles(dut, 2)
    edge = trace.after(taken - 1)
    name = f"{loop}_code"
    late = [row for row in trace.rows[edge + 1:] if getattr(row, name) != code]
    if late:
        problems.append(f"{name} is {getattr(late[0], name)} at {late[0].time} ns, after the override to {code} "
                        f"at {taken} ns")
    return edge


@cocotb.test(timeout_time=200, timeout_unit="us")
async def override_during_loop(dut):
    analog = Analog(dut, load())
    trace = await power_up(dut, analog)
    problems = []
    term_edge = await override(dut, trace, analog, "term", ADDR_TERM, 0x10 | 3, 3, problems)
    dcc_edge = await override(dut, trace, analog, "dcc", ADDR_DCC, 0x80 | 100, 100, problems)
    if await wait_for(dut, lambda: is_ready(dut), READY_CYCLES):
        await cycles(dut, TRACK_CYCLES)
    else:
        problems.append(f"not ready after {READY_CYCLES} ck80 cycles, {status_text(level(dut.status))}")

    # code held from the next edge on; a strobe already set on that edge may still go out
    for loop, edge, code in (("term", term_edge, 3), ("dcc", dcc_edge, 100)):
        if edge is None:
            continue
        later = trace.strobes(loop, start=edge + 2)
        if later:
            problems.append(f"{len(later)} {loop} strobes after the override, the first at "
                            f"{trace.rows[later[0]].time} ns")
        if getattr(trace.rows[-1], f"{loop}_code") != code:
            problems.append(f"{loop}_code ends at {getattr(trace.rows[-1], f'{loop}_code')}, not {code}")
    for address, value in ((ADDR_TERM, 0x13), (ADDR_DCC, 0xE4)):
        got = await read(dut, address)
        if got != value:
            problems.append(f"register {address:#04x} reads {got:#04x} under override, not {value:#04x}")
    await data_flowing(dut, problems)
    report("override_during_loop", problems, term_code=level(dut.term_code), dcc_code=level(dut.dcc_code),
           dcc_strobes=len(analog.decisions["dcc"]), term_strobes=len(analog.decisions["term"]))


async def stranded(dut, name, loop, address, override_value, release_value, end_code):
    """Override written while the loop sits at its high end check, released after ready."""
    analog = Analog(dut, load())
    trace = await power_up(dut, analog)
    problems = []
    signal = getattr(dut, f"{loop}_code")
    fail_bit, done_bit, mid = {"dcc": (DCC_FAIL, DCC_DONE, DCC_MID), "term": (TERM_FAIL, TERM_DONE, TERM_MID)}[loop]
    if not await wait_for(dut, lambda: level(signal) == end_code, READY_CYCLES):
        problems.append(f"{loop}_code never reached its end check code {end_code}")
        report(name, problems)
    await write_at(dut, address, override_value)
    if not await wait_for(dut, lambda: is_ready(dut), READY_CYCLES):
        problems.append(f"not ready after {READY_CYCLES} ck80 cycles, {status_text(level(dut.status))}")
    released = await write_at(dut, address, release_value)
    await cycles(dut, TRACK_CYCLES)
    edge = trace.after(released)

    # the loop was stopped unfinished, so it must hold its mid code with its fail bit
    codes = sorted({getattr(row, f"{loop}_code") for row in trace.rows[edge + 1:]})
    if codes != [mid]:
        problems.append(f"{loop}_code after the override was cleared takes {codes}, not the mid code {mid}")
    status = level(dut.status)
    expect_status(status, READY | fail_bit, done_bit, problems, "after the override was cleared")
    later = trace.strobes(loop, start=edge + 1)
    if later:
        problems.append(f"{len(later)} {loop} strobes after the override was cleared")
    await data_flowing(dut, problems)

    # a retrain through CTRL runs the loop again to done
    await write(dut, ADDR_CTRL, RUN_PRBS7 | START)
    await cycles(dut, 3)
    if not await wait_for(dut, lambda: is_ready(dut), READY_CYCLES):
        problems.append(f"not ready after the retrain, {status_text(level(dut.status))}")
    expect_status(level(dut.status), READY | TERM_DONE | DCC_DONE, TERM_FAIL | DCC_FAIL, problems,
                  "after the retrain")
    report(name, problems, status_after_release=status, term_code=level(dut.term_code),
           dcc_code=level(dut.dcc_code))


@cocotb.test(timeout_time=200, timeout_unit="us")
async def override_stranded_dcc(dut):
    await stranded(dut, "override_stranded_dcc", "dcc", ADDR_DCC, 0xC0, 0x40, 127)


@cocotb.test(timeout_time=200, timeout_unit="us")
async def override_stranded_term(dut):
    await stranded(dut, "override_stranded_term", "term", ADDR_TERM, 0x18, 0x08, 15)


async def stuck_after_ready(dut, name, mode):
    """The DCC comparator sticks once the lane is ready; tracking must stay near the code at done."""
    comparator = Comparator(noise=SMALL_NOISE, seed=DCC_SEED)
    analog = Analog(dut, load(), dcc=comparator)
    trace = await power_up(dut, analog)
    problems = []
    if not await wait_for(dut, lambda: is_ready(dut), READY_CYCLES):
        problems.append(f"not ready after {READY_CYCLES} ck80 cycles, {status_text(level(dut.status))}")
        report(name, problems)
    done_at = trace.first(DCC_DONE)
    done_code = trace.rows[done_at].dcc_code
    comparator.mode, comparator.after = mode, comparator.strobes
    stuck_at = len(trace.rows)
    failed = await wait_for(dut, lambda: (level(dut.status) or 0) & DCC_FAIL, READY_CYCLES)
    await cycles(dut, TRACK_CYCLES)

    codes = [row.dcc_code for row in trace.rows[done_at:]]
    furthest = max(codes, key=lambda code: abs(code - done_code))
    if abs(furthest - done_code) > 8:
        problems.append(f"tracking took the DCC code from {done_code} at done to {furthest}, more than 8 codes")
    if not failed:
        problems.append(f"dcc fail not set within {READY_CYCLES} ck80 cycles of the comparator sticking")
    else:
        fail_edge = trace.first(DCC_FAIL, stuck_at)
        held = sorted({row.dcc_code for row in trace.rows[fail_edge:]})
        if held != [done_code]:
            problems.append(f"dcc_code after the fail bit takes {held}, not the code at done {done_code}")
        later = trace.strobes("dcc", start=fail_edge + 1)
        if later:
            problems.append(f"{len(later)} dcc strobes after the fail bit")
    expect_status(level(dut.status), READY | DCC_FAIL | TERM_DONE, DCC_DONE, problems, "at the end")
    await data_flowing(dut, problems)
    report(name, problems, done_code=done_code, furthest_code=furthest, dcc_code=level(dut.dcc_code),
           dcc_strobes=len(analog.decisions["dcc"]))


@cocotb.test(timeout_time=200, timeout_unit="us")
async def dcc_stuck0_after_ready(dut):
    await stuck_after_ready(dut, "dcc_stuck0_after_ready", "stuck0")


@cocotb.test(timeout_time=200, timeout_unit="us")
async def dcc_stuck1_after_ready(dut):
    await stuck_after_ready(dut, "dcc_stuck1_after_ready", "stuck1")


# TIME-OUTS

@cocotb.test(timeout_time=200, timeout_unit="us")
async def term_timeout(dut):
    # 4 end strobes and 4 of the straight search, so the termination loop times out
    # in its search; the DCC loop, with the same TIMEOUT, times out in its SAR
    timeout = 8
    analog = Analog(dut, load())
    trace, failed, problems, figures = await failed_calibration(dut, analog, "term", timeout, decisions=timeout,
                                                                both=True)
    check_failed_loop(trace, "dcc", problems, decisions=timeout)
    report("term_timeout", problems, timeout=timeout, **figures)


@cocotb.test(timeout_time=200, timeout_unit="us")
async def timeout_zero(dut):
    analog = Analog(dut, load())
    trace, failed, problems, figures = await failed_calibration(dut, analog, "term", 0, decisions=0, both=True)
    check_failed_loop(trace, "dcc", problems, decisions=0)
    if analog.decisions["term"] or analog.decisions["dcc"]:
        problems.append(f"{len(analog.decisions['term'])} termination and {len(analog.decisions['dcc'])} DCC "
                        "strobes with TIMEOUT = 0")
    report("timeout_zero", problems, **figures)


def check_end_checks(trace, start, problems, where):
    rows = trace.rows[start:]
    for loop, ends in (("term", {0, 15}), ("dcc", {0, 127})):
        seen = {getattr(row, f"{loop}_code") for row in rows}
        if not ends <= seen:
            problems.append(f"{loop} code {where} never took {sorted(ends - seen)}, so no end check ran")


@cocotb.test(timeout_time=200, timeout_unit="us")
async def restart_training(dut):
    analog = Analog(dut, load())
    trace = await power_up(dut, analog)
    problems = []
    if not await wait_for(dut, lambda: is_ready(dut), READY_CYCLES):
        problems.append(f"not ready after {READY_CYCLES} ck80 cycles, {status_text(level(dut.status))}")
        report("restart_training", problems)
    await cycles(dut, 32)

    halves = []
    recorder = cocotb.start_soon(record_halves(dut, halves))
    term_before = len(analog.decisions["term"])
    taken = await write_at(dut, ADDR_CTRL, RUN_PRBS7 | START)
    edge = trace.after(taken - 1)
    await cycles(dut, 3)
    cleared = trace.rows[edge + 2].status
    if cleared is None or cleared & (READY | TERM_DONE | TERM_FAIL | DCC_DONE | DCC_FAIL) \
            or cleared >> 5 == STATE_READY:
        problems.append(f"STATUS two edges after the restart is {status_text(cleared)}, "
                        "expected ready and every done and fail bit cleared")

    returned = await wait_for(dut, lambda: is_ready(dut), READY_CYCLES)
    await cycles(dut, 32)
    recorder.cancel()
    if not returned:
        problems.append(f"ready did not return within {READY_CYCLES} ck80 cycles, {status_text(level(dut.status))}")
    else:
        expect_status(level(dut.status), TERM_DONE | DCC_DONE | READY, TERM_FAIL | DCC_FAIL, problems,
                      "after the restart")
    check_end_checks(trace, edge, problems, "after the restart")
    states = [state for state, _ in trace.states(edge + 1)]
    if states[:1] == [STATE_READY]:
        states.pop(0)
    if states[:4] != [STATE_TERM, STATE_DCC, 4, STATE_READY]:
        problems.append(f"states after the restart run {states}, not 2, 3, 4, 5")
    if len(analog.decisions["term"]) == term_before:
        problems.append("no termination strobe after the restart")

    # each loop strobes in its own states only, and the DCC starts after the termination is done
    for loop, allowed in (("term", {STATE_TERM}), ("dcc", {STATE_DCC, 4, STATE_READY})):
        for index in trace.strobes(loop, start=edge + 1):
            status = trace.rows[index].status
            if status is None or status >> 5 not in allowed:
                problems.append(f"{loop} strobe at {trace.rows[index].time} ns after the restart in "
                                f"{status_text(status)}")
                break
    dcc_entry = next((index for index in range(edge + 1, len(trace.rows))
                      if trace.rows[index].status is not None and trace.rows[index].status >> 5 == STATE_DCC), None)
    term_done = trace.first(TERM_DONE, edge + 1)
    if dcc_entry is None or term_done is None or term_done > dcc_entry:
        problems.append(f"after the restart the termination was done at edge {term_done} and the DCC state "
                        f"began at edge {dcc_entry}, so the DCC did not wait for the termination")
    check_prbs7(halves, problems)
    ctrl = await read(dut, ADDR_CTRL)
    if ctrl != RUN_PRBS7:
        problems.append(f"CTRL reads {ctrl:#04x} after the restart, not {RUN_PRBS7:#04x}")
    report("restart_training", problems, term_code=level(dut.term_code), dcc_code=level(dut.dcc_code),
           half_words=len(halves), term_strobes_after=len(analog.decisions["term"]) - term_before)


# RESET

def outputs_against(dut, expected):
    return [f"{name} {getattr(dut, name).value}" for name in OUTPUTS if level(getattr(dut, name)) != expected[name]]


def unknown_bits(dut):
    counts = {}
    for name in OUTPUTS:
        text = str(getattr(dut, name).value)
        counts[name] = sum(1 for bit in text if bit not in "01")
    return counts


@cocotb.test(timeout_time=200, timeout_unit="us")
async def reset_during_training(dut):
    analog = Analog(dut, load())
    trace = await power_up(dut, analog)
    problems = []
    if not await wait_for(dut, lambda: len(analog.decisions["dcc"]) >= 4, READY_CYCLES):
        problems.append(f"the DCC loop made {len(analog.decisions['dcc'])} strobes, not 4")

    # between clock edges, so only the asynchronous path can act
    await RisingEdge(dut.ck80)
    await Timer(3, unit="ns")
    dut.rst.value = 1
    asserted = now_ns()
    await Timer(1, unit="ns")
    wrong = outputs_against(dut, RESET_VALUES)
    if wrong:
        problems.append("1 ns into reset, outputs away from their reset values: " + ", ".join(wrong))
    for _ in range(4):
        await RisingEdge(dut.ck80)
    await FallingEdge(dut.ck80)
    wrong = outputs_against(dut, RESET_VALUES)
    if wrong:
        problems.append("after 4 edges in reset: " + ", ".join(wrong))
    dut.rst.value = 0
    released = now_ns()

    if not await wait_for(dut, lambda: is_ready(dut), READY_CYCLES):
        problems.append(f"not ready after {READY_CYCLES} ck80 cycles from release, "
                        f"{status_text(level(dut.status))}")
    else:
        expect_status(level(dut.status), TERM_DONE | DCC_DONE | READY, TERM_FAIL | DCC_FAIL, problems,
                      "after the reset")
    start = trace.after(released)
    check_end_checks(trace, start, problems, "after the release")
    states = trace.states(start)
    order = [state for state, _ in states if state != 0]
    if order[:5] != [1, STATE_TERM, STATE_DCC, 4, STATE_READY]:
        problems.append(f"states after the release run {[state for state, _ in states]}, not 0, 1, 2, 3, 4, 5")
    settle = next((edges for state, edges in states if state == 1), 0)
    if settle < BIAS_SETTLE:
        problems.append(f"bias settle lasted {settle} edges, less than BIAS_SETTLE = {BIAS_SETTLE}")
    await data_flowing(dut, problems)
    report("reset_during_training", problems, reset_ns=asserted, release_ns=released, bias_settle_edges=settle,
           term_code=level(dut.term_code), dcc_code=level(dut.dcc_code))


@cocotb.test(timeout_time=200, timeout_unit="us")
async def reset_unknowns(dut):
    problems = []
    found = {}

    def count(where):
        bits = unknown_bits(dut)
        found[where] = sum(bits.values())
        bad = [f"{name} {getattr(dut, name).value}" for name, number in bits.items() if number]
        if bad:
            problems.append(f"unknown {where}: " + ", ".join(bad))

    # reset with no clock
    dut.rst.value = 1
    for name in ("we", "addr", "wdata", "word", "ck80", "ck160", "dcc_q", "term_q"):
        getattr(dut, name).value = 0
    await Timer(1, unit="ns")
    count("in reset before any clock")

    cocotb.start_soon(run_clocks(dut))
    for _ in range(4):
        await RisingEdge(dut.ck80)
    await FallingEdge(dut.ck80)
    count("in reset with the clocks running")

    dut.rst.value = 0
    cocotb.start_soon(Analog(dut, load()).run())
    for _ in range(8):
        await RisingEdge(dut.ck80)
    await FallingEdge(dut.ck80)
    count("8 edges after release")

    total = sum(found.values())
    report("reset_unknowns", problems, unknown_bits=total, by_step=found)
