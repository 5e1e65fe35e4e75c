import re
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))

import logic_bench  # noqa: E402

RESET_REGISTER = re.compile(
    r"sky130_fd_sc_hd__df(?:rtp|stp)_1 (\S+) \(\s*\.CLK\(([^)]*)\),\s*\.D\(([^)]*)\),\s*"
    r"\.Q\(([^)]*)\),\s*\.(?:RESET_B|SET_B)\(([^)]*)\)\s*\);")


def registers(netlist):
    return {match[4].strip(): match for match in RESET_REGISTER.finditer(netlist)}


def without_reset(netlist, output):
    """The netlist with the register on `output` as a plain flip-flop, its reset pin gone."""
    match = registers(netlist)[output]
    plain = (f"sky130_fd_sc_hd__dfxtp_1 {match[1]} (\n    .CLK({match[2]}),\n"
             f"    .D({match[3]}),\n    .Q({match[4]})\n  );")
    return netlist.replace(match[0], plain)


@pytest.fixture(scope="module")
def netlist():
    if not logic_bench.NETLIST.is_file():
        pytest.fail(f"{logic_bench.NETLIST} is missing: make logic")
    return logic_bench.NETLIST.read_text()


def test_synthesised_netlist_leaves_no_unknowns(tmp_path):
    unknowns, output = logic_bench.reset_test(tmp_path)
    assert unknowns == 0, output
    assert "checks = 102" in output


def test_netlist_holds_every_reset_register(netlist):
    outputs = set(registers(netlist))
    assert {rf"\d[{i}]" for i in range(9)} <= outputs
    assert {rf"\cycle[{i}]" for i in range(4)} <= outputs
    assert {"smp", "en", "done", r"\wake[0]", r"\wake[1]", r"\start_sync[0]", "start_s"} <= outputs


# The two clock-gate enable registers run on the free clock and shift in NOT pd, so with the
# clock running they are known one and two edges into power-down even without a reset.
@pytest.mark.parametrize("output", [rf"\d[{i}]" for i in (8, 4, 0)] + [rf"\cycle[{i}]" for i in (0, 3)]
                         + ["smp", "en", "done", r"\start_sync[0]", "start_s"])
def test_register_without_reset_is_counted(netlist, tmp_path, output):
    broken = tmp_path / "sar_ctrl_gl.v"
    broken.write_text(without_reset(netlist, output))
    assert "dfxtp_1" in broken.read_text()
    unknowns, output_text = logic_bench.reset_test(tmp_path, broken)
    assert unknowns > 0, output_text


# Review E2: start reaches one flip-flop alone, whose output reaches a second alone, both on
# the gated clock and cleared by pd like the sequence's registers.
def synchroniser_problems(netlist):
    by_output = registers(netlist)
    first = [match for match in by_output.values() if match[3].strip() == "start"]
    if len(re.findall(r"\.\w+\(start\)", netlist)) != 1 or len(first) != 1:
        return ["start drives other pins than the first flip-flop's D"]
    stage = first[0][4].strip()
    second = [match for match in by_output.values() if match[3].strip() == stage]
    if len(second) != 1 or len(re.findall(rf"\.\w+\({re.escape(stage)}\s*\)", netlist)) != 2:
        return ["the first flip-flop drives more than the second's D"]
    clear = by_output["smp"][5].strip()
    return [f"{match[1]} is not on gclk and the sequence's clear" for match in first + second
            if match[2].strip() != "gclk" or match[5].strip() != clear]


def test_start_enters_through_two_flip_flops(netlist):
    assert synchroniser_problems(netlist) == []


def test_start_into_the_sequence_logic_is_caught(netlist):
    # start also on a gate input, as before review E2
    planted = re.sub(r"\.B\(start_s\)", ".B(start)", netlist, count=1)
    assert planted != netlist
    assert synchroniser_problems(planted) == ["start drives other pins than the first flip-flop's D"]
    skipped = netlist.replace(".D(start)", ".D(start_q)", 1)
    assert synchroniser_problems(skipped) != []


def test_missing_netlist_cannot_run(tmp_path):
    with pytest.raises(logic_bench.BenchError, match="missing source"):
        logic_bench.reset_test(tmp_path, tmp_path / "absent.v")


def test_garbled_netlist_cannot_run(tmp_path):
    garbled = tmp_path / "garbled.v"
    garbled.write_text("module sar_ctrl(clk);\n  input clk\nendmodule\n")
    with pytest.raises(logic_bench.BenchError, match="iverilog failed"):
        logic_bench.reset_test(tmp_path, garbled)


def test_bench_without_its_figure_cannot_run():
    with pytest.raises(logic_bench.BenchError, match="no reset_unknowns"):
        logic_bench.figure("checks = 102\n", "reset_unknowns")
