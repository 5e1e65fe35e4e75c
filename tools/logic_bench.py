#!/usr/bin/env python3
"""The controller's Icarus benches: the reset test on the synthesised netlist and the
self-checking bench around the ADC model. Prints reset_unknowns and failures; exits non-zero
when a bench cannot be compiled or run, or ends without its figure."""

import argparse
import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
KIT_VERILOG = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/verilog"
KIT_MODELS = [KIT_VERILOG / "primitives.v", KIT_VERILOG / "sky130_fd_sc_hd.v"]
# The kit's functional models, each flip-flop switching 1 ns after its clock.
KIT_DEFINES = ["-DFUNCTIONAL", "-DUNIT_DELAY=#1"]

NETLIST = ROOT / "build/sar_ctrl_gl.v"
RTL = ROOT / "rtl/sar_ctrl.sv"
MODEL = ROOT / "model/caudal_sar.sv"
PARAMS = ROOT / "tests/cases/model_ideal.params"
RESET_BENCH = ROOT / "verif/sar_ctrl_reset_tb.sv"
MODEL_BENCH = ROOT / "verif/caudal_sar_model_tb.sv"
# Each bench runs in a few seconds; a hang is cut off here.
RUN_SECONDS = 300


class BenchError(Exception):
    pass


def figure(text, name):
    """The value of the last line `name = N`; a bench that did not print it did not run."""
    found = re.findall(rf"^{name} = (\d+)\s*$", text, re.MULTILINE)
    if not found:
        raise BenchError(f"the bench printed no {name}")
    return int(found[-1])


def simulate(top, sources, work, plusargs=()):
    for source in sources:
        if not Path(source).is_file():
            raise BenchError(f"missing source {source}")
    compiled = Path(work) / f"{top}.vvp"
    command = ["iverilog", "-g2012", *KIT_DEFINES, "-s", top, "-o", str(compiled), *map(str, sources)]
    done = subprocess.run(command, capture_output=True, text=True)
    if done.returncode != 0:
        raise BenchError(f"iverilog failed on {top}:\n{done.stdout}{done.stderr}")
    try:
        done = subprocess.run(["vvp", "-n", str(compiled), *plusargs], capture_output=True, text=True,
                              cwd=work, timeout=RUN_SECONDS)
    except subprocess.TimeoutExpired:
        raise BenchError(f"{top} did not finish in {RUN_SECONDS} s") from None
    output = done.stdout + done.stderr
    if done.returncode != 0 or "FATAL" in output:
        raise BenchError(f"{top} stopped (exit {done.returncode}):\n{output}")
    return output


def reset_test(work, netlist=NETLIST):
    output = simulate("sar_ctrl_reset_tb", [RESET_BENCH, netlist, *KIT_MODELS], work)
    return figure(output, "reset_unknowns"), output


def model_bench(work, rtl=RTL, params=PARAMS, model=MODEL):
    if not Path(params).is_file():
        raise BenchError(f"missing parameter file {params}")
    output = simulate("caudal_sar_model_tb", [MODEL_BENCH, model, rtl, *KIT_MODELS], work,
                      [f"+model_params={Path(params).resolve()}"])
    return figure(output, "failures"), output


def bench_lines(output):
    """The bench's own lines, without the simulator's $finish notice."""
    return [line for line in output.splitlines() if "$finish called" not in line]


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--only", choices=("reset", "model"))
    parser.add_argument("--netlist", type=Path, default=NETLIST)
    parser.add_argument("--rtl", type=Path, default=RTL)
    parser.add_argument("--params", type=Path, default=PARAMS)
    args = parser.parse_args(argv)

    work = os.environ.get("SIGNOFF_DIR")
    with tempfile.TemporaryDirectory(prefix="logic_bench.") as scratch:
        work = Path(work or scratch)
        status = 0
        runs = {"reset": lambda: reset_test(work, args.netlist),
                "model": lambda: model_bench(work, args.rtl, args.params)}
        for name, run in runs.items():
            if args.only not in (None, name):
                continue
            try:
                _, output = run()
            except BenchError as error:
                print(f"logic bench: {error}", file=sys.stderr)
                status = 1
                continue
            print("\n".join(bench_lines(output)))
    return status


if __name__ == "__main__":
    sys.exit(main())
