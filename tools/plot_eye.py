#!/usr/bin/env python3

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from cadcabledrive import waveform  # noqa: E402

UI = 1.0 / 2.56e9


def main(argv):
    if len(argv) != 6:
        raise SystemExit("usage: plot_eye.py RUN/far.txt T_START_NS PHASE_UI CORNER out.png")
    far = waveform.read_wrdata(argv[1], names=["vdiff", "isupply", "ck160"])
    time, vdiff = far["vdiff"]
    start, phase = float(argv[2]) * 1e-9, float(argv[3])
    # Traces of two UI, each centred on a sampling point.
    first = start + (phase - 1.0) * UI
    count = int((time[-1] - first) / (2 * UI))
    if count < 1:
        raise SystemExit("plot_eye: less than two UI of data after the start time")
    grid, values = waveform.resample(time, vdiff, UI / 64, first, first + count * 2 * UI)
    traces = values[:count * 128].reshape(count, 128)
    figure, axis = plt.subplots(figsize=(5, 3.2), dpi=80)
    axis.plot(np.arange(128) / 64, 1e3 * traces.T, color="tab:blue", linewidth=0.6, alpha=0.25)
    axis.axvline(1.0, color="grey", linewidth=0.8)
    axis.set_xlim(0, 2)
    axis.set_xlabel("time (UI), sampling point at 1")
    axis.set_ylabel("far-end differential (mV)")
    axis.set_title(f"Lane at {argv[4]}, PRBS7 through the 15 dB cable, transistors", fontsize=9)
    axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(argv[5])


if __name__ == "__main__":
    main(sys.argv)
