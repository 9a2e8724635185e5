import argparse
import dataclasses
import math
import sys
from pathlib import Path

import sympy

from glaprim import matching, sim

from blocks.lvds_tx import edges
from blocks.ptat_bias import sizing as ptat_sizing
from blocks.records import write

TAIL = 3.5e-3
VOS = 1.25
VOD = TAIL * 100
FIXED_SHARE = 0.85

# targets at ss_hot
HEADROOM = 0.8
VDSAT_MAX = 0.3

SWITCH_FINGER = {"p": 4.0, "n": 4.0}
SWITCH_L = {"p": 0.4, "n": 0.45}
TAIL_FINGER = 10.0
TAIL_L = {"p": 0.4, "n": 0.45}
SWEEP_FINGERS = range(4, 41, 2)
SWEEP_UNITS = range(2, 81, 2)

DEVICE = {"p": "sg13_hv_pmos", "n": "sg13_hv_nmos"}
FIT_CURRENTS = (50e-6, 200e-6)

# reference chain
CMFB_BIAS = 25e-6
VCM_REF = 1.25
SET_CURRENT = CMFB_BIAS
SET_SEGMENTS = range(6, 25)
RATIO_TOLERANCE = 0.002
RPPD_WIDTH = 1.0
RPPD_FIT_LENGTHS = (5.0, 20.0)
REFERENCE_UNITS = (1, 2, 3)
MIRROR_L = {"p": 2.0, "n": 4.0}
MIRROR_FINGER = {"p": 2.5, "n": 2.0}
OPAMP_L = {"pair": 4.0, "load": 4.0, "bias": 2.0}
OPAMP_FINGER = 2.0
# the opamp's bias string is the library's rhigh string, six 20 um segments
BIAS_STRING = (0.5, 20.0, 6, "rhigh")
BIAS_UNITS = {"tail": 1, "stage": 2}
FOLLOWER = {"w": 2.0, "l": 1.0, "fingers": 6}
COMPENSATION_SIDE = 12.0


def fit_deck(corner):
    """Diode-connected tail units at two currents, for a square-law fit."""
    lines = [f"square-law points at {corner.name}", sim.header(corner), "vsup vdd 0 {vdd}"]
    w = 2 * TAIL_FINGER
    for k, current in enumerate(FIT_CURRENTS):
        lines += [f"ip{k} p{k} 0 {current}", f"xp{k} p{k} p{k} vdd vdd {DEVICE['p']} w={w:g}u l={TAIL_L['p']}u ng=2",
                  f"in{k} vdd n{k} {current}", f"xn{k} n{k} n{k} 0 0 {DEVICE['n']} w={w:g}u l={TAIL_L['n']}u ng=2"]
    lines += [".control", "op"]
    for k, _ in enumerate(FIT_CURRENTS):
        lines += [f"let gp{k} = v(vdd) - v(p{k})", f'echo "vgs_p = $&gp{k}"',
                  f"let gn{k} = v(n{k})", f'echo "vgs_n = $&gn{k}"']
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def square_law(points, w_over_l):
    """Transconductance factor and threshold from two (current, Vgs) points of a saturated device.

    I = k / 2 * W / L * (Vgs - Vth)^2 at both points; the root with Vth under
    both gate voltages is the physical one."""
    (i1, v1), (i2, v2) = points
    if i1 == i2 or v1 == v2:
        raise ValueError("a square-law fit needs two different points")
    k, vth = sympy.symbols("k vth", real=True)
    equations = [sympy.Eq(k / 2 * w_over_l * (v - vth) ** 2, i) for i, v in points]
    for solution in sympy.solve(equations, [k, vth], dict=True):
        kv, tv = float(solution[k]), float(solution[vth])
        if kv > 0 and tv < min(v1, v2):
            return kv, tv
    raise ValueError(f"no square law passes through {points}")


def hand_width(k, current, length, overdrive):
    """Width that carries current at the given overdrive by the square law (um)."""
    return 2 * current * length / (k * overdrive ** 2)


def switch_deck(corner, channel):
    """One switch per candidate finger count, each carrying the tail current into its output level."""
    lines = [f"{channel}-switch drop at {corner.name}", sim.header(corner), "vsup vdd 0 {vdd}"]
    w, l = SWITCH_FINGER[channel], SWITCH_L[channel]
    for k, fingers in enumerate(SWEEP_FINGERS):
        if channel == "p":
            # gate low, well on the source, drain at the high output level
            lines += [f"vo{k} o{k} 0 {VOS + VOD / 2:.4f}", f"i{k} 0 s{k} {TAIL}",
                      f"xs{k} o{k} 0 s{k} s{k} {DEVICE[channel]} w={w * fingers:g}u l={l}u ng={fingers}"]
        else:
            lines += [f"vo{k} o{k} 0 {VOS - VOD / 2:.4f}", f"i{k} s{k} 0 {TAIL}",
                      f"xs{k} o{k} vdd s{k} 0 {DEVICE[channel]} w={w * fingers:g}u l={l}u ng={fingers}"]
    lines += [".control", "op"]
    for k, _ in enumerate(SWEEP_FINGERS):
        headroom = f"vdd - v(s{k})" if channel == "p" else f"v(s{k})"
        lines += [f"let h{k} = {headroom}", f'echo "headroom = $&h{k}"']
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def tail_lines(tag, channel, device, reference, finger, length, units, drain_voltage):
    """A diode unit of two fingers at the reference current and an output of units with its drain
    drain_voltage from its rail."""
    unit = f"l={length}u"
    w_out = 2 * finger * units
    if channel == "p":
        return [f"ir{tag} r{tag} 0 {reference:.6g}",
                f"xr{tag} r{tag} r{tag} vdd vdd {device} w={2 * finger:g}u {unit} ng=2",
                f"vo{tag} o{tag} 0 {{vdd - {drain_voltage:.4f}}}",
                f"xo{tag} o{tag} r{tag} vdd vdd {device} w={w_out:g}u {unit} ng={2 * units}"]
    return [f"ir{tag} vdd r{tag} {reference:.6g}",
            f"xr{tag} r{tag} r{tag} 0 0 {device} w={2 * finger:g}u {unit} ng=2",
            f"vo{tag} o{tag} 0 {drain_voltage:.4f}",
            f"xo{tag} o{tag} r{tag} 0 0 {device} w={w_out:g}u {unit} ng={2 * units}"]


