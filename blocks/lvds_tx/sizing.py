import argparse
import json
import math
import sys
from pathlib import Path

import sympy

from glaprim import matching, sim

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

    result["cmfb"] = size_cmfb(result, folder / "cmfb")
    return result


# common-mode amplifier
CMFB_BIAS = 25e-6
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
    print("cmfb", result["cmfb"])
    return 0


if __name__ == "__main__":
    sys.exit(main())
