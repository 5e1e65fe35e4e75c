#!/usr/bin/env python3
"""Code transitions by bisection: the inputs at which 32 turns 33, 127 turns 128, 255 turns 256
and 480 turns 481, on the transistors (the convert deck through signoff sim, one conversion a
step) and on the real-number model with the model bench's parameters at the same corner.
Writes the record (doc/transitions.md) and the data (build/transitions/)."""

import argparse
import concurrent.futures
import csv
import json
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))

CONFIG = "signoff/caudal_sar.toml"
DECK = "benches/convert.sp"
RECORD = "doc/transitions.md"
OUT = "build/transitions"
# The lower code of each transition.
TRANSITIONS = (32, 127, 255, 480)
RESOLUTION = 1 / 16      # LSB, transistors
MODEL_RESOLUTION = 1 / 64
LIMIT = 0.5              # LSB, transistors against the model
WIDEN = 2                # times a bracket's end may move out by 1 LSB
MAX_JOBS = 4
# A code this far from the transition's two codes means a broken run, not a decision.
FAR = 3

# The transistor deck alone, one conversion a run: the convert bench also runs the model.
CONFIG_TEXT = f"""include = "{CONFIG}"

# benches/convert.sp alone, one conversion a run (tools/transitions.py).
[[bench]]
name = "convert_deck"
deck = "{DECK}"
"""


class SearchError(RuntimeError):
    """A bisection that cannot bracket its transition, or a step whose run failed."""


# BISECTION

def decision(code, lower):
    """True when a conversion read above the transition from `lower` to `lower + 1`."""
    if code is None:
        raise SearchError("the run gave no code")
    if not lower - FAR < code <= lower + 1 + FAR:
        raise SearchError(f"code {code} is far from the transition {lower} to {lower + 1}")
    return code > lower


def bisect(decide, low, high, resolution, widen=WIDEN, step=1.0):
    """The bracket (low, high), at most `resolution` wide, with decide(low) False and
    decide(high) True. Both ends are read first; an end on the wrong side moves out by `step`,
    at most `widen` times, and a decide that stays high or low fails."""
    if not low < high or resolution <= 0:
        raise SearchError(f"no bracket from {low} to {high} at {resolution}")
    for _ in range(widen + 1):
        if not decide(low):
            break
        low, high = low - step, low
    else:
        raise SearchError(f"the decision is high down to {low + step:g}")
    for _ in range(widen + 1):
        if decide(high):
            break
        low, high = high, high + step
    else:
        raise SearchError(f"the decision is low up to {high - step:g}")
    while high - low > resolution * (1 + 1e-9):
        middle = 0.5 * (low + high)
        if decide(middle):
            high = middle
        else:
            low = middle
    return low, high


# TRANSISTORS

def corner_condition(run_deck):
    """vdd and vref as the run's deck sets them."""
    text = Path(run_deck).read_text()
    found = dict(re.findall(r"^\.param (vdd|vref)=([-+0-9.eE]+)\s*$", text, re.M))
    if set(found) != {"vdd", "vref"}:
        raise SearchError(f"{run_deck}: no .param vdd or vref")
    return float(found["vdd"]), float(found["vref"])


def read_code(log_path):
    """code_read of a convert deck's log, None when the conversion did not finish."""
    try:
        text = Path(log_path).read_text()
    except OSError:
        return None
    found = re.findall(r"^code_read = ([-+0-9.eE]+)\s*$", text, re.M)
    return int(round(float(found[-1]))) if found else None


