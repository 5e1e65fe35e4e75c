import math
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
import model_bench  # noqa: E402

IDEAL = ROOT / "tests" / "cases" / "model_ideal.params"
VDD, VREF, LSB = 1.8, 0.45, 1.8 / 1024

pytestmark = pytest.mark.skipif(shutil.which("iverilog") is None, reason="needs Icarus")


@pytest.fixture(scope="module")
def dc_bench(tmp_path_factory):
    vvp = tmp_path_factory.mktemp("model") / "dc.vvp"
    model_bench.compile_model(ROOT / "model" / "dc_tb.sv", "dc_tb", vvp)
    return vvp


def convert(vvp, params, vin, trim=0):
    output = model_bench.run_model(vvp, [f"model_params={params}", f"vin={vin:.9f}", f"trim={trim}"])
    return int(re.search(r"model_code = (\d+)", output).group(1))


def expected(vin, offset=0.0):
    return math.floor((vin - VREF - offset + VDD / 4) * 1024 / VDD)


@pytest.mark.parametrize("code", [3, 100, 255, 256, 400, 508])
def test_ideal_transfer(dc_bench, code):
    vin = VREF - VDD / 4 + (code + 0.5) * LSB
    assert expected(vin) == code
    assert convert(dc_bench, IDEAL, vin) == code


def with_changes(tmp_path, **changes):
    text = IDEAL.read_text()
    for key, value in changes.items():
        text = re.sub(rf"(?m)^{key} = .*$", f"{key} = {value}", text)
    path = tmp_path / "planted.params"
    path.write_text(text)
    return path


@pytest.mark.parametrize("offset, shift", [(5e-3, -3), (-5e-3, +3)])
def test_planted_offset_moves_the_code(dc_bench, tmp_path, offset, shift):
    vin = VREF - VDD / 4 + (200 + 0.5) * LSB
    assert convert(dc_bench, with_changes(tmp_path, offset_v=offset), vin) == 200 + shift


def test_trim_word_moves_the_offset(dc_bench, tmp_path):
    # offset_step_v = -2.4 mV: word +2 pulls the trip 4.8 mV down, so the code rises by 3
    vin = VREF - VDD / 4 + (200 + 0.5) * LSB
    assert convert(dc_bench, IDEAL, vin, trim=2) == 203
    assert convert(dc_bench, IDEAL, vin, trim=-2) == 197


def test_missing_key_is_fatal(dc_bench, tmp_path):
    path = tmp_path / "short.params"
    path.write_text("\n".join(l for l in IDEAL.read_text().splitlines() if not l.startswith("c_top")))
    with pytest.raises(model_bench.ModelError):
        convert(dc_bench, path, 0.45)
    with pytest.raises(model_bench.ModelError):
        convert(dc_bench, tmp_path / "missing.params", 0.45)


def test_kickback_moves_the_later_decisions(dc_bench, tmp_path):
    # every window far below the trip adds kick_zero_v to X; code 10 takes several such
    # windows first, so +3 LSB of kick per window raises the code
    vin = VREF - VDD / 4 + (10 + 0.5) * LSB
    planted = with_changes(tmp_path, kick_zero_v=3 * LSB)
    assert convert(dc_bench, planted, vin) > 10
    planted = with_changes(tmp_path, kick_zero_v=-3 * LSB)
    assert convert(dc_bench, planted, vin) < 10


def with_bend(tmp_path, levels, bends):
    """The ideal file with the comparator input's charge table replaced."""
    lines = [line for line in IDEAL.read_text().splitlines() if not line.startswith("charge_")]
    lines.append(f"charge_points = {len(levels)}")
    for m, (level, bend) in enumerate(zip(levels, bends)):
        lines += [f"charge_x_{m} = {level}", f"charge_bend_{m} = {bend}"]
    path = tmp_path / "bend.params"
    path.write_text("\n".join(lines) + "\n")
    return path


C_TOP = 20.27e-12


# Review E5: the charge that the input takes with vin comes back when X reaches the trip.
# 3 LSB of bend at the sampled level and none at vref: the code moves by 3, up for a positive
# bend and down for a negative one.
def test_input_bend_at_the_sampled_level_moves_the_code(dc_bench, tmp_path):
    bend = 3 * LSB * C_TOP
    low = with_bend(tmp_path, [0.0, 0.2, 0.45, 0.9], [bend, bend, 0.0, 0.0])
    assert convert(dc_bench, low, VREF - VDD / 4 + (56 + 0.5) * LSB) == 59
    assert convert(dc_bench, low, VREF - VDD / 4 + (300 + 0.5) * LSB) == 300
    high = with_bend(tmp_path, [0.0, 0.45, 0.7, 0.9], [0.0, 0.0, -bend, -bend])
    assert convert(dc_bench, high, VREF - VDD / 4 + (480 + 0.5) * LSB) == 477
    assert convert(dc_bench, high, VREF - VDD / 4 + (56 + 0.5) * LSB) == 56


def test_short_charge_table_is_fatal(dc_bench, tmp_path):
    with pytest.raises(model_bench.ModelError):
        convert(dc_bench, with_bend(tmp_path, [0.45], [0.0]), 0.45)
