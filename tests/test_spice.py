import pytest

from cadcabledrive import spice


def test_clean_log_passes():
    spice.check_log("Circuit: lane\nNo. of Data Rows : 10\nNote: Simulation executed from .control section\n")


@pytest.mark.parametrize("line", [
    "Error: unknown subckt: xlane.xdrv driver",
    "doAnalyses: TRAN:  Timestep too small; time = 1e-9",
    "Error on line 12 : x1 a b foo",
    "could not find a valid modelname",
])
def test_failure_lines_raise(line):
    with pytest.raises(spice.SpiceError):
        spice.check_log("Circuit: lane\n" + line + "\nmore\n")


def test_echoed_rows_in_order():
    text = "junk\ndac_level 0 3 0.25\nother 1 2\ndac_level 2 31 -0.5\n"
    assert spice.echoed(text, "dac_level", 3) == [[0, 3, 0.25], [2, 31, -0.5]]


def test_echoed_missing_tag_raises():
    with pytest.raises(spice.SpiceError):
        spice.echoed("nothing here\n", "dac_level", 3)


@pytest.mark.parametrize("line", ["dac_level 0 3", "dac_level 0 3 nan?", "dac_level 0 x 0.1", "dac_level 0 3 nan"])
def test_echoed_garbled_raises(line):
    with pytest.raises(spice.SpiceError):
        spice.echoed(line + "\n", "dac_level", 3)


def test_bench_env_reads_signoff_variables(monkeypatch, tmp_path):
    for key, value in {"SIGNOFF_HEADER": "h.spice", "SIGNOFF_NETLIST": "c.spice", "SIGNOFF_DIR": str(tmp_path),
                       "SIGNOFF_VDD": "1.71", "SIGNOFF_CORNER": "ss"}.items():
        monkeypatch.setenv(key, value)
    bench = spice.bench_env("lane")
    assert bench.vdd == pytest.approx(1.71) and bench.corner == "ss" and bench.run_dir == tmp_path


def test_bench_env_missing_variable_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    with pytest.raises(SystemExit):
        spice.bench_env("lane")
