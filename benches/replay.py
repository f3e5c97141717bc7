#!/usr/bin/env python3

import os
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from cadcabledrive.replay import compare, read_run, run_rtl  # noqa: E402


def main():
    if len(sys.argv) != 2 or sys.argv[1] not in ("dcc", "term"):
        raise SystemExit("usage: replay.py dcc|term")
    loop = sys.argv[1]
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise SystemExit("replay: SIGNOFF_DIR is not set; run this script through signoff")
    log = Path(folder) / "run.log"
    if not log.is_file():
        raise SystemExit(f"replay: {log} is missing")
    run = read_run(log.read_text(errors="replace"), loop)
    with tempfile.TemporaryDirectory(dir=folder) as work:
        rtl = run_rtl(loop, [strobe.q for strobe in run.strobes], work)
    mismatches = compare(run, rtl)
    for line in mismatches:
        print(f"replay: {line}")
    print(f"replay: {len(run.strobes)} recorded decisions through rtl/{loop}_loop.sv in Icarus, "
          f"which ended at code {rtl.code} (done {rtl.done}, fail {rtl.fail})")
    print(f"replay_strobes = {len(run.strobes)}")
    print(f"replay_mismatches = {len(mismatches)}")


if __name__ == "__main__":
    main()
