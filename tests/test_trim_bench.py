import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
sys.path.insert(0, str(Path(__file__).resolve().parent))

import trim  # noqa: E402
import trim_bench  # noqa: E402
from test_trim import LSB, STEP, VREF, MisreadPoint, PlantedDie  # noqa: E402


def figures(text):
    values = {}
    for line in text.splitlines():
        name, sep, value = line.partition(" = ")
        if sep:
            values[name] = float(value)
    return values


def run_trim(monkeypatch, capsys, die, corner="typical"):
    die.runs, die.early, die.rereads = 0, 0, 0
    die.condition = lambda vdd, temp: (vdd, temp)
    original = die.read

    def counted(count):
        die.runs += 1
        return original(count)

    die.read = counted
    monkeypatch.setattr(trim_bench, "front_end_deck", lambda *lines: "")
    monkeypatch.setattr(trim_bench.procedure, "NgspiceDevice", lambda *args, **kwargs: die)
    vdd, temp, process = {"typical": ("1.8", "27", "tt"), "fast": ("1.98", "70", "ff")}[corner]
    monkeypatch.setenv("SIGNOFF_VDD", vdd)
    monkeypatch.setenv("SIGNOFF_TEMP", temp)
    monkeypatch.setenv("SIGNOFF_PROCESS", process)
    trim_bench.run_trim(VREF)
    return figures(capsys.readouterr().out)


@pytest.mark.parametrize("offset", [-3.2e-3, 0.4e-3, 5.3e-3, 21.7e-3])
def test_trimmed_offset_known_answer(monkeypatch, capsys, offset):
    out = run_trim(monkeypatch, capsys, PlantedDie(offset))
    word = round(offset / STEP)
    assert out["trim_passed"] == 1 and out["trim_word"] == word
    assert abs(out["offset_untrimmed_mv"] - offset * 1e3) < 0.2
    assert abs(out["offset_trimmed_mv"] - (offset - word * STEP) * 1e3) < 0.2
    assert abs(out["offset_trimmed_lsb"] - abs(offset - word * STEP) / LSB) < 0.11


def test_out_of_range_die_fails_the_row(monkeypatch, capsys):
    out = run_trim(monkeypatch, capsys, PlantedDie(45e-3))
    assert out["trim_passed"] == 0
    assert out["offset_trimmed_lsb"] > 1


def test_review_misread_fails_the_row(monkeypatch, capsys):
    out = run_trim(monkeypatch, capsys, MisreadPoint(1.6e-3, 0, VREF, (-8, VREF)))
    assert out["trim_passed"] == 0
    assert out["offset_trimmed_lsb"] > 1


def test_corner_offset_follows_the_drift(monkeypatch, capsys):
    class DriftingDie(PlantedDie):
        def condition(self, vdd, temp):
            if (vdd, temp) != (1.8, 27.0):
                self.offset = 4.5e-3
            return vdd, temp

    die = DriftingDie(4.0e-3)
    die.runs = die.early = die.rereads = 0
    monkeypatch.setattr(trim_bench, "front_end_deck", lambda *lines: "")
    monkeypatch.setattr(trim_bench.procedure, "NgspiceDevice", lambda *args, **kwargs: die)
    monkeypatch.setenv("SIGNOFF_VDD", "1.98")
    monkeypatch.setenv("SIGNOFF_TEMP", "70")
    monkeypatch.setenv("SIGNOFF_PROCESS", "ff")
    trim_bench.run_trim(VREF)
    out = figures(capsys.readouterr().out)
    assert out["trim_word"] == 2 and out["corner_condition_vdd"] == 1.98
    assert abs(out["offset_trimmed_mv"] - (4.5e-3 - 2 * STEP) * 1e3) < 0.1
    assert abs(out["offset_trimmed_lsb"] - abs(4.5e-3 - 2 * STEP) / (1.98 / 1024)) < 0.06


def test_nominal_word_of_the_committed_deck():
    assert trim_bench.nominal_word() == -2


@pytest.mark.parametrize("text", ["* no word here\n", ".param trim_word=-2\n.param trim_word=3\n",
                                  ".param trim_word=minus two\n"])
def test_nominal_word_missing_or_garbled_fails(tmp_path, text):
    path = tmp_path / "trim_word.cir"
    path.write_text(text)
    with pytest.raises(ValueError):
        trim_bench.nominal_word(path)


def test_nominal_word_reads_either_sign(tmp_path):
    path = tmp_path / "trim_word.cir"
    path.write_text("* word\n.param trim_word=7\n")
    assert trim_bench.nominal_word(path) == 7
