#!/usr/bin/env python3
"""Offset trim of the caudal-sar comparator, as the production tester runs it."""

import argparse
import sys

WORD_MIN, WORD_MAX = -16, 15


class TrimFailure(Exception):
    """The die cannot be trimmed within 1 LSB; `word` is the nearest word the search reached."""

    def __init__(self, message, word=None):
        super().__init__(message)
        self.word = word


class ReadError(Exception):
    """A reading of the test pin is missing or not a decision."""


class Device:
    """The tester's view of one die."""

    def set_trim(self, word):
        raise NotImplementedError

    def set_input(self, volts):
        raise NotImplementedError

    def read(self, count):
        """The first decision of `count` conversions, each 0 or 1."""
        raise NotImplementedError


# MEASUREMENT

def decide(readings, count):
    """Majority of `count` readings of the test pin; anything else is a read error."""
    if readings is None or len(readings) != count:
        raise ReadError(f"expected {count} readings, got {readings!r}")
    for value in readings:
        if isinstance(value, bool) or value not in (0, 1):
            raise ReadError(f"reading {value!r} is not a decision")
    ones = sum(readings)
    if 2 * ones == count:
        raise ReadError(f"readings split evenly: {readings!r}")
    return 2 * ones > count


def decision(device, volts, reads):
    device.set_input(volts)
    return decide(device.read(reads), reads)


def trip_point(device, word, low, high, resolution, reads=1, known=()):
    """Input (V) where the decision turns from 0 to 1, bisected between low and high.

    `known` names the ends ("low", "high") whose decision has already been read at this word.
    """
    device.set_trim(word)
    if ("low" not in known and decision(device, low, reads)) or \
            ("high" not in known and not decision(device, high, reads)):
        raise TrimFailure(f"word {word}: trip point not between {low:.5f} and {high:.5f} V")
    while high - low > resolution:
        middle = 0.5 * (low + high)
        if decision(device, middle, reads):
            high = middle
        else:
            low = middle
    return 0.5 * (low + high)


def trip_near(device, word, guess, span, resolution, reads=1, widen=4):
    """trip_point around a guess, doubling the span a few times when the guess was off."""
    for _ in range(widen + 1):
        try:
            return trip_point(device, word, guess - span, guess + span, resolution, reads)
        except TrimFailure:
            span *= 2
    raise TrimFailure(f"word {word}: no trip point within {span / 2:.4f} V of {guess:.4f} V")


def first_word_high(device, vref, reads=1):
    """Lowest word whose decision at vin = vref is 1 (the trip point has gone below zero)."""
    device.set_input(vref)
    low, high = WORD_MIN, WORD_MAX + 1
    while low < high:
        middle = (low + high) // 2
        device.set_trim(middle)
        if decide(device.read(reads), reads):
            high = middle
        else:
            low = middle + 1
    if low == WORD_MIN:
        raise TrimFailure("decision is 1 at word -16: offset beyond the negative end of the range",
                          WORD_MIN)
    if low > WORD_MAX:
        raise TrimFailure("decision is 0 at word +15: offset beyond the positive end of the range",
                          WORD_MAX)
    return low


def trim(device, vref, lsb, reads=1, resolution=20e-6, span=4e-3, widen=4):
    """Returns (word, residual in V): the better of the two words around the sign change."""
    upper = first_word_high(device, vref, reads)

    # At vin = vref the search read 0 at upper - 1 and 1 at upper, so their trip points lie
    # above and below vref; only the far end of each bracket needs a read.
    candidates = []
    for word, above in ((upper - 1, True), (upper, False)):
        reach = span
        for _ in range(widen + 1):
            low, high = (vref, vref + reach) if above else (vref - reach, vref)
            try:
                trip = trip_point(device, word, low, high, resolution, reads,
                                  known=("low",) if above else ("high",))
                break
            except TrimFailure:
                reach *= 2
        else:
            raise TrimFailure(f"word {word}: no trip point within {reach / 2:.4f} V of vref", word)
        candidates.append((abs(trip - vref), word, trip - vref))
    candidates.sort()
    _, word, residual = candidates[0]
    device.set_trim(word)
    if abs(residual) > lsb:
        raise TrimFailure(f"residual {residual * 1e3:.3f} mV at word {word} exceeds 1 LSB", word)
    return word, residual


