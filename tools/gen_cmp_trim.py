#!/usr/bin/env python3
"""Types out the trim decoder and the 31 steered elements of spice/sar_cmp.spice."""

import argparse
import sys
from pathlib import Path

BEGIN = "* TRIM DECODER"
END = "* FIXED SHARE"

# Element j: nominal capacitance (fF, 1.29 + 3.29 L) and the MOS capacitor's gate length (um,
# w = 0.42). Refitted from all-32-word trim_sweep runs at typical on the drawn core's extracted
# layout (Gear, kit cells from their extracted layouts): a step follows its element's gate
# length, so each length is scaled by 2.40 mV over its step, the step drawn 40 % towards the
# mean; after the fixed share was cut, lengths whose step stood more than 2 % from the mean
# were scaled by the square of that ratio (doc/failures/trim-step-refit.md). The share on
# integ_n follows a logistic curve in u, so the middle elements are the largest.
ELEMENTS = [
    (1.83, 0.165), (1.96, 0.205), (2.05, 0.23), (2.10, 0.245), (2.18, 0.27), (2.24, 0.29),
    (2.24, 0.29), (2.33, 0.315), (2.31, 0.31), (2.39, 0.335), (2.39, 0.335), (2.41, 0.34),
    (2.46, 0.355), (2.47, 0.36), (2.54, 0.38), (2.52, 0.375), (2.49, 0.365), (2.56, 0.385),
    (2.54, 0.38), (2.43, 0.345), (2.39, 0.335), (2.39, 0.335), (2.33, 0.315), (2.31, 0.31),
    (2.23, 0.285), (2.18, 0.27), (2.11, 0.25), (2.08, 0.24), (2.05, 0.23), (1.87, 0.175),
    (1.87, 0.175),
]

SUPPLY = "vss vss vdd vdd"
SMALL = "ad=0.1218 as=0.1218 pd=1.42 ps=1.42"

ROWS = """\
* rows
Xrow1 upper trim3 trim2 vss vss vdd vdd row1 sky130_fd_sc_hd__or3_1
Xrow2 upper trim3 vss vss vdd vdd row2 sky130_fd_sc_hd__or2_1
Xrow3 trim3 trim2 upper vss vss vdd vdd row3 sky130_fd_sc_hd__a21o_1
Xrow4 upper vss vss vdd vdd row4 sky130_fd_sc_hd__buf_1
Xrow5 trim3 trim2 upper vss vss vdd vdd row5 sky130_fd_sc_hd__o21a_1
Xrow6 upper trim3 vss vss vdd vdd row6 sky130_fd_sc_hd__and2_1
Xrow7 upper trim3 trim2 vss vss vdd vdd row7 sky130_fd_sc_hd__and3_1
* columns
Xcol1 trim1 trim0 vss vss vdd vdd col1 sky130_fd_sc_hd__or2_1
Xcol2 trim1 vss vss vdd vdd col2 sky130_fd_sc_hd__buf_1
Xcol3 trim1 trim0 vss vss vdd vdd col3 sky130_fd_sc_hd__and2_1"""

ARRAY_NOTE = """\
* TRIM ARRAY
* Each element is a MOS capacitor that two pmos switches steer to integ_p (sel low) or
* to integ_n (sel high), so the total load is the same at every word. With the pair
* in weak inversion the offset is (Id/gm) ln(C_p/C_n); for equal steps the share on
* integ_n follows a logistic curve in u, and the middle elements are the largest.
* Minimum pmos switches pass the nodes' whole 1.05 V to vdd integration swing."""


def select(j):
    """Gate giving sel_n of element j, on at u >= j, from rows u >= 4k and columns u[1:0] >= c."""
    row, column = divmod(j, 4)
    if column == 0:
        return f"Xseln{j} row{row} {SUPPLY} sel{j}_n sky130_fd_sc_hd__inv_1"
    if row == 0:
        return f"Xseln{j} row1 col{column} {SUPPLY} sel{j}_n sky130_fd_sc_hd__nor2_1"
    if row == 7:
        return f"Xseln{j} row7 col{column} {SUPPLY} sel{j}_n sky130_fd_sc_hd__nand2_1"
    return f"Xseln{j} row{row} col{column} row{row + 1} {SUPPLY} sel{j}_n sky130_fd_sc_hd__a21oi_1"


def section():
    lines = [
        BEGIN,
        "* u = word + 16 = {not trim4, trim3 .. trim0}; element j (1 to 31) sits on integ_n",
        "* when u >= j. Rows are u[4:2] as a thermometer, columns u[1:0], and j = 4 row + column.",
        f"Xsign trim4 {SUPPLY} upper sky130_fd_sc_hd__inv_1",
        ROWS,
        "* element selects, inverted then true",
    ]
    for j in range(1, 32):
        lines.append(select(j))
        lines.append(f"Xsel{j} sel{j}_n {SUPPLY} sel{j} sky130_fd_sc_hd__inv_1")
    lines += ["", ARRAY_NOTE]
    for j, (femto, length) in enumerate(ELEMENTS, start=1):
        lines += [
            f"* element {j}, {femto:.2f} fF",
            f"XSp{j} integ_p sel{j} elem{j} vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 {SMALL}",
            f"XSn{j} integ_n sel{j}_n elem{j} vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 {SMALL}",
            f"XCe{j} vss elem{j} vss vss sky130_fd_pr__nfet_01v8 w=0.42 l={length:g} {SMALL}",
        ]
    return "\n".join(lines) + "\n"


def splice(text):
    start, stop = text.index(BEGIN), text.index(END)
    return text[:start] + section() + text[stop:]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", type=Path)
    parser.add_argument("--check", action="store_true", help="fail if the file differs")
    args = parser.parse_args(argv)
    if len(ELEMENTS) != 31:
        print("expected 31 elements")
        return 2
    old = args.netlist.read_text()
    new = splice(old)
    if args.check:
        if new != old:
            print(f"{args.netlist}: trim section differs from tools/gen_cmp_trim.py")
            return 1
        return 0
    args.netlist.write_text(new)
    return 0


if __name__ == "__main__":
    sys.exit(main())
