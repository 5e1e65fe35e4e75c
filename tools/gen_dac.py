#!/usr/bin/env python3
"""Writes spice/sar_dac.spice: binary-weighted MIM array, dummy, shunt and bit drivers."""
import os
import sys

BITS = 9
# The shunt is 512 units less the parasitic on X (about 10 units: mostly the comparator's input
# gate, with the switch and the wire), so that the array plus parasitic is 1024 units and one
# code is VDD/1024. With 512 units the conversions showed a 0.95 % gain error.
SHUNT = 502
CU = "sky130_fd_pr__cap_mim_m3_1 w=3 l=3"
UNIT_WIRE_FF = 0.7    # m3 bottom plate 3.3 x 3.3 um: 0.13 fF area + 0.54 fF fringe to substrate
NET_WIRE_FF = 2.0     # m3 run from the driver into the array
TOP_WIRE_FF = 20      # m4 run of X to the switch and the comparator, under the 30 fF budget
# Driver load is 2^i Cu in series with the rest of the array: 192 Cu for bit 8, 112 for bit 7.
# Edge to 63 % of the swing at ss, 0 C: rise 39, 35, 40 ns and fall 26, 26, 14 ns for bits 8, 7, 6.
PMOS_W = {8: 1.26, 7: 0.84}
NMOS_W = {8: 0.63}
PMOS_NOTE = {8: "3x min, 192 Cu load", 7: "2x min, 112 Cu load", 6: "min, 60 Cu load"}
NMOS_NOTE = {8: "1.5x min, 192 Cu load", 7: "min, 112 Cu load", 6: "min, 60 Cu load"}
for _i in range(6):
    PMOS_NOTE[_i] = "min, light load"
    NMOS_NOTE[_i] = "min, light load"


def fet(name, d, g, s, b, model, w, l, note):
    a = round(0.29 * w, 3)
    p = round(2 * (w + 0.29), 2)
    return (f"{name} {d} {g} {s} {b} sky130_fd_pr__{model} w={w} l={l} "
            f"ad={a} as={a} pd={p} ps={p} $ {note}")


def main():
    out = ["* Written by tools/gen_dac.py; edit the generator, not this file",
           ".subckt sar_dac vdd vss top " + " ".join(f"d{i}" for i in reversed(range(BITS)))]
    out.append("* DRIVERS, PLATE = NOT D")
    for i in reversed(range(BITS)):
        out.append(fet(f"XMN{i}", f"plate{i}", f"d{i}", "vss", "vss", "nfet_01v8",
                       NMOS_W.get(i, 0.42), 0.15, NMOS_NOTE[i]))
        out.append(fet(f"XMP{i}", f"plate{i}", f"d{i}", "vdd", "vdd", "pfet_01v8",
                       PMOS_W.get(i, 0.42), 0.15, PMOS_NOTE[i]))
    for i in reversed(range(BITS)):
        units = 2 ** i
        out.append(f"* BIT {i}, {units} UNIT{'S' if units > 1 else ''}")
        for k in range(units):
            out.append(f"XC{i}_{k} top plate{i} {CU}")
        out.append(f"Cw_plate{i} plate{i} vss {NET_WIRE_FF + UNIT_WIRE_FF * units:g}f $ wire estimate")
    out.append("* DUMMY, 1 UNIT")
    out.append(f"XCD top vss {CU}")
    out.append(f"* SHUNT, {SHUNT} UNITS, SAMPLES WITH THE ARRAY; WITH THE PARASITIC ON X, 512 UNITS")
    for k in range(SHUNT):
        out.append(f"XCS_{k} top vss {CU}")
    out.append(f"Cw_top top vss {TOP_WIRE_FF}f $ wire estimate, routing of X")
    out.append(".ends")
    text = "\n".join(out) + "\n"
    root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
    path = os.path.join(root, "spice", "sar_dac.spice")

    # --check: the committed netlist must be this generator's output
    if "--check" in sys.argv[1:]:
        with open(path) as f:
            if f.read() != text:
                print(f"{path} differs from tools/gen_dac.py")
                return 1
        return 0
    with open(path, "w") as f:
        f.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
