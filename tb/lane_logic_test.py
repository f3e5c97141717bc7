import json
import os
import random

import cocotb
from cocotb.triggers import FallingEdge, RisingEdge, Timer
from cocotb.types import LogicArray

from cadcabledrive import prbs

CK160_PS = 6250
CK80_PS = 2 * CK160_PS
CK80_DELAY_PS = int(os.environ.get("CK80_DELAY_PS", "150"))

# Word port window at the lane, referred to the ck80 rising edge
SETUP_PS = 2000
HOLD_PS = 1000

# Half words from an encoder launch edge to the first half on w
WORD_LATENCY_HALVES = 3

PATTERN_DATA = 0
PATTERN_PRBS7 = 1
PATTERN_PRBS31 = 2
CLOCK_PATTERNS = {3: 0x5555_5555, 4: 0x3333_3333, 5: 0x0F0F_0F0F}

OUTPUTS = ["rdata", "w", "tap_pre", "tap_main", "tap_post", "term_code", "dcc_code",
           "term_strobe", "term_swap", "dcc_strobe", "status"]

# STATUS
TERM_DONE = 0x01
TERM_FAIL = 0x02
DCC_DONE = 0x04
DCC_FAIL = 0x08
READY = 0x10
STATE_BIAS = 1
STATE_READY = 5
READY_READS = 1000      # reads of STATUS before ready must have come

EXPECTED = json.loads(os.environ.get("LANE_RESET_VALUES", "{}"))
RESET_VALUES = {
    0x00: EXPECTED.get("CTRL_RESET", 0x00) & 0x1D,
    0x01: EXPECTED.get("TAP_PRE_RESET", 0),
    0x02: EXPECTED.get("TAP_MAIN_RESET", 31),
    0x03: EXPECTED.get("TAP_POST_RESET", 0),
    0x04: EXPECTED.get("TERM_RESET", 8),
    0x05: EXPECTED.get("DCC_RESET", 64),
    0x06: STATE_BIAS << 5,
    0x07: 64,
}


# CLOCKS AND PORTS

