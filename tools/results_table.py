#!/usr/bin/env python3
"""Writes the README's results table from a finished `signoff run` of signoff/caudal_sar.toml."""

import argparse
import json
import subprocess
import sys
from pathlib import Path

BEGIN = "<!-- results: written by tools/results_table.py -->"
END = "<!-- end of results -->"


def section(run_dir, commit, date):
    report = json.loads((run_dir / "report.json").read_text())
    table = (run_dir / "spec" / "table.md").read_text().strip()
    if not table.startswith("| Row |"):
        raise ValueError(f"{run_dir / 'spec' / 'table.md'} is not a results table")
    verdict = report.get("verdict")
    if not verdict:
        raise ValueError(f"{run_dir / 'report.json'} has no verdict")
    lines = [
        BEGIN,
        f"From `signoff run signoff/caudal_sar.toml` at commit {commit}, {date}: verdict "
        f"SIGNOFF {verdict}. Every transistor figure is from the schematic; no block is drawn "
        "yet. Rows that are not met stand in signoff/pending with their reasons.",
        "",
        table,
        END,
    ]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", type=Path, default=Path("build/signoff/caudal_sar"))
    parser.add_argument("--readme", type=Path, default=Path("README.md"))
    parser.add_argument("--commit", help="commit the run was made on (default: HEAD)")
    parser.add_argument("--date", required=True, help="date of the run, YYYY-MM-DD")
    args = parser.parse_args(argv)

    commit = args.commit or subprocess.run(["git", "rev-parse", "--short", "HEAD"],
                                           capture_output=True, text=True, check=True).stdout.strip()
    text = args.readme.read_text()
    if BEGIN not in text or END not in text:
        print(f"{args.readme}: results markers missing")
        return 1
    try:
        new = section(args.run, commit, args.date)
    except (OSError, ValueError, json.JSONDecodeError) as error:
        print(f"no results table: {error}")
        return 1
    start, stop = text.index(BEGIN), text.index(END) + len(END)
    args.readme.write_text(text[:start] + new + text[stop:])
    return 0


if __name__ == "__main__":
    sys.exit(main())
