import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
import plots  # noqa: E402

IDEAL = Path(__file__).resolve().parent / "cases" / "model_ideal.params"
# Every approx below sets abs=0: its default absolute tolerance, 1e-12, exceeds these energies.
FJ = 1e-15


def energies():
    """Rise energies 2^i fJ and fall energies 1000 (i + 1) fJ, so that every bit and edge
    differs from every other."""
    values = {"vdd": 1.8, "e_decision_j": 100 * FJ, "p_static_w": 1e-7}
    for bit in range(9):
        values[f"e_dac_rise_{bit}"] = 2 ** bit * FJ
        values[f"e_dac_fall_{bit}"] = 1000 * (bit + 1) * FJ
    return values


# DAC ENERGY

def test_one_conversion_by_hand():
    # Load after 255: plate 8 falls (9000), plates 0-7 rise (255); trials 7-0 fall (36000);
    # code 404 = 1_1001_0100 clears bits 0, 1, 3, 5, 6 (1 + 2 + 8 + 32 + 64).
    energy = plots.dac_energy(energies(), 404, 255)
    assert energy == pytest.approx(45362 * FJ, rel=1e-9, abs=0)


def test_bit_order_and_edges_matter():
    # Code 404 read with its bits reversed clears bits 2, 3, 5, 7, 8 instead.
    assert plots.dac_energy(energies(), 0b001010011, 255) == pytest.approx(45683 * FJ, rel=1e-9, abs=0)
    swapped = energies()
    for bit in range(9):
        swapped[f"e_dac_rise_{bit}"], swapped[f"e_dac_fall_{bit}"] = (
            swapped[f"e_dac_fall_{bit}"], swapped[f"e_dac_rise_{bit}"])
    assert plots.dac_energy(swapped, 404, 255) != pytest.approx(45362 * FJ, rel=0.1, abs=0)


def test_all_codes_mean():
    # Bits 0-7 each rise and fall once a conversion; bit 8 only when decided 0, half the codes.
    expected = (255 + 36000 + 0.5 * (256 + 9000)) * FJ
    assert plots.dac_energy_all_codes(energies()) == pytest.approx(expected, rel=1e-9, abs=0)


# SPLIT

def test_known_split():
    # Conversions 256 -> 256 (36000 + 255) and 256 -> 0 (36000 + 511); bias pin 1.8 V x 50 nA.
    split = plots.power_split(energies(), [256, 256, 0], 50e-9)
    assert list(split) == list(plots.BLOCKS)
    assert split["bias pin"] == pytest.approx(90e-9 / 12.5e3, rel=1e-9, abs=0)
    assert split["comparator and window timer"] == pytest.approx(900 * FJ, rel=1e-9, abs=0)
    assert split["DAC drivers"] == pytest.approx(36383 * FJ, rel=1e-9, abs=0)
    assert split["static, other"] == pytest.approx(10e-9 / 12.5e3, rel=1e-9, abs=0)


def test_split_from_parameter_file(tmp_path):
    folder = tmp_path / "run"
    folder.mkdir()
    (folder / "model.params").write_text(IDEAL.read_text())
    (folder / "codes.txt").write_text("511\n0\n511\n")
    (folder / "header.spice").write_text(".param vdd=1.8\n.param ibias=5e-08\n")
    values, codes, ibias = plots.read_model_run(folder)
    split = plots.power_split(values, codes, ibias)
    # The file: rise 2^i fJ, no fall energy, 100 fJ a decision, 100 nW static.
    assert split["DAC drivers"] == pytest.approx(0.5 * (255 + 511) * FJ, rel=1e-9, abs=0)
    assert split["comparator and window timer"] == pytest.approx(900 * FJ, rel=1e-9, abs=0)
    assert sum(split.values()) == pytest.approx(383 * FJ + 900 * FJ + 1e-7 / 12.5e3, rel=1e-9, abs=0)


def test_missing_key_fails():
    values = energies()
    del values["e_dac_fall_3"]
    with pytest.raises(plots.PlotError, match="e_dac_fall_3"):
        plots.power_split(values, [256, 0], 50e-9)


