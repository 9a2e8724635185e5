import argparse
import json
import math
import sys
from pathlib import Path

from glaprim import sim

from blocks.records import write

IPTAT = 0.28e-6
RATIO = 8
# vptat at 27 C; it spans about 0.4 to 0.7 V over -40 to 125 C
VPTAT = 0.55
FLAT_AT = 27.0
SLOPE_STEP = 5.0
SWEEP = (-40.0, 125.0, 5.0)

# one rhigh segment shape for R1, R2 and R3, so that only their counts set the ratios
RESISTOR = "rhigh"
WIDTH = 0.5
R1_SEGMENTS = 8
FIT_LENGTHS = (5.0, 20.0)
# vbg must come out near the kit's flat point
VBG_RANGE = (1.0, 1.1)

NPN = "npn13G2 Nx=1 le=0.9u we=0.07u"
# the core's loop is solved by fixed-point iteration in Python: every branch is fed the same current,
# which is updated to dVBE / R1 until it settles, so no ideal loop is left to find a zero-current state
ITERATIONS = 8
SETTLED = 1e-4
# R2 / R1 of a core must lie in this range, and a sweep that gives another ratio has failed
RATIO_RANGE = (4.0, 12.0)

# MOS devices of the cell as (device, finger width, length, fingers); the mirror's unit is two fingers
MIRROR = ("sg13_hv_pmos", 2.0, 2.0, 2)
CASCODE = ("sg13_hv_pmos", 2.0, 1.0, 1)
# The start-up pull-down is long to soften its kick. At 1 um the extracted cell's 1 us supply ramp
# stopped with a time step too small in up to five of its six decks as the integration settings
# changed, at 6 um in two of sixty runs and at 10 um in none of sixty.
START = ("sg13_hv_nmos", 0.5, 10.0, 1)
RELEASE = ("sg13_hv_nmos", 0.5, 1.0, 1)
# the kick capacitor is a PMOS gate from vdd to the start node, inverted while vdd outruns that node
KICK = ("sg13_hv_pmos", 2.0, 2.0, 1)


def segment(name, a, b, length):
    return f"x{name} {a} {b} 0 {RESISTOR} w={WIDTH:g}u l={length:g}u"


def chain(prefix, start, end, count, length):
    """count equal segments in series from start to end."""
    nodes = [start] + [f"{prefix}{k}" for k in range(1, count)] + [end]
    return [segment(f"{prefix}{k}", a, b, length) for k, (a, b) in enumerate(zip(nodes, nodes[1:]))]


def dvbe_deck(corner):
    """Q1 and the eight Q2 units diode-connected at IPTAT each."""
    lines = [f"dVBE at IPTAT, {corner.name}", sim.header(corner), "vsup vdd 0 {vdd}",
             f"i1 vdd c1 {IPTAT:g}", f"xq1 c1 c1 0 0 {NPN}", f"i2 vdd c2 {IPTAT:g}"]
    lines += [f"xq2_{k} c2 c2 0 0 {NPN}" for k in range(RATIO)]
    lines += [".control", "op", "let dvbe = v(c1) - v(c2)", 'echo "dvbe = $&dvbe"', ".endc", ".end", ""]
    return "\n".join(lines)


def resistor_deck(corner, resistor=RESISTOR, width=WIDTH, lengths=FIT_LENGTHS):
    """One segment of each fit length, at 1 V."""
    lines = [f"{resistor} segment fit, {corner.name}", sim.header(corner)]
    for k, length in enumerate(lengths):
        lines += [f"v{k} a{k} 0 1", f"xr{k} a{k} 0 0 {resistor} w={width:g}u l={length:g}u"]
    lines += [".control", "op"]
    for k, _ in enumerate(lengths):
        lines += [f"let r{k} = -1 / i(v{k})", f'echo "resistance = $&r{k}"']
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def current_text(currents):
    """The branch current as a B-source expression: one value, or a table over temperature."""
    if isinstance(currents, (int, float)):
        return f"{currents:.6g}"
    points = ", ".join(f"{temp:g}, {value:.6g}" for temp, value in sorted(currents.items()))
    return f"pwl(temper, {points})"


