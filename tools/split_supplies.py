#!/usr/bin/env python3
"""Writes a copy of the top level whose blocks draw their supply through their own branches.

Each block instance of `caudal_sar` gets its own supply net, vdd_NAME, joined to vdd by a
zero-volt source Vsupply_NAME, so that a bench can read each block's current. The copy is
electrically the same circuit; spice/caudal_sar.spice itself stays free of sources, since the
macro's LVS matches it.
"""
import argparse
import re
import sys
from pathlib import Path

HEADER = "* Written by tools/split_supplies.py from {source}; do not edit."
SUPPLY = "vdd"


def logical_lines(text):
    """SPICE lines with their continuations joined, comments and blanks kept as they are."""
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += "\n" + raw
        else:
            lines.append(raw)
    return lines


def block_name(instance):
    return instance[1:].lower()


def split(text, subckt="caudal_sar"):
    """Returns the copy's text and the names of the split blocks, in the netlist's order."""
    lines = logical_lines(text)
    starts = [k for k, line in enumerate(lines)
              if re.match(rf"\.subckt\s+{subckt}\b", line, re.I)]
    if len(starts) != 1:
        raise ValueError(f"expected one .subckt {subckt}, found {len(starts)}")
    begin = starts[0]
    ends = [k for k in range(begin + 1, len(lines)) if re.match(r"\.ends\b", lines[k], re.I)]
    if not ends:
        raise ValueError(f".subckt {subckt} has no .ends")
    end = ends[0]
    ports = lines[begin].replace("\n+", " ").split()[2:]
    if SUPPLY not in ports:
        raise ValueError(f"{subckt} has no {SUPPLY} port")

    blocks = []
    body = []
    for line in lines[begin + 1:end]:
        if not line.strip() or line.lstrip().startswith("*"):
            body.append(line)
            continue
        tokens = line.replace("\n+", " ").split()
        if tokens[0][0] not in "xX" or SUPPLY not in tokens[1:-1]:
            body.append(line)
            continue
        name = block_name(tokens[0])
        if name in blocks:
            raise ValueError(f"instance {tokens[0]} appears twice")
        blocks.append(name)
        # Nodes are every token but the name, the subcircuit and parameters.
        parts = re.split(r"(\s+)", line)
        rewritten = [part if part.strip() in ("", "+") or "=" in part or k == 0
                     or part.lower() != SUPPLY else f"{SUPPLY}_{name}"
                     for k, part in enumerate(parts)]
        body.append("".join(rewritten))
    if not blocks:
        raise ValueError(f"no instance of {subckt} is on {SUPPLY}")

    sources = ["* SUPPLY BRANCHES"]
    sources += [f"Vsupply_{name} {SUPPLY} {SUPPLY}_{name} 0" for name in blocks]
    copy = lines[:begin + 1] + body + sources + lines[end:]
    return "\n".join(copy) + "\n", blocks


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("source", type=Path)
    parser.add_argument("output", type=Path)
    args = parser.parse_args(argv)
    try:
        text, blocks = split(args.source.read_text())
    except (OSError, ValueError) as error:
        sys.exit(f"split_supplies: {error}")
    args.output.parent.mkdir(parents=True, exist_ok=True)
    args.output.write_text(HEADER.format(source=args.source) + "\n" + text)
    print(f"split_supplies: {len(blocks)} branches: {' '.join(blocks)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
