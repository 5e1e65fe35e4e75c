import random
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))

import trim  # noqa: E402

VREF = 0.45
LSB = 1.8 / 1024
STEP = 2.4e-3


class PlantedDie(trim.Device):
    """A comparator whose trip point is offset - word*step, read without noise."""

    def __init__(self, offset, step=STEP, steps=None):
        self.offset = offset
        self.steps = steps
        self.step = step
        self.word = 0
        self.volts = None
        self.reads = 0

    def trip(self, word):
        if self.steps is None:
            return self.offset - word * self.step
        return self.offset - sum(self.steps[:word + 16]) + sum(self.steps[:16])

    def set_trim(self, word):
        trim.word_bits(word)
        self.word = word

    def set_input(self, volts):
        self.volts = volts

    def read(self, count):
        self.reads += count
        return [1 if self.volts - VREF > self.trip(self.word) else 0] * count


class MissingReading(PlantedDie):
    def read(self, count):
        return []


class GarbledReading(PlantedDie):
    def read(self, count):
        return ["1?"] * count


# PLANTED OFFSETS INSIDE THE RANGE

@pytest.mark.parametrize("offset", [20e-3, -20e-3, 0.7e-3, -33e-3, 35e-3])
def test_offset_found(offset):
    die = PlantedDie(offset)
    word, residual = trim.trim(die, VREF, LSB)
    assert abs(residual) <= STEP / 2 + 30e-6
    assert abs(offset - word * STEP - residual) < 30e-6
    assert word == round(offset / STEP)


def test_word_direction():
    # A positive offset needs a positive word, which lowers the trip point.
    word, _ = trim.trim(PlantedDie(+12e-3), VREF, LSB)
    assert word == 5
    word, _ = trim.trim(PlantedDie(-12e-3), VREF, LSB)
    assert word == -5


# OUT OF RANGE

def test_beyond_positive_end_fails():
    reach = 15 * STEP
    with pytest.raises(trim.TrimFailure) as failure:
        trim.trim(PlantedDie(reach + 5e-3), VREF, LSB)
    assert failure.value.word == 15


def test_beyond_negative_end_fails():
    reach = 16 * STEP
    with pytest.raises(trim.TrimFailure) as failure:
        trim.trim(PlantedDie(-(reach + 5e-3)), VREF, LSB)
    assert failure.value.word == -16


def test_residual_over_one_lsb_fails():
    # Steps of 4 mV leave up to 2 mV, more than one LSB, at some offsets.
    with pytest.raises(trim.TrimFailure):
        trim.trim(PlantedDie(2.0e-3 + 3 * 4e-3, step=4e-3), VREF, LSB)


# BAD READINGS

def test_missing_reading_fails():
    with pytest.raises(trim.ReadError):
        trim.trim(MissingReading(0.0), VREF, LSB)


def test_garbled_reading_fails():
    with pytest.raises(trim.ReadError):
        trim.trim(GarbledReading(0.0), VREF, LSB)


@pytest.mark.parametrize("readings", [None, [], [1, 0], [2], [True], [0.5]])
def test_decide_rejects(readings):
    with pytest.raises(trim.ReadError):
        trim.decide(readings, 2 if readings == [1, 0] else 1)


def test_decide_majority():
    assert trim.decide([1, 1, 0], 3) is True
    assert trim.decide([0, 1, 0], 3) is False


# TRIP POINT AND SWEEP

def test_trip_point_known_answer():
    die = PlantedDie(3.0e-3)
    trip = trim.trip_point(die, 0, VREF - 8e-3, VREF + 8e-3, 10e-6)
    assert abs(trip - (VREF + 3.0e-3)) < 10e-6
    trip = trim.trip_point(die, 2, VREF - 8e-3, VREF + 8e-3, 10e-6)
    assert abs(trip - (VREF + 3.0e-3 - 2 * STEP)) < 10e-6