def tail_deck(corner, channel, current, drain_voltage):
    """A one-unit reference and an output of each candidate unit count at its share of current."""
    lines = [f"{channel}-tail saturation voltage at {corner.name}", sim.header(corner), "vsup vdd 0 {vdd}"]
    device = DEVICE[channel]
    for k, units in enumerate(SWEEP_UNITS):
        lines += tail_lines(k, channel, device, current / units, TAIL_FINGER, TAIL_L[channel], units, drain_voltage)
    lines += [".control", "op"]
    for k, _ in enumerate(SWEEP_UNITS):
        lines += [f"let d{k} = @n.xo{k}.n{device}[vdss]", f'echo "vdss = $&d{k}"',
                  f"let t{k} = @n.xo{k}.n{device}[vgt]", f'echo "overdrive = $&t{k}"']
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def first(values, candidates, test):
    """The first candidate, in sweep order, whose value passes test."""
    if len(values) != len(candidates):
        raise ValueError(f"the sweep gave {len(values)} values for {len(candidates)} candidates")
    for value, candidate in zip(values, candidates):
        if test(value):
            return candidate, value
    raise RuntimeError("no candidate in the sweep meets the target")


def size(folder="build/sizing/lvds_tx", corner_name="ss_hot"):
    corner = sim.corners()[corner_name]
    folder = Path(folder)
    result = {"corner": corner_name, "tail_ma": TAIL * 1e3, "vod_mv": VOD * 1e3, "vos_v": VOS}

    # switch widths from the headroom they leave
    for channel in ("p", "n"):
        sweep = sim.run(switch_deck(corner, channel), folder / f"switch_{channel}", ["headroom"])["headroom"]
        fingers, headroom = first(sweep, SWEEP_FINGERS, lambda h: h >= HEADROOM)
        result[f"switch_{channel}"] = {
            "device": DEVICE[channel], "w": SWITCH_FINGER[channel], "l": SWITCH_L[channel],
            "fingers": fingers, "headroom_v": round(headroom, 4),
            "sweep": {f: round(h, 4) for f, h in zip(SWEEP_FINGERS, sweep)}}

    # square-law fit of the tail units, for the hand estimate
    points = sim.run(fit_deck(corner), folder / "fit", ["vgs_p", "vgs_n"])
    fits = {}
    for channel in ("p", "n"):
        w_over_l = 2 * TAIL_FINGER / TAIL_L[channel]
        fits[channel] = square_law(list(zip(FIT_CURRENTS, points[f"vgs_{channel}"])), w_over_l)

    # tail parts from their saturation voltage at the headroom left
    parts = {
        "source": ("p", TAIL, result["switch_p"]["headroom_v"]),
        "sink_fixed": ("n", TAIL * FIXED_SHARE, result["switch_n"]["headroom_v"]),
    }
    for part, (channel, current, drain) in parts.items():
        figures = sim.run(tail_deck(corner, channel, current, drain), folder / part, ["vdss", "overdrive"])
        # the larger of the model's vdss and its Vgs - Vth counts as the saturation voltage
        saturation = [max(d, t) for d, t in zip(figures["vdss"], figures["overdrive"])]
        units, vdsat = first(saturation, SWEEP_UNITS, lambda v: v <= VDSAT_MAX)
        k, vth = fits[channel]
        result[part] = {
            "device": DEVICE[channel], "w": TAIL_FINGER, "l": TAIL_L[channel], "reference_units": 1,
            "output_units": units, "current_ma": round(current * 1e3, 4),
            "reference_ua": round(current / units * 1e6, 3), "vdsat_v": round(vdsat, 4),
            "vdss_v": round(figures["vdss"][SWEEP_UNITS.index(units)], 4),
            "overdrive_v": round(figures["overdrive"][SWEEP_UNITS.index(units)], 4),
            "square_law": {"k_ua_per_v2": round(k * 1e6, 3), "vth_v": round(vth, 4),
                           "w_um_at_0v3": round(hand_width(k, current, TAIL_L[channel], VDSAT_MAX), 1)}}

    # the controlled part carries twice its share at the fixed part's density
    fixed = result["sink_fixed"]
    controlled = TAIL * (1 - FIXED_SHARE)
    units = math.ceil(fixed["output_units"] * 2 * controlled / (TAIL * FIXED_SHARE))
    result["sink_control"] = {
        "device": DEVICE["n"], "w": TAIL_FINGER, "l": TAIL_L["n"], "reference_units": 1,
        "output_units": units, "current_ma": round(controlled * 1e3, 4),
        "reference_ua": round(controlled / units * 1e6, 3)}
    result["predriver"] = size_predriver(result, folder / "predriver")
    result["shifter"] = size_shifter(folder / "shifter")
    result["reference"] = size_reference(result, folder)
    result["cmfb"] = size_cmfb(result, folder / "cmfb")
    return result


# pre-driver: bias of the switch loads, edge targets at tt and the taper
LOAD_TAIL_P_DROP = 1.3
LOAD_TAIL_N = 0.9
FAST_DELAY = 40e-12
OVERLAP = 30e-12
FANOUT = 3.0
PRE_RATIO = 2.0
MAX_FINGER = 2.0
LENGTH = {"p": 0.4, "n": 0.45}
BIT = 5e-9
EDGE = 50e-12
PASS_SCALES = [0.5, 0.75, 1.0, 1.25, 1.5, 2.0, 2.5, 3.0, 4.0]
SKEW_SCALES = [0.6, 0.7, 0.8, 0.9, 1.0, 1.1, 1.25, 1.4, 1.6]

# name, kind, input, output; the pass gate stands in for a1 so that a2 and b1 switch together
PREDRIVER_STAGES = [
    ("a1", "inverter", "din", "din_b"),
    ("pass", "pass", "din", "din_d"),
    ("a2", "inverter", "din_b", "drive_a"),
    ("b1", "inverter", "din_d", "drive_b"),
    ("p_outp", "inverter", "drive_a", "gp_outp"),
    ("n_outp", "inverter", "drive_a", "gn_outp"),
    ("p_outn", "inverter", "drive_b", "gp_outn"),
    ("n_outn", "inverter", "drive_b", "gn_outn"),
]


def fingers_of(width, least=1):
    """A total width as whole fingers of at most MAX_FINGER, each on the 50 nm grid."""
    count = max(least, math.ceil(width / MAX_FINGER - 1e-9))
    finger = max(0.5, round(width / count / 0.05) * 0.05)
    return {"w": round(finger, 2), "fingers": count, "total": round(finger * count, 2)}


