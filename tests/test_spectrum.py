import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
import spectrum  # noqa: E402

TOOL = Path(__file__).resolve().parent.parent / "tools" / "spectrum.py"
POINTS, CYCLES = 2048, 1019


def tone(amplitude=1.0, harmonic=None, order=3):
    n = np.arange(POINTS)
    wave = amplitude * np.sin(2 * np.pi * CYCLES * n / POINTS)
    if harmonic is not None:
        wave += amplitude * harmonic * np.sin(2 * np.pi * order * CYCLES * n / POINTS + 0.3)
    return wave


def test_ideal_nine_bit_quantiser():
    codes = np.clip(np.floor(256 + 255.999 * tone()), 0, 511)
    result = spectrum.analyse(codes, CYCLES, POINTS)
    assert abs(result["sndr_db"] - (6.02 * 9 + 1.76)) < 0.5
    assert abs(result["enob_bits"] - 9) < 0.1


def test_third_harmonic_at_minus_40_dbc():
    result = spectrum.analyse(tone(harmonic=0.01), CYCLES, POINTS)
    assert abs(result["sndr_db"] - 40.0) < 0.2
    assert abs(result["sfdr_db"] - 40.0) < 0.2
    doubled = spectrum.analyse(tone(harmonic=0.02), CYCLES, POINTS)
    assert abs(doubled["sndr_db"] - 34.0) < 0.2


def test_harmonics_fold():
    assert spectrum.folded_bin(3 * CYCLES, POINTS) == 1009
    assert spectrum.folded_bin(2 * CYCLES, POINTS) == 10
    assert spectrum.harmonic_bins(CYCLES, POINTS, 2) == [10, 1009]
    assert spectrum.analyse(tone(harmonic=0.01), CYCLES, POINTS)["spur_bin"] == 1009
    assert spectrum.analyse(tone(harmonic=0.01, order=2), CYCLES, POINTS)["spur_bin"] == 10


def test_bad_records_fail(tmp_path):
    with pytest.raises(spectrum.RecordError):
        spectrum.analyse(tone()[:100], CYCLES, POINTS)
    with pytest.raises(spectrum.RecordError):
        spectrum.analyse(tone()[:32], 5)
    with pytest.raises(spectrum.RecordError):
        spectrum.analyse(np.ones(POINTS), CYCLES, POINTS)
    with pytest.raises(spectrum.RecordError):
        spectrum.analyse(tone(), 1024, POINTS)
    garbled = np.floor(256 + 255 * tone()).astype(object)
    garbled[7] = "x"
    with pytest.raises(spectrum.RecordError):
        spectrum.analyse(garbled, CYCLES, POINTS)
    with pytest.raises(spectrum.RecordError):
        spectrum.read_record(tmp_path / "missing.txt")


def run_tool(path):
    return subprocess.run([sys.executable, str(TOOL), str(path), "--cycles", str(CYCLES),
                           "--points", str(POINTS)], capture_output=True, text=True)


def test_command_line(tmp_path):
    good = tmp_path / "good.txt"
    good.write_text("\n".join(str(int(c)) for c in np.floor(256 + 255.999 * tone())) + "\n")
    result = run_tool(good)
    assert result.returncode == 0
    assert "sndr_db = " in result.stdout
    short = tmp_path / "short.txt"
    short.write_text("\n".join(good.read_text().splitlines()[:2000]) + "\n")
    assert run_tool(short).returncode != 0
    garbled = tmp_path / "garbled.txt"
    garbled.write_text(good.read_text().replace("\n", "\nz\n", 1))
    assert run_tool(garbled).returncode != 0
    assert run_tool(tmp_path / "missing.txt").returncode != 0
