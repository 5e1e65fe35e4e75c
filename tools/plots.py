#!/usr/bin/env python3
"""Datasheet plots in doc/, each from a named run, and doc/plots.md with their sources."""

import argparse
import datetime
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
CONFIG = "signoff/caudal_sar.toml"
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")
TRIP = re.compile(r"^trip_mv_([mp])(\d+)$")
WORDS = list(range(-16, 16))
CORNERS = ("typical", "slow", "fast")
# The model bench's record: a coherent tone of 1019 cycles in 2048 conversions at 12.5 kS/s.
TONE_CYCLES, RECORD_POINTS, SAMPLE_RATE = 1019, 2048, 12.5e3


class PlotError(Exception):
    pass


# RUN RECORDS

def read_figures(log_path):
    """Figures printed as 'name = number'; a name printed twice or a value that is no
    number fails, as does an empty log."""
    figures = {}
    for line in Path(log_path).read_text().splitlines():
        match = FIGURE.match(line)
        if not match:
            continue
        name, text = match.groups()
        try:
            value = float(text)
        except ValueError:
            raise PlotError(f"{log_path}: {name} = {text!r} is not a number") from None
        if name in figures and figures[name] != value:
            raise PlotError(f"{log_path}: {name} printed twice")
        figures[name] = value
    if not figures:
        raise PlotError(f"{log_path}: no figures")
    return figures


def trim_offsets(figures):
    """Offset (mV, trip point minus vref) of each word from -16 to +15."""
    offsets = {}
    for name, value in figures.items():
        match = TRIP.match(name)
        if match:
            sign, magnitude = match.groups()
            offsets[-int(magnitude) if sign == "m" else int(magnitude)] = value
    missing = [word for word in WORDS if word not in offsets]
    if missing:
        raise PlotError(f"trim sweep lacks words {missing}")
    return [offsets[word] for word in WORDS]


def netlist_source(run_log):
    """'extracted' when the run simulated sar_core from its layout, else 'schematic'."""
    cells = Path(run_log).with_name("cells.spice")
    if not cells.exists():
        raise PlotError(f"{cells} is missing: the run's netlist source is unknown")
    lines = cells.read_text().lower().splitlines()
    for before, line in zip([""] + lines, lines):
        if line.startswith(".subckt sar_core "):
            return "extracted" if "sar_core, extracted" in before else "schematic"
    raise PlotError(f"{cells} holds no sar_core")


def bench_log(folder):
    """A deck's run.log or a command bench's command.log."""
    for name in ("run.log", "command.log"):
        if (Path(folder) / name).exists():
            return Path(folder) / name
    raise PlotError(f"{folder} holds no run.log or command.log")


def commit():
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT,
                          capture_output=True, text=True)
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                           capture_output=True, text=True)
    if head.returncode:
        return "unknown commit"
    return head.stdout.strip() + (" with uncommitted changes" if dirty.stdout.strip() else "")


def run_bench(bench, corner, out):
    """One bench at one corner, without mismatch; returns its run log."""
    command = ["signoff", "sim", CONFIG, bench, "--corner", corner, "--samples", "0",
               "--out", str(out)]
    print(" ".join(command), flush=True)
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    print(result.stdout, end="")
    # signoff sim exits non-zero on a missed row as well (trim_step is one), so the run is
    # judged by its own messages: a failed command or simulator error stops the plot.
    if re.search(r"exited with|ngspice: Error|SIGNOFF ERROR", result.stdout + result.stderr):
        last = (result.stderr.strip() or result.stdout.strip()).splitlines()[-1:]
        raise PlotError(f"signoff sim {bench} at {corner} failed: {' '.join(last)}")
    return bench_log(Path(out) / "spec" / bench / corner)


def shown(path):
    path = Path(path).resolve()
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


# PLOTS