def switch_loads(parameters):
    """Kit switch devices of the stage's size, as the bench loads them."""
    loads = []
    for gate, channel in (("gp_outp", "p"), ("gp_outn", "p"), ("gn_outp", "n"), ("gn_outn", "n")):
        values = parameters[f"switch_{channel}"]
        w = values["w"] * values["fingers"]
        if channel == "p":
            terminals = f"vout {{gate}} tail_p tail_p"
        else:
            terminals = f"vout {{gate}} tail_n 0"
        loads.append((gate, terminals, f"{values['device']} w={w:g}u l={values['l']}u ng={values['fingers']}"))
    return loads


def load_deck(corner, parameters):
    """Gate charge of each switch over a full swing, and the drive of 1 um devices at half supply."""
    lines = [f"switch gate charge at {corner.name}", sim.header(corner), "vsup vdd 0 {vdd}",
             "vout vout 0 1.25", f"vtp tail_p 0 {{vdd - {LOAD_TAIL_P_DROP}}}", f"vtn tail_n 0 {LOAD_TAIL_N}"]
    for channel in ("p", "n"):
        values = parameters[f"switch_{channel}"]
        w = values["w"] * values["fingers"]
        body = "tail_p tail_p" if channel == "p" else "tail_n 0"
        lines += [f"vg{channel} g{channel} 0 pwl(0 0 1n 0 1.1n {{vdd}})",
                  f"x{channel} vout g{channel} {body} {values['device']} w={w:g}u l={values['l']}u ng={values['fingers']}"]
    lines += ["vdn dn 0 {vdd/2}", f"xdn dn vdd 0 0 {DEVICE['n']} w=10u l={LENGTH['n']}u",
              "vdp dp 0 {vdd/2}", f"xdp dp 0 vdd vdd {DEVICE['p']} w=10u l={LENGTH['p']}u",
              ".control", "set num_threads=1", "op",
              "let idn = -i(vdn) / 10", 'echo "drive_n = $&idn"',
              "let idp = i(vdp) / 10", 'echo "drive_p = $&idp"',
              "tran 1p 2n",
              "meas tran qp integ i(vgp) from=0.9n to=2n",
              "meas tran qn integ i(vgn) from=0.9n to=2n",
              'echo "charge_p = $&qp"', 'echo "charge_n = $&qn"',
              ".endc", ".end", ""]
    return "\n".join(lines)


def chain_deck(corner, candidates, loads, periods=1):
    """One pre-driver of flat kit devices for each candidate, all on one din."""
    stop = 2 * periods * BIT + 0.5e-9
    lines = [f"pre-driver candidates at {corner.name}", sim.header(corner), "vsup vdd 0 {vdd}",
             f"vdin din 0 pulse(0 {{vdd}} 1n {EDGE:g} {EDGE:g} {BIT - EDGE:g} {2 * BIT:g})",
             "vout vout 0 1.25", f"vtp tail_p 0 {{vdd - {LOAD_TAIL_P_DROP}}}", f"vtn tail_n 0 {LOAD_TAIL_N}"]
    saved = ["v(vdd)", "v(din)"]
    for k, stages in enumerate(candidates):
        def net(name):
            return name if name == "din" else f"c{k}_{name}"
        for name, kind, source, drain in PREDRIVER_STAGES:
            for channel, rail, on in (("n", "0", "vdd"), ("p", "vdd", "0")):
                size = stages[name][channel]
                if kind == "pass":
                    terminals = f"{net(drain)} {on} {net(source)} {rail}"
                else:
                    terminals = f"{net(drain)} {net(source)} {rail} {rail}"
                lines.append(f"x{channel}{k}_{name} {terminals} {DEVICE[channel]} "
                             f"w={size['total']:g}u l={LENGTH[channel]}u ng={size['fingers']}")
        for gate, terminals, model in loads:
            lines.append(f"xload{k}_{gate} {terminals.format(gate=net(gate))} {model}")
        saved += [f"v({net(n)})" for n in ("drive_a", "drive_b", *edges.GATES)]
    lines += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
              f"tran 1p {stop:g} 0 2p", f"wrdata chain.txt {' '.join(saved)}", ".endc", ".end", ""]
    return "\n".join(lines)


def run_chain(corner, candidates, loads, folder):
    sim.run(chain_deck(corner, candidates, loads), folder)
    columns = edges.read(Path(folder) / "chain.txt")
    found = []
    for k, _ in enumerate(candidates):
        prefix = f"c{k}_"
        renamed = {"time": columns["time"], "v(vdd)": columns["v(vdd)"], "v(din)": columns["v(din)"]}
        for name in ("drive_a", "drive_b", *edges.GATES):
            renamed[f"v({name})"] = columns[f"v({prefix}{name})"]
        found.append(renamed)
    return found


def branch_offset(columns):
    """Mean delay of drive_b after drive_a at their mid-supply crossings (s)."""
    level = max(columns["v(vdd)"]) / 2
    a = edges.crossings(columns["time"], columns["v(drive_a)"], level)
    b = edges.crossings(columns["time"], columns["v(drive_b)"], level)
    if len(a) != len(b) or not a:
        raise RuntimeError("drive_a and drive_b do not switch together")
    return sum(tb - ta for (ta, _), (tb, _) in zip(a, b)) / len(a)


def inverter(wn, wp):
    return {"n": fingers_of(wn), "p": fingers_of(wp)}