def test_trip_point_reads_both_ends():
    die = PlantedDie(3.0e-3)
    seen = []
    original = die.set_input
    die.set_input = lambda volts: (seen.append(volts), original(volts))
    trim.trip_point(die, 0, VREF - 8e-3, VREF + 8e-3, 100e-6)
    assert seen[:2] == [VREF - 8e-3, VREF + 8e-3]


def test_trip_point_outside_bracket_fails():
    with pytest.raises(trim.TrimFailure):
        trim.trip_point(PlantedDie(9e-3), 0, VREF - 4e-3, VREF + 4e-3, 10e-6)


def test_sweep_step_and_range_known_answer():
    die = PlantedDie(1e-3)
    step_max, reach, reversed_steps = trim.step_and_range(trim.sweep(die, VREF))
    assert abs(step_max - STEP) < 50e-6
    assert abs(reach - 15 * STEP) < 50e-6
    assert reversed_steps == 0


@pytest.mark.parametrize("where", [0, 30])
def test_largest_step_found_at_either_end(where):
    steps = [STEP] * 31
    steps[where] = 3.1e-3
    die = PlantedDie(0.0, steps=steps)
    step_max, _, _ = trim.step_and_range(trim.sweep(die, VREF))
    assert abs(step_max - 3.1e-3) < 50e-6


@pytest.mark.parametrize("negative_step, positive_step, expected", [
    (2.0e-3, 2.5e-3, 32e-3),
    (2.5e-3, 2.0e-3, 30e-3),
])
def test_range_takes_smaller_side_both_orders(negative_step, positive_step, expected):
    trips = {word: -word * (negative_step if word < 0 else positive_step)
             for word in range(-16, 16)}
    _, reach, _ = trim.step_and_range(trips)
    assert abs(reach - expected) < 1e-9


def test_reversed_step_counted():
    trips = {word: -word * STEP for word in range(-16, 16)}
    trips[3] = trips[2] + 0.1e-3
    _, _, reversed_steps = trim.step_and_range(trips)
    assert reversed_steps == 1


def test_sweep_must_hold_every_word():
    with pytest.raises(ValueError):
        trim.step_and_range({0: 0.0, 1: -STEP})


def test_word_bits_twos_complement():
    assert trim.word_bits(-16) == [1, 0, 0, 0, 0]
    assert trim.word_bits(15) == [0, 1, 1, 1, 1]
    assert trim.word_bits(-1) == [1, 1, 1, 1, 1]
    with pytest.raises(ValueError):
        trim.word_bits(16)


# MISREADS

class LoggedDie(PlantedDie):
    """Records every read as (word, input, true decision)."""

    def __init__(self, offset, **kwargs):
        super().__init__(offset, **kwargs)
        self.log = []

    def truth(self):
        return 1 if self.volts - VREF > self.trip(self.word) else 0

    def read(self, count):
        self.log.append((self.word, self.volts, self.truth()))
        return super().read(count)


class OneMisread(LoggedDie):
    """Reads one conversion of read call `index` as 1 where the die decides 0."""

    def __init__(self, offset, index):
        super().__init__(offset)
        self.index = index

    def read(self, count):
        readings = super().read(count)
        if len(self.log) - 1 == self.index and readings[0] == 0:
            readings[0] = 1
        return readings


class MisreadPoint(LoggedDie):
    """Reads 1 every time at given words and inputs where the die decides 0, as a simulator
    misread repeats."""

    def __init__(self, offset, word, volts, *more):
        super().__init__(offset)
        self.points = {(word, volts), *more}

    def read(self, count):
        readings = super().read(count)
        if (self.word, self.volts) in self.points:
            return [1] * count
        return readings


def clean_run(offset):
    die = LoggedDie(offset)
    word, _ = trim.trim(die, VREF, LSB)
    return word, die.log


