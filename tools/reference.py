#!/usr/bin/env python3
import argparse
import hashlib
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "signoff/caudal_sar.toml"
RECORD = "doc/reference_codes.md"
PARAMS = "benches/reference_codes.cir"
OUT = "build/reference"

CORNERS = {"typical": 1.8, "slow": 1.62, "fast": 1.98}
CODES = [32, 64, 127, 128, 255, 256, 341, 384, 480]
CONVERT_CODES = [32, 64, 127, 128, 255, 256, 384, 480]
STEP_LIMIT = 2e-9

# Files whose change can move a code; their digest goes into the record.
INPUTS = ["spice/*.spice", "rtl/*.sv", "benches/function.sp", "benches/convert.sp",
          "benches/function_kit.sp", "benches/adc_*.cir", "benches/trim_word.cir",
          "build/sar_ctrl.json", "signoff/caudal_sar.toml", "signoff/caudal_sar.limits.toml",
          "layout/*.tcl"]

# The kit-cell conversion is not a CI bench: a configuration of its own adds it.
KIT_CONFIG = """include = "signoff/caudal_sar.toml"

# The kit-cell conversion at 2 ns takes most of an hour on a loaded machine.
[[bench]]
name = "function_kit"
deck = "benches/function_kit.sp"
minutes = 90

[[spec]]
name = "function_kit"
about = "Reference conversion of code 341 with the controller as kit cells at transistor level"
figure = "function_kit.code_err_lsb"
corners = ["typical"]
reason = "one kit-cell conversion beside the d_cosim reference"
stretch = true
"""

FIGURE = re.compile(r"^(code_read|code_expected|wrong_decisions|tmax_ns) = ([-+0-9.eE]+)\s*$",
                    re.M)


def fail(message):
    sys.exit(f"reference: {message}")


def input_files(root):
    files = set()
    for pattern in INPUTS:
        found = sorted(root.glob(pattern))
        if not found:
            fail(f"no file matches {pattern}")
        files.update(found)
    return sorted(files)


def digest(root):
    h = hashlib.sha256()
    for path in input_files(root):
        h.update(str(path.relative_to(root)).encode() + b"\0")
        h.update(path.read_bytes() + b"\0")
    return h.hexdigest()[:16]


def commit(root):
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=root,
                          capture_output=True, text=True, check=True).stdout.strip()
    paths = [str(p.relative_to(root)) for p in input_files(root)]
    status = subprocess.run(["git", "status", "--porcelain", "--"] + paths, cwd=root,
                            capture_output=True, text=True, check=True).stdout
    changed = sorted({line[3:].split(" -> ")[-1] for line in status.splitlines() if line.strip()})
    return head, changed


def parse_run(folder, complete=True):
    """Figures and the run's code and supply from one signoff run folder. A run that did not
    convert fails, unless complete is False: then read is None and note says what is missing."""
    # a deck's run.sp and run.log, or the convert command's own deck and its log
    pairs = [(folder / f"{name}.log", folder / f"{name}.sp") for name in ("run", "convert")]
    pairs = [(log, deck) for log, deck in pairs if log.is_file() and deck.is_file()]
    if len(pairs) != 1:
        fail(f"{folder}: no run.log and run.sp, or convert.log and convert.sp")
    log, deck = pairs[0]
    text = log.read_text()
    figures = {name: float(value) for name, value in FIGURE.findall(text)}
    params = dict(re.findall(r"^\.param (code|vdd)=([-+0-9.eE]+)\s*$", deck.read_text(), re.M))
    for name in ("code", "vdd"):
        if name not in params:
            fail(f"{deck}: no .param {name}")
    if "tmax_ns" not in figures:
        fail(f"{log}: tmax_ns not printed")
    if figures["tmax_ns"] > STEP_LIMIT * 1e9 * 1.0001:
        fail(f"{log}: step limit {figures['tmax_ns']} ns, above {STEP_LIMIT * 1e9:g} ns")
    run = {"code": int(round(float(params["code"]))), "vdd": float(params["vdd"]),
           "read": None, "wrong": None, "note": ""}
    missing = [name for name in ("code_read", "wrong_decisions") if name not in figures]
    if missing and complete:
        fail(f"{log}: {missing[0]} not printed (the conversion did not complete)")
    if missing:
        windows = re.search(r"le fell (\d+) times", text)
        run["note"] = ("done never rose" if "code_read" in missing else "") + \
            (f", le fell {windows.group(1)} times" if windows else "")
        return run
    run["read"] = int(round(figures["code_read"]))
    run["wrong"] = int(round(figures["wrong_decisions"]))
    return run


def corner_of(vdd):
    for name, value in CORNERS.items():
        if abs(vdd - value) < 1e-3:
            return name
    fail(f"no corner at {vdd} V")


