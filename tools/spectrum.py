#!/usr/bin/env python3
"""SNDR, SFDR and ENOB of a coherently sampled record by FFT, without a window."""

import argparse
import math
import sys

import numpy as np

MIN_POINTS = 64


class RecordError(ValueError):
    """A record that is missing, short, garbled or holds no tone at its bin."""


def folded_bin(frequency_bin, points):
    """Bin in 0 ... points/2 where a tone at `frequency_bin` lands after sampling."""
    bin_ = frequency_bin % points
    return points - bin_ if bin_ > points // 2 else bin_


def harmonic_bins(tone_bin, points, count=5):
    """Folded bins of harmonics 2 ... count + 1 of the tone."""
    return [folded_bin(order * tone_bin, points) for order in range(2, count + 2)]


def check_record(record, points=None):
    try:
        values = np.asarray(record, dtype=float)
    except (TypeError, ValueError) as error:
        raise RecordError(f"record is not numeric: {error}") from error
    if values.ndim != 1:
        raise RecordError("record must be one-dimensional")
    if len(values) < MIN_POINTS:
        raise RecordError(f"record has {len(values)} points, at least {MIN_POINTS} needed")
    if points is not None and len(values) != points:
        raise RecordError(f"record has {len(values)} points, {points} expected")
    if not np.all(np.isfinite(values)):
        raise RecordError("record holds a value that is not finite")
    return values


def analyse(record, cycles, points=None, harmonics=5):
    """SNDR, SFDR (dB) and ENOB of a record holding `cycles` periods of one tone.

    The tone must be coherent (cycles prime to the length), so its power stays in its own
    bin and no window is needed. Everything but DC and the tone bin is noise and distortion.
    """
    values = check_record(record, points)
    n = len(values)
    if not 0 < cycles < n / 2 or math.gcd(int(cycles), n) != 1 or cycles != int(cycles):
        raise RecordError(f"{cycles} cycles in {n} points is not a coherent tone")
    power = np.abs(np.fft.rfft(values - values.mean())) ** 2
    # one-sided: every bin but DC and Nyquist stands for two
    power[1:(n + 1) // 2] *= 2
    power[0] = 0.0
    tone = int(cycles)
    signal = power[tone]
    rest = power.sum() - signal
    spurs = power.copy()
    spurs[tone] = 0.0
    if signal <= 0 or signal < spurs.max():
        raise RecordError(f"no tone at bin {tone}: the largest bin is {int(np.argmax(power))}")
    if rest <= 0:
        raise RecordError("record holds no noise at all: not a quantised record")
    sndr = 10 * math.log10(signal / rest)
    spur_bin = int(np.argmax(spurs))
    sfdr = 10 * math.log10(signal / spurs[spur_bin])
    thd_bins = harmonic_bins(tone, n, harmonics)
    thd = 10 * math.log10(sum(power[b] for b in thd_bins) / signal) if any(power[b] > 0 for b in thd_bins) else -math.inf
    return {"sndr_db": sndr, "enob_bits": (sndr - 1.76) / 6.02, "sfdr_db": sfdr,
            "spur_bin": spur_bin, "thd_db": thd, "points": n}


def read_record(path):
    """One number a line; blank lines and lines starting with # are skipped."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise RecordError(f"cannot read {path}: {error}") from error
    values = []
    for number, line in enumerate(lines, 1):
        text = line.strip()
        if not text or text.startswith("#"):
            continue
        try:
            values.append(float(text))
        except ValueError as error:
            raise RecordError(f"{path}:{number}: {text!r} is not a number") from error
    return values


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("record", help="one code a line")
    parser.add_argument("--cycles", type=int, required=True)
    parser.add_argument("--points", type=int, help="required record length")
    args = parser.parse_args(argv)
    try:
        result = analyse(read_record(args.record), args.cycles, args.points)
    except RecordError as failure:
        print(f"spectrum: {failure}", file=sys.stderr)
        return 1
    for name in ("sndr_db", "enob_bits", "sfdr_db", "spur_bin", "thd_db"):
        print(f"{name} = {result[name]:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
