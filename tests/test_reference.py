"""The reference generator (tools/reference.py) on planted run folders."""

import importlib.util
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("reference", ROOT / "tools" / "reference.py")
reference = importlib.util.module_from_spec(spec)
spec.loader.exec_module(reference)


def plant(out, bench, corner, code, read, wrong=0, tmax_ns=2.0, code_param=True, name="run"):
    vdd = reference.CORNERS[corner]
    folder = out / corner / "spec" / bench / f"{corner}_code_{code}"
    folder.mkdir(parents=True, exist_ok=True)
    deck = f".param vdd={vdd}\n" + (f".param code={code}.0\n" if code_param else "")
    (folder / f"{name}.sp").write_text(deck)
    (folder / f"{name}.log").write_text(f"tmax_ns = {tmax_ns}\ncode_expected = {code}\n"
                                        f"code_read = {read}\nwrong_decisions = {wrong}\n")


def planted(out, skip=None, changes=None):
    """Every run of the reference; code 64 at slow reads 65 and code 480 at fast reads 470."""
    for corner in reference.CORNERS:
        for code in reference.CONVERT_CODES:
            read = {("slow", 64): 65, ("fast", 480): 470}.get((corner, code), code)
            if (corner, code) != skip:
                plant(out, "convert", corner, code, read, **(changes or {}).get((corner, code), {}))
        plant(out, "function", corner, 341, 341)
    plant(out, "function_kit", "typical", 341, 343, wrong=1)


def test_table(tmp_path):
    planted(tmp_path)
    table = reference.reference_table(reference.collect(tmp_path))
    assert table[("slow", 64)] == 65
    assert table[("fast", 480)] == 470
    assert table[("typical", 341)] == 341
    assert len(table) == 27


def test_convert_command_folders(tmp_path):
    # the convert command keeps its deck and log as convert.sp and convert.log
    planted(tmp_path, changes={(corner, code): {"name": "convert"} for corner in reference.CORNERS
                               for code in reference.CONVERT_CODES})
    table = reference.reference_table(reference.collect(tmp_path))
    assert table[("slow", 64)] == 65 and len(table) == 27


def test_command_folder_at_long_step_fails(tmp_path):
    planted(tmp_path, changes={("typical", 32): {"name": "convert", "tmax_ns": 20}})
    with pytest.raises(SystemExit, match="step limit 20"):
        reference.collect(tmp_path)


def test_folder_with_two_runs_fails(tmp_path):
    planted(tmp_path)
    plant(tmp_path, "convert", "typical", 32, 32, name="convert")
    with pytest.raises(SystemExit, match="typical_code_32"):
        reference.collect(tmp_path)


def test_missing_run_fails(tmp_path):
    planted(tmp_path, skip=("fast", 128))
    with pytest.raises(SystemExit, match="fast.*128"):
        reference.collect(tmp_path)


def test_long_step_fails(tmp_path):
    planted(tmp_path, changes={("slow", 255): {"tmax_ns": 50}})
    with pytest.raises(SystemExit, match="step limit 50"):
        reference.collect(tmp_path)


def test_unfinished_run_fails(tmp_path):
    planted(tmp_path)
    log = tmp_path / "typical/spec/convert/typical_code_32/run.log"
    log.write_text(log.read_text().replace("code_read = 32\n", ""))
    with pytest.raises(SystemExit, match="code_read not printed"):
        reference.collect(tmp_path)


def test_record_names_kit_difference(tmp_path):
    planted(tmp_path)
    runs = reference.collect(tmp_path)
    text = reference.record_text(runs, reference.reference_table(runs), "abc1234", [], "0" * 16, 90)
    assert "| 64 | 64 (0) | 65 (0) | 64 (0) |" in text
    assert "343 (1), different from the d_cosim run's 341" in text
    assert "abc1234" in text


def test_record_names_kit_run_without_conversion(tmp_path):
    planted(tmp_path)
    log = tmp_path / "typical/spec/function_kit/typical_code_341/run.log"
    log.write_text("tmax_ns = 2\ndecisions: le fell 0 times before the read, not 9\n")
    runs = reference.collect(tmp_path)
    text = reference.record_text(runs, reference.reference_table(runs), "abc1234", [], "0" * 16, 90)
    assert "no conversion (done never rose, le fell 0 times)" in text


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is required")
@pytest.mark.parametrize("vdd, code, want", [(1.62, 64, 65), (1.98, 480, 470), (1.8, 341, 341),
                                             (1.8, 100, -1), (1.7, 64, -1)])
def test_parameter_file(tmp_path, vdd, code, want):
    planted(tmp_path)
    table = reference.reference_table(reference.collect(tmp_path))
    (tmp_path / "ref.cir").write_text(reference.params_text(table, "abc1234", "0" * 16))
    deck = (f"* ref\n.param vdd={vdd} code={code}.0\n.include ref.cir\n.csparam r={{ref_code}}\n"
            "V1 a 0 1\nR1 a 0 1\n.control\nop\necho \"ref = $&r\"\n.endc\n.end\n")
    (tmp_path / "t.sp").write_text(deck)
    out = subprocess.run(["ngspice", "-b", "t.sp"], cwd=tmp_path, capture_output=True, text=True,
                         timeout=60).stdout
    assert float(re.search(r"^ref = (\S+)", out, re.M).group(1)) == want


def test_run_time_and_commits_of_code_parts(tmp_path):
    # a corner run in two parts: its first codes, then the rest at another commit
    for part, cpu in (("typical", 600), ("typical_codes_127_128", 1200), ("slow", 60),
                      ("fast", 60), ("kit", 60)):
        (tmp_path / f"{part}.cpu_s").write_text(f"{cpu}\n")
    (tmp_path / "typical.commit").write_text("abc1234\n")
    (tmp_path / "typical_codes_127_128.commit").write_text("def5678\n")
    assert reference.run_time(tmp_path, ".") == pytest.approx(33.0)
    commits = reference.run_commits(tmp_path, ".")
    assert commits["typical"] == "abc1234"
    assert commits["typical_codes_127_128"] == "def5678"
    assert commits["slow"] == "not recorded"


def test_run_time_needs_every_part(tmp_path):
    for part in ("slow", "slow_codes_127", "fast", "kit"):
        (tmp_path / f"{part}.cpu_s").write_text("60\n")
    with pytest.raises(SystemExit, match="no run time for typical"):
        reference.run_time(tmp_path, ".")


def test_part_folder_names_codes():
    assert reference.part_folder("slow") == "slow"
    assert reference.part_folder("slow", [127, 480]) == "slow_codes_127_480"


def test_unknown_code_fails(tmp_path):
    with pytest.raises(SystemExit, match=r"codes \[100\]"):
        reference.simulate(tmp_path, "out", 1, "typical", [100])


def test_commits_line_says_what_changed():
    line = reference.commits_line(
        {"typical": "abc1234", "slow": "def5678 with uncommitted changes", "kit": "not recorded",
         "fast": "0123456"},
        {"abc1234": ["signoff/caudal_sar.toml"], "def5678": [], "0123456": None})
    assert "typical at abc1234 (inputs changed since: signoff/caudal_sar.toml)" in line
    assert "slow at def5678 with uncommitted changes (inputs unchanged since)" in line
    assert "fast at 0123456 (inputs since: not known)" in line
    assert "kit at not recorded;" in line