def size_predriver(parameters, folder, corner_name="tt"):
    """Tapered thick-oxide inverters from din to the four switch gates, sized at tt."""
    corner = sim.corners()[corner_name]
    folder = Path(folder)
    half = corner.vdd / 2

    # switch gate charge and device drive from the kit
    figures = sim.run(load_deck(corner, parameters), folder / "loads",
                      ["charge_p", "charge_n", "drive_n", "drive_p"])
    load = {c: -figures[f"charge_{c}"][0] / corner.vdd for c in ("p", "n")}
    drive = {"n": figures["drive_n"][0], "p": figures["drive_p"][0]}
    gate_per_um = {c: load[c] / (parameters[f"switch_{c}"]["w"] * parameters[f"switch_{c}"]["fingers"])
                   for c in ("p", "n")}

    # final drivers by C V / 2 = I t; the strong side gives the fast edge
    def width(capacitance, channel, delay):
        return capacitance * half / (drive[channel] * delay)
    slow = FAST_DELAY + OVERLAP
    hand = {
        "p_out": (width(load["p"], "n", FAST_DELAY), width(load["p"], "p", slow)),
        "n_out": (width(load["n"], "n", slow), width(load["n"], "p", FAST_DELAY)),
    }

    # taper back from the finals' input capacitance
    def gate_cap(wn, wp):
        return wn * gate_per_um["n"] + wp * gate_per_um["p"]
    finals = gate_cap(*hand["p_out"]) + gate_cap(*hand["n_out"])
    unit = gate_cap(1.0, PRE_RATIO)
    a2 = finals / FANOUT / unit
    a1 = gate_cap(a2, PRE_RATIO * a2) / FANOUT / unit
    stages = {
        "a1": inverter(a1, PRE_RATIO * a1),
        "a2": inverter(a2, PRE_RATIO * a2),
        "b1": inverter(a2, PRE_RATIO * a2),
        "p_outp": inverter(*hand["p_out"]), "p_outn": inverter(*hand["p_out"]),
        "n_outp": inverter(*hand["n_out"]), "n_outn": inverter(*hand["n_out"]),
    }
    loads = switch_loads(parameters)

    # kit check: the pass gate matched to a1, then the n drivers' slow pull-down against the skew
    candidates = [{**stages, "pass": inverter(a1 * s, PRE_RATIO * a1 * s)} for s in PASS_SCALES]
    offsets = [branch_offset(c) for c in run_chain(corner, candidates, loads, folder / "branch")]
    choice = min(range(len(PASS_SCALES)), key=lambda k: abs(offsets[k]))
    stages["pass"] = candidates[choice]["pass"]

    wn, wp = hand["n_out"]
    candidates = [{**stages, "n_outp": inverter(wn * s, wp), "n_outn": inverter(wn * s, wp)} for s in SKEW_SCALES]
    found = [edges.edges(c) for c in run_chain(corner, candidates, loads, folder / "skew")]
    skews = [max(abs(e.skew) for e in edge_list) for edge_list in found]
    best = min(range(len(SKEW_SCALES)), key=lambda k: skews[k])
    stages = candidates[best]
    chosen = found[best]

    return {
        "corner": corner_name,
        "load_ff": {c: round(v * 1e15, 2) for c, v in load.items()},
        "drive_ua_per_um": {c: round(v * 1e6, 2) for c, v in drive.items()},
        "hand_um": {name: {"n": round(n, 2), "p": round(p, 2)} for name, (n, p) in hand.items()},
        "pass_scale": PASS_SCALES[choice],
        "branch_offset_ps": {f"{s:g}": round(o * 1e12, 2) for s, o in zip(PASS_SCALES, offsets)},
        "skew_scale": SKEW_SCALES[best],
        "skew_sweep_ps": {f"{s:g}": round(k * 1e12, 2) for s, k in zip(SKEW_SCALES, skews)},
        "check": {"skew_ps": round(skews[best] * 1e12, 2),
                  "overlap_p_ps": [round(e.overlap("p") * 1e12, 2) for e in chosen],
                  "overlap_n_ps": [round(e.overlap("n") * 1e12, 2) for e in chosen]},
        "stages": [{"name": name, "kind": kind, "input": source, "output": drain,
                    "n": {"device": DEVICE["n"], "l": LENGTH["n"], **stages[name]["n"]},
                    "p": {"device": DEVICE["p"], "l": LENGTH["p"], **stages[name]["p"]}}
                   for name, kind, source, drain in PREDRIVER_STAGES],
    }


# level shifter: the weakest pull-down against the latch (DR6)
SHIFTER_CASES = [("ss_hot", -40), ("ss_hot", 125), ("sf", -40), ("sf", 125)]
SHIFTER_VDD = 3.6
SHIFTER_VDDL = 1.08
LV = {"n": "sg13_lv_nmos", "p": "sg13_lv_pmos"}
LV_LENGTH = 0.13
PULSE = 1e-9
STACK_WIDTHS = [12.0, 16.0, 20.0, 24.0, 28.0]
SHIFTER_TARGET = 650e-12
LATCH_WIDTH = 3.0
# din drives only the front inverter, so a gate that drives din meets 4.5 fF, not the pull-downs behind it
FRONT_INVERTER = (3.0, 6.0)
INPUT_INVERTER = (6.0, 12.0)
INPUT_PASS_SCALES = [0.25, 0.3, 0.35, 0.4, 0.45, 0.5, 0.6]
# the pass gate loads the front inverter, so the stack is swept with a pass gate near the one chosen later
STACK_PASS_SCALE = 0.4
# the pre-driver's first stage, as a capacitance on out
SHIFTER_LOAD = 12e-15
# wiring of the latch, stack and output nodes, from the extraction of a first layout (12 to 46 fF)
SHIFTER_WIRE = {"latch_a": 25e-15, "latch_b": 25e-15, "stack_a": 12e-15, "stack_b": 12e-15, "out": 25e-15}
# wiring of each net of the output stage, from the extraction of a first layout of a wider stage
STAGE_WIRE = {"sense_a": 9e-15, "sense_b": 14e-15, "reset": 10e-15, "watch": 6e-15, "slow": 9e-15, "settled": 12e-15,
              "set": 12e-15, "set_pull": 4e-15, "out_pull": 6e-15}
# duty-cycle distortion that the extraction of the layout adds at tt, from the shifter bench on the
# extracted cell against the sweep: -22.9 ps with a pass gate of 0.25 of the inverter, -19.3 ps with 0.3,
# -15.6 ps with 0.4 and -12.3 ps with 0.5
EXTRACTED_DCD = -19e-12
# The pre-driver and the stage shorten a high bit of the edge bench by 19 to 38 ps over the corners, so
# the shifter lengthens it by about 16 ps at tt. Its lone-bit distortion then stays within 16 ps of zero.
SHIFTER_DCD_AIM = -16e-12

# name, oxide and channel, drain, gate, source, body
SHIFTER_CORE = [
    ("front_n", "lv_n", "din_b", "din", "vss", "vss"),
    ("front_p", "lv_p", "din_b", "din", "vddl", "vddl"),
    ("inv_n", "lv_n", "din_d", "din_b", "vss", "vss"),
    ("inv_p", "lv_p", "din_d", "din_b", "vddl", "vddl"),
    ("pass_n", "lv_n", "din_bd", "vddl", "din_b", "vss"),
    ("pass_p", "lv_p", "din_bd", "vss", "din_b", "vddl"),
    ("pull_a", "lv_n", "stack_a", "din_d", "vss", "vss"),
    ("pull_b", "lv_n", "stack_b", "din_bd", "vss", "vss"),
    ("cascode_a", "hv_n", "latch_a", "bias", "stack_a", "vss"),
    ("cascode_b", "hv_n", "latch_b", "bias", "stack_b", "vss"),
    ("latch_a", "hv_p", "latch_a", "latch_b", "vdd", "vdd"),
    ("latch_b", "hv_p", "latch_b", "latch_a", "vdd", "vdd"),
    ("bias_source", "hv_p", "bias", "vss", "vdd", "vdd"),
    ("bias_upper", "hv_n", "bias", "bias", "bias_mid", "vss"),
    ("bias_lower", "hv_n", "bias_mid", "bias_mid", "vss", "vss"),
    ("bias_hold", "hv_n", "vss", "bias", "vss", "vss"),
]


