import math
import os
import re
import resource
import subprocess
from contextlib import contextmanager
from pathlib import Path
from typing import NamedTuple

# Settings of the kit's own ngspice start-up, which a deck run outside signoff's folder lacks.
SPICEINIT = """set ngbehavior=hsa
set ng_nomodcheck
set num_threads=1
"""

FAILURE = re.compile(r"^\s*(error\b|fatal\b)|timestep too small|simulation interrupted|doanalyses:.*aborted|"
                     r"could not find a valid modelname|unknown subckt|no such vector",
                     re.IGNORECASE | re.MULTILINE)


ROOT = Path(__file__).resolve().parent.parent


class SpiceError(RuntimeError):
    pass


def check_log(text, name="ngspice"):
    match = FAILURE.search(text)
    if match:
        line = text[text.rfind("\n", 0, match.start()) + 1:text.find("\n", match.end())]
        raise SpiceError(f"{name}: {line.strip()}")


def run(run_dir, name, deck_text, timeout_s=3600):
    run_dir = Path(run_dir)
    (run_dir / ".spiceinit").write_text(SPICEINIT)
    deck = run_dir / f"{name}.sp"
    deck.write_text(deck_text)
    log = run_dir / f"{name}.log"
    with open(log, "w") as handle:
        # The deck is named from inside its own folder, so that a folder given relative to the caller works.
        result = subprocess.run(["ngspice", "-b", deck.name], stdout=handle, stderr=subprocess.STDOUT,
                                cwd=run_dir, timeout=timeout_s)
    text = log.read_text(errors="replace")
    if result.returncode != 0:
        raise SpiceError(f"{name}: ngspice exited with {result.returncode}, see {log}")
    check_log(text, name)
    return text


NODE_LINE = re.compile(r"^\.ic v\(([^()\s]+)\) = (\S+)$")


def nodesets(ic_text, skip=()):
    """.nodeset lines from the node voltages that ngspice's wrnodev wrote, less the nodes under a prefix in skip."""
    lines = []
    for line in ic_text.splitlines():
        line = line.strip()
        if not line or line.startswith("*"):
            continue
        match = NODE_LINE.match(line)
        if not match:
            raise SpiceError(f"garbled node voltage line: {line}")
        node, value = match.groups()
        try:
            level = float(value)
        except ValueError as error:
            raise SpiceError(f"garbled node voltage line: {line}") from error
        if not math.isfinite(level):
            raise SpiceError(f"not a finite node voltage: {line}")
        if not node.startswith(tuple(skip)):
            lines.append(f".nodeset v({node})={value}")
    if not lines:
        raise SpiceError("no node voltages to start from")
    return "\n".join(lines) + "\n"


def own_operating_point(run_dir, name, deck_text, skip=(), timeout_s=3600):
    """Solves the netlist of a deck with one control block once with op, and returns that run's log and
    the deck with .nodeset lines of the node voltages it found."""
    head, marker, control = deck_text.partition("\n.control\n")
    if not marker or ".control" in control:
        raise SpiceError(f"{name}: the deck needs exactly one control block")
    ic_file = Path(run_dir) / f"{name}_op.ic"
    ic_file.unlink(missing_ok=True)
    log = run(run_dir, f"{name}_op", f"{head}\n.control\nset num_threads=1\nop\nwrnodev {ic_file}\nquit\n.endc\n.end\n",
              timeout_s)
    if not ic_file.exists():
        raise SpiceError(f"{name}: the operating point run wrote no node voltages")
    starts = Path(run_dir) / f"{name}_nodeset.spice"
    starts.write_text(nodesets(ic_file.read_text(), skip))
    return log, f"{head}\n.include {starts}{marker}{control}"


def run_from_operating_point(run_dir, name, deck_text, skip=(), timeout_s=3600):
    """Runs a deck whose control block solves many DC points from .nodeset lines of the circuit's own
    operating point, which a first run of the same netlist finds."""
    _, started = own_operating_point(run_dir, name, deck_text, skip, timeout_s)
    return run(run_dir, name, started, timeout_s)


