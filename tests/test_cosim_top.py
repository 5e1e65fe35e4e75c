"""The d_cosim top (benches/adc_cosim.cir) keeps the product netlist's analog part unchanged."""

import re
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
PRODUCT = ROOT / "spice" / "caudal_sar.spice"
COSIM = ROOT / "benches" / "adc_cosim.cir"
LOGIC = "sar_logic"


def elements(path):
    """Instance lines of the file's one subcircuit, continuation lines joined, comments dropped."""
    text = re.sub(r"\n\+", " ", path.read_text())
    lines = [line.split() for line in text.splitlines() if line.strip() and line[0] != "*"]
    header = next(line for line in lines if line[0].lower() == ".subckt")
    body = [line for line in lines if line[0][0].lower() in "xcrlm"]
    return header[2:], {line[0].lower(): line[1:] for line in body}


def test_same_ports():
    product, _ = elements(PRODUCT)
    cosim, _ = elements(COSIM)
    assert product == cosim


def test_same_analog_instances():
    _, product = elements(PRODUCT)
    _, cosim = elements(COSIM)
    kept = {name: nodes for name, nodes in product.items() if nodes[-1] != LOGIC}
    assert len(kept) == len(product) - 1, "the product netlist has one controller instance"
    for name, nodes in kept.items():
        assert cosim.get(name) == nodes, f"{name} differs from {PRODUCT.name}"


def test_controller_outputs_driven_by_kit_buffers():
    _, product = elements(PRODUCT)
    _, cosim = elements(COSIM)
    logic = next(nodes for nodes in product.values() if nodes[-1] == LOGIC)
    outputs = logic[6:-1]  # after vdd vss clk start pd dec
    assert len(outputs) == 22
    drivers = {nodes[-2]: nodes[-1] for nodes in cosim.values()}
    for net in outputs:
        assert drivers.get(net) == "sky130_fd_sc_hd__buf_1", f"{net} has no kit buffer"
