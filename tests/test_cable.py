import dataclasses
import re
import subprocess

import numpy as np
import pytest

from cadcabledrive import cable

UI = 390.625e-12
EDGE = 60e-12               # 0 to 100 %, so about 36 ps from 20 to 80 %
START = 1e-9
STOP = 35e-9
STEP = 2e-12
CENTRE = START + UI / 2

DECK = """cable pulse and loss at 1.28 GHz
.include {include}
Vp sp 0 dc 0 ac 0.5 pulse(0 0.5 {start} {edge} {edge} {width})
Vn sn 0 dc 0 ac 0.5 180 pulse(0 -0.5 {start} {edge} {edge} {width})
Rsp sp inp 50
Rsn sn inn 50
X1 inp inn outp outn {name}
Rlp outp 0 50
Rln outn 0 50
.control
set num_threads=1
ac lin 1 1.28e9 1.28e9
let loss = -db(2*(v(outp)-v(outn)))
echo "loss_db = $&loss"
{transient}
.endc
.end
"""

TRANSIENT = """tran {step} {stop} 0 {step}
let vd = v(outp)-v(outn)
wrdata {output} vd
"""


def run_ngspice(folder, name, transient):
    output = folder / f"{name}_pulse.txt"
    deck = DECK.format(include=cable.SPICE_DIR / f"{name}.spice", name=name, start=START, edge=EDGE,
                       width=UI - EDGE,
                       transient=TRANSIENT.format(step=STEP, stop=STOP, output=output) if transient else "")
    path = folder / f"{name}.sp"
    path.write_text(deck)
    result = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True, cwd=folder, timeout=120)
    log = result.stdout + result.stderr
    assert result.returncode == 0, log[-2000:]
    assert not re.search(r"^\s*error", log, re.IGNORECASE | re.MULTILINE), log[-2000:]
    loss = re.search(r"^loss_db = (\S+)", log, re.MULTILINE)
    assert loss, log[-2000:]
    if not transient:
        return float(loss.group(1)), None
    data = np.loadtxt(output)
    assert data.ndim == 2 and data.shape[1] == 2 and data.shape[0] > 1000
    assert np.all(np.diff(data[:, 0]) > 0)
    assert data[-1, 0] >= STOP * 0.999
    return float(loss.group(1)), data


def reference_pulse(ladder, time):
    """Far-end differential voltage for 1 V of differential source EMF, from the inverse FFT of Sdd21."""
    count = 2 ** 16
    step = 2e-12
    grid = np.arange(count) * step
    source = np.interp(grid, [0, START, START + EDGE, START + UI, START + UI + EDGE, grid[-1]], [0, 0, 1, 1, 0, 0])
    frequency = np.fft.rfftfreq(count, step)
    # Matched 50 ohm source and load on each side: far-end voltage is Sdd21 times half the EMF.
    response = np.fft.irfft(np.fft.rfft(source) * cable.ladder_s21(ladder, frequency) / 2, count)
    return np.interp(time, grid, response)


def pulse_error(reference, simulated, time):
    peak = np.argmax(reference)
    return {"peak_ratio": simulated[np.argmax(simulated)] / reference[peak],
            "peak_shift": time[np.argmax(simulated)] - time[peak],
            "worst": np.max(np.abs(simulated - reference)) / reference[peak]}


def matches(error):
    return abs(error["peak_ratio"] - 1) < 0.01 and abs(error["peak_shift"]) < 5e-12 and error["worst"] < 0.01


@pytest.fixture(scope="module")
def cable15(tmp_path_factory):
    loss, data = run_ngspice(tmp_path_factory.mktemp("cable15"), "cable15", transient=True)
    ladder = cable.read_subcircuit(cable.SPICE_DIR / "cable15.spice")
    time = np.arange(0, STOP, STEP)
    return {"loss": loss, "time": time, "simulated": np.interp(time, data[:, 0], data[:, 1]),
            "reference": reference_pulse(ladder, time), "ladder": ladder}


# PULSE AGAINST S21

def test_pulse_matches_inverse_fft(cable15):
    error = pulse_error(cable15["reference"], cable15["simulated"], cable15["time"])
    assert matches(error), error