# out = nand(reset, set): set falls once latch_a has fallen, while latch_b has been low for a while
# (settled high), and reset rises once latch_b has fallen. Each path has an inverter, one more stage
# (the nand to set, the pass gate to reset) and the output nand, so both data edges take as long.
# settled follows latch_b late after it falls and early after it rises, so that it outlasts the latch's
# slow release of latch_a and yet is low again before the next falling edge.
SHIFTER_STAGE = [
    ("sense_a_n", "hv_n", "sense_a", "latch_a", "vss", "vss"),
    ("sense_a_p", "hv_p", "sense_a", "latch_a", "vdd", "vdd"),
    ("sense_b_n", "hv_n", "sense_b", "latch_b", "vss", "vss"),
    ("sense_b_p", "hv_p", "sense_b", "latch_b", "vdd", "vdd"),
    ("reset_n", "hv_n", "reset", "vdd", "sense_b", "vss"),
    ("reset_p", "hv_p", "reset", "vss", "sense_b", "vdd"),
    ("watch_n", "hv_n", "watch", "latch_b", "vss", "vss"),
    ("watch_p", "hv_p", "watch", "latch_b", "vdd", "vdd"),
    ("slow_n", "hv_n", "slow", "watch", "vss", "vss"),
    ("slow_p", "hv_p", "slow", "watch", "vdd", "vdd"),
    ("settled_n", "hv_n", "settled", "slow", "vss", "vss"),
    ("settled_p", "hv_p", "settled", "slow", "vdd", "vdd"),
    ("set_n_sense", "hv_n", "set", "sense_a", "set_pull", "vss"),
    ("set_n_settled", "hv_n", "set_pull", "settled", "vss", "vss"),
    ("set_p_sense", "hv_p", "set", "sense_a", "vdd", "vdd"),
    ("set_p_settled", "hv_p", "set", "settled", "vdd", "vdd"),
    ("out_n_reset", "hv_n", "out", "reset", "out_pull", "vss"),
    ("out_n_set", "hv_n", "out_pull", "set", "vss", "vss"),
    ("out_p_reset", "hv_p", "out", "reset", "vdd", "vdd"),
    ("out_p_set", "hv_p", "out", "set", "vdd", "vdd"),
]
SHIFTER_DEVICES = SHIFTER_CORE + SHIFTER_STAGE
STAGE_NETS = sorted({row[2] for row in SHIFTER_STAGE} - {"out"})
# widths of the output stage (um, nmos and pmos); sense_b switches low and sense_a high, which sets
# the balance of the two data edges
STAGE_WIDTHS = {"sense_a": (2.0, 3.0), "sense_b": (2.0, 4.0), "reset": (2.0, 4.0), "watch": (2.0, 1.0), "slow": (1.0, 2.0),
                "settled": (2.0, 1.0), "set": (4.0, 4.0), "out": (6.0, 6.0)}
# the slow inverter's nmos is long, so that settled rises late and falls early
STAGE_LENGTHS = {"slow_n": 0.7}
# two fingers at least, so that every gate bar is wide enough for its stack
# the cascode gates sit two thick-oxide diodes above ground, fed by a long pmos: high enough for a strong
# pull-down, low enough that an off thin-oxide drain stays under vddl (width, length)
BIAS_DEVICES = {"bias_source": (0.5, 10.0), "bias_upper": (1.0, 0.45), "bias_lower": (1.0, 0.45)}
# The cascodes' gate and source capacitance kicks bias down at every edge, and the weak bias source
# took nanoseconds to restore it, so each delay depended on the bits before. A thick-oxide gate on bias
# (finger width, length, fingers) holds it.
BIAS_HOLD = (5.0, 6.0, 4)
SHIFTER_DEVICE = {"lv_n": LV["n"], "lv_p": LV["p"], "hv_n": DEVICE["n"], "hv_p": DEVICE["p"]}


def stage_width(name, kind):
    """Width of an output stage device from its gate's entry in STAGE_WIDTHS."""
    gate = next(g for g in sorted(STAGE_WIDTHS, key=len, reverse=True) if name.startswith(g + "_"))
    n, p = STAGE_WIDTHS[gate]
    return n if kind == "hv_n" else p


def shifter_sizes(stack, pass_scale):
    """Widths of every shifter device for one stack width and input pass gate scale."""
    wn, wp = INPUT_INVERTER
    widths = {"front_n": FRONT_INVERTER[0], "front_p": FRONT_INVERTER[1],
              "inv_n": wn, "inv_p": wp, "pass_n": wn * pass_scale, "pass_p": wp * pass_scale,
              "pull_a": stack, "pull_b": stack, "cascode_a": stack, "cascode_b": stack,
              "latch_a": LATCH_WIDTH, "latch_b": LATCH_WIDTH}
    widths.update({name: stage_width(name, kind) for name, kind, *_ in SHIFTER_STAGE})
    sizes = {}
    for name, kind, *_ in SHIFTER_DEVICES:
        length = LV_LENGTH if kind.startswith("lv") else LENGTH[kind[-1]]
        if name == "bias_hold":
            width, length, count = BIAS_HOLD
            sizes[name] = {"device": SHIFTER_DEVICE[kind], "l": length, "w": width, "fingers": count,
                           "total": width * count}
            continue
        if name in BIAS_DEVICES:
            width, length = BIAS_DEVICES[name]
            sizes[name] = {"device": SHIFTER_DEVICE[kind], "l": length, **fingers_of(width)}
            continue
        length = STAGE_LENGTHS.get(name, length)
        least = 2 if kind.startswith("hv") and name not in ("cascode_a", "cascode_b", "latch_a", "latch_b") else 1
        sizes[name] = {"device": SHIFTER_DEVICE[kind], "l": length, **fingers_of(widths[name], least)}
    return sizes


def row_lines(name, drain, gate, source, body, device, size, length):
    """A device as mos_row draws it: an odd finger count leaves a dummy between the drain and the outer source.

    The dummy's gate is on the source, so it conducts as soon as the drain lies beyond the source, which
    matters where the source is a signal (a pass gate)."""
    lines = [f"{name} {drain} {gate} {source} {body} {device} w={size['total']:g}u l={length:g}u ng={size['fingers']}"]
    if size["fingers"] % 2:
        lines.append(f"{name}_dummy {drain} {source} {source} {body} {device} w={size['w']:g}u l={length:g}u ng=1")
    return lines


