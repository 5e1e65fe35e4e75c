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


DRAWN = ("sar_switch", "sar_dac", "sar_core")


def netlist_source(run_log):
    """The drawn blocks that the run simulated from their layouts, in DRAWN's order."""
    cells = Path(run_log).with_name("cells.spice")
    if not cells.exists():
        raise PlotError(f"{cells} is missing: the run's netlist source is unknown")
    lines = cells.read_text().lower().splitlines()
    extracted = []
    for cell in DRAWN:
        found = [before for before, line in zip([""] + lines, lines)
                 if line.startswith(f".subckt {cell} ")]
        if len(found) != 1:
            raise PlotError(f"{cells} holds {len(found)} definitions of {cell}, not one")
        if f"{cell}, extracted" in found[0]:
            extracted.append(cell)
    return extracted


def source_words(extracted):
    """'sar_dac and sar_core extracted, sar_switch and the window timer schematic'."""
    def joined(names):
        return names[0] if len(names) == 1 else ", ".join(names[:-1]) + " and " + names[-1]
    schematic = [cell for cell in DRAWN if cell not in extracted] + ["the window timer"]
    if not extracted:
        return "every block schematic"
    return f"{joined(extracted)} extracted, {joined(schematic)} schematic"


def bench_log(folder):
    """A deck's run.log or a command bench's command.log."""
    for name in ("run.log", "command.log"):
        if (Path(folder) / name).exists():
            return Path(folder) / name
    raise PlotError(f"{folder} holds no run.log or command.log")


# The sources that make the plotted data; this script is left out, so that a change to a
# plot's drawing does not mark data from the committed model as uncommitted.
SOURCES = ["model", "tools", "rtl", "spice", "benches", "layout", "signoff", "Makefile",
           ":!tools/plots.py"]


def commit():
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT,
                          capture_output=True, text=True)
    dirty = subprocess.run(["git", "status", "--porcelain", "--", *SOURCES], cwd=ROOT,
                           capture_output=True, text=True)
    if head.returncode or dirty.returncode:
        return "unknown commit"
    return head.stdout.strip() + (" with uncommitted changes" if dirty.stdout.strip() else "")


def linearity_tree(doc, folder):
    """The commit that tools/linearity.py named in its document when it wrote the data."""
    doc, data = Path(doc), Path(folder) / "dnl_typical.csv"
    if not doc.exists() or not data.exists():
        raise PlotError(f"{doc} or {data} is missing: run make linearity")
    match = re.search(r"at commit (.+?); do not edit", doc.read_text())
    if not match:
        raise PlotError(f"{doc} names no commit")
    if doc.stat().st_mtime < data.stat().st_mtime:
        raise PlotError(f"{data} is newer than {doc}: the data's tree is unknown")
    return match.group(1)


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
    top.set_title(f"Offset against trim word, typical\n({label})", fontsize=9)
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


# POWER SPLIT
# The controller's en is high for nine windows a conversion (rtl/sar_ctrl.sv), one decision each.
DECISIONS = 9
BITS = 9
SPLIT_KEYS = (["vdd", "e_decision_j", "p_static_w"]
              + [f"e_dac_{edge}_{bit}" for edge in ("rise", "fall") for bit in range(BITS)])
BLOCKS = ("bias pin", "comparator and window timer", "DAC drivers", "static, other")


def split_params(values):
    """The parameters that the split uses; a missing or negative one fails."""
    missing = [key for key in SPLIT_KEYS if key not in values]
    if missing:
        raise PlotError(f"model parameters lack {', '.join(missing)}")
    negative = [key for key in SPLIT_KEYS if not float(values[key]) >= 0]
    if negative:
        raise PlotError(f"model parameters {', '.join(negative)} are negative or not numbers")
    return {key: float(values[key]) for key in SPLIT_KEYS}


def check_codes(codes):
    import numpy as np

    codes = np.asarray(codes, dtype=float)
    if codes.ndim != 1 or len(codes) < 2:
        raise PlotError("a code record of at least two conversions is needed")
    if np.any(codes != np.round(codes)) or np.any(codes < 0) or np.any(codes >= 2 ** BITS):
        raise PlotError(f"codes must be integers from 0 to {2 ** BITS - 1}")
    return codes.astype(int)


