#!/usr/bin/env python3
import argparse
import sys
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

REPO = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(REPO))
from cadcabledrive import cable  # noqa: E402


def comments(ladder, law, report):
    return [
        f"{law.length:g} m differential cable, {law.total_db:.1f} dB at 1.28 GHz "
        f"({law.skin_db:.2f} dB skin x sqrt(f/1.28G) + {law.dielectric_db:.2f} dB dielectric x f/1.28G)",
        f"{ladder.sections} pi sections holding {ladder.ladder_delay * 1e9:.2f} ns, then a lossless T line per side "
        f"of {ladder.delay * 1e9:.2f} ns",
        f"fit error {report.max_error_db:.3f} dB max, {report.rms_error_db:.3f} dB rms, 10 MHz to 5 GHz",
    ]


def table(ladder, report):
    rows = [f"{ladder.name}: loss at 1.28 GHz {report.loss_db:.3f} dB, fit error {report.max_error_db:.3f} dB max "
            f"and {report.rms_error_db:.3f} dB rms (10 MHz to 5 GHz), {report.max_error_high_db:.3f} dB max "
            f"(5 to 6 GHz)",
            f"  per line: R {ladder.resistance:.3f} ohm, L {ladder.inductance * 1e9:.3f} nH, k {ladder.coupling:.4f}, "
            f"C {ladder.capacitance * 1e12:.4f} pF, Cm {ladder.mutual_capacitance * 1e12:.4f} pF, "
            f"T line {ladder.impedance:g} ohm {ladder.delay * 1e9:.3f} ns",
            "  series R||L branch         shunt R-C dual"]
    for (r, l), (rd, cd) in zip(ladder.branches, ladder.duals):
        rows.append(f"  {r:9.3f} ohm {l * 1e9:9.3f} nH ({r / (2 * np.pi * l) / 1e6:8.1f} MHz)   "
                    f"{rd:9.3f} ohm {cd * 1e12:8.4f} pF")
    return "\n".join(rows)


def plot(fits, path):
    frequency = np.linspace(10e6, cable.FIT_BAND[1], 300)
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(6.0, 4.6), sharex=True,
                                          gridspec_kw={"height_ratios": [3, 1.3]})
    for (ladder, law, report), colour in zip(fits, ("tab:blue", "tab:red")):
        fitted = cable.loss_db(cable.ladder_s21(ladder, frequency, delay=False))
        target = law(frequency)
        label = f"{ladder.name} ({law.length:g} m)"
        upper.plot(frequency / 1e9, target, "--", color="black", lw=0.8)
        upper.plot(frequency / 1e9, fitted, color=colour, lw=1.2, label=label)
        upper.plot([cable.REFERENCE_FREQUENCY / 1e9], [report.loss_db], "o", color=colour, ms=4)
        upper.annotate(f"{report.loss_db:.2f} dB", (cable.REFERENCE_FREQUENCY / 1e9, report.loss_db),
                       xytext=(6, -10), textcoords="offset points", fontsize=8, color=colour)
        lower.plot(frequency / 1e9, fitted - target, color=colour, lw=1.0)
    upper.plot([], [], "--", color="black", lw=0.8, label="target law")
    upper.axvline(cable.REFERENCE_FREQUENCY / 1e9, color="grey", lw=0.6)
    lower.axvline(cable.REFERENCE_FREQUENCY / 1e9, color="grey", lw=0.6)
    upper.set_ylabel("differential loss (dB)")
    upper.legend(fontsize=8, loc="upper left")
    upper.grid(alpha=0.3)
    lower.set_ylabel("fit error (dB)")
    lower.set_xlabel("frequency (GHz)")
    lower.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(path, dpi=90)
    plt.close(figure)


def main():
    parser = argparse.ArgumentParser(description="Fit the cable ladders and write their subcircuits and plot.")
    parser.add_argument("--spice", type=Path, default=REPO / "spice")
    parser.add_argument("--plot", type=Path, default=REPO / "doc" / "plots" / "channel_loss.png")
    args = parser.parse_args()

    fits = []
    for name, law in cable.VARIANTS.items():
        ladder, report = cable.fit_ladder(name, law)
        path = args.spice / f"{name}.spice"
        cable.write_subcircuit(ladder, path, comments(ladder, law, report))
        cable.read_subcircuit(path)
        print(table(ladder, report))
        fits.append((ladder, law, report))

    args.plot.parent.mkdir(parents=True, exist_ok=True)
    plot(fits, args.plot)
    print(f"wrote {', '.join(str(args.spice / f'{name}.spice') for name in cable.VARIANTS)} and {args.plot}")


if __name__ == "__main__":
    main()
