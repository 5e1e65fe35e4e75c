#!/usr/bin/env python3
"""Command bench `convert`: the transistor deck benches/convert.sp at the run's corner and code,
then the real-number model at the same corner, input, trim word and starting X."""

import argparse
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))

import model_bench  # noqa: E402
import model_params  # noqa: E402
from ngspice_session import _ERROR as NGSPICE_ERROR  # noqa: E402

# ngspice settings of a signoff run (one thread, HSPICE compatibility for the kit)
SPICEINIT = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10",
             "set ngbehavior=hsa"]
# Parameters of the deck that the model needs, by their names in the deck.
DECK_PARAMS = ("vin", "x_far", "trim_word")


class BenchError(RuntimeError):
    pass


# DECK

def subckt_names(text):
    return {match.lower() for match in re.findall(r"(?im)^\s*\.subckt\s+(\S+)", text)}


def deck_body(path, held, parents=()):
    """The deck's lines with the project's .include files read in. A file whose subcircuits the
    netlist already holds is left out, as signoff does for a deck's own copies of its cells."""
    text = re.sub(r"\$ROOT\b|\$\{ROOT\}", str(ROOT), path.read_text())
    lines = text.splitlines()
    if not parents:
        lines = lines[1:]
    for line in lines:
        match = re.match(r"""\s*\.inc\w*\s+['"]?([^'"\s]+)""", line, re.I)
        if not match:
            if line.strip().lower() != ".end":
                yield line
            continue
        name = os.path.expandvars(match.group(1))
        other = path.parent / name if (path.parent / name).exists() else ROOT / name
        if not other.exists():
            raise BenchError(f"{path}: included file {name} not found")
        defined = subckt_names(other.read_text())
        if defined and defined <= held:
            continue
        if other not in parents:
            yield from deck_body(other, held, (*parents, path))


def link_cosim(body, folder):
    """ngspice lowers the case of a path in sim_args, so each compiled file is linked here."""

    def link(match):
        place = folder / f"cosim{match.start()}"
        place.unlink(missing_ok=True)
        place.symlink_to(match.group(2))
        return f"{match.group(1)}./{place.name}"

    return re.sub(rf'(?im)^(\.model(?=.*ivlng).*sim_args\s*=\s*\[\s*")({re.escape(str(ROOT))}/[^"]+)',
                  link, body)


def header_params(header):
    return {name.lower() for name in re.findall(r"(?im)^\s*\.param\s+(\w+)\s*=", header)}


def without_params(lines, names):
    """The deck's own .param lines for names that the header sets are dropped: ngspice keeps
    the last definition, and the run's parameters (a row's `at`, the corner's) must win."""
    for line in lines:
        match = re.match(r"\s*\.param\s+(\w+)\s*=[^=]*$", line, re.I)
        if not (match and match.group(1).lower() in names):
            yield line


def build_deck(deck_path, header, netlist_path, folder):
    held = subckt_names(Path(netlist_path).read_text())
    lines = without_params(deck_body(Path(deck_path), held), header_params(header))
    body = link_cosim("\n".join(lines), folder)
    return "\n".join([f"* convert at {os.environ.get('SIGNOFF_CORNER', '?')}", header,
                      f'.include "{netlist_path}"', body, ".end"]) + "\n"


