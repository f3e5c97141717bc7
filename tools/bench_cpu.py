#!/usr/bin/env python3
import os
import re
import resource
import shutil
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from cadcabledrive import spice  # noqa: E402

REFERENCE_DECK = ROOT / "benches" / "cpu_reference.sp"
CPU_LINE = re.compile(r"^cpu_s\s*=\s*([-+0-9.eE]+)\s*$", re.MULTILINE)
REFERENCE_LINE = re.compile(r"^reference_cpu_s = ([0-9.]+)$")
# The two timings of the reference deck in one CI run may differ by this much
# before the run's units say nothing about the machine.
REFERENCE_SPREAD = 0.25


def run_seconds(run_dir):
    """Return (seconds, kind) for one run folder, or raise if it holds no finished run."""
    for log_name, start_name in (("command.log", "command.log.cmd"), ("run.log", "run.sp")):
        log = run_dir / log_name
        if not log.exists():
            continue
        found = CPU_LINE.findall(log.read_text(errors="replace"))
        if found:
            return float(found[-1]), "cpu"
        if log_name == "command.log":
            return None, "unfinished: the command printed no cpu_s"
        start = run_dir / start_name
        if not start.exists():
            raise ValueError(f"{run_dir}: {start_name} is missing")
        return log.stat().st_mtime - start.stat().st_mtime, "wall"
    raise ValueError(f"{run_dir}: no run log")


# REFERENCE DECK

def time_reference(folder):
    """CPU seconds of one ngspice run of the reference deck, in a folder of its own."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck = REFERENCE_DECK.read_text()
    deck = deck.replace("/opt/pdk/", os.environ.get("PDK_ROOT", "/opt/pdk").rstrip("/") + "/")
    if shutil.which("ngspice") is None:
        raise SystemExit("bench_cpu: ngspice is missing")
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    try:
        text = spice.run(folder, "cpu_reference", deck)
    except spice.SpiceError as error:
        raise SystemExit(f"bench_cpu: the reference deck failed: {error}")
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    if not re.search(r"^ten_periods\s+=\s+[0-9.]+e-0[89]", text, re.MULTILINE):
        raise SystemExit(f"bench_cpu: the reference deck measured no ten_periods, see {folder / 'cpu_reference.log'}")
    return (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)


def read_reference(path):
    path = Path(path)
    if not path.exists():
        raise SystemExit(f"bench_cpu: {path} does not exist")
    lines = path.read_text().split("\n")
    match = REFERENCE_LINE.match(lines[0]) if lines else None
    if not match or float(match[1]) <= 0:
        raise SystemExit(f"bench_cpu: {path} holds no reference time")
    return float(match[1])


def reference_unit(paths):
    """The mean of the reference timings, or an exit if they disagree past REFERENCE_SPREAD."""
    times = [read_reference(path) for path in paths]
    unit = sum(times) / len(times)
    if (max(times) - min(times)) / unit > REFERENCE_SPREAD:
        raise SystemExit(f"bench_cpu: the reference deck took {', '.join(f'{t:.1f}' for t in times)} s, "
                         f"more than {100 * REFERENCE_SPREAD:.0f}% apart")
    return unit, times


# REPORT

def report(signoff_dir, reference_paths):
    spec = Path(signoff_dir) / "spec"
    if not spec.is_dir():
        raise SystemExit(f"bench_cpu: {spec} does not exist")
    unit, times = reference_unit(reference_paths) if reference_paths else (None, [])
    runs = sorted({log.parent for pattern in ("command.log", "run.log") for log in spec.rglob(pattern)})
    if not runs:
        raise SystemExit(f"bench_cpu: no run under {spec}")
    if unit:
        print(f"reference deck: {', '.join(f'{t:.1f}' for t in times)} CPU s, one unit = {unit:.1f} s")
    print("bench        run                 seconds    units  kind")
    total, by_bench = 0.0, {}
    for run_dir in runs:
        seconds, kind = run_seconds(run_dir)
        where = run_dir.relative_to(spec).parts
        if seconds is None:
            print(f"{where[0]:12s} {'/'.join(where[1:]):18s} {'':9s} {'':8s} {kind}")
            continue
        total += seconds
        by_bench[where[0]] = by_bench.get(where[0], 0.0) + seconds
        units = f"{seconds / unit:8.2f}" if unit else f"{'':8s}"
        print(f"{where[0]:12s} {'/'.join(where[1:]):18s} {seconds:9.1f} {units}  {kind}")
    print("by bench:")
    for bench, seconds in sorted(by_bench.items(), key=lambda item: -item[1]):
        units = f"{seconds / unit:8.2f}" if unit else f"{'':8s}"
        print(f"  {bench:12s} {seconds:9.1f} {units}")
    units = f", {total / unit:.2f} units" if unit else ""
    print(f"total {total:.1f} s{units} over every run (cpu: the bench's own count of CPU seconds; "
          f"wall: one single-thread ngspice run, from its deck to the end of its log)")


def main(argv):
    if len(argv) == 3 and argv[1] == "reference":
        seconds = time_reference(Path(argv[2]))
        line = f"reference_cpu_s = {seconds:.2f}"
        (Path(argv[2]) / "reference.txt").write_text(line + "\n")
        print(line)
        return
    if len(argv) < 2 or argv[1] == "reference":
        raise SystemExit("usage: bench_cpu.py build/signoff/NAME [REFERENCE.txt ...] | bench_cpu.py reference FOLDER")
    report(argv[1], argv[2:])


if __name__ == "__main__":
    main(sys.argv)
