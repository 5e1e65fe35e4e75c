import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
import transitions  # noqa: E402

IDEAL = ROOT / "tests" / "cases" / "model_ideal.params"


def threshold(at, runs=None):
    def decide(position):
        if runs is not None:
            runs.append(position)
        return position >= at
    return decide


# BISECTION

@pytest.mark.parametrize("at", [33.0, 33.3, 32.52, 33.49])
def test_known_transition_found_to_the_resolution(at):
    low, high = transitions.bisect(threshold(at), 32.5, 33.5, 1 / 16)
    assert low < at <= high
    assert high - low <= 1 / 16


@pytest.mark.parametrize("at", [31.8, 34.2])
def test_transition_outside_the_first_bracket_from_either_side(at):
    runs = []
    low, high = transitions.bisect(threshold(at, runs), 32.5, 33.5, 1 / 16)
    assert low < at <= high and high - low <= 1 / 16
    assert min(runs) < 32.5 if at < 32.5 else max(runs) > 33.5


def test_the_finer_resolution_takes_more_steps():
    coarse, fine = [], []
    transitions.bisect(threshold(33.3, coarse), 32.5, 33.5, 1 / 4)
    transitions.bisect(threshold(33.3, fine), 32.5, 33.5, 1 / 16)
    assert len(coarse) == 4 and len(fine) == 6


@pytest.mark.parametrize("decide", [lambda p: True, lambda p: False])
def test_a_decision_always_high_or_low_fails(decide):
    with pytest.raises(transitions.SearchError):
        transitions.bisect(decide, 32.5, 33.5, 1 / 16)


def test_a_failed_run_fails_the_search():
    def decide(position):
        return transitions.decision(None if position > 33 else 32, 32)
    with pytest.raises(transitions.SearchError, match="no code"):
        transitions.bisect(decide, 32.5, 33.5, 1 / 16)


def test_decision_of_a_code():
    assert transitions.decision(32, 32) is False
    assert transitions.decision(31, 32) is False
    assert transitions.decision(33, 32) is True
    assert transitions.decision(34, 32) is True
    for far in (28, 37, 0, 511):
        with pytest.raises(transitions.SearchError, match="far"):
            transitions.decision(far, 32)


# TRANSISTOR RUNS

FAKE_SIGNOFF = """#!/bin/sh
# stands in for signoff sim: a run folder whose log reads CODE_READ
while [ $# -gt 0 ]; do
  case "$1" in --out) out=$2; shift;; --at) at=$2; shift;; esac
  shift
done
[ -n "$CODE_READ" ] || exit 1
mkdir -p "$out/spec/convert_deck/typical"
printf '.param vdd=1.8\\n.param vref=0.45\\n' > "$out/spec/convert_deck/typical/run.sp"
printf 'code_expected = 32\\ncode_read = %s\\n' "$CODE_READ" > "$out/spec/convert_deck/typical/run.log"
echo "$at" > "$out/at"
echo "Not a sign-off. Schematic of sar_dac; runs in $out/spec"
"""


@pytest.fixture
def fake_signoff(tmp_path, monkeypatch):
    script = tmp_path / "signoff"
    script.write_text(FAKE_SIGNOFF)
    script.chmod(0o755)
    monkeypatch.setenv("SIGNOFF", str(script))
    return script


def test_transistor_step_reads_the_code_at_the_deck_input(tmp_path, fake_signoff, monkeypatch):
    monkeypatch.setenv("CODE_READ", "33")
    runs = transitions.Transistors(tmp_path, tmp_path / "out", "typical")
    assert runs.code(32.75) == 33
    folder = tmp_path / "out" / "transistors" / "typical_32.750000"
    # the deck's input is at code + 0.5
    assert (folder / "at").read_text().strip() == "code=32.250000"
    assert runs.condition == (1.8, 0.45)
    assert runs.netlists == {"Schematic of sar_dac"}
    assert 'deck = "benches/convert.sp"' in (tmp_path / "out" / "transitions.toml").read_text()


