#!/usr/bin/env python3
"""Parameters of the caudal-sar real-number model (model/caudal_sar.sv) from block simulations
at the run's corner and mismatch sample, written as lines `name = value`."""

import math
import os
import re
import resource
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
sys.path.insert(0, str(ROOT / "benches"))

# PARAMETER KEYS
# Every key of the file, SI units. i runs over the DAC bits 0 to 8, k over the Ron points, m
# over the points of the charge table.
KEYS = {
    "vdd": "V, supply of the corner",
    "vref": "V, comparator reference",
    "rsrc": "ohm, source impedance in front of the switch",
    "c_top": "F, total capacitance on the top plate X with the switch on",
    "ron_points": "count of points of the switch tables",
    "ron_vin_k": "V, input level of point k of the switch tables, rising with k",
    "ron_ohm_k": "ohm, switch resistance at ron_vin_k",
    "inject_v_k": "V, step of X as the switch opens, sampled at ron_vin_k",
    "charge_points": "count of points of the comparator input's charge table",
    "charge_x_m": "V, level of X at point m of the charge table, rising with m",
    "charge_bend_m": "C, charge that the idle comparator input takes from X at charge_x_m, less "
                     "its line through vref with the slope at vref (c_top and the weights hold that)",
    "weight_i": "V, step of X when plate i rises from vss to vdd, switch open, on a linear "
                "array (the comparator input's bend taken out)",
    "trim_word": "trim word at which offset_v is measured (benches/trim_word.cir)",
    "offset_v": "V, comparator threshold on X minus vref at trim_word",
    "offset_step_v": "V per word, change of the offset with the trim word",
    "kick_near_v": "V, lasting step of X from a window 1 mV above the trip",
    "kick_one_v": "V, the same with X kick_overdrive_v above the trip",
    "kick_zero_v": "V, the same with X kick_overdrive_v below the trip",
    "kick_overdrive_v": "V, overdrive of kick_one_v and kick_zero_v",
    "noise_v": "V rms, comparator input-referred noise, a .noise estimate",
    "t_pre_s": "s, window clock fall to the end of precharge (rst_n rise)",
    "t_eval_s": "s, end of precharge to the latch enable's fall",
    "t_dec_a_s": "s, decision time t = a - b ln(|overdrive| / 1 V)",
    "t_dec_b_s": "s, slope of the decision time against ln(overdrive)",
    "e_decision_j": "J, comparator and window energy of one decision",
    "e_dac_rise_i": "J, DAC driver energy when plate i rises",
    "e_dac_fall_i": "J, DAC driver energy when plate i falls",
    "p_static_w": "W, static power of bias pin, mirror, idle comparator, window, DAC and switch",
}
BITS = 9


class ParamError(ValueError):
    """A parameter file that is missing, garbled or short of a key."""


class MeasureError(RuntimeError):
    """A block simulation gave no value for a parameter."""


def expected_keys(ron_points, charge_points):
    keys = []
    for key in KEYS:
        if key.endswith("_i"):
            keys += [f"{key[:-2]}_{i}" for i in range(BITS)]
        elif key.endswith("_k"):
            keys += [f"{key[:-2]}_{k}" for k in range(ron_points)]
        elif key.endswith("_m"):
            keys += [f"{key[:-2]}_{m}" for m in range(charge_points)]
        else:
            keys.append(key)
    return keys


TABLES = ("ron_points", "charge_points")


def table_sizes(values):
    return [int(values.get(name, 0)) for name in TABLES]


# PARAMETER FILE

_LINE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")