def core_deck(corner, length, r2_segments, r3_segments, currents, temps=None):
    """The core's branches, each fed the same current: Q1, the eight Q2 units, R1, vbg over R2 and Q3, vptat over R3.

    Without R2, vbg is VBE of Q3 alone, which the slope fit needs.
    temps is a (start, stop, step) sweep, or None for the corner's own temperature."""
    feed = current_text(currents)
    lines = [f"ptat core, {corner.name}", sim.header(corner), "vsup vdd 0 {vdd}"]
    for node in ("c1", "c2", "c3", "e1", "top", "ptat"):
        lines.append(f"b{node} vdd {node} i = {feed}")
    lines.append(f"xq1 c1 c1 0 0 {NPN}")
    lines += [f"xq2_{k} c2 c2 0 0 {NPN}" for k in range(RATIO)]
    lines.append(f"xq3 c3 c3 0 0 {NPN}")
    # from 0 V the npn model's base node gives a singular first guess when hot
    lines.append(".nodeset v(c1)=0.55 v(c2)=0.5 v(c3)=0.55")
    lines += chain("r1_", "e1", "0", R1_SEGMENTS, length)
    lines += chain("r3_", "ptat", "0", r3_segments, length)
    # R2 stands on ground beside Q3 and not on it: a chain on a diode that starts at 0 V has a singular
    # first guess, and the sum of the two drops is the same
    if r2_segments:
        lines += chain("r2_", "top", "0", r2_segments, length)
    else:
        lines.append("rnone top 0 1")
    lines += [".control"]
    lines.append(f"dc temp {temps[0]:g} {temps[1]:g} {temps[2]:g}" if temps else "op")
    drop = "v(top)" if r2_segments else "0"
    lines += ["let dvbe = v(c1) - v(c2)", "let rone = v(e1)", f"let vbg = v(c3) + {drop}", "let vptat = v(ptat)"]
    printed = ['echo "dvbe = $&a"', 'echo "r1_drop = $&b"', 'echo "vbg = $&c"', 'echo "vptat = $&d"']
    if temps:
        lines += ["let count = length(vbg)", "let k = 0", "while k < count",
                  "let a = dvbe[k]", "let b = rone[k]", "let c = vbg[k]", "let d = vptat[k]",
                  *printed, "let k = k + 1", "end"]
    else:
        lines += ["let a = dvbe", "let b = rone", "let c = vbg", "let d = vptat", *printed]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def settle(corner, length, r2_segments, r3_segments, folder, temps=None):
    """Branch currents at which every branch carries dVBE / R1, with the figures there.

    Returns the temperatures, the currents and the figures of the last run."""
    points = [corner.temp] if temps is None else list(_steps(*temps))
    currents = {temp: IPTAT for temp in points}
    for _ in range(ITERATIONS):
        feed = currents[points[0]] if temps is None else currents
        found = sim.run(core_deck(corner, length, r2_segments, r3_segments, feed, temps), folder,
                        ["dvbe", "r1_drop", "vbg", "vptat"])
        if any(len(found[name]) != len(points) for name in found):
            raise RuntimeError(f"the core run in {folder} printed {len(found['vbg'])} points for {len(points)}")
        updated = {temp: currents[temp] * dvbe / drop
                   for temp, dvbe, drop in zip(points, found["dvbe"], found["r1_drop"])}
        change = max(abs(updated[temp] / currents[temp] - 1) for temp in points)
        currents = updated
        if change < SETTLED:
            return points, currents, found
    raise RuntimeError(f"the core current did not settle to {SETTLED:g} in {ITERATIONS} runs ({folder})")


def _steps(start, stop, step):
    count = int(round((stop - start) / step))
    return [start + k * step for k in range(count + 1)]


def line_fit(points):
    """Offset and slope of the straight line through two (x, y) points."""
    (x0, y0), (x1, y1) = points
    if x0 == x1:
        raise ValueError("a line needs two different x values")
    slope = (y1 - y0) / (x1 - x0)
    return y0 - slope * x0, slope


def flat_ratio(vbe, dvbe, step):
    """R2 / R1 that cancels the slope of VBE with that of dVBE.

    vbe and dvbe are three values each, at the flat point less one step, at
    it and one step above it; central differences give the slopes."""
    if len(vbe) != 3 or len(dvbe) != 3:
        raise ValueError("the slope fit needs three temperatures")
    for values in (vbe, dvbe):
        if any(not math.isfinite(v) for v in values):
            raise ValueError(f"the slope fit got a value that is no number: {values}")
    vbe_slope = (vbe[2] - vbe[0]) / (2 * step)
    dvbe_slope = (dvbe[2] - dvbe[0]) / (2 * step)
    if not vbe_slope < 0 < dvbe_slope:
        raise ValueError(f"VBE must fall and dVBE rise with temperature, not {vbe_slope:.3g} and {dvbe_slope:.3g} V/K")
    ratio = -vbe_slope / dvbe_slope
    if not RATIO_RANGE[0] <= ratio <= RATIO_RANGE[1]:
        raise ValueError(f"R2 / R1 of {ratio:.3g} is outside {RATIO_RANGE[0]:g} to {RATIO_RANGE[1]:g}")
    return ratio


