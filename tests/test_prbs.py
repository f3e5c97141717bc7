import sys
from pathlib import Path

import pytest
from cocotb_tools.runner import get_results, get_runner

from cadcabledrive import prbs

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build" / "cocotb"

for folder in (ROOT, ROOT / "tb"):
    if str(folder) not in sys.path:
        sys.path.insert(0, str(folder))


def longest_runs(bits):
    runs = {0: 0, 1: 0}
    length = 0
    for index, bit in enumerate(bits):
        length = length + 1 if index and bit == bits[index - 1] else 1
        runs[bit] = max(runs[bit], length)
    return runs


# PYTHON SEQUENCES

def test_prbs7_first_bits():
    # by hand from b[n] = b[n-6] ^ b[n-7] with seven ones before b[0]
    assert prbs.prbs7(20) == [0, 0, 0, 0, 0, 0, 1, 0, 0, 0, 0, 0, 1, 1, 0, 0, 0, 0, 1, 0]


def test_prbs31_first_bits():
    bits = prbs.prbs31(64)
    assert bits[:28] == [0] * 28
    assert bits[28:32] == [1, 1, 1, 0]
    assert prbs.to_words(bits) == [0x7000_0000, 0x3F00_0000]


def test_prbs7_period_is_127():
    bits = prbs.prbs7(3 * 127)
    assert bits[:127] == bits[127:254] == bits[254:]
    for shorter in range(1, 127):
        assert bits[:127] != bits[shorter:shorter + 127], f"repeats after {shorter} bits"


def test_prbs7_is_maximal_length():
    bits = prbs.prbs7(127 + 6)
    assert sum(bits[:127]) == 64
    windows = {tuple(bits[start:start + 7]) for start in range(127)}
    assert len(windows) == 127 and (0,) * 7 not in windows
    assert longest_runs(bits[:127] + bits[:7]) == {0: 6, 1: 7}


def test_prbs31_windows_are_distinct():
    # 2^31 - 1 bits is too long to run, so a prefix is checked instead
    bits = prbs.prbs31(100_000)
    windows = {tuple(bits[start:start + 31]) for start in range(len(bits) - 30)}
    assert len(windows) == len(bits) - 30
    assert abs(sum(bits) / len(bits) - 0.5) < 0.01
    assert longest_runs(bits)[0] < 31


def test_polynomials_differ():
    assert prbs.prbs7(256) != prbs.sequence(7, 1, 256)
    assert prbs.prbs31(256) != prbs.sequence(31, 3, 256)


def test_word_packing_is_bit_0_first():
    assert prbs.to_words([1] + [0] * 31) == [0x0000_0001]
    assert prbs.to_words([0] * 31 + [1]) == [0x8000_0000]
    assert prbs.from_words([0x1234_5678]) == [(0x1234_5678 >> k) & 1 for k in range(32)]
    assert prbs.from_words([0x8001], 16) == [1] + [0] * 14 + [1]


def test_garbled_input_raises():
    with pytest.raises(ValueError):
        prbs.sequence(7, 7, 10)
    with pytest.raises(ValueError):
        prbs.sequence(7, 0, 10)
    with pytest.raises(ValueError):
        prbs.prbs7(-1)
    with pytest.raises(ValueError):
        prbs.to_words([1, 0, 1])
    with pytest.raises(ValueError):
        prbs.to_words([2] + [0] * 31)
    with pytest.raises(ValueError):
        prbs.from_words([1 << 16], 16)


# ICARUS AGAINST PYTHON

@pytest.mark.parametrize("order, tap", [prbs.PRBS7, prbs.PRBS31])
def test_generator_matches_python(order, tap):
    name = f"prbs_gen_{order}"
    runner = get_runner("icarus")
    runner.build(
        sources=[ROOT / "rtl" / "prbs_gen.sv"],
        hdl_toplevel="prbs_gen",
        parameters={"ORDER": order, "TAP": tap},
        build_dir=BUILD / name,
        always=True,
    )
    results = runner.test(
        test_module="prbs_gen_test",
        hdl_toplevel="prbs_gen",
        build_dir=BUILD / name,
        test_dir=BUILD / name,
        results_xml=str(BUILD / name / "results.xml"),
        extra_env={"PRBS_ORDER": str(order), "PRBS_TAP": str(tap)},
    )
    total, failed = get_results(results)
    assert total == 1 and failed == 0
