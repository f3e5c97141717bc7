#!/usr/bin/env python3
import argparse
import sys
from pathlib import Path

REPO = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(REPO))
from cadcabledrive import cable  # noqa: E402


def main():
    parser = argparse.ArgumentParser(description="Compare regenerated cable netlists with the committed ones.")
    parser.add_argument("built", type=Path, help="folder of the regenerated netlists")
    parser.add_argument("committed", type=Path, help="folder of the committed netlists")
    args = parser.parse_args()

    failed = False
    for name in cable.VARIANTS:
        differences = cable.compare_subcircuits(args.built / f"{name}.spice", args.committed / f"{name}.spice")
        for line in differences:
            print(f"{name}: {line}")
        failed |= bool(differences)
        print(f"{name}: {'differs' if differences else 'same'} within a relative {cable.COMPARE_RTOL:g}")
    if failed:
        raise SystemExit("check_cable: the committed cable netlists differ from the generator's")


if __name__ == "__main__":
    main()