def test_missing_file_key_fails(tmp_path):
    folder = tmp_path / "run"
    folder.mkdir()
    text = "\n".join(line for line in IDEAL.read_text().splitlines()
                     if not line.startswith("p_static_w"))
    (folder / "model.params").write_text(text + "\n")
    (folder / "codes.txt").write_text("1\n2\n")
    (folder / "header.spice").write_text(".param ibias=5e-08\n")
    with pytest.raises(plots.PlotError, match="p_static_w"):
        plots.read_model_run(folder)


def test_missing_bias_and_codes_fail(tmp_path):
    folder = tmp_path / "run"
    folder.mkdir()
    (folder / "model.params").write_text(IDEAL.read_text())
    (folder / "codes.txt").write_text("1\n2\n")
    (folder / "header.spice").write_text(".param vdd=1.8\n")
    with pytest.raises(plots.PlotError, match="ibias"):
        plots.read_model_run(folder)
    (folder / "header.spice").write_text(".param ibias=5e-08\n")
    (folder / "codes.txt").unlink()
    with pytest.raises(plots.PlotError):
        plots.read_model_run(folder)


@pytest.mark.parametrize("codes", [[256], [256, 512], [256, -1], [256, 2.5]])
def test_bad_codes_fail(codes):
    with pytest.raises(plots.PlotError):
        plots.power_split(energies(), codes, 50e-9)


def test_bias_beyond_static_fails():
    with pytest.raises(plots.PlotError, match="bias pin"):
        plots.power_split(energies(), [256, 0], 100e-9)


def test_model_agreement():
    plots.agreement(43.92e-12, 43.9185e-12)
    with pytest.raises(plots.PlotError):
        plots.agreement(2 * 43.92e-12, 43.9185e-12)
    with pytest.raises(plots.PlotError):
        plots.agreement(43.92e-12, 0.0)


# RUN RECORDS

def test_linearity_tree(tmp_path):
    data = tmp_path / "dnl_typical.csv"
    data.write_text("code,hits,dnl_lsb,inl_lsb\n")
    doc = tmp_path / "model_linearity.md"
    doc.write_text("<!-- Generated by tools/linearity.py (make linearity) at commit abc1234; "
                   "do not edit. -->\n")
    assert plots.linearity_tree(doc, tmp_path) == "abc1234"
    doc.write_text("# Model linearity\n")
    with pytest.raises(plots.PlotError, match="names no commit"):
        plots.linearity_tree(doc, tmp_path)
    data.unlink()
    with pytest.raises(plots.PlotError, match="missing"):
        plots.linearity_tree(doc, tmp_path)


def cells_file(tmp_path, extracted):
    lines = []
    for cell in plots.DRAWN:
        lines.append(f"* {cell}, extracted by Magic" if cell in extracted else f"* {cell} schematic")
        lines += [f".subckt {cell} a b", ".ends"]
    (tmp_path / "cells.spice").write_text("\n".join(lines) + "\n")
    return tmp_path / "run.log"


@pytest.mark.parametrize("extracted", [[], ["sar_core"], ["sar_dac", "sar_core"],
                                       ["sar_switch", "sar_dac", "sar_core"]])
def test_netlist_source_names_each_extracted_block(tmp_path, extracted):
    assert plots.netlist_source(cells_file(tmp_path, extracted)) == extracted


def test_source_words():
    assert plots.source_words(["sar_core"]) == \
        "sar_core extracted, sar_switch, sar_dac and the window timer schematic"
    assert plots.source_words(list(plots.DRAWN)) == \
        "sar_switch, sar_dac and sar_core extracted, the window timer schematic"
    assert plots.source_words([]) == "every block schematic"


def test_netlist_source_without_a_block_fails(tmp_path):
    (tmp_path / "cells.spice").write_text("* sar_core, extracted by Magic\n.subckt sar_core a\n.ends\n")
    with pytest.raises(plots.PlotError):
        plots.netlist_source(tmp_path / "run.log")
    with pytest.raises(plots.PlotError):
        plots.netlist_source(tmp_path / "missing" / "run.log")
