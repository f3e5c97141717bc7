import json
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent


def run_tool(*args):
    return subprocess.run([sys.executable, *map(str, args)], capture_output=True, text=True, cwd=ROOT)


def test_bench_cpu_reads_cpu_and_wall(tmp_path):
    lane = tmp_path / "spec" / "lane" / "tt"
    lane.mkdir(parents=True)
    (lane / "command.log.cmd").write_text("cd x && python3 benches/lane.py\n")
    (lane / "command.log").write_text("errors = 0\ncpu_s = 1234.5\n")
    deck = tmp_path / "spec" / "swing" / "ss"
    deck.mkdir(parents=True)
    (deck / "run.sp").write_text("* deck\n")
    (deck / "run.log").write_text("launch_mvppd = 580\n")
    result = run_tool(ROOT / "tools" / "bench_cpu.py", tmp_path)
    assert result.returncode == 0
    lines = result.stdout.splitlines()
    assert any(line.split()[:2] == ["lane", "tt"] and line.split()[2:] == ["1234.5", "cpu"] for line in lines)
    assert any(line.split()[:2] == ["swing", "ss"] and line.split()[-1] == "wall" for line in lines)


def test_bench_cpu_missing_folder_fails(tmp_path):
    assert run_tool(ROOT / "tools" / "bench_cpu.py", tmp_path / "none").returncode != 0


def test_bench_cpu_run_without_deck_fails(tmp_path):
    deck = tmp_path / "spec" / "swing" / "ss"
    deck.mkdir(parents=True)
    (deck / "run.log").write_text("launch_mvppd = 580\n")
    assert run_tool(ROOT / "tools" / "bench_cpu.py", tmp_path).returncode != 0


def reference_file(folder, name, seconds):
    path = folder / name
    path.write_text(f"reference_cpu_s = {seconds}\n")
    return path


def test_bench_cpu_units_of_the_reference(tmp_path):
    lane = tmp_path / "spec" / "lane" / "tt"
    lane.mkdir(parents=True)
    (lane / "command.log.cmd").write_text("cd x && python3 benches/lane.py\n")
    (lane / "command.log").write_text("cpu_s = 1234.5\n")
    model = tmp_path / "spec" / "model" / "tt"
    model.mkdir(parents=True)
    (model / "command.log.cmd").write_text("cd x && python3 benches/lane.py\n")
    (model / "command.log").write_text("cpu_s = 617.25\n")
    start = reference_file(tmp_path, "start.txt", 55.0)
    end = reference_file(tmp_path, "end.txt", 68.45)
    result = run_tool(ROOT / "tools" / "bench_cpu.py", tmp_path, start, end)
    assert result.returncode == 0, result.stderr
    # one unit is the mean of the two timings, 61.725 s
    assert "one unit = 61.7 s" in result.stdout
    assert "1234.5    20.00  cpu" in result.stdout
    assert "617.2    10.00  cpu" in result.stdout
    assert "total 1851.8 s, 30.00 units" in result.stdout
    # the larger bench first in the sums by bench
    by_bench = result.stdout.split("by bench:")[1]
    assert by_bench.index("lane") < by_bench.index("model")


def test_bench_cpu_reference_timings_too_far_apart_fail(tmp_path):
    (tmp_path / "spec" / "swing" / "ss").mkdir(parents=True)
    deck = tmp_path / "spec" / "swing" / "ss"
    (deck / "run.sp").write_text("* deck\n")
    (deck / "run.log").write_text("launch_mvppd = 580\n")
    for first, second in ((40.0, 60.0), (60.0, 40.0)):
        start = reference_file(tmp_path, "start.txt", first)
        end = reference_file(tmp_path, "end.txt", second)
        result = run_tool(ROOT / "tools" / "bench_cpu.py", tmp_path, start, end)
        assert result.returncode != 0 and "apart" in result.stderr


@pytest.mark.parametrize("text", ["", "reference_cpu_s = \n", "reference_cpu_s = fast\n", "cpu_s = 61.7\n",
                                  "reference_cpu_s = 0\n"])
def test_bench_cpu_garbled_reference_fails(tmp_path, text):
    deck = tmp_path / "spec" / "swing" / "ss"
    deck.mkdir(parents=True)
    (deck / "run.sp").write_text("* deck\n")
    (deck / "run.log").write_text("launch_mvppd = 580\n")
    (tmp_path / "start.txt").write_text(text)
    assert run_tool(ROOT / "tools" / "bench_cpu.py", tmp_path, tmp_path / "start.txt").returncode != 0
    assert run_tool(ROOT / "tools" / "bench_cpu.py", tmp_path, tmp_path / "missing.txt").returncode != 0


