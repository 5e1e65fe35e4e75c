#!/usr/bin/env python3
"""Offset trim of the caudal-sar comparator, as the production tester runs it."""

import argparse
import math
import sys

WORD_MIN, WORD_MAX = -16, 15
# Nominal offset step between adjacent words (V), for the bracket check and the search's guess.
NOMINAL_STEP = 2.43e-3
# Trip points of the two words around vref must lie this many nominal steps apart.
GAP_MIN, GAP_MAX = 0.5, 2.0

# TESTER DEFAULTS
# The guard is sized from the read noise (V rms; the extracted core's .noise estimate is 93 to
# 143 uV over the corners): its reads sit three times that outside the last interval, where a
# majority of three misreads fewer than once in 10^5. At two resolutions (40 uV) they sat
# inside the noise and failed most good dies.
READ_NOISE = 150e-6
GUARD_SIGMAS = 3.0
RESOLUTION = 50e-6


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


def trip_point(device, word, low, high, resolution, reads=3, guard=None, widen=0):
    """Input (V) where the decision turns from 0 to 1, bisected between low and high.

    Both ends are read. An end on the wrong side moves the window out by its own width, up
    to `widen` times, with the old end as the new window's other end. A misread in the
    bisection leaves the last interval away from the trip, so the points `guard` (default
    two resolutions) outside it are read as well and must agree.
    """
    guard = 2 * resolution if guard is None else guard
    device.set_trim(word)
    low_high, high_high = decision(device, low, reads), decision(device, high, reads)
    for _ in range(widen):
        width = high - low
        if low_high and high_high:
            low, high = low - width, low
            low_high = decision(device, low, reads)
        elif not low_high and not high_high:
            low, high = high, high + width
            high_high = decision(device, high, reads)
        else:
            break
    if low_high or not high_high:
        raise TrimFailure(f"word {word}: trip point not between {low:.5f} and {high:.5f} V", word)
    start_low, start_high = low, high
    while high - low > resolution * (1 + 1e-9):
        middle = 0.5 * (low + high)
        if decision(device, middle, reads):
            high = middle
        else:
            low = middle
    below, above = low - guard, high + guard
    if guard > 0 and ((below > start_low and decision(device, below, reads)) or
                      (above < start_high and not decision(device, above, reads))):
        raise TrimFailure(f"word {word}: decisions around {low:.5f} V disagree", word)
    return 0.5 * (low + high)


def trip_near(device, word, guess, span, resolution, reads=3, widen=4, guard=None):
    """trip_point in guess +- span, moved out a few times when the guess was off."""
    return trip_point(device, word, guess - span, guess + span, resolution, reads, guard, widen)


# WORD SEARCH

def first_word_high(device, vref, reads=3, guess=None):
    """Lowest word whose decision at vin = vref is 1 (the trip point has gone below vref).

    Each word is decided by a majority of `reads` reads. With a guess the search steps out
    from it in doubling strides, else it bisects the whole range.
    """
    decided = {}

    def high(word):
        if word not in decided:
            device.set_trim(word)
            device.set_input(vref)
            decided[word] = decide(device.read(reads), reads)
        return decided[word]

    if guess is None:
        low, top = WORD_MIN, WORD_MAX + 1
    else:
        start = min(max(int(guess), WORD_MIN), WORD_MAX)
        stride = 1
        if high(start):
            top, low = start, start - 1
            while low >= WORD_MIN and high(low):
                top, low = low, max(low - 2 * stride, WORD_MIN - 1)
                stride *= 2
            low += 1
        else:
            low, top = start + 1, start + 1
            while top <= WORD_MAX and not high(top):
                low, top = top + 1, min(top + 2 * stride, WORD_MAX + 1)
                stride *= 2
    while low < top:
        middle = (low + top) // 2
        if high(middle):
            top = middle
        else:
            low = middle + 1
    if low == WORD_MIN and high(WORD_MIN):
        raise TrimFailure("decision is 1 at word -16: offset beyond the negative end of the range",
                          WORD_MIN)
    if low > WORD_MAX:
        raise TrimFailure("decision is 0 at word +15: offset beyond the positive end of the range",
                          WORD_MAX)
    return low


