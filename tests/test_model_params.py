import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
import model_params  # noqa: E402

IDEAL = Path(__file__).resolve().parent / "cases" / "model_ideal.params"


def test_ideal_file_reads():
    values = model_params.read_params(IDEAL)
    assert values["vdd"] == 1.8
    assert values["weight_8"] == pytest.approx(0.45)
    assert set(model_params.expected_keys(int(values["ron_points"]), int(values["charge_points"]))) <= set(values)


def test_missing_key_fails(tmp_path):
    lines = [line for line in IDEAL.read_text().splitlines() if not line.startswith("noise_v")]
    path = tmp_path / "short.params"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(model_params.ParamError, match="noise_v"):
        model_params.read_params(path)


@pytest.mark.parametrize("count, missing", [("ron_points", "ron_vin_2"),
                                            ("charge_points", "charge_x_2")])
def test_missing_table_point_fails(tmp_path, count, missing):
    text = IDEAL.read_text().replace(f"{count} = 2", f"{count} = 3")
    path = tmp_path / "table.params"
    path.write_text(text)
    with pytest.raises(model_params.ParamError, match=missing):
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


# A ramp whose input takes Q(v) = C0 (v - vref) + K (v - vref)^3: the bend is the cubic alone.
C0, K, VREF = 150e-15, 40e-15, 0.45


def ramp(low=-0.1, high=1.0, points=20001):
    time = np.linspace(0.0, 40e-6, points)
    v_in = np.concatenate([np.full(1000, low), np.linspace(low, high, points - 1000)])
    charge = C0 * (v_in - VREF) + K * (v_in - VREF) ** 3
    # the source delivers the charge: ngspice's current is negative
    current = -np.gradient(charge, time)
    return time, v_in, current


def test_charge_table_gives_the_bend():
    levels = [0.0, 0.2, 0.45, 0.7, 0.9]
    slope, bends = model_params.charge_table(*ramp(), levels, VREF)
    assert slope == pytest.approx(C0, rel=1e-3)
    want = [K * (level - VREF) ** 3 for level in levels]
    assert bends == pytest.approx(want, abs=2e-3 * K)
    assert bends[0] < 0 < bends[-1]


def test_charge_table_from_a_falling_ramp():
    time, v_in, current = ramp()
    falling = v_in[::-1]
    charge = C0 * (falling - VREF) + K * (falling - VREF) ** 3
    levels = [0.0, 0.2, 0.7, 0.9]
    slope, bends = model_params.charge_table(time, falling, -np.gradient(charge, time), levels, VREF)
    assert slope == pytest.approx(C0, rel=1e-3)
    assert bends == pytest.approx([K * (level - VREF) ** 3 for level in levels], abs=2e-3 * K)


def test_charge_table_sign_follows_the_current():
    time, v_in, current = ramp()
    _, bends = model_params.charge_table(time, v_in, -current, [0.0, 0.9], VREF)
    assert bends[0] > 0 > bends[1]


def test_charge_table_needs_the_whole_range():
    with pytest.raises(model_params.MeasureError, match="covered"):
        model_params.charge_table(*ramp(low=0.1), [0.0, 0.9], VREF)
    time, v_in, current = ramp()
    with pytest.raises(model_params.MeasureError, match="steadily"):
        # a jump of 0.1 V in the ramp
        model_params.charge_table(time, np.where(v_in > 0.5, v_in + 0.1, v_in), current, [0.0, 0.9], VREF)
    with pytest.raises(model_params.MeasureError):
        model_params.charge_table([0.0, 1.0], [0.0, 1.0], [0.0, 0.0], [0.5], VREF)


def test_linear_step_adds_back_the_bend():
    levels, bends, c_top = [0.0, 0.45, 0.9], [2e-15, 0.0, -1e-15], 20e-12
    # X measured from 0.225 to 0.675 V: the bend fell by 1e-15 + 0.5e-15 C on the way
    linear = model_params.linear_step(0.45, 0.225, 0.675, levels, bends, c_top)
    assert linear == pytest.approx(0.45 + (-0.5e-15 - 1e-15) / c_top)
    # the same step back down is the same size, the other way
    back = model_params.linear_step(-0.45, 0.675, 0.225, levels, bends, c_top)
    assert back == pytest.approx(-linear)
    # held beyond the table's ends
    assert model_params.linear_step(0.1, 1.0, 1.1, levels, bends, c_top) == pytest.approx(0.1)
