import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
import model_params  # noqa: E402

IDEAL = Path(__file__).resolve().parent / "cases" / "model_ideal.params"


def test_ideal_file_reads():
    values = model_params.read_params(IDEAL)
    assert values["vdd"] == 1.8
    assert values["weight_8"] == pytest.approx(0.45)
    assert set(model_params.expected_keys(int(values["ron_points"]))) <= set(values)


def test_missing_key_fails(tmp_path):
    lines = [line for line in IDEAL.read_text().splitlines() if not line.startswith("noise_v")]
    path = tmp_path / "short.params"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(model_params.ParamError, match="noise_v"):
        model_params.read_params(path)


def test_missing_ron_point_fails(tmp_path):
    text = IDEAL.read_text().replace("ron_points = 2", "ron_points = 3")
    path = tmp_path / "ron.params"
    path.write_text(text)
    with pytest.raises(model_params.ParamError, match="ron_vin_2"):
        model_params.read_params(path)


def test_garbled_and_missing_files_fail(tmp_path):
    path = tmp_path / "garbled.params"
    path.write_text(IDEAL.read_text().replace("offset_v = 0", "offset_v = zero"))
    with pytest.raises(model_params.ParamError):
        model_params.read_params(path)
    path.write_text(IDEAL.read_text() + "weight_3 = 0.1\n")
    with pytest.raises(model_params.ParamError, match="twice"):
        model_params.read_params(path)
    with pytest.raises(model_params.ParamError):
        model_params.read_params(tmp_path / "missing.params")


def test_write_round_trip(tmp_path):
    values = model_params.read_params(IDEAL)
    path = tmp_path / "out.params"
    model_params.write_params(path, values, "test")
    assert model_params.read_params(path) == values
    del values["c_top"]
    with pytest.raises(model_params.MeasureError):
        model_params.write_params(path, values, "test")
    values["c_top"] = math.nan
    with pytest.raises(model_params.MeasureError):
        model_params.write_params(path, values, "test")


def test_decision_time_fit():
    a, b = 80e-9, 50e-9
    overdrives = (1e-3, 10e-3, 100e-3)
    times = [a - b * math.log(od) for od in overdrives]
    fit_a, fit_b = model_params.fit_decision_time(overdrives, times)
    assert fit_a == pytest.approx(a, rel=1e-6)
    assert fit_b == pytest.approx(b, rel=1e-6)


def test_crossing_and_energy():
    time = [0.0, 1.0, 2.0, 3.0]
    trace = [0.0, 1.0, 1.0, 0.0]
    assert model_params.crossing(time, trace, 0.5, 0.0, rising=True) == pytest.approx(0.5)
    assert model_params.crossing(time, trace, 0.5, 1.0, rising=False) == pytest.approx(2.5)
    with pytest.raises(model_params.MeasureError):
        model_params.crossing(time, trace, 2.0, 0.0, rising=True)
    # a source delivering 1 A reads -1 A in ngspice
    assert model_params.energy([0.0, 2.0], [-1.0, -1.0], 0.0, 2.0) == pytest.approx(2.0)