def collect(out):
    """Codes of every run below out: {(bench, corner, code): run}."""
    runs = {}
    folders = sorted({log.parent for pattern in ("*/spec/*/*/run.log", "*/spec/*/*/convert.log")
                      for log in Path(out).glob(pattern)})
    for folder in folders:
        bench = folder.parent.name
        run = parse_run(folder, complete=bench != "function_kit")
        key = (bench, corner_of(run["vdd"]), run["code"])
        if key in runs:
            fail(f"two runs of {key}")
        runs[key] = run
    missing = [(bench, corner, code) for corner in CORNERS
               for bench, codes in (("convert", CONVERT_CODES), ("function", [341]))
               for code in codes if (bench, corner, code) not in runs]
    if ("function_kit", "typical", 341) not in runs:
        missing.append(("function_kit", "typical", 341))
    if missing:
        fail(f"no run for {missing}")
    return runs


def reference_table(runs):
    """The recorded code of each (corner, code): convert's runs, and function's for 341."""
    table = {}
    for (bench, corner, code), run in runs.items():
        if bench in ("convert", "function"):
            table[(corner, code)] = run["read"]
    return table


def params_text(table, head, stamp):
    """ref_code as one expression of the supply (which names the corner) and the code."""
    by_corner = []
    for corner, vdd in CORNERS.items():
        choices = " : ".join(f"code == {code} ? {table[(corner, code)]}"
                             for code in CODES if (corner, code) in table)
        by_corner.append(f"abs(vdd - {vdd}) < 1m ? ({choices} : -1)")
    expression = "\n+ : ".join(by_corner) + "\n+ : -1"
    return (f"* Generated by tools/reference.py (make reference) from the reference runs of {head},\n"
            f"* inputs {stamp}; do not edit. doc/reference_codes.md is the record.\n"
            "* The supply names the corner; -1 where nothing is recorded, which fails the row.\n"
            f".param ref_code={{{expression}}}\n")


def record_text(runs, table, head, changed, stamp, cpu_min, commits=None, changed_since=None):
    lines = ["# Reference conversions", "",
             "Generated by tools/reference.py (`make reference`) from the logs of its `signoff sim`",
             "runs; do not edit. benches/reference_codes.cir, written with it, gives the convert and",
             "function decks their `reference_diff`.", "",
             f"- Commit: {head}" + (f", with uncommitted changes in {', '.join(changed)}"
                                     if changed else ", no uncommitted changes in the inputs"),
             f"- Inputs digest: {stamp} (tools/reference.py check compares it)",
             f"- Step limit: {STEP_LIMIT * 1e9:g} ns; the netlists exactly as signoff simulates them"
             " (sar_core, sar_dac and sar_switch from their extracted layouts, the window timer"
             " from its schematic;"
             " kit cells as each run's cells.spice gives them)",
             f"- Run time: {cpu_min:.0f} CPU-minutes (signoff sim and its ngspice runs)"]
    if commits:
        lines.append(commits_line(commits, changed_since or {}))
    lines += ["", "Codes read, controller in Icarus through d_cosim (wrong decisions in brackets):", "",
              "| code | " + " | ".join(CORNERS) + " |",
              "|---:|" + "---:|" * len(CORNERS)]
    for code in CODES:
        cells = []
        for corner in CORNERS:
            bench = "function" if code == 341 else "convert"
            run = runs[(bench, corner, code)]
            cells.append(f"{run['read']} ({run['wrong']})")
        lines.append(f"| {code} | " + " | ".join(cells) + " |")
    kit = runs[("function_kit", "typical", 341)]
    cosim = table[("typical", 341)]
    if kit["read"] is None:
        result = f"no conversion ({kit['note']}), against the d_cosim run's {cosim}"
    else:
        verdict = "equal to" if kit["read"] == cosim else "different from"
        result = f"{kit['read']} ({kit['wrong']}), {verdict} the d_cosim run's {cosim}"
    lines += ["", "Controller as kit cells at transistor level (benches/function_kit.sp), typical,",
              f"code 341, same step limit: {result}.", ""]
    return "\n".join(lines)


PARTS = list(CORNERS) + ["kit"]


def part_folder(part, codes=None):
    """A part's folder under out: the part's name, or with the convert codes it was run at."""
    return part if not codes else f"{part}_codes_" + "_".join(str(code) for code in codes)