class Transistors:
    """One signoff sim of the convert deck a step, at the deck's input position."""

    def __init__(self, root, out, corner):
        self.root, self.out, self.corner = Path(root), Path(out), corner
        self.config = self.out / "transitions.toml"
        self.config.parent.mkdir(parents=True, exist_ok=True)
        self.config.write_text(CONFIG_TEXT)
        self.signoff = os.environ.get("SIGNOFF", "signoff")
        self.condition = None
        self.netlists = set()

    def code(self, position):
        """The code read with the input at `position` LSB from the transfer's zero; the deck
        sets vin = vref - VDD/4 + (code + 0.5) LSB from its code parameter."""
        folder = self.out / "transistors" / f"{self.corner}_{position:.6f}"
        command = [self.signoff, "sim", os.path.relpath(self.config, self.root), "convert_deck",
                   "--corner", self.corner, "--at", f"code={position - 0.5:.6f}", "-j", "1",
                   "--out", os.path.relpath(folder, self.root)]
        folder.parent.mkdir(parents=True, exist_ok=True)
        result = subprocess.run(command, cwd=self.root, capture_output=True, text=True)
        (folder.parent / f"{folder.name}.log").write_text(result.stdout + result.stderr)
        runs = sorted(folder.glob("spec/convert_deck/*/run.log"))
        if len(runs) != 1:
            raise SearchError(f"{' '.join(command)}: exit {result.returncode}, {len(runs)} runs")
        self.netlists.update(re.findall(r"^Not a sign-off\. (.*?); runs in ", result.stdout, re.M))
        if self.condition is None:
            self.condition = corner_condition(runs[0].with_name("run.sp"))
        return read_code(runs[0])


# MODEL

def far_start(position, vdd):
    """X before the conversion, as benches/convert.sp sets it from its code parameter."""
    return vdd / 2 if position - 0.5 < 256 else 0.0


def quiet_params(params, path):
    """The model's parameter file with its comparator noise at zero: the transistor runs have
    none."""
    text = Path(params).read_text()
    text, count = re.subn(r"(?m)^noise_v = .*$", "noise_v = 0", text)
    if count != 1:
        raise SearchError(f"{params}: no noise_v line")
    Path(path).write_text(text)
    return path


class Model:
    """The model's DC bench (model/dc_tb.sv) with a corner's parameters."""

    def __init__(self, params, out):
        import model_bench
        import model_params
        self.bench = model_bench
        values = model_params.read_params(params)
        self.vdd, self.vref, self.trim = values["vdd"], values["vref"], int(values["trim_word"])
        self.params = quiet_params(params, Path(out) / "model_quiet.params")
        self.vvp = Path(out) / "dc.vvp"
        model_bench.compile_model(ROOT / "model" / "dc_tb.sv", "dc_tb", self.vvp)

    def code(self, position):
        lsb = self.vdd / 1024
        vin = self.vref - self.vdd / 4 + position * lsb
        try:
            output = self.bench.run_model(self.vvp, [f"model_params={self.params}", f"vin={vin:.9f}",
                                                     f"trim={self.trim}",
                                                     f"x_start={far_start(position, self.vdd):.9g}"])
        except self.bench.ModelError as error:
            raise SearchError(str(error)) from None
        found = re.search(r"model_code = (\d+)", output)
        return int(found.group(1)) if found else None


def model_params_file(root, out, corner, given=None):
    """The parameter file of a model bench run at the corner, or the one given."""
    if given:
        return Path(given)
    folder = Path(out) / "model"
    command = [os.environ.get("SIGNOFF", "signoff"), "sim", CONFIG, "model", "--corner", corner,
               "--samples", "0", "-j", "1", "--out", os.path.relpath(folder, root)]
    result = subprocess.run(command, cwd=root, capture_output=True, text=True)
    (Path(out) / "model.log").write_text(result.stdout + result.stderr)
    found = sorted(folder.glob(f"spec/**/{corner}/model.params"))
    if len(found) != 1:
        raise SearchError(f"{' '.join(command)}: exit {result.returncode}, {len(found)} parameter files")
    return found[0]


# SEARCH

def search(lower, code_of, resolution, steps, source):
    """The bracket of one transition, each step noted in `steps`."""

    def decide(position):
        code = code_of(position)
        steps.append({"transition": lower, "source": source, "position": position, "code": code})
        return decision(code, lower)

    return bisect(decide, lower + 0.5, lower + 1.5, resolution)


