import argparse
import math
import sys
from pathlib import Path

import sympy

from glaprim import sim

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


def tail_deck(corner, channel, current, drain_voltage):
    """A one-unit reference and an output of each candidate unit count at its share of current."""
    lines = [f"{channel}-tail saturation voltage at {corner.name}", sim.header(corner), "vsup vdd 0 {vdd}"]
    device = DEVICE[channel]
    unit = f"l={TAIL_L[channel]}u"
    for k, units in enumerate(SWEEP_UNITS):
        reference = current / units
        w_out = 2 * TAIL_FINGER * units
        if channel == "p":
            lines += [f"ir{k} r{k} 0 {reference:.6g}",
                      f"xr{k} r{k} r{k} vdd vdd {device} w={2 * TAIL_FINGER:g}u {unit} ng=2",
                      f"vo{k} o{k} 0 {{vdd - {drain_voltage:.4f}}}",
                      f"xo{k} o{k} r{k} vdd vdd {device} w={w_out:g}u {unit} ng={2 * units}"]
        else:
            lines += [f"ir{k} vdd r{k} {reference:.6g}",
                      f"xr{k} r{k} r{k} 0 0 {device} w={2 * TAIL_FINGER:g}u {unit} ng=2",
                      f"vo{k} o{k} 0 {drain_voltage:.4f}",
                      f"xo{k} o{k} r{k} 0 0 {device} w={w_out:g}u {unit} ng={2 * units}"]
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
    result["reference"] = size_reference(result, folder)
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


def fingers_of(width):
    """A total width as whole fingers of at most MAX_FINGER, each on the 50 nm grid."""
    count = max(1, math.ceil(width / MAX_FINGER - 1e-9))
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


def main(argv=None):
    parser = argparse.ArgumentParser(prog="blocks.lvds_tx.sizing")
    parser.add_argument("--out", default="build/sizing/lvds_tx.json")
    args = parser.parse_args(argv)
    result = size()
    write(result, args.out)
    for part in ("switch_p", "switch_n", "source", "sink_fixed", "sink_control"):
        values = {k: v for k, v in result[part].items() if k != "sweep"}
        print(part, values)
    return 0


if __name__ == "__main__":
    sys.exit(main())