def read_params(path):
    """The file's values by name; every key of KEYS must be there and finite."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise ParamError(f"cannot read {path}: {error}") from error
    values = {}
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        match = _LINE.match(line)
        if not match:
            raise ParamError(f"{path}:{number}: not 'name = value': {line!r}")
        name, raw = match.groups()
        try:
            value = float(raw)
        except ValueError as error:
            raise ParamError(f"{path}:{number}: {raw!r} is not a number") from error
        if not math.isfinite(value):
            raise ParamError(f"{path}:{number}: {name} is not finite")
        if name in values:
            raise ParamError(f"{path}:{number}: {name} given twice")
        values[name] = value
    for name in TABLES:
        if name not in values:
            raise ParamError(f"{path}: no value for {name}")
    missing = [key for key in expected_keys(*table_sizes(values)) if key not in values]
    if missing:
        raise ParamError(f"{path}: no value for {', '.join(missing)}")
    return values


def write_params(path, values, source):
    missing = [key for key in expected_keys(*table_sizes(values)) if key not in values]
    short = [name for name, size in zip(TABLES, table_sizes(values)) if size < 2]
    if missing or short:
        raise MeasureError(f"no value for {', '.join(missing + short)}")
    lines = [f"# {source}"]
    for key in expected_keys(*table_sizes(values)):
        value = float(values[key])
        if not math.isfinite(value):
            raise MeasureError(f"{key} is not finite")
        lines.append(f"{key} = {value:.9g}")
    Path(path).write_text("\n".join(lines) + "\n")


# DECK

def nominal_trim_word():
    text = (ROOT / "benches" / "trim_word.cir").read_text()
    match = re.search(r"^\.param\s+trim_word\s*=\s*(-?\d+)\s*$", text, re.M)
    if not match:
        raise MeasureError("benches/trim_word.cir holds no .param trim_word")
    return int(match.group(1))


def latch_prefix(netlist):
    """The drawn core's extracted netlist is flat: xcmp/latch_p is the net xcmp_latch_p."""
    return "xcmp_" if "xcmp_set_n" in netlist.lower() else "xcmp."


def core_text(netlist):
    """The included levels: the core's schematic until its layout is listed as a cell, and the
    window timer, a parent of kit cells, which is never listed."""
    text = netlist.lower()
    core = "" if ".subckt sar_core " in text else (ROOT / "spice" / "sar_core.spice").read_text()
    delay = "" if ".subckt sar_delay " in text else (ROOT / "spice" / "sar_delay.spice").read_text()
    return core + "\n" + delay


def noise_deck(header, netlist):
    fixture = (ROOT / "model" / "noise.cir").read_text()
    return "\n".join(["* caudal_sar model noise", header, netlist, core_text(netlist), fixture, ".end"])


def charge_deck(header, netlist, low, high, ramp):
    fixture = (ROOT / "model" / "input_charge.cir").read_text()
    levels = f".param q_low={low:.6f} q_high={high:.6f} q_ramp={ramp:g}"
    return "\n".join(["* caudal_sar model input charge", header, netlist, core_text(netlist), levels,
                      fixture, ".end"])


def blocks_deck(header, netlist):
    core = core_text(netlist)
    fixture = (ROOT / "model" / "blocks.cir").read_text()
    prefix = "xcore." + latch_prefix(netlist)
    saved = ["v(dec)", "v(x)", "v(clk)", "v(rst_n)", "v(le)", f"v({prefix}latch_p)",
             f"v({prefix}latch_n)", f"v({prefix}set_n)", f"v({prefix}reset_n)", "i(vdd_core)",
             "i(vdd_delay)", "i(vdd_dac)", "i(vdd_sw)", "i(vibias)", "i(vron_drop)", "i(vvin)"]
    return "\n".join(["* caudal_sar model blocks", header, netlist, core, fixture,
                      ".save " + " ".join(saved)])


# MEASUREMENTS

def crossing(time, trace, level, start, rising):
    """First time after `start` where `trace` crosses `level` in the given direction."""
    time, trace = np.asarray(time), np.asarray(trace)
    for index in range(1, len(time)):
        if time[index] <= start:
            continue
        before, after = trace[index - 1], trace[index]
        if (rising and before < level <= after) or (not rising and before > level >= after):
            return time[index - 1] + (level - before) * (time[index] - time[index - 1]) / (after - before)
    raise MeasureError(f"no {'rise' if rising else 'fall'} through {level:.4g} after {start:.4g} s")


def energy(time, current, start, stop):
    """Charge drawn from a supply source between two times (ngspice's source current is
    negative when the source delivers)."""
    time, current = np.asarray(time), -np.asarray(current)
    grid = np.linspace(start, stop, 2001)
    return np.trapezoid(np.interp(grid, time, current), grid)


def at(time, trace, when):
    return float(np.interp(when, time, trace))


