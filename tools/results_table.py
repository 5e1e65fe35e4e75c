#!/usr/bin/env python3
"""Writes the README's results tables from finished `signoff run`s of the configurations in signoff/."""

import argparse
import json
import subprocess
import sys
from pathlib import Path

BEGIN = "<!-- results: written by tools/results_table.py -->"
END = "<!-- end of results -->"
TIME_BEGIN = "<!-- run times: written by tools/results_table.py -->"
TIME_END = "<!-- end of run times -->"


def run_minutes(run_folder):
    """Wall time of one run from its files: the first written at its start, the last at its end."""
    times = [path.stat().st_mtime for path in run_folder.rglob("*") if path.is_file()]
    if len(times) < 2:
        raise ValueError(f"{run_folder} holds no finished run")
    return (max(times) - min(times)) / 60


def run_times(spec_dir):
    """Bench -> (runs, mean minutes, longest minutes), from every run folder under spec/."""
    table = {}
    for bench in sorted(path for path in spec_dir.iterdir() if path.is_dir()):
        minutes = [run_minutes(run) for run in sorted(bench.iterdir()) if run.is_dir()]
        if not minutes:
            raise ValueError(f"{bench} holds no runs")
        table[bench.name] = (len(minutes), sum(minutes) / len(minutes), max(minutes))
    if not table:
        raise ValueError(f"{spec_dir} holds no benches")
    return table


def time_section(run_dir, commit, date):
    rows = run_times(run_dir / "spec")
    lines = [
        TIME_BEGIN,
        f"Wall time of each run in the same signoff run (commit {commit}, {date}), eight runs at",
        "once on eight cores. ngspice runs on one thread, so this is each run's CPU time. One",
        "whole-ADC conversion is a `function` or `convert` run.",
        "",
        "| bench | runs | minutes a run, mean | longest | CPU-minutes in all |",
        "|---|---|---|---|---|",
    ]
    for bench, (count, mean, longest) in rows.items():
        lines.append(f"| {bench} | {count} | {mean:.1f} | {longest:.1f} | {count * mean:.0f} |")
    total = sum(count * mean for count, mean, _ in rows.values())
    lines += ["", f"In all {total:.0f} CPU-minutes of simulation.", TIME_END]
    return "\n".join(lines)


def replace(text, begin, end, new):
    if begin not in text or end not in text:
        raise ValueError(f"markers missing: {begin}")
    start, stop = text.index(begin), text.index(end) + len(end)
    return text[:start] + new + text[stop:]


SOURCES = ("sar_core (the comparator with its trim array and the bias mirror) is simulated from "
           "its extracted layout in every bench; the switch, the DAC, the window timer and the "
           "logic from their schematics, and every kit cell from its own extracted layout. The "
           "SNDR rows are figures of the real-number model, whose parameters come from block "
           "simulations of those netlists in the same run; the logic rows come from Icarus and "
           "the flow rows from the routed controller. signoff's status reads 'on the schematic' "
           "for a bench in which any block is a schematic.")


def results_table(run_dir):
    table = (run_dir / "spec" / "table.md").read_text().strip()
    if not table.startswith("| Row |"):
        raise ValueError(f"{run_dir / 'spec' / 'table.md'} is not a results table")
    verdict = json.loads((run_dir / "report.json").read_text()).get("verdict")
    if not verdict:
        raise ValueError(f"{run_dir / 'report.json'} has no verdict")
    return verdict, table


def section(run_dir, core_dir, commit, date, core_commit=None):
    verdict, table = results_table(run_dir)
    core_verdict, core_table = results_table(core_dir)
    lines = [
        BEGIN,
        f"From `signoff run signoff/caudal_sar.toml` at commit {commit}, {date}: verdict "
        f"SIGNOFF {verdict}. {SOURCES} Rows that are not met stand in signoff/pending with "
        "their reasons.",
        "",
        table,
        "",
        f"From `signoff run signoff/sar_core.toml` at commit {core_commit or commit}, {date}: "
        f"verdict SIGNOFF {core_verdict}, with DRC, LVS and extraction of the drawn core.",
        "",
        core_table,
        END,
    ]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", type=Path, default=Path("build/signoff/caudal_sar"))
    parser.add_argument("--core-run", type=Path, default=Path("build/signoff/sar_core"))
    parser.add_argument("--core-commit", help="commit of the core's run, where it differs")
    parser.add_argument("--readme", type=Path, default=Path("README.md"))
    parser.add_argument("--commit", help="commit the run was made on (default: HEAD)")
    parser.add_argument("--date", required=True, help="date of the run, YYYY-MM-DD")
    args = parser.parse_args(argv)

    commit = args.commit or subprocess.run(["git", "rev-parse", "--short", "HEAD"],
                                           capture_output=True, text=True, check=True).stdout.strip()
    text = args.readme.read_text()
    try:
        text = replace(text, BEGIN, END, section(args.run, args.core_run, commit, args.date, args.core_commit))
        text = replace(text, TIME_BEGIN, TIME_END, time_section(args.run, commit, args.date))
    except (OSError, ValueError, json.JSONDecodeError) as error:
        print(f"no results table: {error}")
        return 1
    args.readme.write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