def children_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def run_all(transitions, transistors, model, resolution, model_resolution, jobs):
    """Each transition on the transistors, `jobs` at once, then on the model. Returns the
    brackets, the failures, the steps and the transistor runs' CPU seconds."""
    steps, results, failures = [], {}, {}
    before = children_cpu()

    def one(lower):
        return search(lower, transistors.code, resolution, steps, "transistors")

    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = {pool.submit(one, lower): lower for lower in transitions}
        for future in concurrent.futures.as_completed(futures):
            lower = futures[future]
            try:
                results[(lower, "transistors")] = future.result()
            except SearchError as error:
                failures[(lower, "transistors")] = str(error)
    cpu = children_cpu() - before
    for lower in transitions:
        try:
            results[(lower, "model")] = search(lower, model.code, model_resolution, steps, "model")
        except SearchError as error:
            failures[(lower, "model")] = str(error)
    return results, failures, steps, cpu


# RECORD

def rows(transitions, results, failures, vdd, vref):
    """One row a transition: each side's middle of its last bracket in LSB and volts, and the
    difference, transistors less model."""
    lsb = vdd / 1024
    table = []
    for lower in transitions:
        row = {"lower": lower}
        for source in ("transistors", "model"):
            bracket = results.get((lower, source))
            if bracket is None:
                row[source] = None
                row[f"{source}_note"] = failures.get((lower, source), "not run")
                continue
            position = 0.5 * (bracket[0] + bracket[1])
            row[source] = position
            row[f"{source}_v"] = vref - vdd / 4 + position * lsb
            row[f"{source}_width"] = bracket[1] - bracket[0]
        row["difference"] = (row["transistors"] - row["model"]
                             if row["transistors"] is not None and row["model"] is not None else None)
        row["met"] = row["difference"] is not None and abs(row["difference"]) <= LIMIT
        table.append(row)
    return table


def worst(table):
    """The row with the largest difference either way; a row without one is worse than any."""
    missing = [row for row in table if row["difference"] is None]
    if missing:
        return missing[0]
    if not table:
        raise SearchError("no transition to compare")
    return max(table, key=lambda row: abs(row["difference"]))


def commit(root):
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=root, capture_output=True,
                          text=True, check=True).stdout.strip()
    status = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=root,
                            capture_output=True, text=True, check=True).stdout
    changed = sorted(line[3:].split(" -> ")[-1] for line in status.splitlines() if line.strip())
    return head, changed


def drawn_cells(config=ROOT / CONFIG):
    """The cells that the configuration simulates from a layout."""
    import tomllib
    return [cell["name"] for cell in tomllib.loads(Path(config).read_text()).get("cell", [])
            if "layout" in cell]


def netlist_words(notes, drawn):
    """What the runs simulated, from signoff's own note on each run's netlists."""
    if notes == {"Configured netlists"}:
        return (f"{', '.join(drawn)} from their extracted layouts, the other blocks from their "
                "schematics" if drawn else "every block from its schematic")
    return "signoff's note on the netlists: " + "; ".join(sorted(notes) or ["none printed"])


def record_text(table, corner, vdd, head, changed, resolution, model_resolution, conversions, cpu_min,
                netlists="as signoff configures them", started=None):
    lines = [f"<!-- Generated by tools/transitions.py (make transitions) at commit {head}; do not edit. -->",
             "# Code transitions, transistors against the model", "",
             f"The inputs at which the code turns, found by bisection at the {corner} corner "
             f"({vdd:g} V). Transistors: the convert deck (benches/convert.sp; {netlists}; the "
             "controller in Icarus through d_cosim), one conversion a step through `signoff sim`. Model: "
             "model/caudal_sar.sv with the `model` bench's block parameters at the same corner, its "
             "comparator noise set to zero as the transistor runs have none. Both start each "
             "conversion with X at the far end, as the convert deck does.", "",
             "Inputs are given at the source in volts, and in LSB from the transfer's zero "
             "(vref - VDD/4), where the ideal transition from code c to c + 1 lies at c + 1. Each is "
             "the middle of its last bracket.", "",
             f"- Commit: {head}" + (f", with uncommitted changes in {', '.join(changed)}" if changed
                                     else ", no uncommitted changes")
             + (f"; the runs started at {started}" if started and started != head else ""),
             f"- Resolution: transistors {resolution:g} LSB, model {model_resolution:g} LSB",
             f"- Transistor conversions: {conversions}, {cpu_min:.0f} CPU-minutes",
             f"- Expected: transistors within {LIMIT:g} LSB of the model", "",
             "| transition | transistors (V) | transistors (LSB) | model (V) | model (LSB) | "
             "transistors - model (LSB) | within 0.5 LSB |",
             "|---|---:|---:|---:|---:|---:|---|"]
    for row in table:
        cells = [f"{row['lower']} to {row['lower'] + 1}"]
        for source in ("transistors", "model"):
            if row[source] is None:
                cells += [f"failed: {row[source + '_note']}", ""]
            else:
                cells += [f"{row[source + '_v']:.6f}", f"{row[source]:.3f}"]
        if row["difference"] is None:
            cells += ["", "miss: no comparison"]
        else:
            cells += [f"{row['difference']:+.3f}", "yes" if row["met"] else "miss"]
        lines.append("| " + " | ".join(cells) + " |")
    bad = worst(table)
    lines.append("")
    if bad["difference"] is None:
        lines.append(f"Worst: {bad['lower']} to {bad['lower'] + 1} has no comparison, a miss.")
    else:
        verdict = "met" if bad["met"] else "a miss"
        lines.append(f"Worst difference: {bad['difference']:+.3f} LSB at {bad['lower']} to "
                     f"{bad['lower'] + 1}, {verdict}.")
    return "\n".join(lines) + "\n"


