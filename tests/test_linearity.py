import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
import linearity  # noqa: E402


def ramp_codes(widths, hits_per_lsb=32, first=10):
    """Codes of a uniform ramp over bins of the given widths (LSB), starting at code first."""
    edges = np.concatenate([[0.0], np.cumsum(widths)])
    levels = (np.arange(int(edges[-1] * hits_per_lsb)) + 0.5) / hits_per_lsb
    return first + np.searchsorted(edges, levels, side="right") - 1


def test_ideal_ramp_has_no_error():
    result = linearity.dnl_inl(ramp_codes(np.ones(40)), 10, 49)
    assert np.allclose(result["dnl"], 0.0)
    assert np.allclose(result["inl"], 0.0)
    assert result["missing"] == []


def test_planted_wide_and_narrow_codes():
    widths = np.ones(40)
    widths[15] = 1.5    # code 25 half an LSB wide
    widths[16] = 0.5    # code 26 half an LSB narrow
    result = linearity.dnl_inl(ramp_codes(widths), 10, 49)
    dnl = dict(zip(result["codes"], result["dnl"]))
    assert dnl[25] == pytest.approx(0.5, abs=0.05)
    assert dnl[26] == pytest.approx(-0.5, abs=0.05)
    inl = dict(zip(result["codes"], result["inl"]))
    assert inl[25] == pytest.approx(0.5, abs=0.05)
    assert inl[26] == pytest.approx(0.0, abs=0.05)


def test_missing_code():
    widths = np.ones(40)
    widths[20] = 0.0
    widths[21] = 2.0
    result = linearity.dnl_inl(ramp_codes(widths), 10, 49)
    assert result["missing"] == [30]
    assert dict(zip(result["codes"], result["dnl"]))[30] == pytest.approx(-1.0)


def test_sparse_and_bad_records_fail(tmp_path):
    with pytest.raises(linearity.LinearityError):
        linearity.dnl_inl(ramp_codes(np.ones(40), hits_per_lsb=8), 10, 49)
    with pytest.raises(linearity.LinearityError):
        linearity.dnl_inl(np.array([]), 10, 49)
    with pytest.raises(linearity.LinearityError):
        linearity.dnl_inl(np.array([10.5, 11.0]), 10, 49)
    with pytest.raises(linearity.LinearityError):
        linearity.read_ramp(tmp_path / "missing.txt")
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("0.1 12\n0.2 x\n")
    with pytest.raises(linearity.LinearityError):
        linearity.read_ramp(garbled)