async def run_clocks(dut, delay_ps=CK80_DELAY_PS):
    """ck160, and ck80 = ck160 / 2 toggling delay_ps after each ck160 rising edge."""
    offset = delay_ps % CK160_PS
    events = sorted({0, CK160_PS // 2, offset})
    ck80 = 0
    dut.ck160.value = 0
    dut.ck80.value = 0
    while True:
        now = 0
        for at in events:
            if at > now:
                await Timer(at - now, unit="ps")
                now = at
            if at == 0:
                dut.ck160.value = 1
            if at == CK160_PS // 2:
                dut.ck160.value = 0
            if at == offset:
                ck80 ^= 1
                dut.ck80.value = ck80
        await Timer(CK160_PS - now, unit="ps")


def tie_comparators(dut, level=0):
    dut.term_q.value = level
    dut.dcc_q.value = level


async def start(dut, hold_cycles=4):
    dut.rst.value = 1
    tie_comparators(dut)
    dut.we.value = 0
    dut.addr.value = 0
    dut.wdata.value = 0
    dut.word.value = 0
    cocotb.start_soon(run_clocks(dut))
    for _ in range(hold_cycles):
        await RisingEdge(dut.ck80)
    await FallingEdge(dut.ck80)
    dut.rst.value = 0
    for _ in range(4):
        await RisingEdge(dut.ck80)


async def write(dut, address, value):
    await FallingEdge(dut.ck80)
    dut.addr.value = address
    dut.wdata.value = value
    dut.we.value = 1
    await FallingEdge(dut.ck80)
    dut.we.value = 0


async def read(dut, address):
    await FallingEdge(dut.ck80)
    dut.addr.value = address
    await FallingEdge(dut.ck80)
    return dut.rdata.value.to_unsigned()


async def wait_ready(dut):
    for _ in range(READY_READS):
        status = await read(dut, 0x06)
        if status & READY:
            return status
    raise AssertionError(f"STATUS reads {status:#04x} after {READY_READS} reads, never ready")


async def select(dut, pattern, run=1):
    await write(dut, 0x00, (pattern << 2) | run)
    for _ in range(3):
        await RisingEdge(dut.ck80)


async def encoder(dut, words):
    """Launches each word on a ck80 rising edge, unknown outside the port window."""
    launches = []
    for value in words:
        await RisingEdge(dut.ck80)
        launches.append(cocotb.utils.get_sim_time(unit="ps"))
        await Timer(HOLD_PS, unit="ps")
        dut.word.value = LogicArray("X" * 32)
        await Timer(CK80_PS - HOLD_PS - SETUP_PS, unit="ps")
        dut.word.value = value
    await RisingEdge(dut.ck80)
    await Timer(HOLD_PS, unit="ps")
    dut.word.value = 0
    return launches


async def collect(dut, count):
    """w at the middle of each ck160 period, with the time of the edge that launched it."""
    halves = []
    for _ in range(count):
        await FallingEdge(dut.ck160)
        value = dut.w.value
        assert value.is_resolvable, f"w is {value} at {cocotb.utils.get_sim_time(unit='ns')} ns"
        halves.append((cocotb.utils.get_sim_time(unit="ps") - CK160_PS // 2, value.to_unsigned()))
    return halves


def serial(halves):
    return prbs.from_words([value for _, value in halves], 16)


def find(haystack, needle):
    for start in range(len(haystack) - len(needle) + 1):
        if haystack[start:start + len(needle)] == needle:
            return start
    return -1


def unknown_outputs(dut):
    return [name for name in OUTPUTS if not getattr(dut, name).value.is_resolvable]


# RESET

@cocotb.test()
async def reset_leaves_no_unknown(dut):
    unknowns = 0

    def count(where):
        nonlocal unknowns
        bad = unknown_outputs(dut)
        if bad:
            dut._log.error("unknown %s: %s", where, ", ".join(bad))
        unknowns += len(bad)

    # no clock yet, reset only
    dut.rst.value = 1
    for name in ("we", "addr", "wdata", "word", "ck80", "ck160", "term_q", "dcc_q"):
        getattr(dut, name).value = 0
    await Timer(1, unit="ns")
    count("in reset before any clock")

    # clocks in reset, release, then every pattern
    cocotb.start_soon(run_clocks(dut))
    for _ in range(4):
        await RisingEdge(dut.ck80)
    dut.rst.value = 0
    for pattern in range(8):
        await write(dut, 0x00, (pattern << 2) | 1)
        for _ in range(64):
            await FallingEdge(dut.ck160)
            count(f"with pattern {pattern}")

    # asynchronous reset in the middle of PRBS31
    await write(dut, 0x00, (PATTERN_PRBS31 << 2) | 1)
    await Timer(CK80_PS * 4 + 700, unit="ps")
    dut.rst.value = 1
    await Timer(1, unit="ns")
    count("after reset during traffic")

    dut._log.info("reset_unknowns = %d", unknowns)
    assert unknowns == 0
    assert dut.w.value.to_unsigned() == 0
    assert dut.tap_main.value.to_unsigned() == RESET_VALUES[0x02]


@cocotb.test()
async def reset_values_follow_parameters(dut):
    dut.rst.value = 1
    tie_comparators(dut)
    await Timer(1, unit="ns")
    assert dut.tap_pre.value.to_unsigned() == RESET_VALUES[0x01]
    assert dut.tap_main.value.to_unsigned() == RESET_VALUES[0x02]
    assert dut.tap_post.value.to_unsigned() == RESET_VALUES[0x03]
    assert dut.term_code.value.to_unsigned() == RESET_VALUES[0x04] & 0x0F
    assert dut.dcc_code.value.to_unsigned() == RESET_VALUES[0x05] & 0x7F

    await start(dut)
    for address, value in RESET_VALUES.items():
        got = await read(dut, address)
        assert got == value, f"register {address:#04x} reads {got:#04x} after reset, not {value:#04x}"


# REGISTER PORT

@cocotb.test()
async def registers_write_and_read(dut):
    await start(dut)
    # CTRL bit 1 starts training and reads back 0
    values = {0x00: 0x16, 0x01: 0x15, 0x02: 0x0A, 0x03: 0x13, 0x04: 0x1C, 0x05: 0xA3, 0x07: 0xC8}
    for address, value in values.items():
        await write(dut, address, value)
    values[0x00] = 0x14
    for address, value in values.items():
        got = await read(dut, address)
        assert got == value, f"register {address:#04x} reads {got:#04x}, not {value:#04x}"

    # overridden codes at once, taps from tap load on
    assert dut.term_code.value.to_unsigned() == 0x0C
    assert dut.dcc_code.value.to_unsigned() == 0x23
    assert dut.tap_pre.value.to_unsigned() == RESET_VALUES[0x01]
    assert dut.tap_main.value.to_unsigned() == RESET_VALUES[0x02]
    assert dut.tap_post.value.to_unsigned() == RESET_VALUES[0x03]
    status = await wait_ready(dut)
    assert status == (STATE_READY << 5) | READY, f"STATUS reads {status:#04x} with both loops overridden"
    assert dut.tap_pre.value.to_unsigned() == 0x15
    assert dut.tap_main.value.to_unsigned() == 0x0A
    assert dut.tap_post.value.to_unsigned() == 0x13

    # unused bits, read-only status and unused addresses
    await write(dut, 0x01, 0xFF)
    assert await read(dut, 0x01) == 0x1F
    await write(dut, 0x06, 0xFF)
    assert await read(dut, 0x06) == status
    await write(dut, 0x08, 0x5A)
    await write(dut, 0xFF, 0x5A)
    assert await read(dut, 0x08) == 0x00
    assert await read(dut, 0xFF) == 0x00
    for address, value in values.items():
        if address != 0x01:
            assert await read(dut, address) == value


# SEQUENCER

async def count_strobes(dut, strobes):
    while True:
        await RisingEdge(dut.ck80)
        await Timer(1, unit="ns")
        strobes["term"] += int(dut.term_strobe.value)
        strobes["dcc"] += int(dut.dcc_strobe.value)


@cocotb.test()
async def sequencer_to_ready(dut):
    """With the comparators low both end checks fail, so the loops hold their mid codes."""
    await start(dut)
    strobes = {"term": 0, "dcc": 0}
    cocotb.start_soon(count_strobes(dut, strobes))
    term_override = bool(RESET_VALUES[0x04] & 0x10)
    dcc_override = bool(RESET_VALUES[0x05] & 0x80)
    assert await read(dut, 0x06) == STATE_BIAS << 5

    expected = (STATE_READY << 5) | READY
    expected |= 0 if term_override else TERM_FAIL
    expected |= 0 if dcc_override else DCC_FAIL
    status = await wait_ready(dut)
    assert status == expected, f"STATUS reads {status:#04x}, not {expected:#04x}"
    assert strobes == {"term": 0 if term_override else 2, "dcc": 0 if dcc_override else 2}, strobes
    term = RESET_VALUES[0x04] if term_override else 8
    dcc = RESET_VALUES[0x05] if dcc_override else 64
    assert dut.term_code.value.to_unsigned() == term & 0x0F
    assert dut.dcc_code.value.to_unsigned() == dcc & 0x7F
    assert await read(dut, 0x04) == term
    assert await read(dut, 0x05) == dcc

    # taps follow writes at once when ready
    await write(dut, 0x02, 0x11)
    assert dut.tap_main.value.to_unsigned() == 0x11

    # restart: ready clears, the data keeps flowing, and the loops run again
    await write(dut, 0x00, RESET_VALUES[0x00] | 0x02)
    assert await read(dut, 0x00) == RESET_VALUES[0x00]
    status = await read(dut, 0x06)
    assert not status & READY and not status & (TERM_FAIL | DCC_FAIL), f"STATUS reads {status:#04x} after a restart"
    status = await wait_ready(dut)
    assert status == expected, f"STATUS reads {status:#04x} after a restart, not {expected:#04x}"
    assert strobes == {"term": 0 if term_override else 4, "dcc": 0 if dcc_override else 4}, strobes

    # the overrides from the port: codes at once, the written code reads back
    await write(dut, 0x04, 0x13)
    await write(dut, 0x05, 0x85)
    assert dut.term_code.value.to_unsigned() == 3
    assert dut.dcc_code.value.to_unsigned() == 5
    assert await read(dut, 0x04) == 0x13
    assert await read(dut, 0x05) == 0x85
    await write(dut, 0x05, 0x00)
    assert dut.dcc_code.value.to_unsigned() == dcc & 0x7F
    assert await read(dut, 0x05) == dcc & 0x7F


# WORD PORT

async def send_words(dut, words):
    await select(dut, PATTERN_DATA)
    collector = cocotb.start_soon(collect(dut, 2 * len(words) + 16))
    launches = await encoder(dut, words)
    halves = await collector
    return launches, halves


def check_words(halves, launches, words):
    expected = []
    for value in words:
        expected += [value & 0xFFFF, value >> 16]
    values = [value for _, value in halves]
    first = find(values, expected)
    assert first >= 0, f"half words {[hex(v) for v in values]} do not hold {[hex(v) for v in expected]}"
    assert serial(halves)[16 * first:16 * first + 32 * len(words)] == prbs.from_words(words)

    # ck80 lags or leads ck160 by CK80_DELAY_PS, so the count is rounded
    latency = (halves[first][0] - launches[0]) / CK160_PS
    assert round(latency) == WORD_LATENCY_HALVES, f"first half word {latency:.2f} ck160 periods after its launch"


@cocotb.test()
async def word_port_bit_order(dut):
    await start(dut)
    words = [0x0000_0001, 0x8000_0000, 0x0000_FFFF, 0x1234_5678]
    launches, halves = await send_words(dut, words)
    check_words(halves, launches, words)


@cocotb.test()
async def word_port_random_words(dut):
    await start(dut)
    generator = random.Random(2024)
    words = [generator.getrandbits(32) for _ in range(100)]
    launches, halves = await send_words(dut, words)
    check_words(halves, launches, words)


# PATTERNS

@cocotb.test()
async def prbs_patterns(dut):
    await start(dut)
    for pattern, reference in ((PATTERN_PRBS7, prbs.prbs7(1024)), (PATTERN_PRBS31, prbs.prbs31(32 * 200))):
        await select(dut, pattern)
        bits = serial(await collect(dut, 24))
        first = find(reference, bits[:64])
        assert first >= 0, f"pattern {pattern} is not the reference sequence"
        assert bits == reference[first:first + len(bits)]
        if pattern == PATTERN_PRBS31:
            assert first % 16 == 0, f"PRBS31 starts at bit {first} of the sequence, not on a half word"


@cocotb.test()
async def clock_patterns_and_idle(dut):
    await start(dut)
    for pattern, word in CLOCK_PATTERNS.items():
        await select(dut, pattern)
        values = [value for _, value in await collect(dut, 8)]
        assert values == [word & 0xFFFF] * 8, f"pattern {pattern} gives {[hex(v) for v in values]}"

    await select(dut, PATTERN_PRBS7, run=0)
    values = [value for _, value in await collect(dut, 8)]
    assert values == [0] * 8


@cocotb.test()
async def prbs7_from_reset(dut):
    assert RESET_VALUES[0x00] == (PATTERN_PRBS7 << 2) | 1, "needs PRBS7 and run in CTRL_RESET"
    dut.rst.value = 1
    for name in ("we", "addr", "wdata", "word", "term_q", "dcc_q"):
        getattr(dut, name).value = 0
    cocotb.start_soon(run_clocks(dut))
    for _ in range(3):
        await RisingEdge(dut.ck80)
    await FallingEdge(dut.ck80)
    dut.rst.value = 0
    bits = serial(await collect(dut, 24))
    first_one = bits.index(1)
    reference = prbs.prbs7(len(bits))
    assert first_one >= 16 and bits[:first_one - 6] == [0] * (first_one - 6)
    assert bits[first_one - 6:] == reference[:len(bits) - first_one + 6]
