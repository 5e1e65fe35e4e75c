#!/usr/bin/env python3
"""Every kit standard cell instantiated by the netlists and decks must be listed in the
models configuration with parasitics = "c", so that it is simulated from its extracted layout."""

import argparse
import re
import sys
import tomllib
from pathlib import Path

KIT_CELL = re.compile(r"\b(sky130_fd_sc_hd__\w+)")


def used_cells(paths):
    cells = {}
    for path in paths:
        for number, line in enumerate(Path(path).read_text().splitlines(), 1):
            text = line.split("$")[0]
            if not text.lstrip().lower().startswith("x"):
                continue
            for name in KIT_CELL.findall(text):
                cells.setdefault(name, f"{path}:{number}")
    return cells


def listed_cells(config):
    entries = tomllib.loads(Path(config).read_text()).get("cell", [])
    return {entry["name"]: entry.get("parasitics") for entry in entries
            if entry["name"].startswith("sky130_fd_sc_hd__")}


def problems(used, listed):
    found = []
    for name, where in sorted(used.items()):
        if name not in listed:
            found.append(f"{name} ({where}) has no [[cell]] entry")
        elif listed[name] != "c":
            found.append(f"{name} is listed without parasitics = \"c\"")
    for name in sorted(set(listed) - set(used)):
        found.append(f"{name} is listed but no netlist or deck uses it")
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("config")
    parser.add_argument("netlists", nargs="+")
    args = parser.parse_args(argv)
    missing = [path for path in args.netlists if not Path(path).is_file()]
    if missing:
        print("kit cells: missing file " + ", ".join(missing))
        return 1
    used = used_cells(args.netlists)
    if not used:
        print("kit cells: no kit cell found in the netlists")
        return 1
    found = problems(used, listed_cells(args.config))
    for line in found:
        print(f"kit cells: {line}")
    if found:
        return 1
    print(f"kit cells: {len(used)} kit cells, each simulated from its extracted layout")
    return 0


if __name__ == "__main__":
    sys.exit(main())