def shifter_deck(corner, candidates):
    """One shifter of flat kit devices for each candidate, all on one din with a lone pulse."""
    rise = 1e-9
    lines = [f"level shifter candidates at {corner.name}", sim.header(corner), "vsup vdd 0 {vdd}",
             "vlow vddl 0 {vddl}",
             f"vdin din 0 pwl(0 0 {rise:g} 0 {rise + EDGE:g} {{vddl}} {rise + PULSE:g} {{vddl}} "
             f"{rise + PULSE + EDGE:g} 0)"]
    saved = ["v(vdd)", "v(vddl)", "v(din)"]
    for k, sizes in enumerate(candidates):
        def net(name):
            return name if name in ("din", "vdd", "vddl") else ("0" if name == "vss" else f"c{k}_{name}")
        for name, kind, drain, gate, source, body in SHIFTER_DEVICES:
            size = sizes[name]
            lines += row_lines(f"x{k}_{name}", net(drain), net(gate), net(source), net(body), size["device"], size,
                               size["l"])
        lines.append(f"cload{k} {net('out')} 0 {SHIFTER_LOAD:g}")
        lines += [f"cwire{k}_{name} {net(name)} 0 {wire:g}" for name, wire in SHIFTER_WIRE.items()]
        lines += [f"cwire{k}_{name} {net(name)} 0 {STAGE_WIRE[name]:g}" for name in STAGE_NETS]
        saved.append(f"v({net('out')})")
    lines += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
              "tran 1p 4n 0 2p", f"wrdata shifter.txt {' '.join(saved)}", ".endc", ".end", ""]
    return "\n".join(lines)


def pulse_delays(columns, prefix=""):
    """Delays of out after the rising and the falling din edge of a lone pulse (s).

    None when out does not cross mid-supply exactly once after each edge."""
    time = columns["time"]
    low = columns["v(vddl)"][0] / 2
    high = columns["v(vdd)"][0] / 2
    din = edges.crossings(time, columns["v(din)"], low)
    if [d for _, d in din] != [1, -1]:
        raise RuntimeError("din of the shifter bench is no lone pulse")
    points = edges.crossings(time, columns[f"v({prefix}out)"], high)
    if [d for _, d in points] != [1, -1]:
        return None
    return {"rise": points[0][0] - din[0][0], "fall": points[1][0] - din[1][0]}


def run_shifters(corner, candidates, folder):
    sim.run(shifter_deck(corner, candidates), folder)
    columns = edges.read(Path(folder) / "shifter.txt")
    return [pulse_delays(columns, f"c{k}_") for k, _ in enumerate(candidates)]


def shifter_dcd(delays):
    """How much longer out takes after the rising din edge than after the falling one (s).

    A positive figure shortens every high bit by that much."""
    return delays["rise"] - delays["fall"]


def nearest(values, aim):
    """Index of the value closest to aim; the first of equals."""
    if not values:
        raise ValueError("no values to choose from")
    return min(range(len(values)), key=lambda k: abs(values[k] - aim))


def size_shifter(folder, corner_name="tt"):
    """Stack width from the weakest pull-down, then the input pass gate against the input inverter."""
    folder = Path(folder)
    locked = sim.corners()
    cases = [dataclasses.replace(locked[name], name=f"{locked[name].process}_{temp:g}c", temp=temp,
                                 vdd=SHIFTER_VDD, params={**locked[name].params, "vddl": SHIFTER_VDDL})
             for name, temp in SHIFTER_CASES]

    # stack width: the narrowest whose lone pulse flips out within the target everywhere
    candidates = [shifter_sizes(w, STACK_PASS_SCALE) for w in STACK_WIDTHS]
    sweep = {}
    for case in cases:
        found = run_shifters(case, candidates, folder / case.name)
        sweep[case.name] = {f"{w:g}": None if d is None else round(max(d.values()) * 1e12, 1)
                            for w, d in zip(STACK_WIDTHS, found)}
    worst = []
    for w in STACK_WIDTHS:
        values = [sweep[case.name][f"{w:g}"] for case in cases]
        worst.append(None if None in values else max(values))
    stack, delay = first(worst, STACK_WIDTHS, lambda d: d is not None and d <= SHIFTER_TARGET * 1e12)

    # pass gate: the input inverter's delay, so both data edges take as long
    corner = locked[corner_name]
    candidates = [shifter_sizes(stack, s) for s in INPUT_PASS_SCALES]
    found = run_shifters(corner, candidates, folder / "pass")
    if None in found:
        raise RuntimeError("a pass gate candidate of the shifter does not flip out")
    dcd = [shifter_dcd(d) for d in found]
    choice = nearest([d + EXTRACTED_DCD for d in dcd], SHIFTER_DCD_AIM)
    sizes = candidates[choice]
    return {
        "cases": [c.name for c in cases], "vdd": SHIFTER_VDD, "vddl": SHIFTER_VDDL,
        "target_ps": SHIFTER_TARGET * 1e12, "load_ff": SHIFTER_LOAD * 1e15,
        "stack_um": stack, "worst_delay_ps": delay, "stack_sweep_ps": sweep,
        "pass_scale": INPUT_PASS_SCALES[choice], "extracted_dcd_ps": EXTRACTED_DCD * 1e12,
        "dcd_aim_ps": SHIFTER_DCD_AIM * 1e12,
        "pass_dcd_ps": {f"{s:g}": round(d * 1e12, 2) for s, d in zip(INPUT_PASS_SCALES, dcd)},
        "check": {k: round(v * 1e12, 2) for k, v in found[choice].items()},
        "devices": [{"name": name, "kind": kind, "drain": drain, "gate": gate, "source": source, "body": body,
                     **sizes[name]} for name, kind, drain, gate, source, body in SHIFTER_DEVICES],
    }


def resistor_counts(ratio, counts=SET_SEGMENTS, tolerance=RATIO_TOLERANCE):
    """The fewest Rset segments whose nearest whole Rref count gives the ratio within tolerance."""
    if not ratio > 0:
        raise ValueError(f"Rref / Rset must be positive, not {ratio}")
    for count in counts:
        other = round(ratio * count)
        if other and abs(other / count / ratio - 1) <= tolerance:
            return count, other
    raise RuntimeError(f"no count of Rset segments gives Rref / Rset = {ratio:.4f} within {tolerance:.1%}")