def plot_trim(run_log, png, label):
    plt = pyplot()

    offsets = trim_offsets(read_figures(run_log))
    steps = [a - b for a, b in zip(offsets, offsets[1:])]
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(5.5, 4.6), sharex=True,
                                         gridspec_kw={"height_ratios": [2, 1]})
    top.plot(WORDS, offsets, "o-", markersize=3)
    top.axhline(0, color="grey", linewidth=0.6)
    top.set_ylabel("offset (mV)")
    top.grid(alpha=0.3)
    top.set_title(f"Offset against trim word, typical ({label})", fontsize=9)
    bottom.bar([word + 0.5 for word in WORDS[:-1]], steps, width=0.7)
    bottom.axhline(2.5, color="red", linewidth=0.8, label="2.5 mV")
    bottom.set_ylabel("step (mV)")
    bottom.set_xlabel("trim word")
    bottom.legend(fontsize=7, loc="lower right")
    bottom.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(png, dpi=110)
    plt.close(figure)
    return {"offset at word -16 (mV)": offsets[0], "offset at word 0 (mV)": offsets[16],
            "offset at word +15 (mV)": offsets[-1], "largest step (mV)": max(map(abs, steps))}


def pyplot():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    return plt


def read_columns(path, names):
    """A CSV with a header line holding at least `names`; every value must be a number."""
    import numpy as np

    path = Path(path)
    if not path.exists():
        raise PlotError(f"{path} is missing")
    lines = path.read_text().splitlines()
    if not lines:
        raise PlotError(f"{path} is empty")
    header = [name.strip() for name in lines[0].split(",")]
    missing = [name for name in names if name not in header]
    if missing:
        raise PlotError(f"{path} lacks columns {missing}")
    try:
        table = np.array([[float(value) for value in line.split(",")] for line in lines[1:]
                          if line.strip()])
    except ValueError as error:
        raise PlotError(f"{path}: {error}") from None
    if table.ndim != 2 or len(table) < 2 or table.shape[1] != len(header):
        raise PlotError(f"{path} holds no table of {len(header)} columns")
    return {name: table[:, header.index(name)] for name in names}


def plot_linearity(folder, png):
    """Transfer and DNL of the model at each corner, from `make linearity`."""
    plt = pyplot()
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(5.5, 5.2),
                                         gridspec_kw={"height_ratios": [3, 2]})
    figures = {}
    for corner in CORNERS:
        transfer = read_columns(Path(folder) / f"transfer_{corner}.csv", ["vin_v", "code"])
        dnl = read_columns(Path(folder) / f"dnl_{corner}.csv", ["code", "dnl_lsb", "inl_lsb"])
        top.plot(transfer["vin_v"], transfer["code"], linewidth=0.9, label=corner)
        bottom.plot(dnl["code"], dnl["dnl_lsb"], linewidth=0.6, label=corner)
        figures[f"DNL at {corner} (LSB)"] = float(max(abs(dnl["dnl_lsb"])))
        figures[f"INL at {corner} (LSB)"] = float(max(abs(dnl["inl_lsb"])))
    top.set_title("Transfer and DNL, model, corners without mismatch", fontsize=9)
    top.set_xlabel("vin (V)")
    top.set_ylabel("code")
    top.legend(fontsize=7)
    top.grid(alpha=0.3)
    bottom.set_xlabel("code")
    bottom.set_ylabel("DNL (LSB)")
    bottom.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(png, dpi=110)
    plt.close(figure)
    return figures


