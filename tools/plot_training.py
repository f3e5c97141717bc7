#!/usr/bin/env python3

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from cadcabledrive.replay import read_run  # noqa: E402


def load(path, loop):
    try:
        return read_run(Path(path).read_text(errors="replace"), loop)
    except FileNotFoundError:
        raise SystemExit(f"plot_training: {path} is missing") from None
    except ValueError as error:
        raise SystemExit(f"plot_training: {path}: {error}") from None


def main():
    parser = argparse.ArgumentParser(description="DCC and termination codes against strobe, from the loops' "
                                                 "transistor runs (run.log of the dcc and rl benches)")
    parser.add_argument("dcc_log")
    parser.add_argument("rl_log")
    parser.add_argument("title")
    parser.add_argument("out")
    args = parser.parse_args()
    dcc = load(args.dcc_log, "dcc")
    term = load(args.rl_log, "term")

    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6.4, 5.2), sharex=False)
    strobes = range(len(dcc.strobes))
    top.step(strobes, [strobe.code for strobe in dcc.strobes], where="post", color="tab:blue")
    top.plot(strobes, [strobe.code for strobe in dcc.strobes], "o", color="tab:blue", markersize=3)
    top.axhline(dcc.code, color="gray", linewidth=0.8, linestyle="--", label=f"final code {dcc.code}")
    top.legend(fontsize=8, loc="lower right")
    top.set_ylabel("DCC code")
    top.set_ylim(-5, 132)
    top.set_title(args.title, fontsize=10)

    # the replica in termination codes, so a half code sits between its neighbours
    strobes = range(len(term.strobes))
    codes = [strobe.code + strobe.half / 2 for strobe in term.strobes]
    bottom.step(strobes, codes, where="post", color="tab:red")
    swapped = [index for index, strobe in enumerate(term.strobes) if strobe.swap]
    bottom.plot(strobes, codes, "o", color="tab:red", markersize=3, label="inputs straight")
    bottom.plot(swapped, [codes[index] for index in swapped], "s", color="black", markersize=4,
                fillstyle="none", label="inputs swapped")
    bottom.axhline(term.code, color="gray", linewidth=0.8, linestyle="--", label=f"final code {term.code}")
    bottom.set_ylabel("replica code")
    bottom.set_xlabel("strobe")
    bottom.set_ylim(-1, 16)
    bottom.legend(fontsize=8, loc="upper right")
    figure.tight_layout()
    figure.savefig(args.out, dpi=100)


if __name__ == "__main__":
    main()
