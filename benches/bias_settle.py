#!/usr/bin/env python3
import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from cadcabledrive.measure import MeasureError, settle_time  # noqa: E402
from cadcabledrive.waveform import WaveformError, read_wrdata  # noqa: E402

TOLERANCE = 0.01
REFERENCE = re.compile(r"^slice_ref_op_ua = (\S+)$", re.MULTILINE)


def ramp_end(time, supply):
    """First time the supply reaches its last value, to 0.1 %."""
    reached = supply >= 0.999 * supply[-1]
    if supply[-1] <= 0 or not reached.any():
        raise MeasureError("the supply never reaches its final value")
    return float(time[reached.argmax()])


def settle_after_ramp(path, reference):
    traces = read_wrdata(path, names=["supply", "slice"], single_scale=True)
    time, supply = traces["supply"]
    _, current = traces["slice"]
    return settle_time(time, current, reference, TOLERANCE, ramp_end(time, supply))


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise SystemExit("bias_settle: SIGNOFF_DIR is not set; run this script through signoff")
    folder = Path(folder)
    log = folder / "run.log"
    if not log.is_file():
        raise SystemExit(f"bias_settle: {log} is missing")
    found = REFERENCE.findall(log.read_text(errors="replace"))
    if len(found) != 1:
        raise SystemExit(f"bias_settle: {len(found)} slice_ref_op_ua lines in {log}, expected one")
    try:
        reference = float(found[0])
        fast = settle_after_ramp(folder / "ramp_fast.txt", reference)
        slow = settle_after_ramp(folder / "ramp_long.txt", reference)
    except (ValueError, MeasureError, WaveformError) as error:
        raise SystemExit(f"bias_settle: {error}")
    print(f"settle_fast_us = {1e6 * fast:.4g}")
    print(f"settle_long_us = {1e6 * slow:.4g}")
    print(f"bias_settle_us = {1e6 * max(fast, slow):.4g}")


if __name__ == "__main__":
    main()