def segment_length(fit, resistance):
    """Length of one segment of the given resistance from the straight-line fit (um, 10 nm grid)."""
    offset, slope = fit
    if not slope > 0:
        raise ValueError(f"the resistor fit has no positive slope ({slope:g} ohm/um)")
    length = (resistance - offset) / slope
    if length <= 0:
        raise ValueError(f"{resistance:g} ohm is under the fit's head resistance of {offset:g} ohm")
    return round(length, 2)


def check_vbg(values):
    """Every corner's vbg, each inside VBG_RANGE."""
    if not values:
        raise ValueError("no vbg for any corner")
    for name, value in values.items():
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ValueError(f"vbg at {name} is no number: {value!r}")
        if not VBG_RANGE[0] <= value <= VBG_RANGE[1]:
            raise ValueError(f"vbg at {name} is {value:.4f} V, outside {VBG_RANGE[0]} to {VBG_RANGE[1]} V")
    return values


def devices():
    """The cell's MOS devices by role."""
    found = {}
    for role, (device, w, l, fingers) in (("mirror", MIRROR), ("cascode", CASCODE), ("start", START),
                                          ("release", RELEASE), ("kick", KICK)):
        found[role] = {"device": device, "w": w, "l": l, "fingers": fingers}
    return found


def size(folder="build/sizing/ptat_bias"):
    folder = Path(folder)
    corners = sim.corners()
    typical = corners["tt"]
    result = {"corner": "tt", "flat_at_c": FLAT_AT, "iptat_target_ua": IPTAT * 1e6, "resistor": RESISTOR,
              "width_um": WIDTH, "r1_segments": R1_SEGMENTS}

    # R1 from dVBE at the target current
    dvbe = sim.run(dvbe_deck(typical), folder / "dvbe", ["dvbe"])["dvbe"][0]
    r1 = dvbe / IPTAT
    resistances = sim.run(resistor_deck(typical), folder / "segment", ["resistance"])["resistance"]
    fit = line_fit(list(zip(FIT_LENGTHS, resistances)))
    length = segment_length(fit, r1 / R1_SEGMENTS)
    result.update({"dvbe_mv": round(dvbe * 1e3, 3), "r1_kohm": round(r1 / 1e3, 2), "segment_l_um": length,
                   "segment_fit": {"head_ohm": round(fit[0], 1), "ohm_per_um": round(fit[1], 2)}})

    # R2 / R1 for zero slope of vbg at the flat point
    around = (FLAT_AT - SLOPE_STEP, FLAT_AT + SLOPE_STEP, SLOPE_STEP)
    _, _, slope = settle(typical, length, 0, R1_SEGMENTS, folder / "slope", around)
    ratio = flat_ratio(slope["vbg"], slope["dvbe"], SLOPE_STEP)
    r2_segments = round(ratio * R1_SEGMENTS)
    r3_segments = round(VPTAT / slope["dvbe"][1] * R1_SEGMENTS)
    result.update({"r2_over_r1_flat": round(ratio, 4), "r2_segments": r2_segments,
                   "r2_over_r1": r2_segments / R1_SEGMENTS, "r3_segments": r3_segments})

    # vbg at every corner with the counts as drawn, and over temperature at tt
    vbg = {}
    for name, corner in corners.items():
        _, currents, found = settle(corner, length, r2_segments, r3_segments, folder / f"core_{name}")
        vbg[name] = round(found["vbg"][0], 5)
        result.setdefault("iptat_ua", {})[name] = round(list(currents.values())[0] * 1e6, 4)
        result.setdefault("vptat_v", {})[name] = round(found["vptat"][0], 4)
    result["vbg_v"] = check_vbg(vbg)
    _, _, sweep = settle(typical, length, r2_segments, r3_segments, folder / "sweep", SWEEP)
    result["vbg_sweep_tt"] = {"from_c": SWEEP[0], "to_c": SWEEP[1], "min_v": round(min(sweep["vbg"]), 5),
                              "max_v": round(max(sweep["vbg"]), 5)}
    result["vptat_sweep_tt"] = {"min_v": round(min(sweep["vptat"]), 4), "max_v": round(max(sweep["vptat"]), 4)}
    result["devices"] = devices()
    return result


def load(path="build/sizing/ptat_bias.json"):
    """A written sizing, with its vbg checked."""
    path = Path(path)
    try:
        result = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise ValueError(f"{path} is no JSON: {error}") from None
    if "vbg_v" not in result:
        raise ValueError(f"{path} holds no vbg_v")
    check_vbg(result["vbg_v"])
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(prog="blocks.ptat_bias.sizing")
    parser.add_argument("--out", default="build/sizing/ptat_bias.json")
    args = parser.parse_args(argv)
    result = size(Path(args.out).with_suffix(""))
    write(result, args.out)
    print(json.dumps(result, indent=1))
    return 0


if __name__ == "__main__":
    sys.exit(main())