def test_pulse_peak_and_delay(cable15):
    time, simulated = cable15["time"], cable15["simulated"]
    peak = np.argmax(simulated)
    assert 14.9e-9 < time[peak] - CENTRE < 15.6e-9
    assert 0.15 < simulated[peak] < 0.22
    assert simulated[peak] > 5 * abs(simulated.min())


@pytest.mark.parametrize("fault", ["double", "late", "sign"])
def test_comparison_catches_faults(cable15, fault):
    time, reference = cable15["time"], cable15["reference"]
    faulty = {"double": 2 * reference,
              "late": np.interp(time - 100e-12, time, reference),
              "sign": -reference}[fault]
    assert matches(pulse_error(reference, reference, time))
    assert not matches(pulse_error(reference, faulty, time))


# LOSS AT 1.28 GHZ

def test_loss_cable15(cable15):
    assert cable15["loss"] == pytest.approx(15.0, abs=0.3)
    python = cable.loss_db(cable.ladder_s21(cable15["ladder"], [cable.REFERENCE_FREQUENCY]))[0]
    assert python == pytest.approx(cable15["loss"], abs=0.01)


def test_loss_cable18(tmp_path):
    loss, _ = run_ngspice(tmp_path, "cable18", transient=False)
    assert loss == pytest.approx(18.0, abs=0.3)


def test_dc_gain_is_wire_resistance():
    ladder = cable.read_subcircuit(cable.SPICE_DIR / "cable15.spice")
    expected = 2 * 100 / (200 + 2 * ladder.resistance)
    assert abs(cable.ladder_s21(ladder, [0.0])[0]) == pytest.approx(expected, rel=1e-4)


PADS_DECK = """cable with pads, complex Sdd21
.include {include}
Vp sp 0 dc 0 ac 0.5
Vn sn 0 dc 0 ac 0.5 180
Rsp sp inp 50
Rsn sn inn 50
Cnp inp 0 200f
Cnn inn 0 200f
X1 inp inn outp outn cable15
Cfp outp 0 200f
Cfn outn 0 200f
Rlp outp 0 50
Rln outn 0 50
.control
set num_threads=1
ac lin 12 0.5e9 6e9
let s21 = 2*(v(outp)-v(outn))
wrdata {output} s21
.endc
.end
"""


def test_s21_with_pads_matches_ngspice(tmp_path):
    output = tmp_path / "s21.txt"
    deck = tmp_path / "pads.sp"
    deck.write_text(PADS_DECK.format(include=cable.SPICE_DIR / "cable15.spice", output=output))
    result = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, cwd=tmp_path, timeout=60)
    assert result.returncode == 0, result.stdout[-2000:]
    data = np.loadtxt(output)
    assert data.shape == (12, 3)
    simulated = data[:, 1] + 1j * data[:, 2]
    python = cable.differential_s21(data[:, 0])
    assert np.max(np.abs(python - simulated) / np.abs(simulated)) < 1e-3
    bare = cable.differential_s21(data[:, 0], pad_capacitance=0.0)
    assert np.max(np.abs(bare - simulated) / np.abs(simulated)) > 0.02


# BAD FILES

def test_missing_file_raises(tmp_path):
    with pytest.raises(FileNotFoundError):
        cable.read_subcircuit(tmp_path / "cable15.spice")
    with pytest.raises(FileNotFoundError):
        cable.differential_s21([1e9], path=tmp_path / "nothing.spice")


def _garble(text, fault):
    lines = text.splitlines()
    if fault == "empty":
        return ""
    if fault == "no_header":
        return "\n".join(lines[1:])
    if fault == "truncated":
        return "\n".join(lines[:-40])
    if fault == "ports":
        return text.replace("inp inn outp outn", "inp inn outn outp", 1)
    if fault == "value":
        return re.sub(r"^(Rp3b2 \S+ \S+ )(\S+)", r"\g<1>1.0x", text, flags=re.MULTILINE)
    if fault == "section":
        return re.sub(r"^(Lp4b1 \S+ \S+ )(\S+)", lambda m: m.group(1) + str(2 * float(m.group(2))), text,
                      flags=re.MULTILINE)
    if fault == "node":
        return re.sub(r"^(Cp3 )mp3", r"\1mn3", text, flags=re.MULTILINE)
    if fault == "missing_line":
        return re.sub(r"^K3 .*\n", "", text, flags=re.MULTILINE)
    raise AssertionError(fault)


