import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
import run_cpu  # noqa: E402

TICKS = os.sysconf("SC_CLK_TCK")


def write_stat(proc, pid, name, parent, utime, stime, cutime=0, cstime=0):
    folder = proc / str(pid)
    folder.mkdir(parents=True)
    fields = ["S", str(parent)] + ["0"] * 9 + [str(utime), str(stime), str(cutime), str(cstime)]
    fields += ["20", "0", "1", "0", "0"]
    (folder / "stat").write_text(f"{pid} ({name}) " + " ".join(fields) + "\n")


@pytest.fixture
def chain(tmp_path):
    # ngspice (100) -> sh -c (200) -> python (300)
    write_stat(tmp_path, 100, "ngspice", 1, 7 * TICKS, 3 * TICKS, 2 * TICKS, 0)
    write_stat(tmp_path, 200, "sh", 100, 1, 1)
    write_stat(tmp_path, 300, "python3", 200, 5, 5)
    return tmp_path


def test_ancestor_user_system_and_children(chain):
    assert run_cpu.ancestor_seconds("ngspice", pid=300, proc=chain) == pytest.approx(12.0)


def test_name_with_spaces_and_parentheses(tmp_path):
    write_stat(tmp_path, 50, "a (b) c", 1, 4 * TICKS, 0)
    write_stat(tmp_path, 60, "python3", 50, 0, 0)
    assert run_cpu.ancestor_seconds("a (b) c", pid=60, proc=tmp_path) == pytest.approx(4.0)


def test_nearest_ancestor_of_that_name(tmp_path):
    write_stat(tmp_path, 10, "ngspice", 1, 100 * TICKS, 0)
    write_stat(tmp_path, 20, "ngspice", 10, 2 * TICKS, 0)
    write_stat(tmp_path, 30, "sh", 20, 0, 0)
    assert run_cpu.ancestor_seconds("ngspice", pid=30, proc=tmp_path) == pytest.approx(2.0)


def test_no_such_ancestor_fails(chain):
    with pytest.raises(LookupError):
        run_cpu.ancestor_seconds("openroad", pid=300, proc=chain)


def test_garbled_stat_fails(tmp_path):
    (tmp_path / "40").mkdir()
    (tmp_path / "40" / "stat").write_text("40 (ngspice) S 1 x y\n")
    with pytest.raises((ValueError, IndexError)):
        run_cpu.ancestor_seconds("ngspice", pid=40, proc=tmp_path)


def test_missing_process_fails(tmp_path):
    with pytest.raises(OSError):
        run_cpu.ancestor_seconds("ngspice", pid=99, proc=tmp_path)


def test_command_counts_a_busy_child_and_keeps_its_status():
    busy = "import time\nt = time.process_time()\nwhile time.process_time() - t < 0.5: pass\n"
    result = subprocess.run([sys.executable, str(ROOT / "tools" / "run_cpu.py"), "--",
                             sys.executable, "-c", busy + "raise SystemExit(3)"],
                            capture_output=True, text=True)
    assert result.returncode == 3
    seconds = float(result.stdout.strip().split(": ")[1])
    assert 0.5 <= seconds < 2.0


def test_command_line_without_mode_fails():
    result = subprocess.run([sys.executable, str(ROOT / "tools" / "run_cpu.py")],
                            capture_output=True, text=True)
    assert result.returncode != 0
