import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))

import dac_dnl  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
IDEAL = [2.0 ** bit for bit in range(9)]


def log(weights, extra=""):
    return "\n".join(f"w{bit}_lsb = {w}" for bit, w in enumerate(weights)) + "\n" + extra


def test_ideal_weights_give_no_dnl_and_unit_gain():
    steps = dac_dnl.dnl(IDEAL)
    assert max(abs(s) for s in steps) < 1e-12
    assert dac_dnl.gain(IDEAL) == pytest.approx(1.0, abs=1e-12)


def test_uniform_scale_is_gain_not_dnl():
    weights = [2 * w for w in IDEAL]
    assert max(abs(s) for s in dac_dnl.dnl(weights)) < 1e-12
    assert dac_dnl.gain(weights) == pytest.approx(2.0)


def test_heavy_msb_known_answer():
    weights = IDEAL[:8] + [256.5]
    step = 511.5 / 511
    steps = dac_dnl.dnl(weights)
    assert steps[8] == pytest.approx(1.5 / step - 1, abs=1e-9)
    assert steps[8] == pytest.approx(0.498534, abs=1e-5)
    for k in range(8):
        assert steps[k] == pytest.approx(1 / step - 1, abs=1e-9)


def test_error_lands_on_its_own_bit():
    # bit 1 heavy by 0.3 LSB: the step that sets bit 1 is wide, every step that sets a higher
    # bit (and clears bit 1) narrow, the step that sets bit 0 unchanged
    weights = list(IDEAL)
    weights[1] = 2.3
    step = 511.3 / 511
    steps = dac_dnl.dnl(weights)
    assert steps[0] == pytest.approx(1 / step - 1, abs=1e-9)
    assert steps[1] == pytest.approx(1.3 / step - 1, abs=1e-9)
    for k in range(2, 9):
        assert steps[k] == pytest.approx(0.7 / step - 1, abs=1e-9)
    assert dac_dnl.weight_errors(weights)[1] == pytest.approx(2.3 - 2 * step, abs=1e-9)


def test_read_weights_keeps_bit_order():
    weights = [1.5, 2.25, 4.125, 8.0625, 16.5, 32.25, 64.75, 128.5, 256.875]
    shuffled = "\n".join(f"w{bit}_lsb = {weights[bit]}" for bit in (8, 0, 4, 2, 7, 1, 6, 3, 5))
    assert dac_dnl.read_weights(shuffled) == weights


@pytest.mark.parametrize("values, expected", [([0.2, -0.5, 0.1], -0.5), ([-0.2, 0.5, -0.1], 0.5)])
def test_worst_keeps_sign_in_both_orders(values, expected):
    assert dac_dnl.worst(values) == expected
    assert dac_dnl.worst(list(reversed(values))) == expected


def test_light_and_heavy_msb_both_reported():
    light = dac_dnl.dnl(IDEAL[:8] + [255.4])
    heavy = dac_dnl.dnl(IDEAL[:8] + [256.6])
    assert dac_dnl.worst(light) < -0.5 and dac_dnl.worst(heavy) > 0.5


@pytest.mark.parametrize("text", [
    log(IDEAL[:8]),                                   # bit 8 missing
    log(IDEAL).replace("w3_lsb = 8.0", "w3_lsb = nan"),
    log(IDEAL).replace("w3_lsb = 8.0", "w3_lsb = 8.0.1"),
    log(IDEAL).replace("w5_lsb = 32.0", "w5_lsb = -32.0"),
    log(IDEAL, "w4_lsb = 16.5\n"),                    # printed twice, unequal
    log(IDEAL, "w9_lsb = 512\n"),                     # no such bit
    "",
])
def test_missing_or_garbled_weights_fail(text):
    with pytest.raises(dac_dnl.InputError):
        dac_dnl.read_weights(text)


def test_top_wiring_known_answer():
    plates, rest = dac_dnl.top_wiring((CASES / "dac_cells.spice").read_text())
    assert plates == pytest.approx(55.25, abs=1e-9)
    assert rest == pytest.approx(130.02, abs=1e-9)


def test_top_wiring_needs_the_cell():
    with pytest.raises(dac_dnl.InputError):
        dac_dnl.top_wiring(".subckt other a b top\nC1 top a 1f\n.ends\n")
    with pytest.raises(dac_dnl.InputError):
        dac_dnl.top_wiring(".subckt sar_dac vdd vss top\nC1 top vss 1x2\n.ends\n")


def test_report_from_a_run(tmp_path, capsys):
    (tmp_path / "run.log").write_text((CASES / "dac_weights_run.log").read_text())
    (tmp_path / "cells.spice").write_text((CASES / "dac_cells.spice").read_text())
    assert dac_dnl.main(["--dir", str(tmp_path)]) == 0
    out = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(out["gain"]) == pytest.approx(511.6389 / 511, abs=1e-6)
    assert float(out["x_wiring_ff"]) == pytest.approx(185.27, abs=0.01)
    assert 0 < float(out["dnl_lsb"]) < 0.5


def test_report_fails_without_its_files(tmp_path, monkeypatch):
    assert dac_dnl.main(["--dir", str(tmp_path)]) == 1
    (tmp_path / "run.log").write_text(log(IDEAL))
    assert dac_dnl.main(["--dir", str(tmp_path)]) == 1
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert dac_dnl.main([]) == 1