def mirror_units(unit_current, target, references=REFERENCE_UNITS):
    """Reference and output units whose ratio brings unit_current closest to target.

    Ties go to the fewer reference units."""
    if not unit_current > 0 or not target > 0:
        raise ValueError(f"currents must be positive, not {unit_current} and {target}")
    best = None
    for reference in references:
        output = max(1, round(target / unit_current * reference))
        error = output / reference * unit_current / target - 1
        if best is None or abs(error) < abs(best[2]) - 1e-12:
            best = (reference, output, error)
    return best


def size_reference(stage, folder="build/sizing/lvds_tx"):
    """The reference chain: Rset and Rref from vbg, the mirror ratios, the opamp and its compensation."""
    folder = Path(folder)
    bias = ptat_sizing.size(folder / "ptat_bias")
    vbg = bias["vbg_v"]["tt"]
    result = {"vbg_v": bias["vbg_v"], "set_current_ua": SET_CURRENT * 1e6, "vcm_ref_v": VCM_REF}

    # Rset and Rref in one rppd string, the tap between them on ground
    rset = vbg / SET_CURRENT
    ratio = VCM_REF / vbg
    set_count, ref_count = resistor_counts(ratio)
    corner = sim.corners()["tt"]
    resistances = sim.run(ptat_sizing.resistor_deck(corner, "rppd", RPPD_WIDTH, RPPD_FIT_LENGTHS), folder / "rppd", ["resistance"])["resistance"]
    fit = ptat_sizing.line_fit(list(zip(RPPD_FIT_LENGTHS, resistances)))
    length = ptat_sizing.segment_length(fit, rset / set_count)
    result["resistors"] = {
        "rset_kohm": round(rset / 1e3, 3), "rref_over_rset": round(ratio, 4),
        "set_segments": set_count, "ref_segments": ref_count, "width_um": RPPD_WIDTH, "length_um": length,
        "drawn_ratio": round(ref_count / set_count, 4),
        "vcm_ref_hand_v": round(vbg * ref_count / set_count, 4),
        "fit": {"head_ohm": round(fit[0], 1), "ohm_per_um": round(fit[1], 2)}}

    # pmos mirror from the follower's drain, nmos mirror for the sinks
    fixed_target = stage["sink_fixed"]["reference_ua"] * 1e-6
    source_target = stage["source"]["reference_ua"] * 1e-6
    p_reference, fixed_units, fixed_error = mirror_units(SET_CURRENT, fixed_target)
    n_reference, source_units, source_error = mirror_units(SET_CURRENT, source_target)
    p_unit = SET_CURRENT / p_reference
    n_unit = SET_CURRENT / n_reference
    result["pmos_mirror"] = {
        "device": DEVICE["p"], "w": MIRROR_FINGER["p"], "l": MIRROR_L["p"], "reference_units": p_reference,
        "vcm_ref_units": p_reference, "sink_feed_units": p_reference, "fixed_units": fixed_units}
    result["nmos_mirror"] = {
        "device": DEVICE["n"], "w": MIRROR_FINGER["n"], "l": MIRROR_L["n"], "reference_units": n_reference,
        "source_units": source_units, "cmfb_units": n_reference}
    result["references"] = {
        "source_ua": round(source_units * n_unit * 1e6, 3), "source_target_ua": source_target * 1e6,
        "source_error_pct": round(source_error * 100, 2),
        "fixed_ua": round(fixed_units * p_unit * 1e6, 3), "fixed_target_ua": fixed_target * 1e6,
        "fixed_error_pct": round(fixed_error * 100, 2), "cmfb_ua": CMFB_BIAS * 1e6}

    # two-stage opamp on an rhigh bias string
    w, l, count, kind = BIAS_STRING
    result["opamp"] = {
        "bias_string": {"w": w, "l": l, "segments": count, "resistor": kind},
        "bias_mirror": {"device": DEVICE["p"], "w": OPAMP_FINGER, "l": OPAMP_L["bias"], "reference_units": 1,
                        "tail_units": BIAS_UNITS["tail"], "stage_units": BIAS_UNITS["stage"]},
        "pair": {"device": DEVICE["p"], "w": OPAMP_FINGER, "l": OPAMP_L["pair"], "units": 2},
        "load": {"device": DEVICE["n"], "w": OPAMP_FINGER, "l": OPAMP_L["load"], "reference_units": 1,
                 "output_units": 1},
        # the second stage runs at the load's current density, so the first stage sees no systematic offset
        "gain": {"device": DEVICE["n"], "w": OPAMP_FINGER, "l": OPAMP_L["load"],
                 "fingers": 2 * BIAS_UNITS["stage"] * 2},
        "follower": {"device": DEVICE["n"], **FOLLOWER},
        "compensation": {"side_um": COMPENSATION_SIDE}}
    return result


# common-mode amplifier
CMFB_TAIL_RATIO = 32
CMFB_PAIR = ("sg13_hv_pmos", 1.2, 4.0, 2)
CMFB_LOAD = ("sg13_hv_nmos", 1.2, 4.0, 2)
CMFB_BIAS_UNIT = (1.2, 0.5)
CMFB_DRIVE = ("sg13_hv_nmos", 2.0, 1.0, 4)
CMFB_MIRROR = ("sg13_hv_pmos", 2.0, 0.5, 1, 4)
CMFB_SENSE = (1.0, 9.5, 4)
CMFB_SEGMENT = (0.5, 15.0)
CMFB_DRIVE_DROP = 0.33
CMFB_CAP_SIDE = 30.0
# the line stands in as 60 pF on each output, so 120 pF for the common mode
LINE_CM = 120e-12
# crossover at most half the line pole, so the bare-pad loop stays under 0 dB above the zero
CROSSOVER_SHARE = 0.5


def rppd_segment(width, length, sheet=260.0, end=35.0, width_gain=0.012):
    """Resistance of one rppd segment at tt from the kit model's sheet and end resistance (ohm)."""
    return sheet * length / (width + width_gain) + 2 * end


def mim_unit(side, area=1.5e-15, perimeter=0.19e-15):
    """Capacitance of one square cap_cmim unit (F), with Magic's area and perimeter figures."""
    return area * side * side + perimeter * 4 * side