def write_data(out, steps, table):
    out = Path(out)
    with open(out / "steps.csv", "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=["transition", "source", "position", "code"])
        writer.writeheader()
        writer.writerows(sorted(steps, key=lambda s: (s["source"], s["transition"], s["position"])))
    (out / "transitions.json").write_text(json.dumps(table, indent=1) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="typical")
    parser.add_argument("--jobs", type=int, default=2, help=f"transistor runs at once, 1 to {MAX_JOBS}")
    parser.add_argument("--only", type=int, nargs="+", choices=TRANSITIONS, metavar="CODE",
                        help="these transitions, by their lower code")
    parser.add_argument("--resolution", type=float, default=RESOLUTION, help="LSB, transistors")
    parser.add_argument("--model-resolution", type=float, default=MODEL_RESOLUTION)
    parser.add_argument("--model-params", help="a model bench's parameter file for the corner")
    parser.add_argument("--out", default=OUT)
    parser.add_argument("--doc", default=RECORD)
    args = parser.parse_args(argv)
    if not 1 <= args.jobs <= MAX_JOBS:
        parser.error(f"--jobs must be 1 to {MAX_JOBS}")
    transitions = sorted(args.only or TRANSITIONS)
    out = (ROOT / args.out).resolve()
    out.mkdir(parents=True, exist_ok=True)

    import model_bench
    import model_params
    started, _ = commit(ROOT)
    try:
        params = model_params_file(ROOT, out, args.corner, args.model_params)
        model = Model(params, out)
        transistors = Transistors(ROOT, out, args.corner)
        results, failures, steps, cpu = run_all(transitions, transistors, model, args.resolution,
                                                args.model_resolution, args.jobs)
    except (SearchError, model_bench.ModelError, model_params.ParamError) as error:
        print(f"transitions: {error}")
        return 1
    for (lower, source), message in sorted(failures.items()):
        print(f"transitions: {source}, {lower} to {lower + 1}: {message}")
    vdd, vref = transistors.condition or (model.vdd, model.vref)
    if abs(vdd - model.vdd) > 1e-6 or abs(vref - model.vref) > 1e-6:
        print(f"transitions: the model's parameters are for {model.vdd} V, the runs at {vdd} V")
        return 1
    table = rows(transitions, results, failures, vdd, vref)
    write_data(out, steps, table)
    conversions = sum(1 for step in steps if step["source"] == "transistors")
    head, changed = commit(ROOT)
    text = record_text(table, args.corner, vdd, head, changed, args.resolution,
                       args.model_resolution, conversions, cpu / 60,
                       netlist_words(transistors.netlists, drawn_cells()), started)
    doc = ROOT / args.doc
    doc.parent.mkdir(parents=True, exist_ok=True)
    doc.write_text(text)
    print(text)
    return 0 if all(row["met"] for row in table) else 1


if __name__ == "__main__":
    sys.exit(main())