@pytest.mark.parametrize("offset", [1.3e-3, -11.0e-3, 6.1e-3, 0.09e-3])
def test_single_misread_outvoted(offset):
    word, log = clean_run(offset)
    for index in range(len(log)):
        assert trim.trim(OneMisread(offset, index), VREF, LSB)[0] == word


@pytest.mark.parametrize("offset", [1.3e-3, -11.0e-3, 6.1e-3, 0.09e-3, -3.47e-3])
def test_repeated_misread_right_word_or_failure(offset):
    # Every point the clean search reads as 0, and every word at vref, in turn misread as 1.
    # A misread further below its trip than the guard is caught or outvoted: the right word or
    # a failure. One within the guard moves that trip by as much, like read noise, so a die
    # nearly half a step from both words may take the other, no further from vref than that.
    word, log = clean_run(offset)
    points = {(w, v) for w, v, truth in log if truth == 0}
    points |= {(w, VREF) for w in range(trim.WORD_MIN, trim.WORD_MAX + 1)}
    guard = trim.GUARD_SIGMAS * trim.READ_NOISE
    passes = failures = 0
    for point_word, volts in sorted(points):
        die = MisreadPoint(offset, point_word, volts)
        below = die.trip(point_word) - (volts - VREF)
        if below < 0:
            continue
        try:
            chosen, _ = trim.trim(die, VREF, LSB)
        except trim.TrimFailure:
            failures += 1
            continue
        where = f"misread at word {point_word}, {volts:.6f} V"
        if below > guard + trim.RESOLUTION:
            assert chosen == word, where
        elif chosen != word:
            assert abs(chosen - word) == 1, where
            assert abs(die.trip(chosen)) <= abs(die.trip(word)) + below + trim.RESOLUTION, where
        passes += 1
    assert passes > 0 and failures > 0


def test_review_case_words_0_and_minus_8_misread():
    # Sign change at words 0/+1, words 0 and -8 read 1 at vref: the first cut passed on -8.
    offset = 1.6e-3
    clean = trim.trim(PlantedDie(offset), VREF, LSB)[0]
    assert clean == 1
    die = MisreadPoint(offset, 0, VREF, (-8, VREF))
    try:
        chosen, _ = trim.trim(die, VREF, LSB)
    except trim.TrimFailure:
        return
    assert chosen == clean


# NOISE

class NoisyDie(PlantedDie):
    """Input-referred noise of `rms` volts on every conversion, from a seeded generator."""

    def __init__(self, offset, rms, seed):
        super().__init__(offset)
        self.rms = rms
        self.random = random.Random(seed)

    def read(self, count):
        self.reads += count
        trip = self.trip(self.word)
        return [1 if self.volts - VREF + self.random.gauss(0.0, self.rms) > trip else 0
                for _ in range(count)]


@pytest.mark.parametrize("seed", [1, 2, 3])
def test_noisy_die_trims_within_one_lsb(seed):
    generator = random.Random(100 + seed)
    for _ in range(20):
        offset = generator.uniform(-30e-3, 30e-3)
        die = NoisyDie(offset, 150e-6, seed)
        word, residual = trim.trim(die, VREF, LSB, reads=3, resolution=200e-6)
        assert abs(offset - word * STEP) <= LSB
        assert abs(residual - (offset - word * STEP)) < 0.6e-3


def test_noisy_die_majority_of_three():
    die = NoisyDie(4.0e-3, 150e-6, 7)
    trim.trim(die, VREF, LSB, reads=3, resolution=200e-6)
    assert die.reads % 3 == 0 and die.reads > 0


# DEFAULTS ON NOISY DIES
# 200 seeded good dies a noise level, offsets uniform within +-6 mV, trimmed with no settings
# passed. Fail counts at each level, recorded here; none may pass more than one word off.
DEFAULT_FAILS = {0.0: 0, 110e-6: 0, 150e-6: 0}