def test_transistor_step_without_a_run_fails(tmp_path, fake_signoff, monkeypatch):
    monkeypatch.delenv("CODE_READ", raising=False)
    runs = transitions.Transistors(tmp_path, tmp_path / "out", "typical")
    with pytest.raises(transitions.SearchError, match="0 runs"):
        runs.code(32.75)


def test_unfinished_conversion_reads_no_code(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("code_expected = 32\ndecisions: le fell 7 times before the read, not 9\n")
    assert transitions.read_code(log) is None
    assert transitions.read_code(tmp_path / "absent.log") is None
    log.write_text("code_read = 32\ncode_read = 33\n")
    assert transitions.read_code(log) == 33


def test_model_starts_where_the_convert_deck_does():
    deck = (ROOT / transitions.DECK).read_text()
    assert ".param x_far={(code < 256)*vdd/2}" in deck
    assert transitions.far_start(255.9, 1.8) == 0.9
    assert transitions.far_start(256.5, 1.8) == 0.0


# MODEL

def test_quiet_params_zero_the_noise(tmp_path):
    source = tmp_path / "noisy.params"
    source.write_text(IDEAL.read_text().replace("noise_v = 0", "noise_v = 0.00011"))
    quiet = transitions.quiet_params(source, tmp_path / "quiet.params")
    assert "noise_v = 0\n" in quiet.read_text() and "0.00011" not in quiet.read_text()
    source.write_text("vdd = 1.8\n")
    with pytest.raises(transitions.SearchError, match="noise_v"):
        transitions.quiet_params(source, tmp_path / "quiet.params")


@pytest.mark.skipif(shutil.which("iverilog") is None, reason="needs Icarus")
@pytest.mark.parametrize("lower", [32, 480])
def test_ideal_model_turns_at_the_ideal_input(tmp_path, lower):
    model = transitions.Model(IDEAL, tmp_path)
    low, high = transitions.search(lower, model.code, 1 / 64, [], "model")
    # at the ideal input itself X equals vref to rounding, read either way
    assert low <= lower + 1 <= high and high - low <= 1 / 64


# RECORD

def table_of(differences):
    results = {}
    for index, difference in enumerate(differences):
        lower = transitions.TRANSITIONS[index]
        results[(lower, "transistors")] = (lower + 1 + difference, lower + 1 + difference + 0.0625)
        results[(lower, "model")] = (lower + 1, lower + 1.0625)
    chosen = transitions.TRANSITIONS[:len(differences)]
    return transitions.rows(chosen, results, {}, 1.8, 0.45)


@pytest.mark.parametrize("differences, picked", [([0.2, -0.4], -0.4), ([-0.4, 0.2], -0.4),
                                                 ([0.1, 0.3, -0.25], 0.3), ([-0.25, 0.3, 0.1], 0.3)])
def test_worst_difference_in_either_order(differences, picked):
    assert transitions.worst(table_of(differences))["difference"] == pytest.approx(picked)


def test_rows_give_volts_and_lsb():
    row = table_of([0.25])[0]
    assert row["transistors"] == pytest.approx(33.28125)
    assert row["model"] == pytest.approx(33.03125)
    assert row["transistors_v"] == pytest.approx(0.45 - 0.45 + 33.28125 * 1.8 / 1024)
    assert row["difference"] == pytest.approx(0.25) and row["met"]


def test_a_miss_is_printed_as_a_miss():
    table = table_of([0.1, -0.6])
    text = transitions.record_text(table, "typical", 1.8, "abc1234", [], 1 / 16, 1 / 64, 12, 60.0)
    assert "| 127 to 128 |" in text and "| -0.600 | miss |" in text
    assert "Worst difference: -0.600 LSB at 127 to 128, a miss." in text
    assert text.splitlines()[0].startswith("<!-- Generated by tools/transitions.py")


def test_record_names_the_commit_the_runs_started_at():
    table = table_of([0.1])
    text = transitions.record_text(table, "typical", 1.8, "abc1234", [], 1 / 16, 1 / 64, 6, 30.0,
                                   started="0123456")
    assert "- Commit: abc1234, no uncommitted changes; the runs started at 0123456" in text
    same = transitions.record_text(table, "typical", 1.8, "abc1234", [], 1 / 16, 1 / 64, 6, 30.0,
                                   started="abc1234")
    assert "started at" not in same


def test_record_names_the_netlists():
    assert transitions.netlist_words({"Configured netlists"}, ["sar_dac", "sar_core"]) == \
        "sar_dac, sar_core from their extracted layouts, the other blocks from their schematics"
    words = transitions.netlist_words({"Schematic of sar_switch, sar_dac"}, ["sar_dac"])
    assert "Schematic of sar_switch, sar_dac" in words
    assert "sar_core" in transitions.drawn_cells()


def test_a_failed_side_is_a_miss():
    results = {(32, "transistors"): (33.0, 33.0625)}
    table = transitions.rows([32], results, {(32, "model"): "the run gave no code"}, 1.8, 0.45)
    assert transitions.worst(table)["difference"] is None
    text = transitions.record_text(table, "typical", 1.8, "abc1234", [], 1 / 16, 1 / 64, 6, 30.0)
    assert "failed: the run gave no code" in text and "a miss" in text


# END TO END
# A stand-in for signoff sim: the model bench leaves the ideal parameters, and the convert
# deck reads floor(input + SHIFT), so the transistors turn SHIFT LSB before the ideal model.
FAKE_SIM = """#!/usr/bin/env python3
import math, os, re, shutil, sys
args = sys.argv[1:]
out = args[args.index("--out") + 1]
if "model" in args:
    folder = os.path.join(out, "spec", "model", "typical")
    os.makedirs(folder)
    shutil.copy(os.environ["IDEAL"], os.path.join(folder, "model.params"))
    sys.exit(0)
position = float(args[args.index("--at") + 1].split("=")[1]) + 0.5
folder = os.path.join(out, "spec", "convert_deck", "typical")
os.makedirs(folder)
open(os.path.join(folder, "run.sp"), "w").write(".param vdd=1.8\\n.param vref=0.45\\n")
code = math.floor(position + float(os.environ["SHIFT"]))
open(os.path.join(folder, "run.log"), "w").write(f"code_read = {code}\\n")
print(f"Not a sign-off. Configured netlists; runs in {out}/spec")
"""


@pytest.mark.skipif(shutil.which("iverilog") is None, reason="needs Icarus")
@pytest.mark.parametrize("shift, met", [(0.3, True), (0.7, False)])
def test_command_end_to_end(tmp_path, monkeypatch, capsys, shift, met):
    script = tmp_path / "signoff"
    script.write_text(FAKE_SIM)
    script.chmod(0o755)
    monkeypatch.setenv("SIGNOFF", str(script))
    monkeypatch.setenv("IDEAL", str(IDEAL))
    monkeypatch.setenv("SHIFT", str(shift))
    out = tmp_path / "out"
    doc = tmp_path / "transitions.md"
    status = transitions.main(["--only", "32", "--out", str(out), "--doc", str(doc), "--jobs", "1"])
    text = doc.read_text()
    assert status == (0 if met else 1)
    row = next(line for line in text.splitlines() if line.startswith("| 32 to 33 |"))
    cells = [cell.strip() for cell in row.strip("|").split("|")]
    assert float(cells[2]) == pytest.approx(33 - shift, abs=1 / 32)
    assert float(cells[4]) == pytest.approx(33, abs=1 / 64)
    assert float(cells[5]) == pytest.approx(-shift, abs=1 / 32 + 1 / 64)
    assert cells[6] == ("yes" if met else "miss")
    assert (out / "steps.csv").is_file() and (out / "transitions.json").is_file()


def test_a_garbled_model_parameter_file_fails(tmp_path, capsys):
    garbled = tmp_path / "garbled.params"
    garbled.write_text(IDEAL.read_text().replace("vdd = 1.8", "vdd = one"))
    status = transitions.main(["--only", "32", "--model-params", str(garbled), "--out", str(tmp_path / "out"),
                               "--doc", str(tmp_path / "t.md")])
    assert status == 1 and not (tmp_path / "t.md").exists()
    assert "transitions:" in capsys.readouterr().out