class Blocks:
    """The block fixtures in one ngspice session."""

    T_BITS, T_HALF = 3e-6, 0.5e-6
    T_QUIET = (2.7e-6, 2.95e-6)

    def __init__(self, header, netlist, vdd, vref, log):
        import trim as procedure
        self.procedure = procedure
        self.vdd, self.vref = vdd, vref
        self.header, self.netlist = header, netlist
        self.latch = "xcore." + latch_prefix(netlist)
        self.device = procedure.NgspiceDevice(blocks_deck(header, netlist), vdd, log, vref=vref)
        self.session = self.device.session

    def trip(self, word, guess, span, resolution, widen):
        return self.procedure.trip_near(self.device, word, guess, span, resolution, widen=widen,
                                        guard=0)

    def transient(self, vin, stop, max_step):
        """One run with no stop conditions; the device's are set again afterwards."""
        session = self.session
        session.command("delete all")
        session.command(f"alter vvin dc={vin:.9f}")
        session.command(f"tran 2n {stop} 0 {max_step}")
        names = ["time", "dec", "x", "clk", "rst_n", "le", f"{self.latch}latch_p",
                 f"{self.latch}latch_n", "vdd_core#branch", "vdd_delay#branch",
                 "vdd_dac#branch", "vdd_sw#branch", "vibias#branch"]
        vectors = {name: np.array(session.vector(name)) for name in names}
        if vectors["time"][-1] < stop * (1 - 1e-6):
            raise MeasureError(f"transient stopped at {vectors['time'][-1]:.4g} s")
        session.command("destroy all")
        self.device._watch()
        return vectors

    def window(self, run, overdrive):
        """Window times and the decision time from one transient."""
        time, half = run["time"], 0.5 * self.vdd
        t_clk = crossing(time, run["clk"], half, 30e-9, rising=False)
        t_rst = crossing(time, run["rst_n"], half, t_clk, rising=True)
        t_le = crossing(time, run["le"], half, t_rst, rising=False)
        # inp above inn pulls latch_p low (benches/cmp_resolve.sp)
        node = run[f"{self.latch}latch_p" if overdrive > 0 else f"{self.latch}latch_n"]
        t_node = crossing(time, node, half, t_rst, rising=False)
        t_integ = crossing(time, node, 0.9 * self.vdd, t_rst, rising=False)
        if t_node > t_le:
            raise MeasureError(f"no decision within the window at {overdrive * 1e3:g} mV")
        decided = at(time, run["dec"], t_le + 50e-9) > half
        if decided != (overdrive > 0):
            raise MeasureError(f"wrong decision at {overdrive * 1e3:g} mV")
        return {"t_pre": t_rst - t_clk, "t_eval": t_le - t_rst, "t_dec": t_node - t_rst,
                "t_int": t_integ - t_rst}

    # Plate moves of the long transient (model/blocks.cir): (step, bit, plate rises).
    PLATE_STEPS = ([(0, 8, True), (1, 8, False), (2, 8, True), (3, 7, False)]
                   + [(step, bit, rises) for bit in range(6, -1, -1)
                      for step, rises in ((4 + 2 * (6 - bit), False), (5 + 2 * (6 - bit), True))]
                   + [(18, 7, True)])
    STEPS = 19

    def weights_and_energy(self, run, linear=None):
        """Bit weights and DAC energies from the long transient. `linear(moved, x_from, x_to)`
        gives the step that a linear array would make (linear_step), else the step is kept."""
        time, vdd = run["time"], self.vdd
        values = {}
        quiet = self.T_QUIET
        span = quiet[1] - quiet[0]
        static = {name: energy(time, run[f"{name}#branch"], *quiet) / span
                  for name in ("vdd_core", "vdd_delay", "vdd_dac", "vdd_sw")}
        pin = float(np.mean(np.interp(np.linspace(*quiet, 51), time, run["vibias#branch"])))
        if pin <= 0:
            raise MeasureError(f"bias pin current {pin:.3g} A: the mirror is not feeding the core")
        values["p_static_w"] = vdd * (sum(static.values()) + pin)

        stop = quiet[1]
        charge = sum(energy(time, run[f"{name}#branch"], 0.0, stop) - static[name] * stop
                     for name in ("vdd_core", "vdd_delay"))
        values["e_decision_j"] = vdd * charge

        # Each step's X change and DAC energy, read 10 ns before the next step.
        guard = 10e-9
        steps = {(bit, rises): [] for bit in range(BITS) for rises in (True, False)}
        for step, bit, rises in self.PLATE_STEPS:
            begin = self.T_BITS + step * self.T_HALF - guard
            end = begin + self.T_HALF
            x_from, x_to = at(time, run["x"], begin), at(time, run["x"], end)
            moved = x_to - x_from if linear is None else linear(x_to - x_from, x_from, x_to)
            drawn = vdd * (energy(time, run["vdd_dac#branch"], begin, end) - static["vdd_dac"] * self.T_HALF)
            steps[(bit, rises)].append((moved if rises else -moved, drawn))
        for bit in range(BITS):
            both = steps[(bit, True)] + steps[(bit, False)]
            values[f"weight_{bit}"] = float(np.mean([moved for moved, _ in both]))
            values[f"e_dac_rise_{bit}"] = float(np.mean([drawn for _, drawn in steps[(bit, True)]]))
            values[f"e_dac_fall_{bit}"] = float(np.mean([drawn for _, drawn in steps[(bit, False)]]))
            if values[f"weight_{bit}"] <= 0:
                raise MeasureError(f"bit {bit} moved X by {values[f'weight_{bit}']:.4g} V")
        return values

    def kick(self, run):
        """Lasting change of X from a window: before the clock edge at 60 ns, and after the
        comparator is back in reset, before the plates move at 3 us."""
        return at(run["time"], run["x"], 2.45e-6) - at(run["time"], run["x"], 50e-9)

    def injection(self, levels):
        """Step of X as the switch opens at each input level: smp falls at 20 to 25 ns, X is
        read at 50 ns, before the window's clock edge at 60 ns."""
        steps = []
        self.session.command("delete all")
        for level in levels:
            self.session.command(f"alter vvin dc={level:.9f}")
            self.session.command("tran 1n 55n 0 1n")
            time, x = self.session.vector("time"), self.session.vector("x")
            if time[-1] < 54e-9:
                raise MeasureError(f"injection run at {level:.3f} V stopped at {time[-1]:.3g} s")
            steps.append(at(time, x, 50e-9) - level)
            self.session.command("destroy all")
        self.device._watch()
        return np.array(steps)

    CHARGE_RAMP = 40e-6

    def input_charge(self, low, high, deck_path):
        """The idle core's input ramped from low to high (model/input_charge.cir): time, the
        input node and the ramp source's current."""
        session = self.session
        session.command("delete all")
        # The charge circuit replaces the front end in this session.
        Path(deck_path).write_text(charge_deck(self.header, self.netlist, low, high, self.CHARGE_RAMP))
        session.command(f"source {deck_path}")
        stop = 2e-6 + self.CHARGE_RAMP + 0.5e-6
        session.command(f"tran 20n {stop:g} 0 40n")
        time = np.array(session.vector("time"))
        v_in = np.array(session.vector("inp_q"))
        current = np.array(session.vector("vramp_q#branch"))
        session.command("destroy all")
        if time[-1] < stop * (1 - 1e-6):
            raise MeasureError(f"input charge run stopped at {time[-1]:.4g} s")
        return time, v_in, current

    def ron(self, points):
        stop = 0.5 * self.vdd
        self.session.command("delete all")
        self.session.command(f"dc vron_in 0 {stop:.6f} {stop / (points - 1):.6f}")
        current = np.abs(np.array(self.session.vector("vron_drop#branch")))
        self.session.command("destroy all")
        self.device._watch()
        if len(current) != points or np.any(current <= 0):
            raise MeasureError(f"Ron sweep gave {len(current)} points, {points} expected")
        levels = np.linspace(0.0, stop, points)
        return levels, 1e-3 / current

    def top_plate(self, frequency):
        """C_top from the AC current into X with the switch on, at vin = vref."""
        self.session.command("delete all")
        self.session.command(f"alter vvin dc={self.vref:.9f}")
        self.session.command(f"ac lin 1 {frequency:g} {frequency:g}")
        self.session.command(f"let c_top_ac = mag(i(vvin))/(2*pi*{frequency:g}*mag(v(x)))")
        self.session.command(f"let tau_ac = sqrt(1/mag(v(x))^2 - 1)/(2*pi*{frequency:g})")
        c_top = self.session.vector("c_top_ac")[0]
        tau = self.session.vector("tau_ac")[0]
        self.session.command("destroy all")
        self.device._watch()
        return c_top, tau

    def noise(self, t_int, f_start, deck_path):
        """Input-referred noise of the precharged core over the integration bandwidth, as in
        benches/core_noise.sp: reset and supply switches and the source resistors removed."""
        import core_noise_devices as devices
        prefix = "xpre." + latch_prefix(self.netlist)
        session = self.session
        session.command("delete all")
        # The noise circuit replaces the front end in this session.
        Path(deck_path).write_text(noise_deck(self.header, self.netlist))
        session.command(f"source {deck_path}")
        session.command(f"noise v({prefix}integ_p, {prefix}integ_n) vnoise dec 20 {f_start:g} 10g 1")
        session.command("setplot noise1")
        frequency = np.array(session.vector("frequency"))
        onoise = np.array(session.vector("onoise_spectrum"))
        inoise = np.array(session.vector("inoise_spectrum"))
        switches, pair = devices.noise_sources(devices.core_devices(self.netlist))
        if len(switches) != 6 or not pair:
            raise MeasureError(f"{len(switches)} of 6 switches and {len(pair)} pair devices found in the core")
        off2 = np.zeros_like(onoise)
        for name, model in switches:
            off2 += np.array(session.vector(f"onoise.m.xpre.{name}.m{model}")) ** 2
        for resistor in ("rp_pre", "rn_pre"):
            off2 += np.array(session.vector(f"onoise_{resistor}")) ** 2
        session.command("destroy all")
        gain2 = (onoise / inoise) ** 2
        spectrum = (onoise ** 2 - off2) / gain2
        x = np.pi * frequency * t_int
        weight = (np.sin(x) / x) ** 2
        variance = np.trapezoid(spectrum * weight, frequency)
        if not variance > 0:
            raise MeasureError("noise spectrum integrates to no noise")
        return math.sqrt(variance)


