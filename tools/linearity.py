#!/usr/bin/env python3
"""INL and DNL of the ADC model from a slow-ramp code histogram, at each corner whose model
parameters a `model` bench run wrote; writes doc/model_linearity.md and the curves' data."""

import argparse
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))

CODES = 512
MIN_HITS = 16
CORNERS = ("typical", "slow", "fast")


class LinearityError(ValueError):
    """A record that is missing, garbled, or too sparse for a histogram."""


def histogram(codes, first, last):
    """Hits of each code from first to last; codes outside them are not counted."""
    codes = np.asarray(codes)
    if codes.ndim != 1 or len(codes) == 0:
        raise LinearityError("no codes")
    if not np.all(np.isfinite(codes.astype(float))) or np.any(codes != np.round(codes)):
        raise LinearityError("codes must be integers")
    if not 0 <= first < last < CODES:
        raise LinearityError(f"code span {first} to {last} is not inside 0 to {CODES - 1}")
    return np.bincount(codes.astype(int)[(codes >= first) & (codes <= last)] - first,
                       minlength=last - first + 1)


def dnl_inl(codes, first, last, min_hits=MIN_HITS):
    """DNL and INL (LSB) of codes first ... last from a uniform-ramp histogram.

    The end codes of the ramp are partial bins, so the span must lie inside the codes that
    the ramp reached. DNL_k = hits_k / mean hits - 1; INL_k is the sum of DNL up to and
    including code k, the error of code k's upper transition against the line through the
    span's end transitions. A code with no hits is missing (DNL = -1).
    """
    hits = histogram(codes, first, last).astype(float)
    mean = hits.mean()
    if mean < min_hits:
        raise LinearityError(f"{mean:.1f} hits a code on average, {min_hits} needed")
    dnl = hits / mean - 1.0
    inl = np.cumsum(dnl)
    missing = [first + int(k) for k in np.flatnonzero(hits == 0)]
    return {"codes": np.arange(first, last + 1), "hits": hits, "dnl": dnl, "inl": inl,
            "missing": missing}


def read_ramp(path):
    """Lines 'vin code' of a ramp record."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise LinearityError(f"cannot read {path}: {error}") from error
    vin, codes = [], []
    for number, line in enumerate(lines, 1):
        fields = line.split()
        if len(fields) != 2:
            raise LinearityError(f"{path}:{number}: not 'vin code': {line!r}")
        try:
            vin.append(float(fields[0]))
            codes.append(int(fields[1]))
        except ValueError as error:
            raise LinearityError(f"{path}:{number}: {line!r}") from error
    if not codes:
        raise LinearityError(f"{path} holds no conversions")
    return np.array(vin), np.array(codes)


# RAMP RUN

def ramp_span(vdd, vref, margin_codes=4):
    """Input span of the ramp: the codes' span vref -+ VDD/4 and a few codes beyond, inside the
    input range 0 to VDD/2."""
    lsb = vdd / 1024
    low = max(0.0, vref - vdd / 4 - margin_codes * lsb)
    high = min(vdd / 2, vref + vdd / 4 + margin_codes * lsb)
    return low, high


def header_param(path, name):
    """A corner parameter as the run's $SIGNOFF_HEADER gave it."""
    import re
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise LinearityError(f"cannot read {path}: {error}") from error
    found = re.findall(rf"(?im)^\.param\s+{name}\s*=\s*(\S+)\s*$", text)
    if not found:
        raise LinearityError(f"{path} gives no {name}")
    return float(found[-1])


def run_ramp(params_path, folder, seed=1):
    import model_bench
    import model_params
    values = model_params.read_params(params_path)
    vdd, vref = values["vdd"], values["vref"]
    low, high = ramp_span(vdd, vref)
    conversions = int(np.ceil(MIN_HITS * 1.25 * (high - low) / (vdd / 1024)))
    vvp, record = folder / "ramp.vvp", folder / "ramp.txt"
    model_bench.compile_model(ROOT / "model" / "ramp_tb.sv", "ramp_tb", vvp)
    fclk = header_param(params_path.parent / "header.spice", "fclk")
    model_bench.run_model(vvp, [f"model_params={params_path}", f"fclk={fclk:.9g}",
                                f"vstart={low:.9g}", f"vstop={high:.9g}",
                                f"conversions={conversions}", f"codes={record}",
                                f"trim={int(values['trim_word'])}", f"seed={seed}"])
    return values, record


