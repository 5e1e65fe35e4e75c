#!/usr/bin/env python3
"""Runs each block's shortest bench at the crossings of crossings/caudal_sar_crossings.toml and
writes the record doc/crossings.md."""

import argparse
import datetime
import re
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

CONFIG = "crossings/caudal_sar_crossings.toml"
BENCHES = {
    "switch": ["ron_max_kohm", "leak_pa"],
    "cmp_resolve": ["slack_ns", "trip_mv_w0"],
    "cmp_noise": ["noise_uv"],
    "function": ["code_expected", "code_read", "code_err_lsb"],
}
LIMITS = {"ron_max_kohm": ("max", 10), "leak_pa": ("max", 150), "slack_ns": ("min", 0),
          "noise_uv": ("max", 600), "code_err_lsb": ("max", 1)}


class ParseError(ValueError):
    pass


def figures(output, bench, corner):
    """The figures that `signoff sim` printed for one bench at one corner."""
    prefix = f"{bench} {corner}: "
    lines = [line for line in output.splitlines() if line.startswith(prefix)]
    if len(lines) != 1:
        raise ParseError(f"{bench} at {corner}: expected one summary line, found {len(lines)}")
    values = {}
    for item in lines[0][len(prefix):].split(", "):
        name, equals, value = item.partition("=")
        if not equals or not re.fullmatch(r"\w+", name):
            raise ParseError(f"{bench} at {corner}: cannot read {item!r}")
        values[name] = value
    return values


def judge(name, value):
    if name not in LIMITS:
        return ""
    sense, bound = LIMITS[name]
    try:
        # A bench with several runs prints its least and greatest value as "a..b".
        numbers = [float(part) for part in value.split("..")]
    except ValueError:
        return "not read"
    if len(numbers) > 2:
        return "not read"
    worst = max(numbers) if sense == "max" else min(numbers)
    met = worst <= bound if sense == "max" else worst >= bound
    return "met" if met else "missed"


def drawn_cells(config="signoff/caudal_sar.toml"):
    """The cells that the models configuration simulates from their layouts."""
    cells = tomllib.loads(Path(config).read_text()).get("cell", [])
    return [cell["name"] for cell in cells if "layout" in cell]


def run(bench, corner, out_root):
    out = out_root / f"{corner}.{bench}"
    command = ["signoff", "sim", CONFIG, bench, "--corner", corner, "--samples", "0",
               "--out", str(out)]
    result = subprocess.run(command, capture_output=True, text=True)
    return bench, corner, result.stdout + result.stderr


def record(results, corners, commit, date, drawn=()):
    lines = [
        "# Crossings",
        "",
        f"Written by tools/crossings.py (`make crossings`) at commit {commit}, {date}.",
        "The blocks as signoff/caudal_sar.toml lists them at that commit: those with a layout",
        f"({', '.join(drawn) or 'none'}) from their extracted layouts, the rest from their",
        "schematics; no mismatch. Limits are the sign-off rows' where a row exists; elsewhere the",
        "figure is printed. A range a..b covers a bench's several runs.",
        "",
        "| crossing | process, supply, temperature, passives | bench | figures | state |",
        "|---|---|---|---|---|",
    ]
    failures = 0
    for corner in corners:
        name = corner["name"]
        condition = (f"{corner['process']}, {corner['vdd']} V, {corner['temp']} C, "
                     f"res {corner.get('res', 'nominal')}, cap {corner.get('cap', 'nominal')}")
        for bench in BENCHES:
            output = results[(bench, name)]
            try:
                values = figures(output, bench, name)
                shown = []
                states = []
                for figure in BENCHES[bench]:
                    value = values.get(figure, "absent")
                    verdict = judge(figure, value)
                    shown.append(f"{figure} = {value}")
                    if verdict:
                        states.append(f"{figure} {verdict}")
                    if value == "absent" or verdict in ("missed", "not read"):
                        failures += 1
                state = ", ".join(states) or "printed"
            except ParseError as error:
                shown, state = [str(error)], "did not run"
                failures += 1
            lines.append(f"| {name} | {condition} | {bench} | {'; '.join(shown)} | {state} |")
    lines += ["", f"{failures} figures missed, absent or not run.", ""]
    return "\n".join(lines), failures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--jobs", type=int, default=4)
    parser.add_argument("--out", default="build/crossings")
    parser.add_argument("--record", default="doc/crossings.md")
    parser.add_argument("--from-logs", action="store_true",
                        help="write the record from the logs of an earlier run in --out")
    parser.add_argument("--commit", help="commit of that earlier run (default: HEAD)")
    args = parser.parse_args(argv)
    corners = tomllib.loads(Path(CONFIG).read_text())["corner"]
    out_root = Path(args.out)
    out_root.mkdir(parents=True, exist_ok=True)
    jobs = [(bench, corner["name"]) for corner in corners for bench in BENCHES]
    if args.from_logs:
        results = {}
        for bench, corner in jobs:
            log = out_root / f"{corner}.{bench}.log"
            results[(bench, corner)] = log.read_text() if log.is_file() else ""
    else:
        with ThreadPoolExecutor(args.jobs) as pool:
            results = {(bench, corner): output for bench, corner, output in
                       pool.map(lambda job: run(*job, out_root), jobs)}
        for (bench, corner), output in results.items():
            (out_root / f"{corner}.{bench}.log").write_text(output)
    commit = args.commit or subprocess.run(["git", "rev-parse", "--short", "HEAD"],
                                           capture_output=True, text=True).stdout.strip() or "unknown"
    text, failures = record(results, corners, commit, datetime.date.today().isoformat(),
                            drawn_cells())
    Path(args.record).write_text(text)
    print(text)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