def charge_table(time, v_in, current, levels, vref, delta=5e-3):
    """The charge that the input took from the ramp source (ngspice's source current is
    negative when it delivers) at each level, as its bend about vref:
    bend(v) = Q(v) - Q(vref) - Q'(vref)·(v - vref), with Q' from +-delta about vref.
    The ramp runs either way. Returns Q'(vref) and the bends."""
    time, v_in, current = np.asarray(time), np.asarray(v_in), -np.asarray(current)
    if len(time) < 3 or len(time) != len(v_in) or len(time) != len(current):
        raise MeasureError("input charge run has no usable trace")
    charge = np.concatenate([[0.0], np.cumsum(np.diff(time) * 0.5 * (current[1:] + current[:-1]))])
    # the ramp: each point beyond every earlier one, which drops the solver's ripple while
    # the input waits at its first level
    sign = 1.0 if v_in[-1] >= v_in[0] else -1.0
    beyond = sign * v_in > np.maximum.accumulate(np.concatenate([[-np.inf], sign * v_in[:-1]]))
    ramp_v, ramp_q = v_in[beyond][::int(sign)], charge[beyond][::int(sign)]
    if len(ramp_v) < 3 or np.max(np.diff(ramp_v)) > 0.02:
        raise MeasureError("the input did not move steadily through the charge ramp")
    wanted = np.concatenate([np.asarray(levels, float), [vref - delta, vref + delta]])
    if wanted.min() < ramp_v[0] or wanted.max() > ramp_v[-1]:
        raise MeasureError(f"the ramp covered {ramp_v[0]:.3f} to {ramp_v[-1]:.3f} V, not "
                           f"{wanted.min():.3f} to {wanted.max():.3f} V")

    def q(v):
        return np.interp(v, ramp_v, ramp_q)

    slope = (q(vref + delta) - q(vref - delta)) / (2 * delta)
    levels = np.asarray(levels, float)
    bends = q(levels) - q(vref) - slope * (levels - vref)
    return float(slope), bends


