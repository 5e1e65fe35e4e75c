import sys

USAGE = """usage: python3 benches/core_noise_devices.py NETLIST... INSTANCE OUT.ngs
       python3 benches/core_noise_devices.py --test
"""

# The extracted netlist is flat and Magic numbers its devices, so the reset and supply
# switches (pmos gated by rst_n or gate_n) and the input pair (lvt nmos gated by inp or inn)
# are found by their connections. The output is an ngspice script (*ng_script) that sets
# off2 and pair2 in the noise plot, and found_off and found_pair.

SWITCH_GATES = ("rst_n", "gate_n")
PAIR_GATES = ("inp", "inn")


def subckts(text):
    """Subcircuits of a netlist: name -> (ports, [(name, nodes, model)])."""
    subs, cur, lines = {}, None, []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)
    for line in lines:
        tok = line.lower().split()
        if not tok:
            continue
        if tok[0] == ".subckt":
            cur = tok[1]
            subs[cur] = ([t for t in tok[2:] if "=" not in t], [])
        elif tok[0] == ".ends":
            cur = None
        elif cur and tok[0].startswith("x"):
            pos = [t for t in tok[1:] if "=" not in t]
            subs[cur][1].append((tok[0], pos[:-1], pos[-1]))
    return subs


def core_devices(text, cell="sar_core"):
    """Devices of one subcircuit, flattened: list of (path, nodes, model)."""
    subs = subckts(text)

    def walk(name, prefix, nodes):
        ports, insts = subs[name]
        net = dict(zip(ports, nodes))
        out = []
        for inst, inodes, model in insts:
            mapped = [net.get(n, prefix + n) for n in inodes]
            if model in subs and not model.startswith("sky130_"):
                out += walk(model, prefix + inst + ".", mapped)
            else:
                out.append((prefix + inst, mapped, model))
        return out

    if cell not in subs:
        return []
    return walk(cell, "", subs[cell][0])


def noise_sources(devices):
    """(switches, pair): MOSFETs d g s b by gate net and model."""
    switches, pair = [], []
    for name, nodes, model in devices:
        if len(nodes) != 4:
            continue
        gate = nodes[1]
        if model == "sky130_fd_pr__pfet_01v8" and gate in SWITCH_GATES:
            switches.append((name, model))
        elif model == "sky130_fd_pr__nfet_01v8_lvt" and gate in PAIR_GATES:
            pair.append((name, model))
    return switches, pair


def script(inst, switches, pair):
    def total(var, devs):
        out = [f"let {var} = 0*frequency"]
        for name, model in devs:
            out.append(f"let {var} = {var} + onoise.m.{inst}.{name}.m{model}^2")
        return out
    lines = ["*ng_script", ".control"]
    lines += total("off2", switches) + total("pair2", pair)
    lines += [f"let found_off = {len(switches)}", f"let found_pair = {len(pair)}", ".endc", ""]
    return "\n".join(lines)


def test():
    net = """* t
.subckt other a b
X0 a rst_n b b sky130_fd_pr__pfet_01v8 w=1 l=1
.ends
.subckt sar_core vdd vss inp inn rst_n gate_n
X0 a rst_n vg vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
X1 vg gate_n vdd vdd sky130_fd_pr__pfet_01v8 w=1
+ l=0.15
X2 o gate_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X3 ip inp t vss sky130_fd_pr__nfet_01v8_lvt w=6 l=1
X4 in inn t vss sky130_fd_pr__nfet_01v8_lvt w=6 l=1
X5 vss vss vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=1
X6 y rst_n vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
C0 a vss 1f
.ends
"""
    sw, pr = noise_sources(core_devices(net))
    assert [n for n, _ in sw] == ["x0", "x1"], sw
    assert [n for n, _ in pr] == ["x3", "x4"], pr
    s = script("xpre", sw, pr)
    assert "onoise.m.xpre.x1.msky130_fd_pr__pfet_01v8^2" in s
    assert "let found_pair = 2" in s
    assert noise_sources(core_devices("")) == ([], [])
    hier = """.subckt sar_core vdd vss inp inn rst_n
Xcmp vdd vss inp inn rst_n cmp
.ends
.subckt cmp vdd vss a b r
XMr1 l r vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XM1 ip a t vss sky130_fd_pr__nfet_01v8_lvt w=24 l=1
.ends
"""
    sw, pr = noise_sources(core_devices(hier))
    assert sw == [("xcmp.xmr1", "sky130_fd_pr__pfet_01v8")], sw
    assert pr == [("xcmp.xm1", "sky130_fd_pr__nfet_01v8_lvt")], pr
    print("core_noise_devices: tests passed")


def main(argv):
    if argv[1:] == ["--test"]:
        test()
        return 0
    if len(argv) < 4:
        sys.stderr.write(USAGE)
        return 2
    text = ""
    for name in argv[1:-2]:
        with open(name) as fh:
            text += fh.read() + "\n"
    switches, pair = noise_sources(core_devices(text))
    if not switches or not pair:
        sys.stderr.write(f"core_noise_devices: no switches or pair in {' '.join(argv[1:-2])}\n")
        return 1
    with open(argv[-1], "w") as fh:
        fh.write(script(argv[-2].lower(), switches, pair))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