def echoed(text, tag, fields):
    """Rows of numbers that a deck printed as 'tag a b ...'; raises when none are there."""
    rows = []
    for line in text.splitlines():
        parts = line.split()
        if parts and parts[0] == tag:
            if len(parts) != fields + 1:
                raise SpiceError(f"garbled line: {line.strip()}")
            try:
                row = [float(part) for part in parts[1:]]
            except ValueError as error:
                raise SpiceError(f"garbled line: {line.strip()}") from error
            if not all(math.isfinite(value) for value in row):
                raise SpiceError(f"not a finite number: {line.strip()}")
            rows.append(row)
    if not rows:
        raise SpiceError(f"no '{tag}' lines in the log")
    return rows


def project_deck(path, header, netlist, cells):
    """A project deck with the corner's header and signoff's cells in place of its own models, supply and cells."""
    lines = Path(path).read_text().replace("$ROOT", str(ROOT)).splitlines()
    kept = [f"* {lines[0]}", f".include {header}", f".include {netlist}"]
    for line in lines[1:]:
        words = line.split()
        if words[:1] == [".lib"] or re.match(r"\.param\s+vdd\s*=", line):
            continue
        if words[:1] == [".include"] and words[1].startswith("../spice/"):
            cell = Path(words[1]).stem
            if cell not in cells:
                kept.append(f".include {ROOT / 'spice' / Path(words[1]).name}")
            continue
        kept.append(line)
    return "\n".join(kept) + "\n"


class Bench(NamedTuple):
    header: str
    netlist: str
    run_dir: Path
    vdd: float
    corner: str


def bench_env(name):
    """The run that signoff hands a command bench, from its environment."""
    values = {}
    for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_CORNER"):
        value = os.environ.get(key)
        if not value:
            raise SystemExit(f"{name}: {key} is not set; run this bench through signoff")
        values[key] = value
    return Bench(values["SIGNOFF_HEADER"], values["SIGNOFF_NETLIST"], Path(values["SIGNOFF_DIR"]),
                 float(values["SIGNOFF_VDD"]), values["SIGNOFF_CORNER"])


EXTRACTED = re.compile(r"^\*\s*(\S+), extracted by (?:Magic|the project)\s*$", re.M)
SUBCKT = re.compile(r"^\.subckt\s+(\S+)", re.M | re.I)


def netlist_origin(text):
    """Which cells of a signoff netlist come from an extracted layout, and which from a schematic."""
    cells = SUBCKT.findall(text)
    if not cells:
        raise ValueError("the netlist holds no subcircuit")
    extracted = sorted(set(EXTRACTED.findall(text)) & set(cells))
    return extracted, sorted(set(cells) - set(extracted))


def origin_line(path):
    extracted, _ = netlist_origin(Path(path).read_text())
    if extracted:
        return (f"netlist: {', '.join(extracted)} from the extracted layout (capacitance only); every other "
                f"block from its schematic, with junction areas and estimated wire loads")
    return "netlist: every block from its schematic, with junction areas and estimated wire loads"


def cpu_seconds():
    used = [resource.getrusage(who) for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)]
    return sum(item.ru_utime + item.ru_stime for item in used)


class Ledger:
    """CPU seconds of a command bench by stage, its simulator runs included."""

    def __init__(self):
        self.entries = []

    @contextmanager
    def stage(self, name):
        start = cpu_seconds()
        try:
            yield
        finally:
            self.entries.append((name, cpu_seconds() - start))

    def total(self, names=None):
        return sum(seconds for name, seconds in self.entries if names is None or name in names)

    def report(self):
        merged = {}
        for name, seconds in self.entries:
            merged[name] = merged.get(name, 0.0) + seconds
        return ", ".join(f"{name} {seconds:.1f} s" for name, seconds in merged.items())