def linear_step(moved, x_from, x_to, levels, bends, c_top):
    """The step that X makes on a linear array from a step measured with the comparator's input
    on X, by the charge kept on X: c_top·moved + bend(x_to) - bend(x_from) = c_top·linear.
    The bend is linear between the table's points and held beyond its ends, as the model
    reads it."""
    return moved + (float(np.interp(x_to, levels, bends)) - float(np.interp(x_from, levels, bends))) / c_top


def fit_decision_time(overdrives, times):
    """a and b of t = a - b ln(od) by least squares."""
    logs = np.log(np.asarray(overdrives))
    slope, intercept = np.polyfit(logs, np.asarray(times), 1)
    return intercept, -slope


def measure(header, netlist, vdd, vref, rsrc, fclk, noise_path, log=None, ron_points=7,
            charge_points=25):
    """Every parameter at the deck's corner and sample; prints what each step found."""
    values = {"vdd": vdd, "vref": vref, "rsrc": rsrc}
    blocks = Blocks(header, netlist, vdd, vref, log)

    # OFFSET AND TRIM STEP
    import trim as procedure
    word = nominal_trim_word()
    other = word + 8 if word + 8 <= procedure.WORD_MAX else word - 8
    trip = blocks.trip(word, vref, 3e-3, 0.2e-3, widen=8)
    trip_other = blocks.trip(other, trip - (other - word) * procedure.NOMINAL_STEP, 1.5e-3,
                             0.6e-3, widen=6)
    blocks.device.set_trim(word)
    values["trim_word"] = word
    values["offset_step_v"] = (trip_other - trip) / (other - word)
    print(f"front end: trip {trip * 1e3:.3f} mV at word {word}, {trip_other * 1e3:.3f} mV at word "
          f"{other}, {blocks.device.runs} reads")

    # WINDOW, DECISION TIME, KICKBACK, DAC, ENERGY
    # Reads 1 mV and VDD/8 above the trip, then the long transient with vin at vref - VDD/8,
    # whose window decides 0 and whose plate moves keep X around vref.
    base = vref - vdd / 8
    levels = (trip + 1e-3, trip + vdd / 8, base)
    windows, kicks = [], []
    for level in levels:
        last = level == levels[-1]
        stop = blocks.T_BITS + blocks.STEPS * blocks.T_HALF + 0.1e-6 if last else 2.5e-6
        run = blocks.transient(level, stop, "10n")
        windows.append(blocks.window(run, level - trip))
        kicks.append(blocks.kick(run))
    # The comparator's input pair leaves charge on the floating X in every window, by an
    # amount that grows with the overdrive and depends on its sign; the next windows see it.
    values["kick_near_v"], values["kick_one_v"], values["kick_zero_v"] = kicks
    values["kick_overdrive_v"] = vdd / 8
    values["t_pre_s"] = float(np.mean([w["t_pre"] for w in windows]))
    # The window is taken from the reads near the trip, where a late decision can happen; with
    # 200 mV of overdrive it came out 90 ns longer at typical.
    values["t_eval_s"] = float(np.mean([w["t_eval"] for w in windows[:2]]))
    overdrives = [abs(level - trip) for level in levels]
    values["t_dec_a_s"], values["t_dec_b_s"] = fit_decision_time(overdrives, [w["t_dec"] for w in windows])
    # The last run's plate moves give the weights once the input charge is known.
    plates = run
    for overdrive, window in zip(overdrives, windows):
        print(f"decision: {window['t_dec'] * 1e9:.1f} ns at {overdrive * 1e3:g} mV, window "
              f"{window['t_eval'] * 1e9:.1f} ns")
    print(f"kickback: {kicks[0] * 1e3:+.3f} mV at +1 mV, {kicks[1] * 1e3:+.3f} mV at "
          f"{(levels[1] - trip) * 1e3:+.0f} mV, {kicks[2] * 1e3:+.3f} mV at {(base - trip) * 1e3:+.0f} mV")

    # SWITCH AND TOP PLATE
    levels, resistance = blocks.ron(ron_points)
    injected = blocks.injection(levels)
    values["ron_points"] = ron_points
    for k, (level, ohm, step) in enumerate(zip(levels, resistance, injected)):
        values[f"ron_vin_{k}"], values[f"ron_ohm_{k}"], values[f"inject_v_{k}"] = level, ohm, step
    # The trip is read in vin; the comparator sees X, which the switch's injection has moved.
    values["offset_v"] = trip - vref + float(np.interp(trip, levels, injected))
    print("injection: " + " ".join(f"{step * 1e3:+.3f}" for step in injected) + " mV at "
          + " ".join(f"{level:.3f}" for level in levels) + " V")
    c_top, tau = blocks.top_plate(1e6)
    values["c_top"] = c_top
    print(f"top plate: {c_top * 1e12:.3f} pF, tau {tau * 1e9:.1f} ns at vin = vref")

    # NOISE
    t_int = windows[0]["t_int"]
    values["noise_v"] = blocks.noise(t_int, fclk / 16, noise_path)
    print(f"noise: {values['noise_v'] * 1e6:.1f} uV rms over 1/(2 x {t_int * 1e9:.1f} ns), .noise estimate")

    # COMPARATOR INPUT CHARGE
    # Over every level that X takes in a conversion: the input range and vref -+ VDD/4.
    low = min(0.0, vref - vdd / 4) - 0.05
    high = max(vdd / 2, vref + vdd / 4) + 0.05
    points = np.linspace(low, high, charge_points)
    ramp = blocks.input_charge(low - 0.02, high + 0.02, Path(noise_path).with_name("model_charge.sp"))
    slope, bends = charge_table(*ramp, points, vref)
    values["charge_points"] = charge_points
    for j, (level, bend) in enumerate(zip(points, bends)):
        values[f"charge_x_{j}"], values[f"charge_bend_{j}"] = level, bend
    lsb = vdd / 1024
    ends = [vref - vdd / 4 + (code + 0.5) * lsb for code in (32, 480)]
    at_ends = np.interp(ends, points, bends) / c_top / lsb
    print(f"input charge: {slope * 1e15:.2f} fF at vref; bend {at_ends[0]:+.3f} LSB at code 32, "
          f"{at_ends[1]:+.3f} LSB at code 480 (of c_top)")

    # DAC WEIGHTS AND ENERGY
    # Each step of the long transient, with the input's bend taken out (linear_step).
    values.update(blocks.weights_and_energy(
        plates, lambda moved, x_from, x_to: linear_step(moved, x_from, x_to, points, bends, c_top)))
    print("weights: " + " ".join(f"{values[f'weight_{bit}'] / lsb:.3f}" for bit in range(8, -1, -1))
          + " LSB, linear array")
    return values