def simulate(root, out, jobs, part, codes=None):
    """One corner's function and convert runs (or only convert at `codes`), or the kit-cell
    run; its CPU time and the commit it ran at are kept beside the logs for the record."""
    out = root / out
    out.mkdir(parents=True, exist_ok=True)
    folder = part_folder(part, codes)
    signoff = os.environ.get("SIGNOFF", "signoff")
    at = ["--at", f"tmax={STEP_LIMIT:g}"]
    if part == "kit":
        if codes:
            fail("the kit-cell run has no codes to choose")
        kit_config = out / "reference.toml"
        kit_config.write_text(KIT_CONFIG)
        command = [signoff, "sim", str(kit_config.relative_to(root)), "function_kit",
                   "--corner", "typical", "-j", "1", "--out", str(out / folder)] + at
    elif codes:
        unknown = sorted(set(codes) - set(CONVERT_CODES))
        if unknown:
            fail(f"codes {unknown} are not convert codes")
        command = [signoff, "sim", CONFIG, "convert", "--corner", part, "-j", str(jobs),
                   "--out", str(out / folder), "--at", "code=" + ",".join(str(c) for c in codes)] + at
    else:
        command = [signoff, "sim", CONFIG, "function", "convert", "--corner", part,
                   "-j", str(jobs), "--out", str(out / folder)] + at
    head, changed = commit(root)
    (out / f"{folder}.commit").write_text(head + (" with uncommitted changes" if changed else "") + "\n")
    print(" ".join(command), flush=True)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    result = subprocess.run(command, cwd=root)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    if result.returncode not in (0, 1):
        fail(f"{' '.join(command)} exited {result.returncode}")
    cpu = after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime
    (out / f"{folder}.cpu_s").write_text(f"{cpu:.1f}\n")


def run_time(root, out):
    """CPU minutes of every part's runs, from the files simulate leaves; each part needs one."""
    files = sorted((root / out).glob("*.cpu_s"))
    for part in PARTS:
        if not any(path.name.split(".")[0].split("_codes_")[0] == part for path in files):
            fail(f"no run time for {part} ({root / out}/{part}.cpu_s)")
    return sum(float(path.read_text()) for path in files) / 60


def inputs_changed_since(root, at):
    """The input files that differ between commit `at` and the tree; None when git can't say."""
    paths = [str(p.relative_to(root)) for p in input_files(root)]
    result = subprocess.run(["git", "diff", "--name-only", at, "--"] + paths, cwd=root,
                            capture_output=True, text=True)
    if result.returncode != 0:
        return None
    return sorted(line for line in result.stdout.splitlines() if line.strip())


def commits_line(commits, changed_since):
    """The record's line on where each part ran, with what changed in the inputs since."""
    parts = []
    for folder, at in sorted(commits.items()):
        base = at.split()[0]
        changed = changed_since.get(base)
        if at == "not recorded":
            note = ""
        elif changed is None:
            note = " (inputs since: not known)"
        elif changed:
            note = f" (inputs changed since: {', '.join(changed)})"
        else:
            note = " (inputs unchanged since)"
        parts.append(f"{folder} at {at}{note}")
    return "- Runs made at: " + "; ".join(parts)


def run_commits(root, out):
    """{part folder: the commit it ran at}, from the files simulate leaves."""
    commits = {}
    for path in sorted((root / out).glob("*.cpu_s")):
        folder = path.name[:-len(".cpu_s")]
        found = root / out / f"{folder}.commit"
        commits[folder] = found.read_text().strip() if found.is_file() else "not recorded"
    return commits


def write(root, out):
    runs = collect(root / out)
    table = reference_table(runs)
    stamp = digest(root)
    head, changed = commit(root)
    cpu_min = run_time(root, out)
    commits = run_commits(root, out)
    since = {at.split()[0]: inputs_changed_since(root, at.split()[0])
             for at in commits.values() if at != "not recorded"}
    (root / PARAMS).write_text(params_text(table, head, stamp))
    (root / RECORD).write_text(record_text(runs, table, head, changed, stamp, cpu_min, commits,
                                           since))
    print((root / RECORD).read_text())


def main():
    parser = argparse.ArgumentParser(description="Reference conversions at a short step limit")
    parser.add_argument("action", choices=["run", "write", "check"],
                        help="run: simulate and write; write: from existing logs; "
                             "check: the record's inputs digest against the tree")
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--out", default=OUT)
    parser.add_argument("--only", nargs="+", choices=PARTS,
                        help="run these parts and write nothing (write collects them)")
    parser.add_argument("--codes", nargs="+", type=int,
                        help="with --only corners: convert at these codes alone")
    args = parser.parse_args()

    if args.action == "check":
        text = (ROOT / PARAMS).read_text()
        found = re.search(r"inputs ([0-9a-f]{16})", text)
        if not found:
            fail(f"{PARAMS} has no inputs digest: run make reference")
        if found.group(1) != digest(ROOT):
            fail(f"{PARAMS} was written from other inputs: run make reference")
        print("reference: record matches the inputs")
        return

    if args.action == "run":
        if args.codes and not args.only:
            parser.error("--codes needs --only")
        for part in args.only or PARTS:
            simulate(ROOT, args.out, args.jobs, part, args.codes)
        if args.only:
            return
    write(ROOT, args.out)


if __name__ == "__main__":
    main()