def dac_energy(values, codes, previous):
    """DAC driver energy (J) of conversions to `codes`, each after one to `previous`.

    The plate of bit i is the inverse of d[i]: d[i] rising moves the plate down (e_dac_fall_i),
    d[i] falling moves it up (e_dac_rise_i). A conversion loads d = 1_0000_0000 over the
    previous code, sets the trial bits 7 to 0 in turn, and clears each bit decided 0.
    """
    import numpy as np

    p = split_params(values)
    codes, previous = np.asarray(codes, dtype=int), np.asarray(previous, dtype=int)
    rise = np.array([p[f"e_dac_rise_{bit}"] for bit in range(BITS)])
    fall = np.array([p[f"e_dac_fall_{bit}"] for bit in range(BITS)])
    bits = np.arange(BITS)
    code_bits = (codes[..., None] >> bits) & 1
    previous_bits = (previous[..., None] >> bits) & 1
    load = (1 - previous_bits[..., 8]) * fall[8] + previous_bits[..., :8] @ rise[:8]
    trials = fall[:8].sum()
    decided_zero = (1 - code_bits) @ rise
    return load + trials + decided_zero


def power_split(values, codes, ibias, rate=SAMPLE_RATE):
    """Energy per conversion (J) of each block, in the order of BLOCKS, from the model's
    parameters, a record of codes (each conversion after the one before it) and the bias pin's
    current; the bias pin draws vdd × ibias of the static power."""
    p = split_params(values)
    codes = check_codes(codes)
    if not ibias > 0 or not rate > 0:
        raise PlotError(f"ibias {ibias:.3g} A and rate {rate:.3g} S/s must be positive")
    bias = p["vdd"] * ibias
    if bias > p["p_static_w"]:
        raise PlotError(f"bias pin {bias:.3g} W exceeds the static power {p['p_static_w']:.3g} W")
    return {"bias pin": bias / rate,
            "comparator and window timer": DECISIONS * p["e_decision_j"],
            "DAC drivers": float(dac_energy(p, codes[1:], codes[:-1]).mean()),
            "static, other": (p["p_static_w"] - bias) / rate}


def dac_energy_all_codes(values):
    """Mean DAC driver energy over every code, the previous code drawn independently."""
    import numpy as np

    codes = np.arange(2 ** BITS)
    return float(dac_energy(values, codes, np.roll(codes, 1)).mean())


def read_model_run(folder):
    """Parameters, codes and bias current of a `model` bench run folder."""
    import model_params
    import spectrum
    import linearity

    folder = Path(folder)
    try:
        values = model_params.read_params(folder / "model.params")
        codes = spectrum.read_record(folder / "codes.txt")
        ibias = linearity.header_param(folder / "header.spice", "ibias")
    except (model_params.ParamError, spectrum.RecordError, linearity.LinearityError) as error:
        raise PlotError(str(error)) from None
    return values, codes, ibias


def model_energy(log_path):
    figures = read_figures(log_path)
    if "energy_per_conversion_pj" not in figures:
        raise PlotError(f"{log_path} prints no energy_per_conversion_pj")
    return figures["energy_per_conversion_pj"] * 1e-12


def agreement(split_total, model_total, tolerance=0.02):
    """The split's sum against the model's own figure, within a relative tolerance."""
    if not model_total > 0 or abs(split_total / model_total - 1) > tolerance:
        raise PlotError(f"split sums to {split_total * 1e12:.3f} pJ, the model printed "
                        f"{model_total * 1e12:.3f} pJ per conversion")


def plot_power_split(split, png, label, source):
    plt = pyplot()
    names = list(split)
    energies = [split[name] * 1e12 for name in names]
    figure, axes = plt.subplots(figsize=(5.5, 3.3))
    bars = axes.bar(range(len(names)), energies, width=0.6, color="tab:blue")
    for bar, energy in zip(bars, energies):
        axes.annotate(f"{energy:.2f} pJ\n{energy * SAMPLE_RATE * 1e-3:.1f} nW",
                      (bar.get_x() + bar.get_width() / 2, energy), ha="center", va="bottom",
                      fontsize=7, xytext=(0, 2), textcoords="offset points")
    axes.set_xticks(range(len(names)), [name.replace(" and ", " and\n").replace(", ", ",\n")
                                        for name in names], fontsize=8)
    axes.set_ylim(0, max(energies) * 1.3)
    axes.set_ylabel("energy per conversion (pJ)")
    scale = SAMPLE_RATE * 1e-3
    right = axes.secondary_yaxis("right", functions=(lambda e: e * scale, lambda w: w / scale))
    right.set_ylabel("power at 12.5 kS/s (nW)")
    total = sum(energies)
    axes.set_title(f"Power by block, model, {label}: {total:.1f} pJ, "
                   f"{total * scale:.0f} nW in all", fontsize=9)
    axes.grid(axis="y", alpha=0.3)
    figure.text(0.01, 0.01, f"From the model's block simulations at typical ({source}); "
                "controller not included.\nDAC drivers: mean over the SNDR record's "
                "conversions, each after the one before it.", fontsize=6.5)
    figure.tight_layout(rect=(0, 0.07, 1, 1))
    figure.savefig(png, dpi=110)
    plt.close(figure)


