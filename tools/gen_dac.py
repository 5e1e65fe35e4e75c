#!/usr/bin/env python3
"""Writes spice/sar_dac.spice: binary-weighted MIM array, dummy, shunt and bit drivers."""
import os
import sys

BITS = 9
CU = "sky130_fd_pr__cap_mim_m3_1 w=3 l=3"
# RING: one ring of units around the 32 x 16 core of layout/sar_dac.tcl, plates at vss
RING = 2 * (32 + 2) + 2 * 16
# SHUNT STRIPS
# The kit's MIM is ca (w + dw)(l + dw), dw 0.055 ... 0.245 um over the corners. A strip with
# w l = 1.425 (w + l) + 0.45 um2 keeps its ratio to the 3 x 3 unit flat in dw at typical:
# 7.663 units at typical, 7.658 at slow, 7.657 at fast. A 30 um square moves 5 % against
# the unit, and a strip of the unit's perimeter-to-area ratio (1.55 x 46.5) 0.3 %.
STRIP = (1.48, 46.5)
# SHUNT REFIT
# Kit model at typical (benches/dac_weights.sp, cu_ff, strip_ff, trim_ff): Cu 19.845 fF,
# strip 152.08 fF, trim 71.91 fF. X's wiring, extracted (tools/dac_dnl.py on the bench's
# netlist): 249.5 fF, of which 115.7 fF from each unit's contact and strap to its own plate
# (0.226 fF a unit, which steps with it) and 133.9 fF to vss. The shunt is set to the gain
# that the bench reads on the schematic at 3a98cd4 (array 512 Cu, shunt 502 Cu, 20 fF on X),
# 1.001268: ring 100 Cu, 52 strips and the trim read 1.001249. Array, shunt and X's wiring
# are then 1024 units of Cu + 0.226 fF with the comparator's input and the switch.
NSTRIP = 52
TRIM = (1.55, 21.0)
# Driver load is 2^i Cu in series with the rest of the array: 192 Cu for bit 8, 112 for bit 7.
# Edge to 63 % of the swing at ss, 0 C: rise 39, 35, 40 ns and fall 26, 26, 14 ns for bits 8, 7, 6;
# extracted (benches/dac_weights.sp, slow): rise 39 ns bit 8, 41 ns bit 6, fall 26 ns bit 7.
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


def mim(name, a, b, w, l):
    return f"{name} {a} {b} sky130_fd_pr__cap_mim_m3_1 w={w:g} l={l:g}"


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
    out.append("* DUMMY, 1 UNIT")
    out.append(f"XCD top vss {CU}")
    out.append(f"* RING, {RING} UNITS")
    for k in range(RING):
        out.append(f"XCR_{k} top vss {CU}")
    out.append(f"* SHUNT STRIPS, {NSTRIP} + 1")
    for k in range(NSTRIP):
        out.append(mim(f"XCS_{k}", "top", "vss", *STRIP))
    out.append(mim("XCT", "top", "vss", *TRIM))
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
