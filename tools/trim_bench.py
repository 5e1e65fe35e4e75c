#!/usr/bin/env python3
"""Command benches on the front end: the trim procedure on one die, or the all-word sweep."""

import os
import re
import resource
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from ngspice_session import SimulationError  # noqa: E402
import trim as procedure  # noqa: E402

TRIM_VDD, TRIM_TEMP = 1.8, 27.0
# Printed in place of the trimmed offset when trim fails, so that the row fails.
FAILED_LSB = 99.0

# SEARCH SETTINGS
# Untrimmed offset: +-3 mV (1.2 sigma) at 0.375 mV, widened for the dies further off.
UNTRIMMED_SPAN, UNTRIMMED_RESOLUTION = 3e-3, 0.375e-3
# Procedure: windows of +-0.3 mV around the trips that the untrimmed offset predicts, read
# to 0.3 mV; the choice between two words needs no finer grid.
TRIM_RESOLUTION, TRIM_WINDOW = 0.3e-3, 0.3e-3
# Trimmed offset: its own bracket of +-0.35 mV around the expected trip, to 0.175 mV.
CHECK_SPAN, CHECK_RESOLUTION = 0.35e-3, 0.175e-3
# At the slow and fast corners the trip has drifted from the trim condition's: +-1.5 mV.
CORNER_SPAN = 1.5e-3


def front_end_deck(condition_lines=()):
    root = Path(__file__).resolve().parent.parent
    header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    netlist = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    fixture = (root / "benches" / "front_end.cir").read_text()
    # The core's schematic is a parent level until its layout is listed as a cell.
    core = "" if ".subckt sar_core " in netlist.lower() else (root / "spice" / "sar_core.spice").read_text()
    # The window timer is a parent of kit cells, so it is included, not listed.
    delay = (root / "spice" / "sar_delay.spice").read_text()
    return "\n".join(["* caudal_sar front end", header, *condition_lines, netlist, core, delay,
                      fixture])


def nominal_word(path=None):
    """The trim word of benches/trim_word.cir, at which the whole-ADC decks run."""
    path = Path(path) if path else Path(__file__).resolve().parent.parent / "benches" / "trim_word.cir"
    found = re.findall(r"^\.param trim_word=(-?\d+)\s*$", path.read_text(), re.M)
    if len(found) != 1:
        raise ValueError(f"{path}: expected one '.param trim_word=N', found {len(found)}")
    return int(found[0])


def report(name, value):
    print(f"{name} = {value:.6g}")


def report_reads(device):
    report("reads", device.runs)
    report("reads_again_at_2ns", device.rereads)
    report("reads_undecided", device.runs - device.rereads - device.early)
    report("cpu_s", resource.getrusage(resource.RUSAGE_SELF).ru_utime)


def trimmed_offset(device, word, vref, expected, span):
    """Offset of `word` from its own two-sided bracket, on its own grid, independent of the
    search's reads: both ends are read, and it widens when the trip is not inside."""
    return procedure.trip_near(device, word, expected, span, CHECK_RESOLUTION, widen=6,
                               guard=0) - vref


def run_trim(vref):
    corner_vdd = float(os.environ["SIGNOFF_VDD"])
    corner_temp = float(os.environ["SIGNOFF_TEMP"])
    deck = front_end_deck([f".temp {TRIM_TEMP}", f".param vdd={TRIM_VDD}"])
    log = Path(os.environ.get("SIGNOFF_DIR", ".")) / "ngspice.log"
    device = procedure.NgspiceDevice(deck, TRIM_VDD, log, TRIM_TEMP, vref=vref)
    supply, temp = device.condition(TRIM_VDD, TRIM_TEMP)
    report("trim_condition_vdd", supply)
    report("trim_condition_temp", temp)

    try:
        untrimmed = procedure.trip_near(device, 0, vref, UNTRIMMED_SPAN, UNTRIMMED_RESOLUTION,
                                        widen=8, guard=0)
        report("offset_untrimmed_mv", (untrimmed - vref) * 1e3)
    except procedure.TrimFailure as failure:
        print(f"untrimmed offset not found: {failure}")
        untrimmed = None
    report("reads_untrimmed", device.runs)

    trim_lsb = TRIM_VDD / 1024
    try:
        word, residual = procedure.trim(device, vref, trim_lsb, resolution=TRIM_RESOLUTION,
                                        center=untrimmed, window=TRIM_WINDOW)
    except procedure.TrimFailure as failure:
        print(f"trim failed: {failure}")
        print("trim_passed = 0")
        print(f"failed trim: offset_trimmed_lsb is printed as {FAILED_LSB:g}")
        report("offset_trimmed_lsb", FAILED_LSB)
        report_reads(device)
        return
    print("trim_passed = 1")
    report("reads_procedure", device.runs)
    report("trim_word", word)
    report("trim_residual_mv", residual * 1e3)
    # The whole-ADC decks run at the nominal word; for the nominal die the two must agree.
    report("nominal_word_diff", abs(word - nominal_word()))

    at_trim_condition = (os.environ.get("SIGNOFF_PROCESS") == "tt"
                         and (corner_vdd, corner_temp) == (TRIM_VDD, TRIM_TEMP))
    if at_trim_condition and word == 0 and untrimmed is not None:
        # The untrimmed measurement is word 0's own two-sided bracket, apart from the search.
        offset = untrimmed - vref
    elif at_trim_condition:
        offset = trimmed_offset(device, word, vref, vref + residual, CHECK_SPAN)
    else:
        supply, temp = device.condition(corner_vdd, corner_temp)
        report("corner_condition_vdd", supply)
        report("corner_condition_temp", temp)
        offset = trimmed_offset(device, word, vref, vref + residual, CORNER_SPAN)
    report("offset_trimmed_mv", offset * 1e3)
    report("offset_trimmed_lsb", abs(offset) / (corner_vdd / 1024))
    report_reads(device)


def run_sweep(vref):
    deck = front_end_deck()
    log = Path(os.environ.get("SIGNOFF_DIR", ".")) / "ngspice.log"
    # A step is the difference of two trips: the sweep reads at a 5 ns step limit. At 10 ns,
    # without bypass, single trips scattered by 0.1 to 0.2 mV (doc/failures/trim-sweep-read-scatter.md).
    device = procedure.NgspiceDevice(deck, float(os.environ["SIGNOFF_VDD"]), log,
                                     max_step="5n", vref=vref)
    trips = procedure.sweep(device, vref)
    for word, trip in trips.items():
        label = f"m{-word}" if word < 0 else f"p{word}"
        report(f"trip_mv_{label}", trip * 1e3)
    step_max, reach, reversed_steps = procedure.step_and_range(trips)
    report("step_max_mv", step_max * 1e3)
    report("range_mv", reach * 1e3)
    report("steps_not_falling", reversed_steps)
    report_reads(device)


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
