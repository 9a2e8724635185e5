import argparse
import json
import math
import sys
from pathlib import Path

import sympy

from glaprim import sim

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
    return result


def write(result, path):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(result, indent=1) + "\n")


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
