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