def run_ngspice(deck_text, folder, name):
    (folder / ".spiceinit").write_text("\n".join(SPICEINIT) + "\n")
    deck = folder / f"{name}.sp"
    deck.write_text(deck_text)
    env = dict(os.environ, SPICE_USERINIT_DIR=str(folder))
    result = subprocess.run(["stdbuf", "-oL", "ngspice", "-b", deck.name], cwd=folder, env=env,
                            capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    errors = [line.strip() for line in log.splitlines() if NGSPICE_ERROR.search(line)]
    if result.returncode != 0 or errors:
        raise BenchError(f"ngspice failed on {name}: {(errors or [f'exit {result.returncode}'])[0]}")
    return log


def last_value(log, name):
    found = re.findall(rf"(?m)^\s*{name}\s*=\s*(\S+)", log)
    if not found:
        raise BenchError(f"the transistor run printed no {name}")
    return float(found[-1])


def deck_parameters(param_lines, folder):
    """vin, x_far and trim_word as ngspice evaluates them in the deck, at the run's corner."""
    lines = ["* convert parameters", param_lines]
    lines += [f".csparam {name}_deck={{{name}}}" for name in DECK_PARAMS]
    lines += ["Vprobe probe 0 1", "Rprobe probe 0 1k", ".control", "op"]
    lines += [f'echo "deck_{name} = $&{name}_deck"' for name in DECK_PARAMS]
    lines += [".endc", ".end"]
    log = run_ngspice("\n".join(lines) + "\n", folder, "convert_params")
    return {name: last_value(log, f"deck_{name}") for name in DECK_PARAMS}


def top_level_params(deck_text):
    """.param lines outside subcircuits, continuation lines joined."""
    joined = re.sub(r"\n\+", " ", deck_text)
    kept, depth = [], 0
    for line in joined.splitlines():
        word = line.strip().split(" ", 1)[0].lower()
        if word == ".subckt":
            depth += 1
        elif word == ".ends":
            depth -= 1
        elif word == ".param" and depth == 0:
            kept.append(line)
    return "\n".join(kept)


# MODEL

def model_code(folder, params, vin, trim_word, x_start, fclk, seed):
    vvp = folder / "dc.vvp"
    model_bench.compile_model(ROOT / "model" / "dc_tb.sv", "dc_tb", vvp)
    output = model_bench.run_model(vvp, [f"model_params={params}", f"vin={vin:.9g}",
                                         f"trim={int(round(trim_word))}", f"x_start={x_start:.9g}",
                                         f"fclk={fclk:.9g}", f"seed={seed}"])
    match = re.search(r"model_code = (\d+)", output)
    if not match:
        raise BenchError("the model printed no code")
    return int(match.group(1)), output


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--deck", default=str(ROOT / "benches" / "convert.sp"))
    args = parser.parse_args(argv)
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    netlist = os.environ["SIGNOFF_NETLIST"]
    from ngspice_session import SimulationError
    import trim as procedure

    # TRANSISTORS
    try:
        deck = build_deck(args.deck, header, netlist, folder)
        log = run_ngspice(deck, folder, "convert")
        print(log)
        transistor_code = int(round(last_value(log, "code_read")))
        print(f"transistor run: {resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime:.1f} CPU-s")
        deck_values = deck_parameters(top_level_params(deck), folder)
    except BenchError as failure:
        print(f"convert failed: {failure}")
        return 1

    # MODEL
    start = resource.getrusage(resource.RUSAGE_SELF).ru_utime
    params = folder / "model.params"
    try:
        model_params.run(params)
        code, output = model_code(folder, params, deck_values["vin"], deck_values["trim_word"],
                                  deck_values["x_far"], float(os.environ["SIGNOFF_FCLK"]),
                                  os.environ.get("SIGNOFF_SEED") or "1")
    except (SimulationError, model_params.MeasureError, procedure.TrimFailure,
            procedure.ReadError, model_bench.ModelError, BenchError) as failure:
        print(f"model failed: {failure}")
        return 1
    print(output.strip())
    print(f"model: {resource.getrusage(resource.RUSAGE_SELF).ru_utime - start:.1f} CPU-s of block "
          f"simulations and Icarus, vin {deck_values['vin']:.6f} V, trim word "
          f"{int(round(deck_values['trim_word']))}, X from {deck_values['x_far']:.4f} V")
    print("model_code is from the real-number model with this corner's block parameters; "
          "code_read is from the transistors")
    print(f"model_code = {code}")
    print(f"model_err_lsb = {abs(code - transistor_code)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
