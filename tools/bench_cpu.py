#!/usr/bin/env python3
import re
import sys
from pathlib import Path

CPU_LINE = re.compile(r"^cpu_s\s*=\s*([-+0-9.eE]+)\s*$", re.MULTILINE)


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


def main(argv):
    if len(argv) != 2:
        raise SystemExit("usage: bench_cpu.py build/signoff/NAME")
    spec = Path(argv[1]) / "spec"
    if not spec.is_dir():
        raise SystemExit(f"bench_cpu: {spec} does not exist")
    total = 0.0
    print("bench      run             seconds  kind")
    runs = sorted({log.parent for pattern in ("command.log", "run.log") for log in spec.rglob(pattern)})
    if not runs:
        raise SystemExit(f"bench_cpu: no run under {spec}")
    for run_dir in runs:
        seconds, kind = run_seconds(run_dir)
        where = run_dir.relative_to(spec).parts
        if seconds is None:
            print(f"{where[0]:10s} {'/'.join(where[1:]):14s} {'':8s}  {kind}")
            continue
        total += seconds
        print(f"{where[0]:10s} {'/'.join(where[1:]):14s} {seconds:8.1f}  {kind}")
    print(f"total {total:.1f} s over every run (cpu: the bench's own count of CPU seconds; "
          f"wall: one single-thread ngspice run, from its deck to the end of its log)")


if __name__ == "__main__":
    main(sys.argv)
