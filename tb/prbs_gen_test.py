import os

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, Timer

from cadcabledrive import prbs

ORDER = int(os.environ["PRBS_ORDER"])
TAP = int(os.environ["PRBS_TAP"])
WORDS = 300


@cocotb.test()
async def words_match_python(dut):
    dut.rst.value = 1
    dut.ck.value = 0
    await Timer(1, unit="ns")
    words = [dut.word.value.to_unsigned()]

    cocotb.start_soon(Clock(dut.ck, 12500, unit="ps").start(start_high=False))
    await FallingEdge(dut.ck)
    dut.rst.value = 0
    for _ in range(WORDS - 1):
        await FallingEdge(dut.ck)
        words.append(dut.word.value.to_unsigned())

    expected = prbs.to_words(prbs.sequence(ORDER, TAP, 32 * WORDS))
    for index, (got, want) in enumerate(zip(words, expected)):
        assert got == want, f"word {index} is {got:#010x}, Python gives {want:#010x}"