def test_bench_cpu_reference_without_ngspice_fails(tmp_path):
    result = subprocess.run([sys.executable, str(ROOT / "tools" / "bench_cpu.py"), "reference", str(tmp_path)],
                            capture_output=True, text=True, cwd=ROOT, env={"PATH": str(tmp_path)})
    assert result.returncode != 0 and "ngspice" in result.stderr


def datasheet_run(folder, table="| Row | Limit |\n|---|---|\n", values="row,where,value,unit,netlist\nx,tt,1.5,mV,schematic\n"):
    (folder / "spec").mkdir(parents=True)
    (folder / "report.json").write_text(json.dumps({"verdict": "OPEN"}))
    (folder / "spec" / "table.md").write_text(table)
    (folder / "spec" / "values.csv").write_text(values)
    return folder


def test_datasheet_writes_rows_by_corner(tmp_path):
    values = "row,where,value,unit,netlist\nx,tt,1.5,mV,schematic\nx,ss,2.5,mV,schematic\n"
    run = datasheet_run(tmp_path / "run", values=values)
    target = tmp_path / "results.md"
    assert run_tool(ROOT / "tools" / "datasheet.py", run, target, "a named run").returncode == 0
    text = target.read_text()
    assert "a named run" in text and "SIGNOFF OPEN" in text
    assert "| x | mV | 1.5 | 2.5 |" in text


@pytest.mark.parametrize("values", ["row,where,value\nx,tt,1\n", "row,where,value,unit,netlist\nx,tt,abc,mV,schematic\n",
                                    "row,where,value,unit,netlist\n"])
def test_datasheet_garbled_values_fail(tmp_path, values):
    run = datasheet_run(tmp_path / "run", values=values)
    assert run_tool(ROOT / "tools" / "datasheet.py", run, tmp_path / "r.md", "x").returncode != 0


def test_datasheet_names_the_benches_that_simulated_a_layout(tmp_path):
    run = datasheet_run(tmp_path / "run")
    for bench, text in (("lane", "* txout, extracted by the project\n.subckt txout a b\n.ends\n.subckt pad a b\n.ends\n"),
                        ("clkrx", ".subckt clkrx a b\n.ends\n")):
        folder = run / "spec" / bench / "tt"
        folder.mkdir(parents=True)
        (folder / "cells.spice").write_text(text)
    target = tmp_path / "results.md"
    assert run_tool(ROOT / "tools" / "datasheet.py", run, target, "a named run").returncode == 0
    text = target.read_text()
    assert "txout from its extracted layout in the runs of lane," in text
    assert "clkrx," not in text


def test_datasheet_all_schematic_and_garbled_netlist(tmp_path):
    run = datasheet_run(tmp_path / "run")
    target = tmp_path / "results.md"
    assert run_tool(ROOT / "tools" / "datasheet.py", run, target, "x").returncode == 0
    assert "Every figure is from the schematic netlists." in target.read_text()
    folder = run / "spec" / "logic" / "tt"
    folder.mkdir(parents=True)
    (folder / "cells.spice").write_text("* The cells of bench logic")
    assert run_tool(ROOT / "tools" / "datasheet.py", run, target, "x").returncode == 0
    folder = run / "spec" / "lane" / "tt"
    folder.mkdir(parents=True)
    (folder / "cells.spice").write_text("* no subcircuit here\nx1 a b c\n")
    assert run_tool(ROOT / "tools" / "datasheet.py", run, target, "x").returncode != 0


def test_datasheet_missing_run_fails(tmp_path):
    assert run_tool(ROOT / "tools" / "datasheet.py", tmp_path / "none", tmp_path / "r.md", "x").returncode != 0


def test_bench_cpu_marks_an_unfinished_command(tmp_path):
    lane = tmp_path / "spec" / "lane" / "ss"
    lane.mkdir(parents=True)
    (lane / "command.log.cmd").write_text("cd x && python3 benches/lane.py\n")
    (lane / "command.log").write_text("")
    result = run_tool(ROOT / "tools" / "bench_cpu.py", tmp_path)
    assert result.returncode == 0
    assert "unfinished" in result.stdout and "0.0" not in result.stdout.split("total")[0]


