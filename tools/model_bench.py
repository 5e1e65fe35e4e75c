#!/usr/bin/env python3
"""Command bench `model`: block simulations, the parameter file, then the real-number model in
Icarus on a coherent 1019/2048 tone; prints SNDR, ENOB and SFDR of the model."""

import os
import re
import resource
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))

import model_params  # noqa: E402
import spectrum  # noqa: E402

CYCLES, POINTS = 1019, 2048
# Tone amplitude as a share of the usable half span (tone_level).
AMPLITUDE_SHARE = 0.95

IVERILOG = os.environ.get("IVERILOG", "iverilog")
VVP = os.environ.get("VVP", "vvp")


class ModelError(RuntimeError):
    """The model did not compile or run, or printed no result."""


def kit_verilog():
    hd = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/verilog"
    return [str(hd / "primitives.v"), str(hd / "sky130_fd_sc_hd.v")]


def compile_model(bench, top, out):
    """The model and the RTL controller with the kit's functional cell models (the clock gate)."""
    command = [IVERILOG, "-g2012", "-DFUNCTIONAL", "-DUNIT_DELAY=#1", "-s", top, "-o", str(out),
               str(bench), str(ROOT / "model" / "caudal_sar.sv"), str(ROOT / "rtl" / "sar_ctrl.sv"),
               *kit_verilog()]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0:
        raise ModelError(f"iverilog failed: {result.stderr.strip()[-2000:]}")


def run_model(vvp, plusargs):
    """Runs a compiled bench; returns its output. A $fatal or a missing summary fails."""
    result = subprocess.run([VVP, "-n", str(vvp), *[f"+{arg}" for arg in plusargs]],
                            capture_output=True, text=True)
    output = result.stdout + result.stderr
    if result.returncode != 0 or "FATAL" in output.upper() or "model: conversions" not in output:
        raise ModelError(f"model run failed: {output.strip()[-2000:]}")
    return output


def summary(output):
    """Figures of the model's closing line."""
    match = re.search(r"model: conversions = (\d+), decisions = (\d+), late_decisions = (\d+), "
                      r"energy_per_conversion_pj = ([-0-9.eE+]+)", output)
    if not match:
        raise ModelError("the model printed no summary")
    return {"conversions": int(match.group(1)), "decisions": int(match.group(2)),
            "late_decisions": int(match.group(3)), "energy_pj": float(match.group(4))}


def tone_level(vdd, vref):
    """Centre and amplitude (V) of the tone: AMPLITUDE_SHARE of the span that both the input
    range 0 to VDD/2 and the codes 0 to 511 (vref -+ VDD/4) allow, centred in it."""
    low, high = max(0.0, vref - vdd / 4), min(vdd / 2, vref + vdd / 4)
    if high <= low:
        raise ModelError(f"no input span at VDD {vdd} V, vref {vref} V")
    return 0.5 * (low + high), AMPLITUDE_SHARE * 0.5 * (high - low)


def children_cpu():
    return resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        from ngspice_session import SimulationError
        import trim as procedure
    except ImportError as error:
        print(f"model bench: {error}")
        return 1
    params = folder / "model.params"
    try:
        values = model_params.run(params)
    except (SimulationError, model_params.MeasureError, procedure.TrimFailure,
            procedure.ReadError) as failure:
        print(f"block simulation failed: {failure}")
        return 1
    params_cpu = resource.getrusage(resource.RUSAGE_SELF).ru_utime
    print(f"block simulations: {params_cpu:.1f} CPU-s, parameters in {params}")

    vdd, vref, fclk = values["vdd"], values["vref"], float(os.environ["SIGNOFF_FCLK"])
    try:
        centre, amplitude = tone_level(vdd, vref)
    except ModelError as failure:
        print(f"model failed: {failure}")
        return 1
    print(f"tone: {CYCLES}/{POINTS} of fs = {fclk / 16:g} S/s, centre {centre:.4f} V, amplitude "
          f"{amplitude:.4f} V, {centre - amplitude:.4f} to {centre + amplitude:.4f} V within "
          f"0 to VDD/2 = {vdd / 2:.4f} V and the codes' span {vref - vdd / 4:.4f} to "
          f"{vref + vdd / 4:.4f} V")

    seed = os.environ.get("SIGNOFF_SEED") or "1"
    vvp, codes = folder / "record.vvp", folder / "codes.txt"
    start = children_cpu()
    try:
        compile_model(ROOT / "model" / "record_tb.sv", "record_tb", vvp)
        output = run_model(vvp, [f"model_params={params}", f"fclk={fclk:.9g}", f"centre={centre:.9g}",
                                 f"amplitude={amplitude:.9g}", f"cycles={CYCLES}",
                                 f"points={POINTS}", f"codes={codes}", f"trim={int(values['trim_word'])}",
                                 f"seed={seed}"])
        result = spectrum.analyse(spectrum.read_record(codes), CYCLES, POINTS)
        totals = summary(output)
    except (ModelError, spectrum.RecordError) as failure:
        print(f"model failed: {failure}")
        return 1
    print(f"model in Icarus: {children_cpu() - start:.1f} CPU-s, noise seed {seed}")

    print("The figures below are from the real-number model, with parameters from the block "
          "simulations of this corner and sample.")
    print(f"sndr_db = {result['sndr_db']:.4f}")
    print(f"enob_bits = {result['enob_bits']:.4f}")
    print(f"sfdr_db = {result['sfdr_db']:.4f}")
    print(f"thd_db = {result['thd_db']:.4f}")
    print(f"late_decisions = {totals['late_decisions']}")
    print(f"energy_per_conversion_pj = {totals['energy_pj']:.4f}")
    print("energy_per_conversion_pj is the model's sum of the analog blocks' energies "
          "(bias, comparator and window, DAC drivers); the controller is not included")
    return 0


if __name__ == "__main__":
    sys.exit(main())
