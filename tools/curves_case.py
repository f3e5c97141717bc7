#!/usr/bin/env python3
"""Writes a logic-bench curves file in tests/cases from a model run's loop_curves.json."""

import argparse
import json
from pathlib import Path

from cadcabledrive import loops


def rows(pairs, digits):
    return "[" + ", ".join(f"[{code}, {round(value, digits)}]" for code, value in pairs) + "]"


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("run_curves", type=Path, help="loop_curves.json of a model bench run")
    parser.add_argument("output", type=Path)
    parser.add_argument("--source", required=True, help="the run that made the curves")
    args = parser.parse_args()

    data = json.loads(args.run_curves.read_text())
    detector = data["detector"]
    text = "{\n" + ",\n".join([
        f'  "source": {json.dumps(args.source)}',
        f'  "vdd": {data["vdd"]}',
        f'  "dcc": {rows(data["dcc"], 3)}',
        f'  "clkrx_error_pct": {data["clkrx_error_pct"]}',
        '  "detector": {' + ", ".join(f'"{key}": {detector[key]:.5g}' for key in ("r1", "c1", "r2", "c2")) + "}",
        f'  "replica": {rows(data["replica"], 5)}',
        f'  "term_ohm": {rows(data["term_ohm"], 3)}',
    ]) + "\n}\n"
    args.output.write_text(text)
    loops.load_curves(args.output)


if __name__ == "__main__":
    main()