# NOTES

def write_notes(path, entries):
    lines = ["# Datasheet plots", "",
             f"Written by tools/plots.py (`make plots`) at commit {commit()}; the runs named "
             "here made the data, and each names the tree it ran on.", ""]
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
        source = source_words(netlist_source(run_log))
        figures = plot_trim(run_log, ROOT / "doc" / "trim_sweep.png", source)
        entries.append(("doc/trim_sweep.png",
                        f"`signoff sim {CONFIG} trim_sweep --corner typical --samples 0` "
                        f"({made}, {shown(run_log.parent)}), {made_at(run_log)}, tree at "
                        f"{tree}. The front end (switch, DAC, sar_core, sar_delay) on "
                        f"transistors: {source}.", figures))

        if args.linearity:
            folder = Path(args.linearity).resolve()
            if folder.is_relative_to(ROOT):
                tree = linearity_tree(ROOT / "doc" / "model_linearity.md", folder)
            elif args.tree:
                tree = args.tree
            else:
                raise PlotError("--linearity outside this tree needs --tree")
            figures = plot_linearity(folder, ROOT / "doc" / "model_linearity.png")
            entries.append(("doc/model_linearity.png",
                            f"Real-number model (model/caudal_sar.sv), slow ramp at each corner "
                            f"without mismatch, parameters from the `model` bench's block "
                            f"simulations at that corner "
                            f"({source_words(netlist_source(folder / 'typical' / 'spec' / 'model' / 'typical' / 'command.log'))}): "
                            f"`make linearity` ({shown(folder)}), "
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
            run = folder / "typical" / "spec" / "model" / "typical"
            values, codes, ibias = read_model_run(run)
            split = power_split(values, codes, ibias)
            source = source_words(netlist_source(run / "command.log"))
            plot_power_split(split, ROOT / "doc" / "power_split.png", "typical", source)
            figures = {f"{name} (pJ per conversion)": energy * 1e12 for name, energy in split.items()}
            figures.update({f"{name} (nW at 12.5 kS/s)": energy * SAMPLE_RATE * 1e9
                            for name, energy in split.items()})
            figures["sum (pJ per conversion)"] = sum(split.values()) * 1e12
            figures["model's energy_per_conversion_pj"] = model_energy(run / "command.log") * 1e12
            agreement(sum(split.values()), model_energy(run / "command.log"))
            figures["DAC drivers, mean over all codes (pJ)"] = dac_energy_all_codes(values) * 1e12
            entries.append(("doc/power_split.png",
                            f"Energy per conversion and power at 12.5 kS/s of each analog block, "
                            f"from the parameter file of the `model` bench run of `make linearity` "
                            f"at typical without mismatch ({shown(run / 'model.params')}, "
                            f"{made_at(run / 'model.params')}, tree at {tree}): block simulations "
                            f"with {source}. The controller is not included. Comparator and "
                            f"window timer: {DECISIONS} decisions of e_decision_j. DAC drivers: "
                            f"the plate edges of each of the record's {len(codes) - 1} conversions "
                            f"after the first (codes.txt), each after the one before it, "
                            f"averaged; the mean over all codes is given beside it. Bias pin: "
                            f"vdd × ibias at the corner's nominal {ibias * 1e9:g} nA; static, "
                            f"other: the rest of p_static_w (mirror, idle comparator, window "
                            f"timer, DAC and switch). The sum is checked against the model's own "
                            f"energy_per_conversion_pj, which also counts the record's first, "
                            f"unrecorded conversion.", figures))
        write_notes(ROOT / "doc" / "plots.md", entries)
    except PlotError as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
