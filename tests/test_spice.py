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


def test_nodesets_from_wrnodev_text():
    text = ("* Intermediate Transient Solution\n* Recorded at simulation time: 0\n"
            ".ic v(vdd) = 1.89\n.ic v(xdrv.xbias.pg) = 0.419\n.ic v(xcable.mp5) = 1.508\n.ic v(rx_p) = 1.507\n")
    lines = spice.nodesets(text, skip=("xcable.", "rx_")).splitlines()
    assert lines == [".nodeset v(vdd)=1.89", ".nodeset v(xdrv.xbias.pg)=0.419"]


@pytest.mark.parametrize("line", [".ic v(a) 0.5", ".ic v(a) = x", ".ic v(a) = nan", "v(a) = 0.5"])
def test_nodesets_garbled_raise(line):
    with pytest.raises(spice.SpiceError):
        spice.nodesets(".ic v(vdd) = 1.8\n" + line + "\n")


def test_nodesets_none_left_raises():
    with pytest.raises(spice.SpiceError):
        spice.nodesets("* header only\n")
    with pytest.raises(spice.SpiceError):
        spice.nodesets(".ic v(rx_p) = 1.5\n", skip=("rx_",))


def test_operating_point_run_needs_one_control_block(tmp_path):
    deck = "* two blocks\nr1 a 0 1\n.control\nop\n.endc\n.control\nop\n.endc\n.end\n"
    with pytest.raises(spice.SpiceError):
        spice.run_from_operating_point(tmp_path, "deck", deck)
    with pytest.raises(spice.SpiceError):
        spice.run_from_operating_point(tmp_path, "deck", "* none\nr1 a 0 1\n.end\n")


def test_ledger_adds_stages():
    ledger = spice.Ledger()
    with ledger.stage("a"):
        sum(range(1000))
    with ledger.stage("b"):
        pass
    with ledger.stage("a"):
        pass
    assert [name for name, _ in ledger.entries] == ["a", "b", "a"]
    assert ledger.total() >= ledger.total(["a"]) >= 0
    assert ledger.report().startswith("a ") and ", b " in ledger.report()


def test_operating_point_run_starts_from_its_own_op(tmp_path):
    deck = ("* divider\nv1 a 0 1\nr1 a b 3k\nr2 b 0 1k\n.control\nset num_threads=1\ndc v1 0 2 1\n"
            "let half = v(b)[2]\necho \"level $&half\"\nquit\n.endc\n.end\n")
    log = spice.run_from_operating_point(tmp_path, "divider", deck, skip=("a",))
    assert spice.echoed(log, "level", 1) == [[0.5]]
    assert (tmp_path / "divider_nodeset.spice").read_text() == ".nodeset v(b)=0.25\n"


def test_netlist_origin_names_the_extracted_cell():
    text = ("* txout, extracted by Magic\n.subckt txout a b\nX0 a b c d sky130_fd_pr__nfet_01v8 w=1 l=1\n.ends txout\n"
            ".subckt bias a b\nR1 a b 1\n.ends\n")
    assert spice.netlist_origin(text) == (["txout"], ["bias"])


def test_netlist_origin_reads_the_projects_own_extraction():
    text = "* txout, extracted by the project\n* txout\n.subckt txout a b\n.ends txout\n"
    assert spice.netlist_origin(text) == (["txout"], [])


def test_netlist_origin_all_schematic():
    assert spice.netlist_origin(".subckt bias a b\n.ends\n.SUBCKT pad p q\n.ends\n") == ([], ["bias", "pad"])


def test_netlist_origin_ignores_a_header_without_its_subcircuit():
    assert spice.netlist_origin("* txout, extracted by Magic\n.subckt bias a b\n.ends\n") == ([], ["bias"])


def test_origin_line_reads_the_file(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text("* txout, extracted by Magic\n.subckt txout a b\n.ends txout\n.subckt pad a b\n.ends\n")
    assert spice.origin_line(path).startswith("netlist: txout from the extracted layout")
    path.write_text(".subckt pad a b\n.ends\n")
    assert spice.origin_line(path).startswith("netlist: every block from its schematic")


def test_netlist_origin_refuses_a_netlist_without_subcircuits():
    with pytest.raises(ValueError):
        spice.netlist_origin("* nothing here\n")


def test_run_in_a_folder_given_relative_to_the_caller(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    deck = ("* divider\nv1 a 0 2\nr1 a b 1k\nr2 b 0 3k\n.control\nset num_threads=1\nop\n"
            "let level = v(b)\necho \"level $&level\"\nquit\n.endc\n.end\n")
    (tmp_path / "runs").mkdir()
    log = spice.run("runs", "divider", deck)
    assert spice.echoed(log, "level", 1) == [[1.5]]


def test_project_deck_takes_cells_from_the_netlist(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("title\n.lib /kit/sky130.lib.spice tt\n.include ../spice/txout.spice\n"
                    ".include ../spice/driver.spice\n.param vdd=1.8\n.param vswing=0.8\nx1 a b c $ROOT/x\n.end\n")
    lines = spice.project_deck(deck, "header.spice", "cells.spice", ["txout"]).splitlines()
    assert lines[:3] == ["* title", ".include header.spice", ".include cells.spice"]
    assert f".include {spice.ROOT / 'spice' / 'driver.spice'}" in lines
    assert not any("txout.spice" in line or line.startswith((".lib", ".param vdd")) for line in lines)
    assert ".param vswing=0.8" in lines
    assert f"x1 a b c {spice.ROOT}/x" in lines
