import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))

import kit_cells  # noqa: E402

CONFIG = '''
[[cell]]
name = "sar_cmp"
schematic = "spice/sar_cmp.spice"

[[cell]]
name = "sky130_fd_sc_hd__inv_1"
parasitics = "c"

[[cell]]
name = "sky130_fd_sc_hd__buf_1"
'''

NETLIST = '''* sky130_fd_sc_hd__nor2_1 in a comment is not an instance
Xa in 0 0 vdd vdd out sky130_fd_sc_hd__inv_1
Xb out 0 0 vdd vdd y sky130_fd_sc_hd__buf_1 $ sky130_fd_sc_hd__and2_1 after a dollar
'''


def write(tmp_path, config=CONFIG, netlist=NETLIST):
    (tmp_path / "c.toml").write_text(config)
    (tmp_path / "n.spice").write_text(netlist)
    return [str(tmp_path / "c.toml"), str(tmp_path / "n.spice")]


def test_listed_without_parasitics_fails(tmp_path, capsys):
    assert kit_cells.main(write(tmp_path)) == 1
    out = capsys.readouterr().out
    assert "buf_1 is listed without" in out
    assert "nor2" not in out and "and2" not in out


def test_unlisted_cell_fails(tmp_path, capsys):
    netlist = NETLIST.replace("buf_1", "inv_1") + "Xc a 0 0 vdd vdd b sky130_fd_sc_hd__nand2_1\n"
    config = CONFIG.replace('name = "sky130_fd_sc_hd__buf_1"\n', 'name = "sky130_fd_sc_hd__buf_1"\nparasitics = "c"\n')
    assert kit_cells.main(write(tmp_path, config, netlist)) == 1
    out = capsys.readouterr().out
    assert "nand2_1 (" in out and "buf_1 is listed but no netlist" in out


def test_complete_list_passes(tmp_path):
    config = CONFIG.replace('name = "sky130_fd_sc_hd__buf_1"\n', 'name = "sky130_fd_sc_hd__buf_1"\nparasitics = "c"\n')
    assert kit_cells.main(write(tmp_path, config)) == 0


def test_missing_netlist_fails(tmp_path):
    paths = write(tmp_path)
    assert kit_cells.main([paths[0], str(tmp_path / "absent.spice")]) == 1


def test_netlist_without_kit_cells_fails(tmp_path):
    assert kit_cells.main(write(tmp_path, netlist="R1 a b 1k\n")) == 1
