"""Results and run times for the README, from the signoff runs' folders."""

import os
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))

import results_table  # noqa: E402

NAMES = [name for name, _ in results_table.CONFIGS]


def make_run(folder, start, end, cpu_seconds=None):
    folder.mkdir(parents=True)
    log = "run cpu seconds: 1.0\nsome line\n"
    if cpu_seconds is not None:
        log += f"run cpu seconds: {cpu_seconds}\n"
    for name, stamp, text in (("run.sp", start, "x"), ("run.log", end, log)):
        path = folder / name
        path.write_text(text)
        os.utime(path, (stamp, stamp))


def test_cpu_and_wall_known_answer(tmp_path):
    make_run(tmp_path / "spec" / "function" / "typical", 1000, 1000 + 390, 120)
    make_run(tmp_path / "spec" / "convert" / "slow_code_32", 0, 600, 300)
    make_run(tmp_path / "spec" / "convert" / "fast_code_32", 50, 50 + 300, 180)
    rows = results_table.run_times(tmp_path / "spec")
    assert rows["function"][:4] == (1, pytest.approx(2.0), pytest.approx(2.0), pytest.approx(6.5))
    count, mean, most, wall, run = rows["convert"]
    assert count == 2
    assert mean == pytest.approx(4.0)
    assert most == pytest.approx(5.0)
    assert wall == pytest.approx(10.0) and run == "slow_code_32"


@pytest.mark.parametrize("first, second", [(600, 300), (300, 600)])
def test_longest_either_order(tmp_path, first, second):
    make_run(tmp_path / "spec" / "convert" / "a", 0, first, first / 2)
    make_run(tmp_path / "spec" / "convert" / "b", 0, second, second / 2)
    row = results_table.run_times(tmp_path / "spec")["convert"]
    assert row[2] == pytest.approx(5.0)
    assert row[3] == pytest.approx(10.0)
    assert row[4] == ("a" if first > second else "b")


def test_last_cpu_line_counts(tmp_path):
    # a command bench prints the deck's line, then the wrapper's total
    make_run(tmp_path / "run", 0, 60, 600)
    assert results_table.cpu_minutes(tmp_path / "run") == pytest.approx(10.0)


def test_command_bench_log(tmp_path):
    folder = tmp_path / "run"
    folder.mkdir()
    (folder / "command.log").write_text("run cpu seconds: 60\nx = 1\nrun cpu seconds: 90\n")
    assert results_table.cpu_minutes(folder) == pytest.approx(1.5)


def test_run_without_log_fails(tmp_path):
    (tmp_path / "run").mkdir()
    with pytest.raises(ValueError):
        results_table.cpu_minutes(tmp_path / "run")


def test_run_without_cpu_line_fails(tmp_path):
    folder = tmp_path / "spec" / "power" / "typical"
    folder.mkdir(parents=True)
    (folder / "run.sp").write_text("x")
    (folder / "run.log").write_text("avg_uw = 1.0\n")
    with pytest.raises(ValueError):
        results_table.run_times(tmp_path / "spec")


def test_missing_folder_fails(tmp_path):
    with pytest.raises(OSError):
        results_table.run_times(tmp_path / "spec")


def write_times(path, extra=""):
    lines = ["cores 8", "start 1000"]
    lines += [f"config {name} 1000 {1000 + 60 * (k + 2)} 0" for k, name in enumerate(NAMES)]
    lines += ["end 1600"]
    path.write_text("\n".join(lines) + "\n" + extra)


def test_times_known_answer(tmp_path):
    write_times(tmp_path / "times.txt")
    cores, wall, configs = results_table.read_times(tmp_path / "times.txt")
    assert cores == 8
    assert wall == pytest.approx(10.0)
    assert configs[NAMES[0]] == pytest.approx(2.0)
    assert configs[NAMES[-1]] == pytest.approx(len(NAMES) + 1.0)


@pytest.mark.parametrize("text", ["", "cores 8\nstart 1\n", "cores 8\nstart 1\nend 2\nconfig x 1\n",
                                  "cores 8\nstart 1\nend 2\nconfig a 1 2 0\nnoise\n"])
def test_garbled_times_fail(tmp_path, text):
    (tmp_path / "times.txt").write_text(text)
    with pytest.raises(ValueError):
        results_table.read_times(tmp_path / "times.txt")


def make_report(folder, verdict, table="| Row | Limit |\n|---|---|\n| a | at most 1 |"):
    (folder / "spec").mkdir(parents=True)
    (folder / "spec" / "table.md").write_text(table)
    (folder / "report.json").write_text('{"verdict": "%s"}' % verdict if verdict else "{}")


def test_section_holds_every_table(tmp_path):
    for k, name in enumerate(NAMES):
        make_report(tmp_path / name, "OPEN" if k == 0 else "PASS",
                    f"| Row | Limit |\n|---|---|\n| row_{name} | at most {k} |")
    text = results_table.section(tmp_path, "abc1234", "2026-12-25")
    assert "signoff/caudal_sar.toml` at commit abc1234, 2026-12-25: verdict SIGNOFF OPEN" in text
    for name in NAMES:
        assert f"| row_{name} |" in text
        assert f"signoff/{name}.toml" in text
    assert text.startswith(results_table.BEGIN) and text.endswith(results_table.END)


def test_missing_verdict_fails(tmp_path):
    for name in NAMES:
        make_report(tmp_path / name, None if name == NAMES[-1] else "PASS")
    with pytest.raises(ValueError):
        results_table.section(tmp_path, "abc1234", "2026-12-25")


def test_garbled_table_fails(tmp_path):
    for name in NAMES:
        make_report(tmp_path / name, "PASS", "no table" if name == NAMES[1] else
                    "| Row | Limit |\n|---|---|\n| a | at most 1 |")
    with pytest.raises(ValueError):
        results_table.section(tmp_path, "abc1234", "2026-12-25")


def test_time_section_names_the_chain(tmp_path):
    runs = tmp_path / "runs"
    for name in NAMES:
        make_run(runs / name / "spec" / "bench" / "typical", 0, 120, 60)
    make_run(runs / NAMES[0] / "spec" / "convert" / "slow_code_480", 0, 900, 400)
    for cell, minutes in (("sar_core", 1), ("sar_dac", 6), ("sar_switch", 0.5)):
        folder = runs / NAMES[0] / "cells" / cell
        folder.mkdir(parents=True)
        for name, stamp in (("extract.tcl", 0), ("flat.spice", 60 * minutes)):
            (folder / name).write_text("x")
            os.utime(folder / name, (stamp, stamp))
    write_times(tmp_path / "times.txt")
    text = results_table.time_section(runs, tmp_path / "times.txt", "abc1234", "2026-12-25")
    assert "the extraction of sar_dac (6.0 minutes" in text
    assert "convert slow_code_480 (15.0 minutes" in text
    assert f"| {NAMES[0]} | convert | 1 | 6.7 | 6.7 | 7 |" in text


def test_link_to_older_file_not_counted(tmp_path):
    # a run folder links to the controller's compiled netlist, built long before the run
    built = tmp_path / "sar_ctrl_cosim.vvp"
    built.write_text("x")
    os.utime(built, (10, 10))
    run = tmp_path / "spec" / "convert" / "fast_code_480"
    make_run(run, 1000, 1000 + 420, 60)
    (run / "cosim4958").symlink_to(built)
    assert results_table.run_times(tmp_path / "spec")["convert"][3] == pytest.approx(7.0)
