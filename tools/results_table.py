#!/usr/bin/env python3
"""Writes the README's results tables from finished `signoff run`s of the configurations in signoff/."""

import argparse
import json
import re
import subprocess
import sys
from pathlib import Path

BEGIN = "<!-- results: written by tools/results_table.py -->"
END = "<!-- end of results -->"
TIME_BEGIN = "<!-- run times: written by tools/results_table.py -->"
TIME_END = "<!-- end of run times -->"


CPU_LINE = re.compile(r"^run cpu seconds: ([0-9.]+)\s*$", re.M)


def run_minutes(run_folder):
    """Wall time of one run from its files: the first written at its start, the last at its end.
    Links are left out: a run's link to a file built before it (the controller's compiled
    netlist) carries that file's time."""
    times = [path.stat().st_mtime for path in run_folder.rglob("*")
             if path.is_file() and not path.is_symlink()]
    if len(times) < 2:
        raise ValueError(f"{run_folder} holds no finished run")
    return (max(times) - min(times)) / 60


def cpu_minutes(run_folder):
    """CPU time of one run, from the last line that tools/run_cpu.py printed in its log."""
    logs = [run_folder / name for name in ("run.log", "command.log") if (run_folder / name).exists()]
    if len(logs) != 1:
        raise ValueError(f"{run_folder} holds {len(logs)} run logs, not one")
    log = logs[0]
    found = CPU_LINE.findall(log.read_text(errors="replace"))
    if not found:
        raise ValueError(f"{log} has no CPU time line")
    return float(found[-1]) / 60


def run_times(spec_dir):
    """Bench -> (runs, mean CPU minutes, longest CPU minutes, longest wall minutes, its run)."""
    table = {}
    for bench in sorted(path for path in spec_dir.iterdir() if path.is_dir()):
        runs = sorted(run for run in bench.iterdir() if run.is_dir())
        if not runs:
            raise ValueError(f"{bench} holds no runs")
        cpu = [cpu_minutes(run) for run in runs]
        wall = [run_minutes(run) for run in runs]
        slowest = max(range(len(runs)), key=lambda k: wall[k])
        table[bench.name] = (len(runs), sum(cpu) / len(cpu), max(cpu), wall[slowest],
                             runs[slowest].name)
    if not table:
        raise ValueError(f"{spec_dir} holds no benches")
    return table


def extraction_minutes(run_dir, cells):
    """Wall time of each drawn cell's extraction and match, from its folder's files."""
    minutes = {}
    for cell in cells:
        folder = run_dir / "cells" / cell
        times = [path.stat().st_mtime for path in folder.rglob("*") if path.is_file()]
        if len(times) < 2:
            raise ValueError(f"{folder} holds no extraction")
        minutes[cell] = (max(times) - min(times)) / 60
    return minutes


def read_times(path):
    """cores, wall minutes of the whole sign-off, and each configuration's wall minutes."""
    cores = start = end = None
    configs = {}
    for line in path.read_text().splitlines():
        words = line.split()
        if words[:1] == ["cores"] and len(words) == 2:
            cores = int(words[1])
        elif words[:1] == ["start"] and len(words) == 2:
            start = int(words[1])
        elif words[:1] == ["end"] and len(words) == 2:
            end = int(words[1])
        elif words[:1] == ["config"] and len(words) == 5:
            configs[words[1]] = (int(words[3]) - int(words[2])) / 60
        elif line.strip():
            raise ValueError(f"{path}: unread line: {line}")
    if cores is None or start is None or end is None or not configs:
        raise ValueError(f"{path} is incomplete")
    return cores, (end - start) / 60, configs