def default_trim_counts(rms, dies=200):
    generator = random.Random(500 + round(rms * 1e6))
    failed = far = near = 0
    for index in range(dies):
        offset = generator.uniform(-6e-3, 6e-3)
        die = NoisyDie(offset, rms, 9000 + index)
        right = round(offset / STEP)
        try:
            word, _ = trim.trim(die, VREF, LSB)
        except trim.TrimFailure:
            failed += 1
            continue
        if abs(word - right) > 1:
            far += 1
        elif word != right:
            near += 1
    return failed, far, near


@pytest.mark.parametrize("rms", sorted(DEFAULT_FAILS))
def test_defaults_on_noisy_dies(rms, capsys):
    failed, far, near = default_trim_counts(rms)
    with capsys.disabled():
        print(f"\ntrim defaults, {rms * 1e6:.0f} uV rms read noise, 200 good dies: "
              f"{failed} fail, {far} pass more than one word off, {near} one word off")
    assert far == 0
    assert failed == DEFAULT_FAILS[rms]


def test_default_guard_from_read_noise(monkeypatch):
    seen = []
    original = trim.trip_point

    def recorded(*args, **kwargs):
        seen.append(args[6])
        return original(*args, **kwargs)

    monkeypatch.setattr(trim, "trip_point", recorded)
    trim.trim(PlantedDie(4.0e-3), VREF, LSB)
    assert seen and set(seen) == {3 * 150e-6}
    seen.clear()
    trim.trim(PlantedDie(4.0e-3), VREF, LSB, noise=300e-6)
    assert set(seen) == {900e-6}
    # never closer than two resolutions
    seen.clear()
    trim.trim(PlantedDie(4.0e-3), VREF, LSB, resolution=0.3e-3, noise=50e-6)
    assert set(seen) == {0.6e-3}


def test_command_line_takes_the_defaults(monkeypatch, tmp_path):
    passed = {}

    class Deckless(PlantedDie):
        def __init__(self, text, vdd, vref=None):
            super().__init__(2.0e-3)

    def recorded(device, vref, lsb, reads=3, resolution=None, **kwargs):
        passed.update(reads=reads, resolution=resolution, **kwargs)
        return 1, 0.0

    deck = tmp_path / "deck.cir"
    deck.write_text("* die\n")
    monkeypatch.setattr(trim, "NgspiceDevice", Deckless)
    monkeypatch.setattr(trim, "trim", recorded)
    assert trim.main(["--ngspice", str(deck)]) == 0
    assert passed == {"reads": 3, "resolution": trim.RESOLUTION, "noise": trim.READ_NOISE}
    trim.main(["--ngspice", str(deck), "--noise", "110e-6"])
    assert passed["noise"] == 110e-6


# BRACKET CHECK

class CountedDie(PlantedDie):
    def __init__(self, offset, **kwargs):
        super().__init__(offset, **kwargs)
        self.searches = 0

    def set_input(self, volts):
        super().set_input(volts)

    def set_trim(self, word):
        super().set_trim(word)


def searches_run(monkeypatch):
    count = []
    original = trim.first_word_high

    def counted(*args, **kwargs):
        count.append(1)
        return original(*args, **kwargs)

    monkeypatch.setattr(trim, "first_word_high", counted)
    return count


def test_gap_too_wide_fails_after_one_retry(monkeypatch):
    # Words 2 and 3 lie 2.5 nominal steps apart, around vref.
    steps = [STEP] * 31
    steps[16 + 2] = 2.5 * trim.NOMINAL_STEP
    die = PlantedDie(2 * STEP + 1.25 * trim.NOMINAL_STEP, steps=steps)
    count = searches_run(monkeypatch)
    with pytest.raises(trim.TrimFailure) as failure:
        trim.trim(die, VREF, LSB)
    assert len(count) == 2
    assert "apart" in str(failure.value)


