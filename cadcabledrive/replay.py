import re
import subprocess
from pathlib import Path
from typing import NamedTuple

ROOT = Path(__file__).resolve().parent.parent
SOURCES = {"dcc": ["rtl/dcc_loop.sv"], "term": ["rtl/term_loop.sv"]}

STROBE = {
    "dcc": re.compile(r"^decision (\d+) code (\d+) q ([01])\b"),
    "term": re.compile(r"^decision (\d+) code (\d+) half ([01]) swap ([01]) q ([01]) input_mv -?[0-9.]+(?:[eE][-+]?\d+)?\s*$"),
}
FINAL = {"dcc": ("final_code", "loop_fail"), "term": ("term_code", "term_fail")}


class Strobe(NamedTuple):
    code: int
    half: int       # the replica's half leg, 0 for the DCC loop
    swap: int
    q: int


class Run(NamedTuple):
    strobes: list
    code: int       # -1 when the loop ended without a code (a failed loop holds the mid code)
    fail: int


class Replay(NamedTuple):
    strobes: list   # (code, half, swap) at each strobe
    code: int
    done: int
    fail: int


def _figure(text, name):
    values = re.findall(rf"^{name} = (-?[0-9.eE+-]+)\s*$", text, re.MULTILINE)
    if len(values) != 1:
        raise ValueError(f"expected one '{name} = N' line, found {len(values)}")
    return int(round(float(values[0])))


def read_run(text, loop):
    """Strobes and final code that a transistor loop run printed."""
    strobes = []
    for line in text.splitlines():
        if not line.startswith("decision "):
            continue
        match = STROBE[loop].match(line.strip())
        if not match:
            raise ValueError(f"garbled decision line: {line.strip()}")
        fields = [int(group) for group in match.groups()]
        if fields[0] != len(strobes):
            raise ValueError(f"decision {fields[0]} out of order")
        if loop == "term":
            strobes.append(Strobe(fields[1], fields[2], fields[3], fields[4]))
        else:
            strobes.append(Strobe(fields[1], 0, 0, fields[2]))
    if not strobes:
        raise ValueError("no decision lines")
    code_name, fail_name = FINAL[loop]
    return Run(strobes, _figure(text, code_name), _figure(text, fail_name))


def read_replay(text):
    strobes, end = [], None
    for line in text.splitlines():
        parts = line.split()
        if parts[:1] == ["strobe"]:
            if len(parts) != 8 or parts[2::2] != ["code", "half", "swap"] or int(parts[1]) != len(strobes):
                raise ValueError(f"garbled replay line: {line}")
            strobes.append((int(parts[3]), int(parts[5]), int(parts[7])))
        elif parts[:1] == ["end"]:
            if len(parts) != 9:
                raise ValueError(f"garbled replay line: {line}")
            end = Replay(strobes, int(parts[2]), int(parts[4]), int(parts[6]))
            if int(parts[8]) != len(strobes):
                raise ValueError("the replay ended before its last strobe")
    if end is None:
        raise ValueError("the replay printed no end line")
    return end


def compare(run, rtl):
    """Every place where the logic's codes differ from those that the transistor run applied."""
    problems = []
    if len(rtl.strobes) != len(run.strobes):
        problems.append(f"the logic strobed {len(rtl.strobes)} times, the run {len(run.strobes)}")
    for index, (strobe, (code, half, swap)) in enumerate(zip(run.strobes, rtl.strobes)):
        if (strobe.code, strobe.half, strobe.swap) != (code, half, swap):
            problems.append(f"strobe {index}: the run applied code {strobe.code} half {strobe.half} swap {strobe.swap}, "
                            f"the logic gave code {code} half {half} swap {swap}")
    if run.fail != rtl.fail:
        problems.append(f"the run ended with fail {run.fail}, the logic with fail {rtl.fail}")
    if not run.fail and (not rtl.done or rtl.code != run.code):
        problems.append(f"the run ended on code {run.code}, the logic on code {rtl.code} (done {rtl.done})")
    return problems


def run_rtl(loop, decisions, work):
    """The loop's RTL in Icarus, fed one recorded decision at each of its strobes."""
    work = Path(work)
    path = work / "decisions.txt"
    path.write_text("".join(f"{int(decision)}\n" for decision in decisions))
    vvp = work / "replay.vvp"
    defines = ["-DTERM"] if loop == "term" else []
    subprocess.run(["iverilog", "-g2012", "-Wall", *defines, "-o", str(vvp), "-s", "replay_tb",
                    str(ROOT / "benches" / "replay_tb.sv")] + [str(ROOT / source) for source in SOURCES[loop]],
                   check=True)
    result = subprocess.run(["vvp", "-n", str(vvp), f"+decisions={path}"], capture_output=True, text=True,
                            check=True)
    (work / "replay.log").write_text(result.stdout)
    return read_replay(result.stdout)