def corner_condition():
    return (float(os.environ["SIGNOFF_VDD"]), float(os.environ.get("SIGNOFF_VREF", "nan")),
            float(os.environ["SIGNOFF_RSRC"]), float(os.environ["SIGNOFF_FCLK"]))


def source_line():
    return (f"block simulations at corner {os.environ.get('SIGNOFF_CORNER', '?')}, sample "
            f"{os.environ.get('SIGNOFF_SEED') or 'none'}; sar_core extracted where its layout is listed")


def run(path):
    """Block simulations through $SIGNOFF_HEADER and $SIGNOFF_NETLIST; writes the file."""
    header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    netlist = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    vdd, vref, rsrc, fclk = corner_condition()
    if not math.isfinite(vref):
        raise MeasureError("SIGNOFF_VREF is not set")
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    print(f"model parameters from {source_line()}")
    values = measure(header, netlist, vdd, vref, rsrc, fclk, folder / "model_noise.sp",
                     folder / "model_params.log")
    write_params(path, values, source_line())
    return values


def main(argv=None):
    from ngspice_session import SimulationError
    import trim as procedure
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1:
        print("usage: model_params.py OUT.params")
        return 2
    try:
        run(argv[0])
    except (SimulationError, MeasureError, procedure.TrimFailure, procedure.ReadError) as failure:
        print(f"block simulation failed: {failure}")
        return 1
    print(f"model parameters written to {argv[0]}")
    print(f"params_cpu_s = {resource.getrusage(resource.RUSAGE_SELF).ru_utime:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