def sweep(device, vref, resolution=20e-6, span=4e-3, reads=1, step_guess=2.4e-3, first_span=64e-3):
    """Trip point (V, relative to vref) of every word, from -16 up.

    Each word's search is centred one step below the last trip, the step being the one just
    measured, so a narrow span does.
    """
    trips = {}
    step = step_guess
    for word in range(WORD_MIN, WORD_MAX + 1):
        if word == WORD_MIN:
            trip = trip_near(device, word, vref, first_span, resolution, reads)
        else:
            trip = trip_near(device, word, last - step, span, resolution, reads)
            step = last - trip
        trips[word] = trip - vref
        last = trip
    return trips


def step_and_range(trips):
    """Largest step between adjacent words, and the smaller shift from word 0 to either end."""
    words = sorted(trips)
    if words != list(range(WORD_MIN, WORD_MAX + 1)):
        raise ValueError("a sweep must hold every word from -16 to +15")
    steps = [trips[a] - trips[b] for a, b in zip(words, words[1:])]
    step_max = max(abs(step) for step in steps)
    reach = min(trips[WORD_MIN] - trips[0], trips[0] - trips[WORD_MAX])
    return step_max, reach, sum(1 for step in steps if step <= 0)


def word_bits(word):
    """trim4 ... trim0 of a word, two's complement."""
    if not WORD_MIN <= word <= WORD_MAX:
        raise ValueError(f"trim word {word} out of range")
    unsigned = word & 0x1F
    return [(unsigned >> bit) & 1 for bit in (4, 3, 2, 1, 0)]


# NGSPICE DIE

class NgspiceDevice(Device):
    """The front end in one ngspice session; a read is one sampling and one window."""

    read_at = 2.9e-6
    # A 50 ns step limit moved trip points by up to 0.8 mV against a 1 ns run; 20 ns agreed
    # with it within the 0.1 mV search resolution.
    max_step = "20n"

    def __init__(self, deck_text, vdd, log_path=None):
        from ngspice_session import Session
        self.vdd = vdd
        self.session = Session(deck_text, log_path)
        self.runs = 0

    def set_trim(self, word):
        for name, bit in zip(("vtrim4", "vtrim3", "vtrim2", "vtrim1", "vtrim0"), word_bits(word)):
            self.session.command(f"alter {name} dc={bit * self.vdd}")

    def set_input(self, volts):
        self.session.command(f"alter vvin dc={volts:.9f}")

    def read(self, count):
        values = []
        for _ in range(count):
            self.session.command(f"tran 10n {self.read_at} 0 {self.max_step}")
            self.runs += 1
            trace = self.session.vector("dec")
            values.append(1 if trace[-1] > 0.5 * self.vdd else 0)
            self.session.command("destroy all")
        return values

    def condition(self, vdd, temp):
        """Supply and temperature for the reads that follow, checked from the simulator."""
        self.vdd = vdd
        self.session.command(f"alterparam vdd={vdd}")
        self.session.command("reset")
        self.session.command(f"option temp={temp}")
        self.session.command("op")
        supply = self.session.vector("vdd_fe")[0]
        reported = [line for line in self.session.lines if "Doing analysis at TEMP" in line]
        if not reported or abs(supply - vdd) > 1e-6:
            raise TrimFailure("the simulator did not take the condition")
        return supply, float(reported[-1].split("=")[1].split()[0])


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--ngspice", required=True, help="front-end deck of the die")
    parser.add_argument("--vref", type=float, default=0.45)
    parser.add_argument("--vdd", type=float, default=1.8)
    parser.add_argument("--reads", type=int, default=1)
    args = parser.parse_args(argv)
    with open(args.ngspice) as handle:
        device = NgspiceDevice(handle.read(), args.vdd)
    lsb = args.vdd / 1024
    try:
        word, residual = trim(device, args.vref, lsb, args.reads)
    except (TrimFailure, ReadError) as failure:
        print(f"trim failed: {failure}")
        return 1
    print(f"trim word = {word}")
    print(f"residual = {residual * 1e3:.3f} mV ({residual / lsb:+.3f} LSB)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
