#!/usr/bin/env python3
"""Command benches on the front end: the trim procedure on one die, or the all-word sweep."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from ngspice_session import SimulationError  # noqa: E402
import trim as procedure  # noqa: E402

TRIM_VDD, TRIM_TEMP = 1.8, 27.0


def front_end_deck(condition_lines=()):
    root = Path(__file__).resolve().parent.parent
    header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    netlist = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    fixture = (root / "benches" / "front_end.cir").read_text()
    return "\n".join(["* caudal_sar front end", header, *condition_lines, netlist, fixture])


def report(name, value):
    print(f"{name} = {value:.6g}")


def run_trim(vref):
    corner_vdd = float(os.environ["SIGNOFF_VDD"])
    corner_temp = float(os.environ["SIGNOFF_TEMP"])
    deck = front_end_deck([f".temp {TRIM_TEMP}", f".param vdd={TRIM_VDD}"])
    log = Path(os.environ.get("SIGNOFF_DIR", ".")) / "ngspice.log"
    device = procedure.NgspiceDevice(deck, TRIM_VDD, log)
    supply, temp = device.condition(TRIM_VDD, TRIM_TEMP)
    report("trim_condition_vdd", supply)
    report("trim_condition_temp", temp)

    # 200 uV resolution is 0.11 LSB; the spans cover 4 sigma of the untrimmed offset and one
    # trim step either side of vref, and widen when a die is off.
    untrimmed = procedure.trip_near(device, 0, vref, 6e-3, 200e-6, widen=4)
    report("offset_untrimmed_mv", (untrimmed - vref) * 1e3)

    trim_lsb = TRIM_VDD / 1024
    residual = None
    try:
        word, residual = procedure.trim(device, vref, trim_lsb, resolution=200e-6, span=3e-3)
        print("trim_passed = 1")
    except procedure.TrimFailure as failure:
        print(f"trim failed: {failure}")
        print("trim_passed = 0")
        word = failure.word
        if word is None:
            return
    report("trim_word", word)

    # At the trim condition itself the residual is the trimmed offset.
    at_trim_condition = (os.environ.get("SIGNOFF_PROCESS") == "tt"
                         and (corner_vdd, corner_temp) == (TRIM_VDD, TRIM_TEMP))
    if residual is not None and at_trim_condition:
        offset = residual
    else:
        supply, temp = device.condition(corner_vdd, corner_temp)
        report("corner_condition_vdd", supply)
        report("corner_condition_temp", temp)
        offset = procedure.trip_near(device, word, vref, 3e-3, 200e-6, widen=5) - vref
    report("offset_trimmed_mv", offset * 1e3)
    report("offset_trimmed_lsb", abs(offset) / (corner_vdd / 1024))
    report("reads", device.runs)


def run_sweep(vref):
    deck = front_end_deck()
    log = Path(os.environ.get("SIGNOFF_DIR", ".")) / "ngspice.log"
    device = procedure.NgspiceDevice(deck, float(os.environ["SIGNOFF_VDD"]), log)
    trips = procedure.sweep(device, vref, span=0.3e-3)
    for word, trip in trips.items():
        label = f"m{-word}" if word < 0 else f"p{word}"
        report(f"trip_mv_{label}", trip * 1e3)
    step_max, reach, reversed_steps = procedure.step_and_range(trips)
    report("step_max_mv", step_max * 1e3)
    report("range_mv", reach * 1e3)
    report("steps_not_falling", reversed_steps)
    report("reads", device.runs)


def main():
    vref = float(os.environ.get("SIGNOFF_VREF", "0.45"))
    mode = sys.argv[1] if len(sys.argv) > 1 else ""
    try:
        if mode == "trim":
            run_trim(vref)
        elif mode == "sweep":
            run_sweep(vref)
        else:
            print("usage: trim_bench.py trim|sweep")
            return 2
    except (SimulationError, procedure.ReadError) as failure:
        print(f"simulation failed: {failure}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