# EYE PLOTS

def model_record(phases=np.linspace(-1, 1, 65)):
    ones = 0.05 * np.cos(np.pi * phases / 0.7)
    return {"eye": {"best_phase_ui": 0.0, "codes": {"pre": 1, "main": 31, "post": 26},
                    "assumed": {"jitter_rms_ps": 1.0, "noise_rms_mv": 1.0, "duty_error_pct": 0.05}},
            "phases_ui": phases.tolist(), "ber": np.full(phases.size, 1e-20).tolist(),
            "contour_ones_v": ones.tolist(), "contour_zeros_v": (-ones).tolist()}


def test_plot_eye_model_writes_both_plots(tmp_path):
    (tmp_path / "model.json").write_text(json.dumps(model_record()))
    result = run_tool(ROOT / "tools" / "plot_eye.py", "model", tmp_path, "tt", tmp_path / "eye.png", tmp_path / "tub.png")
    assert result.returncode == 0, result.stderr
    assert (tmp_path / "eye.png").stat().st_size > 1000 and (tmp_path / "tub.png").stat().st_size > 1000


def test_plot_eye_missing_or_garbled_record_fails(tmp_path):
    outputs = (tmp_path / "eye.png", tmp_path / "tub.png")
    assert run_tool(ROOT / "tools" / "plot_eye.py", "model", tmp_path, "tt", *outputs).returncode != 0
    (tmp_path / "model.json").write_text("{ not json")
    assert run_tool(ROOT / "tools" / "plot_eye.py", "model", tmp_path, "tt", *outputs).returncode != 0
    record = model_record()
    record["ber"] = record["ber"][:-3]
    (tmp_path / "model.json").write_text(json.dumps(record))
    assert run_tool(ROOT / "tools" / "plot_eye.py", "model", tmp_path, "tt", *outputs).returncode != 0
    assert not outputs[0].exists() or not outputs[1].exists()


# CORNER DECKS

DECK = """title
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../spice/clkrx.spice
.param vdd=1.8
.param duty_in=0.5
.end
"""

LIMITS = """[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[corner]]
name = "ss"
process = "ss"
vdd = 1.71
temp = 85
res = "high"
cap = "high"

[[corner]]
name = "crossed"
process = "ss"
vdd = 1.71
temp = 85
res = "high"
cap = "low"
"""


def corner_deck(tmp_path, deck, corner, *args):
    (tmp_path / "deck.sp").write_text(deck)
    (tmp_path / "limits.toml").write_text(LIMITS)
    return run_tool(ROOT / "tools" / "corner_deck.py", tmp_path / "deck.sp", corner,
                    "--limits", tmp_path / "limits.toml", *args)


def test_corner_deck_slow_corner(tmp_path):
    result = corner_deck(tmp_path, DECK, "ss", "--param", "duty_in=0.45")
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert lines[0] == "title"
    assert not any(line.startswith(".lib") for line in lines)
    for name in ("parameters_fet_ss", "parameters_res_high", "parameters_cap_high", "corners/ss.spice",
                 "res_high__cap_high.spice", "res_high__cap_high__lin.spice"):
        assert sum(name in line for line in lines) == 1, name
    assert ".temp 85" in lines and ".param vdd=1.71" in lines and ".param duty_in=0.45" in lines
    assert f".include {ROOT / 'spice'}/clkrx.spice" in lines


def test_corner_deck_typical_corner_takes_nominal_passives(tmp_path):
    result = corner_deck(tmp_path, DECK, "tt")
    assert result.returncode == 0, result.stderr
    assert "parameters_res_nom" in result.stdout and "res_typical__cap_typical.spice" in result.stdout
    assert ".temp 27" in result.stdout.splitlines()


@pytest.mark.parametrize("deck, corner, args", [
    (DECK, "sf", ()),                                           # no such corner
    (DECK, "crossed", ()),                                      # res and cap apart
    (DECK.replace(".lib", "* .lib"), "ss", ()),                 # no model line
    (DECK.replace(".param vdd=1.8\n", ""), "ss", ()),           # no supply parameter
    (DECK, "ss", ("--param", "edge=50p")),                      # parameter not in the deck
    (DECK, "ss", ("--param", "duty_in")),                       # garbled parameter
])
def test_corner_deck_fails(tmp_path, deck, corner, args):
    result = corner_deck(tmp_path, deck, corner, *args)
    assert result.returncode != 0 and not result.stdout