@pytest.mark.parametrize("fault", ["empty", "no_header", "truncated", "ports", "value", "section", "node",
                                   "missing_line"])
def test_garbled_file_raises(tmp_path, fault):
    text = (cable.SPICE_DIR / "cable15.spice").read_text()
    garbled = _garble(text, fault)
    assert garbled != text
    path = tmp_path / "cable15.spice"
    path.write_text(garbled)
    with pytest.raises(ValueError):
        cable.read_subcircuit(path)


def test_without_delay_replaces_both_lines_only():
    text = (cable.SPICE_DIR / "cable15.spice").read_text()
    short = cable.without_delay(text)
    assert "Z0=" not in short
    assert short.count("wire ") == 2
    kept = [line for line in text.splitlines() if not line.startswith(("Tp", "Tn"))]
    assert [line for line in short.splitlines() if "wire" not in line] == kept


def test_without_delay_refuses_other_text():
    text = (cable.SPICE_DIR / "cable15.spice").read_text()
    with pytest.raises(ValueError):
        cable.without_delay(text.replace("Tn ", "* Tn ", 1))


# REGENERATED NETLISTS AGAINST THE COMMITTED ONES

def test_compare_same_and_seventh_digit(tmp_path):
    committed = cable.read_subcircuit(cable.SPICE_DIR / "cable15.spice")
    moved = dataclasses.replace(committed, resistance=committed.resistance * (1 + 2e-7),
                                capacitance=committed.capacitance * (1 - 2e-7))
    cable.write_subcircuit(moved, tmp_path / "cable15.spice")
    assert cable.compare_subcircuits(cable.SPICE_DIR / "cable15.spice", cable.SPICE_DIR / "cable15.spice") == []
    assert cable.compare_subcircuits(tmp_path / "cable15.spice", cable.SPICE_DIR / "cable15.spice") == []


@pytest.mark.parametrize("order", ["built_first", "committed_first"])
def test_compare_names_a_changed_generator(tmp_path, order):
    committed = cable.read_subcircuit(cable.SPICE_DIR / "cable15.spice")
    changed = dataclasses.replace(committed, inductance=committed.inductance * 1.0001)
    cable.write_subcircuit(changed, tmp_path / "cable15.spice")
    pair = [tmp_path / "cable15.spice", cable.SPICE_DIR / "cable15.spice"]
    if order == "committed_first":
        pair.reverse()
    differences = cable.compare_subcircuits(*pair)
    assert {line.split(":")[0] for line in differences} == {f"L{side}{i}" for side in "pn" for i in range(1, 7)}


def test_compare_names_a_changed_delay(tmp_path):
    committed = cable.read_subcircuit(cable.SPICE_DIR / "cable15.spice")
    cable.write_subcircuit(dataclasses.replace(committed, delay=committed.delay * 2), tmp_path / "cable15.spice")
    differences = cable.compare_subcircuits(tmp_path / "cable15.spice", cable.SPICE_DIR / "cable15.spice")
    assert sorted(line.split(":")[0] for line in differences) == ["Tn", "Tp"]


def test_compare_refuses_a_hand_edit(tmp_path):
    text = (cable.SPICE_DIR / "cable15.spice").read_text()
    line = next(line for line in text.splitlines() if line.startswith("Rp3 "))
    name, a, b, value = line.split()
    edited = text.replace(line, f"{name} {a} {b} {float(value) * 1.001:.9g}")
    (tmp_path / "cable15.spice").write_text(edited)
    with pytest.raises(ValueError, match="Rp3"):
        cable.compare_subcircuits(tmp_path / "cable15.spice", cable.SPICE_DIR / "cable15.spice")


def test_compare_missing_or_garbled_file_raises(tmp_path):
    with pytest.raises(FileNotFoundError):
        cable.compare_subcircuits(tmp_path / "none.spice", cable.SPICE_DIR / "cable15.spice")
    (tmp_path / "cable15.spice").write_text("* Generated by tools/gen_cable.py\n.subckt cable15 inp inn outp outn\nRp1 x\n")
    with pytest.raises(ValueError):
        cable.compare_subcircuits(cable.SPICE_DIR / "cable15.spice", tmp_path / "cable15.spice")