def bracket(device, vref, upper, step, resolution, reads=3, guard=None, center=None,
            window=0.3e-3):
    """Trip points of words upper - 1 and upper, which must lie either side of vref and
    0.5 to 2 nominal steps apart.

    `center`, word 0's trip point if already measured, narrows each window to `window`
    either side of the word's expected trip; the whole window is searched when the trip is
    not there.
    """
    # Each window reaches past vref, so a word misread at vref in the search is found here
    # on the wrong side; no bisection point falls on vref itself.
    windows = ((upper - 1, vref - GAP_MIN * step, vref + GAP_MAX * step),
               (upper, vref - GAP_MAX * step, vref + GAP_MIN * step))
    trips = []
    for word, low, high in windows:
        trip = None
        if center is not None:
            expected = center - word * step
            narrow = max(low, expected - window), min(high, expected + window)
            if narrow[1] - narrow[0] > resolution:
                try:
                    trip = trip_point(device, word, *narrow, resolution, reads, guard)
                except TrimFailure:
                    pass
        if trip is None:
            trip = trip_point(device, word, low, high, resolution, reads, guard)
        trips.append(trip)
    above, below = trips
    # A trip within the guard of vref counts as bracketing it: reads there are uncertain.
    margin = 2 * resolution if guard is None else guard
    if not (below < vref + margin and above > vref - margin):
        raise TrimFailure(f"words {upper - 1} and {upper}: trip points {above - vref:+.5f} and "
                          f"{below - vref:+.5f} V from vref do not bracket it", upper)
    gap = above - below
    if not GAP_MIN * step <= gap <= GAP_MAX * step:
        raise TrimFailure(f"words {upper - 1} and {upper}: trip points {gap * 1e3:.3f} mV apart, "
                          f"outside {GAP_MIN:g} to {GAP_MAX:g} steps", upper)
    return above, below


def trim(device, vref, lsb, reads=3, resolution=RESOLUTION, step=NOMINAL_STEP, center=None,
         retries=1, guard=None, window=0.3e-3, noise=READ_NOISE):
    """Returns (word, residual in V): the better of the two words around the sign change.

    `center`, word 0's trip point if already measured, gives the search its first word and
    the bracket its windows. A search whose bracket fails its check is run once more over
    the whole range and windows; a die beyond either end of the range, or left with more
    than 1 LSB, fails. The guard defaults to GUARD_SIGMAS times the read noise `noise`
    (V rms), and to no less than two resolutions.
    """
    if guard is None:
        guard = max(GUARD_SIGMAS * noise, 2 * resolution)
    guess = None if center is None else int(math.floor((center - vref) / step)) + 1
    failure = None
    for attempt in range(retries + 1):
        try:
            first = attempt == 0
            upper = first_word_high(device, vref, reads, guess if first else None)
            above, below = bracket(device, vref, upper, step, resolution, reads, guard,
                                   center if first else None, window)
            break
        except TrimFailure as error:
            failure = error
    else:
        raise TrimFailure(f"{failure} (after {retries + 1} searches)", failure.word)
    candidates = sorted([(above - vref, upper - 1), (vref - below, upper)])
    distance, word = candidates[0]
    residual = above - vref if word == upper - 1 else below - vref
    device.set_trim(word)
    if distance > lsb:
        raise TrimFailure(f"residual {residual * 1e3:.3f} mV at word {word} exceeds 1 LSB", word)
    return word, residual


# SWEEP

