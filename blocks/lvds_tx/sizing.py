import argparse
import math
import sys
from pathlib import Path

import sympy

from glaprim import sim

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
    result["reference"] = size_reference(result, folder)
    return result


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
