#!/usr/bin/env python3
"""DNL and gain of the DAC from its measured bit weights, and the wiring on its top plate."""

import argparse
import math
import os
import re
import sys
from pathlib import Path

BITS = 9
CODES = 2 ** BITS - 1
WEIGHT = re.compile(r"^\s*w(\d+)_lsb\s*=\s*(\S+)\s*$")
SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
          "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?[a-z]*$")
PLATE = re.compile(r"^plate\d+$")


class InputError(ValueError):
    """A weight or netlist that is missing, repeated or garbled."""


def read_weights(text):
    """Bit weights in LSB, index = bit, from the deck's `wI_lsb = value` lines."""
    found = {}
    for line in text.splitlines():
        match = WEIGHT.match(line)
        if not match:
            continue
        bit, value = int(match.group(1)), match.group(2)
        if bit >= BITS:
            raise InputError(f"weight of bit {bit}: the DAC has {BITS} bits")
        try:
            number = float(value)
        except ValueError as error:
            raise InputError(f"weight of bit {bit} is not a number: {value!r}") from error
        if not math.isfinite(number) or number <= 0:
            raise InputError(f"weight of bit {bit} is not a positive number: {value!r}")
        if bit in found and found[bit] != number:
            raise InputError(f"weight of bit {bit} printed twice: {found[bit]} and {number}")
        found[bit] = number
    missing = [bit for bit in range(BITS) if bit not in found]
    if missing:
        raise InputError("no weight for bit " + ", ".join(str(bit) for bit in missing))
    return [found[bit] for bit in range(BITS)]


def dnl(weights):
    """DNL of each code step, by the bit k that the step sets: w_k less the bits below it, in
    the average step (the sum of the weights over 511 codes), less one."""
    step = sum(weights) / CODES
    return [(weights[k] - sum(weights[:k])) / step - 1 for k in range(BITS)]


def gain(weights):
    """Full scale against the ideal 511 LSB."""
    return sum(weights) / CODES


def weight_errors(weights):
    """Each weight less its share of the full scale, in LSB."""
    g = gain(weights)
    return [w - 2 ** bit * g for bit, w in enumerate(weights)]


def worst(values):
    """The value of largest magnitude, with its sign."""
    return max(values, key=abs)


def spice_value(token):
    match = NUMBER.match(token.lower())
    if not match:
        raise InputError(f"not a SPICE value: {token!r}")
    return float(match.group(1)) * SUFFIX.get(match.group(2), 1.0)


def top_wiring(text, cell="sar_dac"):
    """Capacitance on the cell's third port (its top plate), in fF: to its plate nets and to
    the rest, from the C elements of its subcircuit."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    ports = None
    to_plates = to_rest = 0.0
    for line in lines:
        words = line.split()
        if not words:
            continue
        head = words[0].lower()
        if ports is None:
            if head == ".subckt" and len(words) > 1 and words[1] == cell:
                ports = words[2:]
                if len(ports) < 3:
                    raise InputError(f"{cell} has fewer than three ports")
            continue
        if head.startswith(".ends"):
            break
        if head.startswith("c"):
            if len(words) < 4:
                raise InputError(f"capacitor line garbled: {line!r}")
            a, b, value = words[1], words[2], spice_value(words[3])
            top = ports[2]
            if (a == top) == (b == top):
                continue
            other = b if a == top else a
            if PLATE.match(other):
                to_plates += value
            else:
                to_rest += value
    if ports is None:
        raise InputError(f"no subcircuit {cell}")
    return to_plates * 1e15, to_rest * 1e15


def report(run_log, netlist):
    weights = read_weights(Path(run_log).read_text())
    plates, rest = top_wiring(Path(netlist).read_text())
    steps = dnl(weights)
    lines = [f"gain = {gain(weights):.6f}",
             f"dnl_lsb = {abs(worst(steps)):.4f}",
             f"dnl_mid_lsb = {steps[BITS - 1]:.4f}",
             f"weight_err_lsb = {abs(worst(weight_errors(weights))):.4f}",
             f"x_wiring_ff = {plates + rest:.2f}",
             f"x_wiring_plates_ff = {plates:.2f}",
             f"x_wiring_fixed_ff = {rest:.2f}"]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"),
                        help="run folder with run.log and cells.spice (default: $SIGNOFF_DIR)")
    args = parser.parse_args(argv)
    if not args.dir:
        print("dac_dnl: no run folder (--dir or SIGNOFF_DIR)", file=sys.stderr)
        return 1
    folder = Path(args.dir)
    try:
        print(report(folder / "run.log", folder / "cells.spice"))
    except (OSError, InputError) as error:
        print(f"dac_dnl: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