def time_section(runs_dir, times_path, commit, date, drawn=("sar_core", "sar_dac", "sar_switch")):
    cores, wall, configs = read_times(times_path)
    missing = [name for name, _ in CONFIGS if name not in configs]
    if missing:
        raise ValueError(f"{times_path} has no wall time for {', '.join(missing)}")
    lines = [
        TIME_BEGIN,
        f"From the signoff runs of commit {commit}, {date}: every configuration started at once "
        f"on {cores} cores (tools/signoff_all.sh), {wall:.1f} minutes of wall time in all.",
        "",
        "| configuration | wall minutes, faults included |",
        "|---|---|",
    ]
    lines += [f"| {name} | {configs[name]:.1f} |" for name, _ in CONFIGS]
    lines += [
        "",
        "CPU time of each run is its processes' own (user and system time, from the kernel's "
        "accounting, printed by tools/run_cpu.py at the end of the run). The wall time of a run "
        "is longer wherever more runs than cores were going at once.",
        "",
        "| configuration | bench | runs | CPU-minutes a run, mean | longest | CPU-minutes in all |",
        "|---|---|---|---|---|---|",
    ]
    total = 0.0
    longest_run = (0.0, "", "")
    for name, _ in CONFIGS:
        for bench, (count, mean, most, slow_wall, slow_run) in run_times(runs_dir / name / "spec").items():
            lines.append(f"| {name} | {bench} | {count} | {mean:.1f} | {most:.1f} | {count * mean:.0f} |")
            total += count * mean
            if name == CONFIGS[0][0] and slow_wall > longest_run[0]:
                longest_run = (slow_wall, bench, slow_run)
    extraction = extraction_minutes(runs_dir / CONFIGS[0][0], drawn)
    cell = max(extraction, key=extraction.get)
    lines += [
        "",
        f"In all {total:.0f} CPU-minutes of simulation. The longest chain is in "
        f"{CONFIGS[0][0]}: the extraction of {cell} ({extraction[cell]:.1f} minutes of wall "
        f"time), which every whole-ADC bench waits for, then its slowest run, {longest_run[1]} "
        f"{longest_run[2]} ({longest_run[0]:.1f} minutes of wall time).",
        TIME_END,
    ]
    return "\n".join(lines)


def replace(text, begin, end, new):
    if begin not in text or end not in text:
        raise ValueError(f"markers missing: {begin}")
    start, stop = text.index(begin), text.index(end) + len(end)
    return text[:start] + new + text[stop:]


SOURCES = ("sar_core (the comparator with its trim array and the bias mirror), sar_dac (the "
           "capacitor array with its drivers) and sar_switch are simulated from their extracted "
           "layouts in every bench; the window timer, the logic and the wires between blocks "
           "from their schematics and estimates, and every kit cell from its own extracted "
           "layout. The SNDR rows are figures of the real-number model, whose parameters come "
           "from block simulations of those netlists in the same run; the logic rows come from "
           "Icarus and the flow rows from the routed controller. signoff's status reads 'on "
           "the schematic' for a bench in which any block is a schematic.")

# Every configuration in signoff/, the models configuration first.
CONFIGS = [
    ("caudal_sar", SOURCES + " Rows that are not met stand in signoff/pending with their reasons."),
    ("sar_dac", "DRC, LVS and extraction of the drawn DAC; its row is measured on the extracted "
                "array."),
    ("sar_switch", "DRC, LVS and extraction of the drawn switch; its rows are measured on the "
                   "extracted switch loaded by the DAC's schematic."),
    ("sar_core", "DRC, LVS and extraction of the drawn core."),
]


def results_table(run_dir):
    table = (run_dir / "spec" / "table.md").read_text().strip()
    if not table.startswith("| Row |"):
        raise ValueError(f"{run_dir / 'spec' / 'table.md'} is not a results table")
    verdict = json.loads((run_dir / "report.json").read_text()).get("verdict")
    if not verdict:
        raise ValueError(f"{run_dir / 'report.json'} has no verdict")
    return verdict, table


def section(runs_dir, commit, date):
    lines = [BEGIN]
    for name, about in CONFIGS:
        verdict, table = results_table(runs_dir / name)
        lines += [f"From `signoff run signoff/{name}.toml` at commit {commit}, {date}: verdict "
                  f"SIGNOFF {verdict}. {about}", "", table, ""]
    lines[-1] = END
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--runs", type=Path, default=Path("build/signoff"),
                        help="folder of the configurations' signoff runs")
    parser.add_argument("--times", type=Path, default=Path("build/ci/times.txt"),
                        help="wall times written by tools/signoff_all.sh")
    parser.add_argument("--readme", type=Path, default=Path("README.md"))
    parser.add_argument("--commit", help="commit the runs were made on (default: HEAD)")
    parser.add_argument("--date", required=True, help="date of the runs, YYYY-MM-DD")
    args = parser.parse_args(argv)

    commit = args.commit or subprocess.run(["git", "rev-parse", "--short", "HEAD"],
                                           capture_output=True, text=True, check=True).stdout.strip()
    text = args.readme.read_text()
    try:
        text = replace(text, BEGIN, END, section(args.runs, commit, args.date))
        text = replace(text, TIME_BEGIN, TIME_END,
                       time_section(args.runs, args.times, commit, args.date))
    except (OSError, ValueError, json.JSONDecodeError) as error:
        print(f"no results table: {error}")
        return 1
    args.readme.write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
