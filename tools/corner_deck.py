#!/usr/bin/env python3

import argparse
import os
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "combined"
LIB_LINE = re.compile(r"^\.lib\s+\S*sky130\.lib\.spice\s+tt\s*$", re.MULTILINE)
RESCAP = {"low": "low", "high": "high", None: "typical"}


class DeckError(Exception):
    pass


def read_corner(limits, name):
    corners = tomllib.loads(Path(limits).read_text()).get("corner", [])
    for corner in corners:
        if corner.get("name") == name:
            break
    else:
        raise DeckError(f"{limits} has no corner {name}")
    for key in ("process", "vdd", "temp"):
        if key not in corner:
            raise DeckError(f"corner {name} in {limits} has no {key}")
    if corner.get("res") != corner.get("cap"):
        raise DeckError(f"corner {name}: sky130 moves res and cap together, {limits} gives "
                        f"res {corner.get('res')} and cap {corner.get('cap')}")
    if corner.get("res") not in RESCAP:
        raise DeckError(f"corner {name}: res {corner.get('res')} is neither low nor high")
    return corner


def header(corner, kit=KIT):
    process, rescap = corner["process"], corner.get("res")
    res = rescap or "nom"
    table = f"res_{RESCAP[rescap]}__cap_{RESCAP[rescap]}"
    files = [f"continuous/parameters_fet_{process}.spice", f"continuous/parameters_res_{res}.spice",
             f"continuous/parameters_cap_{rescap or 'nom'}.spice"]
    files += [f"continuous/models_{part}.spice" for part in ("global", "fet", "bjt", "diodes", "resistors", "capacitors")]
    files += [f"corners/{process}.spice", f"corners/{process}/specialized_cells.spice",
              f"rescap/{table}.spice", f"rescap/{table}__lin.spice"]
    missing = [name for name in files if not (kit / name).is_file()]
    if missing:
        raise DeckError(f"the kit has no {', '.join(missing)}")
    switches = ["MC_MM_SWITCH=0", "MC_PR_SWITCH=0", "corner_factor=1", "process_mc_factor=1", "mismatch_factor=1"]
    lines = [f"* {corner['name']}: {process}, {corner['vdd']} V, {corner['temp']} C, res and cap {RESCAP[rescap]}"]
    lines += [f".param {switch}" for switch in switches]
    lines += [f".include {kit / name}" for name in files]
    lines.append(f".temp {corner['temp']}")
    return "\n".join(lines)


def set_param(text, name, value):
    pattern = re.compile(rf"^\.param {name}=\S+\s*$", re.MULTILINE)
    if len(pattern.findall(text)) != 1:
        raise DeckError(f"the deck needs exactly one '.param {name}=' line")
    return pattern.sub(f".param {name}={value}", text)


def corner_deck(text, corner, params, kit=KIT):
    """The deck with its typical .lib line replaced by the corner's models and
    temperature, its supply set to the corner's and the given parameters set."""
    if len(LIB_LINE.findall(text)) != 1:
        raise DeckError("the deck needs exactly one '.lib ...sky130.lib.spice tt' line")
    text = LIB_LINE.sub(lambda match: header(corner, kit), text)
    text = set_param(text, "vdd", corner["vdd"])
    for name, value in params.items():
        text = set_param(text, name, value)
    # The run folder can be anywhere, so the project's blocks are named by their full path.
    return re.sub(r"^\.include (\.\./)+spice/", f".include {ROOT / 'spice'}/", text, flags=re.MULTILINE)


def main():
    parser = argparse.ArgumentParser(description="a deck of the project at one corner of the limits file")
    parser.add_argument("deck")
    parser.add_argument("corner")
    parser.add_argument("--limits", default=str(ROOT / "signoff" / "lane.limits.toml"))
    parser.add_argument("--param", action="append", default=[], metavar="NAME=VALUE")
    args = parser.parse_args()
    try:
        params = dict(item.split("=", 1) for item in args.param)
    except ValueError:
        raise SystemExit(f"corner_deck: --param takes NAME=VALUE, got {args.param}")
    try:
        text = corner_deck(Path(args.deck).read_text(), read_corner(args.limits, args.corner), params)
    except (DeckError, OSError, tomllib.TOMLDecodeError) as error:
        raise SystemExit(f"corner_deck: {error}")
    sys.stdout.write(text)


if __name__ == "__main__":
    main()