def sweep(device, vref, resolution=40e-6, span=0.15e-3, reads=1, step_guess=NOMINAL_STEP,
          first_span=3e-3):
    """Trip point (V, relative to vref) of every word, from -16 up.

    Each word's search is centred on the trip that the last two steps predict, so a narrow
    span does; it widens when the prediction was off.
    """
    trips = {}
    steps = []
    for word in range(WORD_MIN, WORD_MAX + 1):
        if word == WORD_MIN:
            trip = trip_near(device, word, vref - word * step_guess, first_span, resolution,
                             reads, widen=5, guard=0)
        else:
            step = steps[-1] if steps else step_guess
            growth = steps[-1] - steps[-2] if len(steps) > 1 else 0.0
            trip = trip_near(device, word, last - step - growth, span, resolution, reads,
                             guard=0)
            steps.append(last - trip)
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

    read_at = 2.5e-6
    step = "10n"
    reread_step = "2n"

    # An input equal to the deck's vref to the last digit left the simulated comparator
    # undecided through the whole window, with dec at its operating-point value
    # (doc/failures/front-end-input-tie.md): such an input is read 1 uV higher.
    tie_offset = 1e-6

    def __init__(self, deck_text, vdd, log_path=None, temp=None, max_step="20n", vref=None):
        """`vdd` and `temp` are the condition that the deck sets, `vref` its {vref}.

        With the sampling ramp's corners (benches/front_end.cir) a 20 ns step limit agreed with
        a 1 ns reference within 0.06 mV and 10 ns within 0.01 mV, but 20 ns leaves decisions
        that flip back and forth over up to 0.12 mV of vin near some trips
        (doc/failures/front-end-sampling-edge-step.md); 50 ns moved trips by 0.28 mV.
        """
        from ngspice_session import Session
        self.vref = vref
        self.max_step = max_step
        self.vdd = vdd
        self._condition = (vdd, temp)
        # The drawn core's extracted netlist is flat: xcmp/set_n is the net xcmp_set_n.
        self.latch = "xcore.xcmp_" if "xcmp_set_n" in deck_text else "xcore.xcmp."
        self.session = Session(deck_text, log_path)
        self.runs = 0
        self.early = 0
        self.rereads = 0
        self._watch()

    def _watch(self):
        """Stop a read once the output latch has taken the window's decision.

        The latch's set (or reset) input is low only while le is high and the comparator has
        decided; dec has then settled and keeps its value to the end of the window.
        """
        self.session.command("delete all")
        half, high, low = 0.5 * self.vdd, 0.9 * self.vdd, 0.1 * self.vdd
        latch = self.latch
        self.session.command(f"stop when v({latch}set_n) < {half} when v(dec) > {high}")
        self.session.command(f"stop when v({latch}reset_n) < {half} when v(dec) < {low}")

    def set_trim(self, word):
        for name, bit in zip(("vtrim4", "vtrim3", "vtrim2", "vtrim1", "vtrim0"), word_bits(word)):
            self.session.command(f"alter {name} dc={bit * self.vdd}")

    def set_input(self, volts):
        if self.vref is not None and abs(volts - self.vref) < 1e-9:
            volts = self.vref + self.tie_offset
        self.session.command(f"alter vvin dc={volts:.9f}")

    def read(self, count):
        # The simulated die has no noise, so repeated reads of one input are the same
        # transient: it is run once and its decision counted `count` times.
        decided, value = self._transient(self.max_step)
        if not decided:
            # Long steps can hold the latch on its balance point through the whole window
            # (doc/failures/front-end-undecided-window.md): read again at a 2 ns limit.
            self.rereads += 1
            decided, value = self._transient(self.reread_step)
        if decided:
            self.early += 1
        return [value] * count

    def _transient(self, max_step):
        self.session.command(f"tran {self.step} {self.read_at} 0 {max_step}")
        self.runs += 1
        end = self.session.vector("time")[-1]
        trace = self.session.vector("dec")
        self.session.command("destroy all")
        return end < self.read_at * (1 - 1e-6), 1 if trace[-1] > 0.5 * self.vdd else 0

    def condition(self, vdd, temp):
        """Supply and temperature for the reads that follow, checked from the simulator.

        The deck is loaded at its first condition; only a change resets the circuit.
        """
        if (vdd, temp) != self._condition:
            self.session.command(f"alterparam vdd={vdd}")
            self.session.command("reset")
            self.session.command(f"option temp={temp}")
        self.vdd = vdd
        self._condition = (vdd, temp)
        self.session.command("op")
        supply = self.session.vector("vdd_fe")[0]
        reported = [line for line in self.session.lines if "Doing analysis at TEMP" in line]
        self.session.command("destroy all")
        if not reported or abs(supply - vdd) > 1e-6:
            raise TrimFailure("the simulator did not take the condition")
        self._watch()
        return supply, float(reported[-1].split("=")[1].split()[0])


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--ngspice", required=True, help="front-end deck of the die")
    parser.add_argument("--vref", type=float, default=0.45)
    parser.add_argument("--vdd", type=float, default=1.8)
    parser.add_argument("--reads", type=int, default=3)
    parser.add_argument("--noise", type=float, default=READ_NOISE,
                        help="comparator read noise, V rms (.noise estimate); sizes the guard")
    parser.add_argument("--resolution", type=float, default=RESOLUTION)
    args = parser.parse_args(argv)
    with open(args.ngspice) as handle:
        device = NgspiceDevice(handle.read(), args.vdd, vref=args.vref)
    lsb = args.vdd / 1024
    try:
        word, residual = trim(device, args.vref, lsb, args.reads, args.resolution,
                              noise=args.noise)
    except (TrimFailure, ReadError) as failure:
        print(f"trim failed: {failure}")
        return 1
    print(f"trim word = {word}")
    print(f"residual = {residual * 1e3:.3f} mV ({residual / lsb:+.3f} LSB)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