def output_conductance_deck(corner, stage):
    """Tail source and both sink parts at the stage's drain voltages, for the common-mode output resistance."""
    lines = [f"tail output conductance at {corner.name}", sim.header(corner), "vsup vdd 0 {vdd}"]
    parts = [("source", "p"), ("sink_fixed", "n"), ("sink_control", "n")]
    for part, channel in parts:
        values = stage[part]
        reference = values["current_ma"] * 1e-3 / values["output_units"]
        lines += tail_lines(f"_{part}", channel, values["device"], reference, values["w"], values["l"],
                            values["output_units"], stage[f"switch_{channel}"]["headroom_v"])
    lines += [".control", "op"]
    for part, _ in parts:
        lines += [f"let g_{part} = @n.xo_{part}.n{stage[part]['device']}[gds]", f'echo "gds = $&g_{part}"']
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def size_cmfb(stage, folder="build/sizing/lvds_tx/cmfb", corner_name="tt"):
    """Hand sizing of the common-mode amplifier around the stage's controlled sink."""
    corner = sim.corners()[corner_name]
    folder = Path(folder)
    control = stage["sink_control"]
    sink_ratio = control["output_units"] / control["reference_units"]
    nominal = control["reference_ua"] * 1e-6
    tail = CMFB_BIAS / CMFB_TAIL_RATIO
    mirror_device, mirror_w, mirror_l, mirror_reference, mirror_output = CMFB_MIRROR
    mirror_ratio = mirror_output / mirror_reference
    drive_current = nominal / mirror_ratio

    # transconductances from the kit at the operating currents
    pair_device, pair_w, pair_l, pair_units = CMFB_PAIR
    gm_over_id_pair = matching.gm_over_id(pair_device, [(pair_w, pair_l, 2 * pair_units)], tail / 2,
                                          folder / "pair", corner)[0]
    drive_device, drive_w, drive_l, drive_fingers = CMFB_DRIVE
    gm_over_id_drive = matching.gm_over_id(drive_device, [(drive_w, drive_l, drive_fingers)], drive_current,
                                           folder / "drive", corner)[0]
    gm_pair = gm_over_id_pair * tail / 2
    gm_drive = gm_over_id_drive * drive_current

    # common-mode output resistance of the stage, the tails in parallel
    conductances = sim.run(output_conductance_deck(corner, stage), folder / "output", ["gds"])["gds"]
    output_resistance = 1 / sum(conductances)

    # source degeneration of the drive device, in whole segments
    segment = rppd_segment(*CMFB_SEGMENT)
    degeneration = max(1, round(CMFB_DRIVE_DROP / drive_current / segment))
    transconductance = sink_ratio * mirror_ratio / (degeneration * segment + 1 / gm_drive)

    # compensation: crossover at a share of the line pole, zero on the line pole
    loop = gm_pair * transconductance * output_resistance
    line_pole = 1 / (2 * math.pi * output_resistance * LINE_CM)
    unit = mim_unit(CMFB_CAP_SIDE)
    units = math.ceil(loop / (2 * math.pi * CROSSOVER_SHARE * line_pole) / unit)
    capacitance = units * unit
    zero = max(1, round(output_resistance * LINE_CM / capacitance / segment))
    crossover = loop / (2 * math.pi * capacitance)

    # offset: the pair and its load, each by Pelgrom's law at the kit's gm/Id
    load_device, load_w, load_l, load_units = CMFB_LOAD
    gm_over_id_load = matching.gm_over_id(load_device, [(load_w, load_l, 2 * load_units)], tail / 2,
                                          folder / "load", corner)[0]
    pair_sigma = matching.offset_sigma_mv(matching.kit_mismatch(pair_device), pair_w, pair_l,
                                          2 * pair_units, gm_over_id_pair)
    load_pct = matching.ratio_sigma_pct(matching.kit_mismatch(load_device), load_w, load_l,
                                        2 * load_units, 2 * load_units, gm_over_id_load)
    load_sigma = load_pct / 100 / gm_over_id_pair * 1000
    sigma = math.hypot(pair_sigma, load_sigma)

    return {
        "corner": corner_name, "bias_ua": CMFB_BIAS * 1e6, "tail_ua": round(tail * 1e6, 4),
        "bias": {"device": pair_device, "w": CMFB_BIAS_UNIT[0], "l": CMFB_BIAS_UNIT[1],
                 "reference_units": CMFB_TAIL_RATIO, "output_units": 1},
        "pair": {"device": pair_device, "w": pair_w, "l": pair_l, "units": pair_units,
                 "gm_over_id": round(gm_over_id_pair, 3), "gm_us": round(gm_pair * 1e6, 4)},
        "load": {"device": load_device, "w": load_w, "l": load_l, "reference_units": load_units,
                 "output_units": load_units, "gm_over_id": round(gm_over_id_load, 3)},
        "drive": {"device": drive_device, "w": drive_w, "l": drive_l, "fingers": drive_fingers,
                  "current_ua": round(drive_current * 1e6, 4), "gm_over_id": round(gm_over_id_drive, 3)},
        "mirror": {"device": mirror_device, "w": mirror_w, "l": mirror_l,
                   "reference_units": mirror_reference, "output_units": mirror_output},
        "sense": {"width": CMFB_SENSE[0], "length": CMFB_SENSE[1], "segments": CMFB_SENSE[2],
                  "kohm": round(CMFB_SENSE[2] * rppd_segment(*CMFB_SENSE[:2]) / 1000, 3)},
        "segment": {"width": CMFB_SEGMENT[0], "length": CMFB_SEGMENT[1], "kohm": round(segment / 1000, 4)},
        "degeneration_segments": degeneration, "zero_segments": zero,
        "cap": {"side": CMFB_CAP_SIDE, "units": units, "pf": round(capacitance * 1e12, 4)},
        "hand": {
            "output_resistance_kohm": round(output_resistance / 1000, 4),
            "transconductance_ms": round(transconductance * 1e3, 4),
            "loop_us": round(loop * 1e6, 4),
            "line_pole_khz": round(line_pole / 1e3, 2),
            "crossover_khz": round(crossover / 1e3, 2),
            "zero_khz": round(1 / (2 * math.pi * zero * segment * capacitance) / 1e3, 2),
            "bare_flat_gain": round(loop * zero * segment, 4),
            "ugf_khz": round(gm_pair / (2 * math.pi * capacitance) / 1e3, 2),
            "offset_sigma_mv": round(sigma, 4), "pair_sigma_mv": round(pair_sigma, 4),
            "load_sigma_mv": round(load_sigma, 4)},
    }


def main(argv=None):
    parser = argparse.ArgumentParser(prog="blocks.lvds_tx.sizing")
    parser.add_argument("--out", default="build/sizing/lvds_tx.json")
    args = parser.parse_args(argv)
    result = size()
    write(result, args.out)
    for part in ("switch_p", "switch_n", "source", "sink_fixed", "sink_control"):
        values = {k: v for k, v in result[part].items() if k != "sweep"}
        print(part, values)
    print("cmfb", result["cmfb"])
    return 0


if __name__ == "__main__":
    sys.exit(main())
