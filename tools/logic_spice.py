#!/usr/bin/env python3
import argparse
import json
import os
import re
import sys

POWER = {"VPWR": "vdd", "VPB": "vdd", "VGND": "vss", "VNB": "vss"}


def kit_pins(path):
    """Pin order of every .subckt in the kit's SPICE library."""
    pins = {}
    words = None
    with open(path) as handle:
        for line in handle:
            if words is not None and line.startswith("+"):
                words += line[1:].split()
                continue
            if words is not None:
                pins[words[0]] = [w for w in words[1:] if "=" not in w]
                words = None
            if line.lower().startswith(".subckt"):
                words = line.split()[1:]
    if words is not None:
        pins[words[0]] = [w for w in words[1:] if "=" not in w]
    return pins


def flat_name(name):
    """d[8] -> d8, other characters SPICE dislikes -> _."""
    name = re.sub(r"\[(\d+)\]$", r"\1", name)
    return re.sub(r"[^A-Za-z0-9_]", "_", name)


def fail(message):
    sys.exit(f"logic_spice: {message}")


def convert(netlist, top, subckt, order, pins, base, per_fanout):
    module = netlist["modules"].get(top)
    if module is None:
        fail(f"no module {top} in the netlist")

    # PORTS
    port_bits = {}
    for name, port in module["ports"].items():
        if len(port["bits"]) != 1:
            fail(f"port {name} is {len(port['bits'])} bits wide (run splitnets -ports)")
        bit = port["bits"][0]
        if not isinstance(bit, int):
            fail(f"port {name} is tied to constant {bit}")
        port_bits[flat_name(name)] = bit
    if order:
        if sorted(order) != sorted(port_bits):
            fail(f"ports {sorted(port_bits)} differ from the requested {sorted(order)}")
    else:
        order = list(port_bits)
    if len(set(port_bits.values())) != len(port_bits):
        fail("two ports share one net (an assign is left: run insbuf)")

    # NET NAMES
    names = {bit: name for name, bit in port_bits.items()}
    taken = set(names.values()) | {"vdd", "vss"}
    for name, net in sorted(module["netnames"].items(), key=lambda item: item[1]["hide_name"]):
        if net["hide_name"]:
            continue
        for index, bit in enumerate(net["bits"]):
            if not isinstance(bit, int) or bit in names:
                continue
            label = flat_name(name if len(net["bits"]) == 1 else f"{name}[{index}]")
            if label in taken:
                continue
            names[bit] = label
            taken.add(label)

    def net_name(bit):
        if not isinstance(bit, int):
            fail(f"constant {bit} on a cell pin (run hilomap)")
        if bit not in names:
            label = f"n{bit}"
            while label in taken:
                label += "_"
            names[bit] = label
            taken.add(label)
        return names[bit]

    # CELLS
    lines = []
    fanout = {}
    count = 0
    for name, cell in module["cells"].items():
        kind = cell["type"]
        if kind not in pins:
            fail(f"cell {name} of type {kind} is not in the kit's SPICE library")
        connections = cell["connections"]
        unknown = set(connections) - set(pins[kind])
        if unknown:
            fail(f"cell {name} ({kind}) has pins {sorted(unknown)} that the kit cell lacks")
        nodes = []
        for pin in pins[kind]:
            if pin in POWER:
                nodes.append(POWER[pin])
                continue
            if pin not in connections:
                fail(f"cell {name} ({kind}) leaves pin {pin} open")
            bit = connections[pin]
            if len(bit) != 1:
                fail(f"cell {name} pin {pin} is {len(bit)} bits wide")
            node = net_name(bit[0])
            nodes.append(node)
            direction = cell.get("port_directions", {}).get(pin, "input")
            fanout.setdefault(node, 0)
            if direction == "input":
                fanout[node] += 1
        count += 1
        label = flat_name(name) if not cell["hide_name"] else str(count)
        lines.append(f"X{label} {' '.join(nodes)} {kind}")

    # WIRE ESTIMATES
    loads = []
    for node in sorted(fanout):
        farads = base + per_fanout * fanout[node]
        loads.append(f"Cw_{node} {node} vss {farads:g}f")

    text = [f".subckt {subckt} vdd vss {' '.join(order)}"]
    text += lines
    text.append("* wire estimates, "
                f"{base:g} fF a net + {per_fanout:g} fF a driven input")
    text += loads
    text.append(f".ends {subckt}")
    return "\n".join(text) + "\n", count


def main():
    parser = argparse.ArgumentParser(
        description="Yosys JSON netlist of kit cells to a SPICE subcircuit in the kit's pin order")
    parser.add_argument("json", help="Yosys write_json netlist")
    parser.add_argument("spice", help="output subcircuit file")
    parser.add_argument("--top", default="sar_ctrl")
    parser.add_argument("--subckt", default="sar_logic")
    parser.add_argument("--ports", default="", help="port order after vdd vss, bus bits as d8")
    parser.add_argument("--kit", default=os.path.join(
        os.environ.get("PDK_ROOT", "/opt/pdk"),
        "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"))
    parser.add_argument("--wire-base", type=float, default=2.0, help="fF a net")
    parser.add_argument("--wire-fanout", type=float, default=1.0, help="fF a driven input")
    args = parser.parse_args()

    with open(args.json) as handle:
        netlist = json.load(handle)
    pins = kit_pins(args.kit)
    if not pins:
        fail(f"no .subckt found in {args.kit}")
    text, count = convert(netlist, args.top, args.subckt, args.ports.split(), pins,
                          args.wire_base, args.wire_fanout)
    with open(args.spice, "w") as handle:
        handle.write(text)
    print(f"{args.spice}: {count} cells")


if __name__ == "__main__":
    main()
