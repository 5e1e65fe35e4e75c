import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
import convert_bench  # noqa: E402


def write(folder, name, text):
    path = folder / name
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path


def test_deck_drops_held_cells_and_reads_the_rest(tmp_path):
    write(tmp_path, "spice/held.spice", ".subckt held a b\nR1 a b 1k\n.ends\n")
    write(tmp_path, "benches/fixture.cir", ".param level=1\nXh n1 0 held\n")
    deck = write(tmp_path, "deck.sp", "title line\n.include spice/held.spice\n"
                 ".include benches/fixture.cir\n.model m d_cosim sim_args=[\"$ROOT/build/x.vvp\"]\n.end\n")
    body = list(convert_bench.deck_body(deck, {"held"}))
    assert "title line" not in body
    assert ".param level=1" in body and "Xh n1 0 held" in body
    assert not any(".subckt held" in line for line in body)
    assert any(f"{convert_bench.ROOT}/build/x.vvp" in line for line in body)
    assert ".end" not in body
    kept = list(convert_bench.deck_body(deck, set()))
    assert ".subckt held a b" in kept


def test_run_params_win_over_the_decks(tmp_path):
    netlist = write(tmp_path, "cells.spice", "* cells\n")
    deck = write(tmp_path, "deck.sp", "title\n.param tmax=20n\n.param vin={code*2}\n"
                 ".param tmaximum=5\ntran 1n 1u 0 {tmax}\n.end\n")
    header = ".param code=32\n.param tmax=2e-09\n"
    text = convert_bench.build_deck(deck, header, netlist, tmp_path)
    lines = text.splitlines()
    assert ".param tmax=20n" not in lines
    assert ".param tmax=2e-09" in lines and ".param tmaximum=5" in lines
    assert ".param vin={code*2}" in lines
    # without the run's value the deck's own stands
    text = convert_bench.build_deck(deck, ".param code=32\n", netlist, tmp_path)
    assert ".param tmax=20n" in text.splitlines()


def test_missing_include_fails(tmp_path):
    deck = write(tmp_path, "deck.sp", "title\n.include benches/no_such_file.cir\n")
    with pytest.raises(convert_bench.BenchError):
        list(convert_bench.deck_body(deck, set()))


def test_top_level_params_skip_subcircuits():
    text = ".param a=1\n.subckt s x\n.param b=2\n.ends\n.param c={a\n+ + 1}\n"
    assert convert_bench.top_level_params(text).splitlines() == [".param a=1", ".param c={a  + 1}"]


def test_last_value_and_missing_figure():
    log = "code_read = 12\nx = 1\ncode_read =  13\n"
    assert convert_bench.last_value(log, "code_read") == 13
    with pytest.raises(convert_bench.BenchError):
        convert_bench.last_value(log, "code_err_lsb")
