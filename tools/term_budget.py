#!/usr/bin/env python3
import argparse
import math
import re
import sys
from pathlib import Path

import numpy as np

REPLICA_LINE = re.compile(r"^replica (\d+) (\S+) (\S+) (\S+)\s*$", re.MULTILINE)
CODES = 16


def read_curves(text):
    """Replica inputs (V) at every half code and side resistances (ohm) at every code, from a term_replica log."""
    rows = {}
    for code, *values in REPLICA_LINE.findall(text):
        try:
            numbers = [float(value) for value in values]
        except ValueError as error:
            raise ValueError(f"garbled replica line for code {code}") from error
        if not all(math.isfinite(number) for number in numbers) or int(code) in rows:
            raise ValueError(f"garbled or repeated replica line for code {code}")
        rows[int(code)] = numbers
    if sorted(rows) != list(range(CODES)):
        raise ValueError(f"the log has replica lines for codes {sorted(rows)}, not 0 to 15")
    inputs = np.array([rows[code][half] for code in range(CODES) for half in (0, 1)])
    side = np.array([rows[code][2] for code in range(CODES)])
    return inputs, side


def search(inputs, threshold):
    """The 5-bit SAR of term_loop over half codes: the last half code whose input was below threshold."""
    trial = np.full(np.shape(threshold), 16)
    for mask in (16, 8, 4, 2, 1):
        up = inputs[trial] < threshold
        kept = np.where(up, trial, trial & ~mask)
        trial = kept | (mask >> 1) if mask > 1 else kept
    return trial


def loop_codes(inputs, offset, sink):
    """Codes that the loop ends on, for comparator offsets and sink errors (V) as the replica input sees them."""
    straight = search(inputs, -offset - sink)
    swapped = search(inputs, offset - sink)
    return np.minimum(15, (straight + swapped + 2) >> 2)


def errors_pct(side, codes):
    return 100 * np.abs(side[codes] - 50) / 50


def main(argv):
    parser = argparse.ArgumentParser(description="termination error of the loop on a corner's measured replica curves")
    parser.add_argument("log", type=Path, help="run.log of the term_replica bench")
    parser.add_argument("--parts", type=int, default=100000)
    parser.add_argument("--offset-mv", type=float, default=5.0, help="StrongARM offset, one sigma")
    parser.add_argument("--sink-mv", type=float, default=2.0, help="difference of the two sinks' drops, one sigma")
    parser.add_argument("--seed", type=int, default=1)
    args = parser.parse_args(argv[1:])
    inputs, side = read_curves(args.log.read_text(errors="replace"))
    generator = np.random.default_rng(args.seed)
    offset = generator.normal(0, args.offset_mv * 1e-3, args.parts)
    sink = generator.normal(0, args.sink_mv * 1e-3, args.parts)
    codes = loop_codes(inputs, offset, sink)
    errors = errors_pct(side, codes)
    nominal = int(loop_codes(inputs, np.zeros(1), np.zeros(1))[0])
    print(f"nominal_code = {nominal}")
    print(f"codes = {' '.join(f'{code}:{count}' for code, count in zip(*np.unique(codes, return_counts=True)))}")
    print(f"worst_error_pct = {errors.max():.3f}")
    print(f"parts_over_3_pct = {int((errors > 3).sum())}")


if __name__ == "__main__":
    main(sys.argv)