def corner_result(values, record):
    vin, codes = read_ramp(record)
    # The lowest and highest codes reached are partial bins.
    first, last = int(codes.min()) + 1, int(codes.max()) - 1
    result = dnl_inl(codes, first, last)
    result.update(vin=vin, code_record=codes, vdd=values["vdd"], vref=values["vref"])
    return result


def git_commit():
    """The commit, marked when the model or its tools differ from it."""
    try:
        commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                                text=True, check=True).stdout.strip()
        changed = subprocess.run(["git", "status", "--porcelain", "model", "tools", "rtl", "spice",
                                  "benches", "layout"], cwd=ROOT, capture_output=True, text=True,
                                 check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "unknown"
    return f"{commit} with uncommitted changes" if changed else commit


def write_data(folder, corner, result):
    table = np.column_stack([result["codes"], result["hits"], result["dnl"], result["inl"]])
    np.savetxt(folder / f"dnl_{corner}.csv", table, fmt=["%d", "%d", "%.5f", "%.5f"], delimiter=",",
               header="code,hits,dnl_lsb,inl_lsb", comments="")
    transfer = np.column_stack([result["vin"], result["code_record"]])
    np.savetxt(folder / f"transfer_{corner}.csv", transfer, fmt=["%.7f", "%d"], delimiter=",",
               header="vin_v,code", comments="")


def write_doc(path, rows):
    lines = [f"<!-- Generated by tools/linearity.py (make linearity) at commit {git_commit()}; do not edit. -->",
             "# Model linearity", "",
             "INL and DNL of the real-number model (model/caudal_sar.sv), from a slow-ramp code histogram "
             f"with at least {MIN_HITS} hits a code on average. Each corner's parameters come from the "
             "`model` bench's block simulations at that corner, without mismatch, with the core, the DAC and "
             "the switch extracted and the window timer as a schematic. The model includes the measured "
             "bit weights, the switch's resistance and charge injection against input level, the "
             "comparator's trip point at the nominal trim word, its decision time and kickback, and the "
             "bend of the comparator input's charge on X. The comparator noise in the model is a .noise "
             "estimate. "
             "These are model figures, not transistor figures.", "",
             "| corner | VDD (V) | codes | mean hits | DNL min (LSB) | DNL max (LSB) | INL min (LSB) | INL max (LSB) | missing codes |",
             "|---|---|---|---|---|---|---|---|---|"]
    for corner, result in rows:
        missing = ", ".join(map(str, result["missing"])) or "none"
        lines.append(f"| {corner} | {result['vdd']:.2f} | {result['codes'][0]} to {result['codes'][-1]} | "
                     f"{result['hits'].mean():.1f} | {result['dnl'].min():+.3f} | {result['dnl'].max():+.3f} | "
                     f"{result['inl'].min():+.3f} | {result['inl'].max():+.3f} | {missing} |")
    lines += ["", "The code span at each corner is what the input range 0 to VDD/2 reaches; the first and "
              "last codes that the ramp reached are partial bins and are left out. One hit more or less "
              "is 0.05 LSB of DNL at 20 hits a code. INL is taken at each "
              "code's upper transition against the line through the span's end transitions. The curves' "
              "data are build/linearity/dnl_CORNER.csv and transfer_CORNER.csv.", ""]
    Path(path).write_text("\n".join(lines))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--runs", required=True, help="folder with one signoff sim output folder a corner")
    parser.add_argument("--doc", default=str(ROOT / "doc" / "model_linearity.md"))
    args = parser.parse_args(argv)
    import model_bench
    import model_params
    runs = Path(args.runs)
    rows = []
    try:
        for corner in CORNERS:
            params = runs / corner / "spec" / "model" / corner / "model.params"
            folder = runs / corner
            values, record = run_ramp(params, folder)
            result = corner_result(values, record)
            write_data(runs, corner, result)
            rows.append((corner, result))
            print(f"{corner}: DNL {result['dnl'].min():+.3f} to {result['dnl'].max():+.3f} LSB, INL "
                  f"{result['inl'].min():+.3f} to {result['inl'].max():+.3f} LSB, missing codes "
                  f"{result['missing'] or 'none'} (model)")
    except (LinearityError, model_bench.ModelError, model_params.ParamError, OSError) as failure:
        print(f"linearity failed: {failure}")
        return 1
    write_doc(args.doc, rows)
    return 0


if __name__ == "__main__":
    sys.exit(main())
