import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
import split_supplies  # noqa: E402

TOP = (ROOT / "spice" / "caudal_sar.spice").read_text()


def joined_back(text):
    """The copy with its sources removed and every split supply named vdd again."""
    lines = [line for line in text.splitlines()
             if not line.startswith("Vsupply_") and line != "* SUPPLY BRANCHES"]
    return re.sub(r"\bvdd_[a-z0-9_]+\b", "vdd", "\n".join(lines)).strip()


def test_copy_equals_top_level_apart_from_sources():
    copy, blocks = split_supplies.split(TOP)
    assert joined_back(copy) == TOP.strip()
    assert blocks == ["switch", "dac", "core", "delay", "logic", "testbuf"]


def test_every_block_has_its_own_branch():
    copy, blocks = split_supplies.split(TOP)
    for name in blocks:
        assert f"Vsupply_{name} vdd vdd_{name} 0" in copy
    # no block is left on the shared vdd
    body = copy.split(".subckt caudal_sar")[1].split(".ends")[0]
    instances = [line for line in body.splitlines() if line[:1] in "Xx"]
    assert not any(re.search(r"\svdd(\s|$)", line) for line in instances)


def test_kit_cell_power_pins_both_split():
    copy, _ = split_supplies.split(TOP)
    assert "Xtestbuf dec vss vss vdd_testbuf vdd_testbuf cmp_out" in copy


def test_continuation_lines_keep_their_nodes():
    text = (".subckt caudal_sar vdd vss a\nXone vdd vss a\n+ b vdd sub w=1\n"
            "Ctwo a vss 1f\n.ends\n")
    copy, blocks = split_supplies.split(text)
    assert blocks == ["one"]
    assert "Xone vdd_one vss a\n+ b vdd_one sub w=1" in copy
    assert "Ctwo a vss 1f" in copy


@pytest.mark.parametrize("text", [
    "",
    "* nothing here\n",
    ".subckt caudal_sar vdd vss\nXa vdd vss blk\n",
    ".subckt caudal_sar vss a\nXa a vss blk\n.ends\n",
    ".subckt caudal_sar vdd vss a\nCa a vss 1f\n.ends\n",
    ".subckt caudal_sar vdd vss\nXa vdd vss blk\nXa vdd vss blk\n.ends\n",
])
def test_garbled_top_level_fails(text):
    with pytest.raises(ValueError):
        split_supplies.split(text)


def test_command_line_fails_on_missing_file(tmp_path):
    result = subprocess.run([sys.executable, str(ROOT / "tools" / "split_supplies.py"),
                             str(tmp_path / "none.spice"), str(tmp_path / "out.spice")],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert not (tmp_path / "out.spice").exists()