def plot_spectrum(codes_path, png, label):
    """Output spectrum of the model's 2048-conversion record, dB against a full-scale sine."""
    import numpy as np
    import spectrum

    try:
        record = np.array(spectrum.read_record(codes_path))
        result = spectrum.analyse(record, TONE_CYCLES, RECORD_POINTS)
    except spectrum.RecordError as error:
        raise PlotError(str(error)) from None
    power = np.abs(np.fft.rfft(record - record.mean())) ** 2
    power[1:RECORD_POINTS // 2] *= 2
    full_scale = (256.0 * RECORD_POINTS / 2) ** 2 * 2
    level = 10 * np.log10(np.maximum(power[1:], 1e-30) / full_scale)
    frequency = np.arange(1, len(power)) * SAMPLE_RATE / RECORD_POINTS / 1e3
    plt = pyplot()
    figure, axes = plt.subplots(figsize=(5.5, 3.2))
    axes.plot(frequency, level, linewidth=0.5)
    axes.set_ylim(max(level.min(), -140), 5)
    axes.set_xlabel("frequency (kHz)")
    axes.set_ylabel("dBFS")
    axes.set_title(f"Output spectrum, model, {label}: SNDR {result['sndr_db']:.1f} dB, "
                   f"SFDR {result['sfdr_db']:.1f} dB", fontsize=9)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(png, dpi=110)
    plt.close(figure)
    return {"SNDR (dB)": result["sndr_db"], "SFDR (dB)": result["sfdr_db"],
            "ENOB (bits)": result["enob_bits"]}


# NOTES

def write_notes(path, entries):
    lines = ["# Datasheet plots", "",
             "Written by tools/plots.py (`make plots`); the runs named here made the data.", ""]
    for png, source, figures in entries:
        lines += [f"## {png}", "", source, ""]
        lines += [f"- {name}: {value:.4g}" for name, value in figures.items()]
        lines.append("")
    Path(path).write_text("\n".join(lines))


def made_at(path):
    stamp = datetime.datetime.fromtimestamp(Path(path).stat().st_mtime, datetime.timezone.utc)
    return f"{stamp:%Y-%m-%d %H:%M} UTC"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--trim-run", help="run folder of an earlier trim_sweep at typical; "
                        "without it the bench is run")
    parser.add_argument("--linearity", help="folder that `make linearity` wrote (build/linearity)")
    parser.add_argument("--tree", help="commit of the tree that made the data given; "
                        "needed with --trim-run or a --linearity outside this tree")
    parser.add_argument("--out", default="build/plots", help="run folder for new runs")
    args = parser.parse_args(argv)
    try:
        entries = []
        if args.trim_run:
            if not args.tree:
                raise PlotError("--trim-run needs --tree, the commit of the tree it ran on")
            run_log = bench_log(Path(args.trim_run) / "spec" / "trim_sweep" / "typical")
            made, tree = "an earlier run", args.tree
        else:
            run_log = run_bench("trim_sweep", "typical", ROOT / args.out / "trim_sweep")
            made, tree = "this run", commit()
        source = netlist_source(run_log)
        label = ("sar_core extracted, switch, DAC and delay schematic" if source == "extracted"
                 else "front end from its schematics")
        figures = plot_trim(run_log, ROOT / "doc" / "trim_sweep.png", label)
        entries.append(("doc/trim_sweep.png",
                        f"`signoff sim {CONFIG} trim_sweep --corner typical --samples 0` "
                        f"({made}, {shown(run_log.parent)}), {made_at(run_log)}, tree at "
                        f"{tree}. The front end (switch, DAC, sar_core, sar_delay) on "
                        f"transistors: sar_core {'from its extracted layout' if source == 'extracted' else 'from its schematic'}, "
                        f"the other blocks from their schematics.", figures))

        if args.linearity:
            folder = Path(args.linearity).resolve()
            if folder.is_relative_to(ROOT):
                tree = commit()
            elif args.tree:
                tree = args.tree
            else:
                raise PlotError("--linearity outside this tree needs --tree")
            figures = plot_linearity(folder, ROOT / "doc" / "model_linearity.png")
            entries.append(("doc/model_linearity.png",
                            f"Real-number model (model/caudal_sar.sv), slow ramp at each corner "
                            f"without mismatch, parameters from the `model` bench's block "
                            f"simulations at that corner (sar_core extracted, the other blocks "
                            f"schematic): `make linearity` ({shown(folder)}), "
                            f"{made_at(folder / 'dnl_typical.csv')}, tree at {tree}.", figures))
            codes = folder / "slow" / "spec" / "model" / "slow" / "codes.txt"
            figures = plot_spectrum(codes, ROOT / "doc" / "model_spectrum.png",
                                    "slow, no mismatch")
            entries.append(("doc/model_spectrum.png",
                            f"Real-number model, coherent 1019/2048 tone, 2048 conversions at "
                            f"the slow corner without mismatch, from the `model` bench run of "
                            f"`make linearity` ({shown(codes)}), {made_at(codes)}, tree at "
                            f"{tree}. The sndr row itself is judged on 10 mismatch samples.",
                            figures))
        write_notes(ROOT / "doc" / "plots.md", entries)
    except PlotError as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