def test_gap_too_narrow_fails_after_one_retry(monkeypatch):
    steps = [STEP] * 31
    steps[16 + 2] = 0.4 * trim.NOMINAL_STEP
    die = PlantedDie(2 * STEP + 0.5e-3, steps=steps)
    count = searches_run(monkeypatch)
    with pytest.raises(trim.TrimFailure):
        trim.trim(die, VREF, LSB)
    assert len(count) == 2


def test_no_bracket_fails_after_one_retry(monkeypatch):
    # Word 3 reads 1 at every input: its trip point is nowhere near vref.
    die = MisreadPoint(3 * STEP - 1.0e-3, 3, None)
    die.read = lambda count, die=die: [1] * count if die.word == 3 else PlantedDie.read(die, count)
    count = searches_run(monkeypatch)
    with pytest.raises(trim.TrimFailure):
        trim.trim(die, VREF, LSB)
    assert len(count) == 2


def test_gap_within_limits_passes(monkeypatch):
    steps = [STEP] * 31
    steps[16 + 2] = 1.9 * trim.NOMINAL_STEP
    die = PlantedDie(2 * STEP + 1.0e-3, steps=steps)
    count = searches_run(monkeypatch)
    word, residual = trim.trim(die, VREF, LSB)
    assert len(count) == 1 and word == 2
    assert abs(residual - 1.0e-3) < 0.2e-3


# WORD SEARCH

@pytest.mark.parametrize("guess", [None, -16, -5, 0, 4, 15])
@pytest.mark.parametrize("offset", [-37e-3, -12.1e-3, 0.3e-3, 8.8e-3, 35.5e-3])
def test_word_search_any_guess(guess, offset):
    die = PlantedDie(offset)
    upper = trim.first_word_high(die, VREF, 3, guess)
    assert die.trip(upper) < 0 < die.trip(upper - 1)


# WINDOWS

def test_trip_near_moves_out_to_the_trip():
    die = PlantedDie(9.0e-3)
    trip = trim.trip_near(die, 0, VREF, 2e-3, 50e-6, widen=4)
    assert abs(trip - (VREF + 9.0e-3)) < 50e-6
    below = trim.trip_near(PlantedDie(-9.0e-3), 0, VREF, 2e-3, 50e-6, widen=4)
    assert abs(below - (VREF - 9.0e-3)) < 50e-6


def test_trip_near_gives_up_past_its_reach():
    with pytest.raises(trim.TrimFailure):
        trim.trip_near(PlantedDie(20e-3), 0, VREF, 2e-3, 50e-6, widen=2)


def test_trip_point_guard_catches_misread_in_bisection():
    # The bisection's first point, 2 mV below the trip, misread as 1 every time.
    die = MisreadPoint(2.0e-3, 0, VREF)
    with pytest.raises(trim.TrimFailure):
        trim.trip_point(die, 0, VREF - 4e-3, VREF + 4e-3, 100e-6)


@pytest.mark.parametrize("offset", [20e-3, -20e-3, 0.7e-3, -33e-3, 35e-3, -3.2e-3])
def test_center_gives_the_same_word(offset):
    die = PlantedDie(offset)
    center = trim.trip_near(die, 0, VREF, 3e-3, 0.375e-3, widen=8, guard=0)
    assert abs(center - (VREF + offset)) < 0.2e-3
    word, residual = trim.trim(die, VREF, LSB, resolution=0.3e-3, center=center)
    assert word == trim.trim(PlantedDie(offset), VREF, LSB)[0]
    assert abs(residual - (offset - word * STEP)) < 0.16e-3


def test_center_off_falls_back_to_whole_window():
    # A centre 2 mV off still finds the word, through the whole windows.
    die = PlantedDie(6.1e-3)
    word, residual = trim.trim(die, VREF, LSB, resolution=0.2e-3, center=VREF + 8.1e-3)
    assert word == 3
    assert abs(residual - (6.1e-3 - 3 * STEP)) < 0.11e-3
