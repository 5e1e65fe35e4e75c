"""Run times for the README, from the files of each run folder."""

import os
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))

import results_table  # noqa: E402


def make_run(folder, start, end):
    folder.mkdir(parents=True)
    for name, stamp in (("run.sp", start), ("run.log", end)):
        path = folder / name
        path.write_text("x")
        os.utime(path, (stamp, stamp))


def test_minutes_known_answer(tmp_path):
    make_run(tmp_path / "spec" / "function" / "typical", 1000, 1000 + 390)
    make_run(tmp_path / "spec" / "convert" / "slow_code_32", 0, 600)
    make_run(tmp_path / "spec" / "convert" / "fast_code_32", 50, 50 + 300)
    rows = results_table.run_times(tmp_path / "spec")
    assert rows["function"] == (1, pytest.approx(6.5), pytest.approx(6.5))
    count, mean, longest = rows["convert"]
    assert count == 2
    assert mean == pytest.approx(7.5)
    assert longest == pytest.approx(10.0)


@pytest.mark.parametrize("first, second", [(600, 300), (300, 600)])
def test_longest_either_order(tmp_path, first, second):
    make_run(tmp_path / "spec" / "convert" / "a", 0, first)
    make_run(tmp_path / "spec" / "convert" / "b", 0, second)
    assert results_table.run_times(tmp_path / "spec")["convert"][2] == pytest.approx(10.0)


def test_unfinished_run_fails(tmp_path):
    folder = tmp_path / "spec" / "power" / "typical"
    folder.mkdir(parents=True)
    (folder / "run.sp").write_text("x")
    with pytest.raises(ValueError):
        results_table.run_times(tmp_path / "spec")


def test_missing_folder_fails(tmp_path):
    with pytest.raises(OSError):
        results_table.run_times(tmp_path / "spec")


def make_report(folder, verdict, table="| Row | Limit |\n|---|---|\n| a | at most 1 |"):
    (folder / "spec").mkdir(parents=True)
    (folder / "spec" / "table.md").write_text(table)
    (folder / "report.json").write_text('{"verdict": "%s"}' % verdict if verdict else "{}")


def test_section_holds_both_tables(tmp_path):
    make_report(tmp_path / "models", "OPEN")
    make_report(tmp_path / "core", "PASS", "| Row | Limit |\n|---|---|\n| core | at most 600 |")
    text = results_table.section(tmp_path / "models", tmp_path / "core", "abc1234", "2026-12-25")
    assert "commit abc1234, 2026-12-25: verdict SIGNOFF OPEN" in text
    assert "SIGNOFF PASS" in text and "| core | at most 600 |" in text


def test_missing_verdict_fails(tmp_path):
    make_report(tmp_path / "models", "OPEN")
    make_report(tmp_path / "core", None)
    with pytest.raises(ValueError):
        results_table.section(tmp_path / "models", tmp_path / "core", "abc1234", "2026-12-25")


def test_garbled_table_fails(tmp_path):
    make_report(tmp_path / "models", "OPEN", "no table")
    make_report(tmp_path / "core", "PASS")
    with pytest.raises(ValueError):
        results_table.section(tmp_path / "models", tmp_path / "core", "abc1234", "2026-12-25")
