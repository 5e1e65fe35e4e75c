import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))

import crossings  # noqa: E402

OUTPUT = """\
cmp_noise ff_1v62_0c: t_int_ns=207.01, noise_uv=124.74
row cmp_noise, met on the schematic: 124.739 uV (at most 600) at ff_1v62_0c
"""


def test_figures_read():
    values = crossings.figures(OUTPUT, "cmp_noise", "ff_1v62_0c")
    assert values == {"t_int_ns": "207.01", "noise_uv": "124.74"}


def test_other_corner_not_read():
    with pytest.raises(crossings.ParseError):
        crossings.figures(OUTPUT, "cmp_noise", "ff_1v62_70c")


def test_garbled_line_fails():
    with pytest.raises(crossings.ParseError):
        crossings.figures("cmp_noise c: noise_uv 124.74\n", "cmp_noise", "c")


@pytest.mark.parametrize("name, value, verdict", [
    ("slack_ns", "-3", "missed"), ("slack_ns", "3", "met"),
    ("noise_uv", "601", "missed"), ("noise_uv", "599", "met"),
    ("code_err_lsb", "2", "missed"), ("leak_pa", "nan?", "not read"), ("code_read", "5", ""),
    ("slack_ns", "-3..400", "missed"), ("slack_ns", "400..-3", "missed"),
    ("slack_ns", "3..400", "met"), ("noise_uv", "650..100", "missed"),
    ("noise_uv", "100..650", "missed"), ("noise_uv", "1..2..3", "not read")])
def test_judge(name, value, verdict):
    assert crossings.judge(name, value) == verdict


def test_drawn_cells_read_from_configuration(tmp_path):
    config = tmp_path / "c.toml"
    config.write_text('[[cell]]\nname = "a"\nlayout = "a.gds"\n\n[[cell]]\nname = "k"\n'
                      'parasitics = "c"\n\n[[cell]]\nname = "b"\nlayout = "b.gds"\n')
    assert crossings.drawn_cells(str(config)) == ["a", "b"]


def test_record_names_drawn_blocks():
    corner = {"name": "c", "process": "ss", "vdd": 1.62, "temp": 0}
    text, failures = crossings.record({(bench, "c"): "" for bench in crossings.BENCHES}, [corner],
                                      "abc1234", "2026-12-25", ["sar_dac", "sar_core"])
    assert "(sar_dac, sar_core) from their extracted layouts" in text
    assert failures == len(crossings.BENCHES)
