import argparse
import json
import math
import os
import re
import sys
from pathlib import Path

import sympy

from glaprim import kit, sim

SIZING = Path("build/sizing/lvds_tx.json")
LOAD_OHM = 100.0
# r3_cmc takes its temperature coefficients from 27 C, the ngspice default
NOMINAL_TEMP = 27.0
STATES = ("din high", "din low")
FIGURE = re.compile(r"^\s*vod_mv\s*=\s*(\S+)\s*$")


class CheckError(ValueError):
    """An input of the VOD check is missing, garbled or names an unknown corner."""


# symbols of the model
vbg, sheet, delta, tc1, tc2, tc_end, end, width_gain = sympy.symbols(
    "vbg R_sheet dT tc1 tc2 tc_end R_end dW", real=True)
set_count, set_length, set_width = sympy.symbols("n_set L_set W_set", positive=True)
sense_count, sense_length, sense_width = sympy.symbols("n_sense L_sense W_sense", positive=True)
p_ratio, n_ratio, tail_ratio, load = sympy.symbols("k_p k_n k_tail R_load", positive=True)


def segment(length, width):
    """One rppd segment as the kit's r3_cmc gives it, body and both ends."""
    body = sheet * length / (width + width_gain) * (1 + tc1 * delta + tc2 * delta ** 2)
    return body + 2 * end / width * (1 + tc_end * delta)


RSET = set_count * segment(set_length, set_width)
SENSE = 2 * sense_count * segment(sense_length, sense_width)
TAIL = vbg / RSET * p_ratio * n_ratio * tail_ratio
NETWORK = load * SENSE / (load + SENSE)
VOD = TAIL * NETWORK


def _number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise CheckError(f"{where}: {text!r} is no number") from None
    if not math.isfinite(value):
        raise CheckError(f"{where} is {text}")
    return value


def _block(text, start, stop, where):
    match = re.search(rf"^{start}.*?^{stop}", text, re.M | re.S | re.I)
    if not match:
        raise CheckError(f"{where} has no block from {start!r} to {stop!r}")
    return match.group(0)


def _assignment(block, name, where):
    match = re.search(rf"(?<![\w.]){name}\s*=\s*([^\s;]+)", block, re.I)
    if not match:
        raise CheckError(f"{where} does not set {name}")
    return match.group(1)


def kit_rppd(models=None):
    """Sheet resistance of rppd for each resistor corner, and the model terms the check uses (SI units)."""
    models = Path(models) if models else kit.pdk_root() / "libs.tech" / "ngspice" / "models"
    corners_file, model_file = models / "cornerRES.lib", models / "resistors_mod.lib"
    for path in (corners_file, model_file):
        if not path.exists():
            raise CheckError(f"no kit model file {path}")

    text = corners_file.read_text()
    sheets = {}
    for name in ("typ", "wcs", "bcs"):
        block = _block(text, rf"\.lib\s+res_{name}\s*$", r"\.endl", corners_file)
        sheets[name] = _number(_assignment(block, "rsh_rppd", f"{corners_file} res_{name}"),
                               f"{corners_file} res_{name} rsh_rppd")

    text = model_file.read_text()
    cell = _block(text, r"\.subckt\s+rppd\b", r"\.ends\s+rppd", model_file)
    where = f"{model_file} rppd"
    weff = _assignment(cell, "weff", where)
    match = re.fullmatch(r"w\+(\S+)", weff, re.I)
    if not match:
        raise CheckError(f"{where}: weff = {weff!r} is not w plus an offset")
    terms = {
        "width_gain": _number(match.group(1), f"{where} weff") + _number(_assignment(cell, "xw", where),
                                                                         f"{where} xw") * 1e-6,
        "end_per_width": _number(_assignment(cell, "rzspec", where), f"{where} rzspec"),
        "tc1": _number(_assignment(cell, "tc1", where), f"{where} tc1"),
        "tc2": _number(_assignment(cell, "tc2", where), f"{where} tc2"),
        "tc_end": _number(_assignment(cell, "tc1rc", where), f"{where} tc1rc"),
    }
    return sheets, terms


def load_sizing(path=SIZING):
    path = Path(path)
    if not path.exists():
        raise CheckError(f"no sizing {path}; run make first")
    try:
        return json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise CheckError(f"{path} is no JSON: {error}") from None


def inputs(sizing, corner, temp=None):
    """The sizing's numbers for one corner: vbg, resistor shapes and the mirror ratios."""
    try:
        reference = sizing["reference"]
        vbg_values = reference["vbg_v"]
        resistors = reference["resistors"]
        pmos, nmos = reference["pmos_mirror"], reference["nmos_mirror"]
        source = sizing["source"]
        sense = sizing["cmfb"]["sense"]
        found = {
            "set_count": resistors["set_segments"], "set_length": resistors["length_um"] * 1e-6,
            "set_width": resistors["width_um"] * 1e-6,
            "sense_count": sense["segments"], "sense_length": sense["length"] * 1e-6,
            "sense_width": sense["width"] * 1e-6,
            "p_ratio": pmos["sink_feed_units"] / pmos["reference_units"],
            "n_ratio": nmos["source_units"] / nmos["reference_units"],
            "tail_ratio": source["output_units"] / source["reference_units"],
        }
    except (KeyError, TypeError) as error:
        raise CheckError(f"the sizing lacks {error}") from None
    if corner.name not in vbg_values:
        raise CheckError(f"the sizing has no vbg for corner {corner.name}")
    found["vbg"] = vbg_values[corner.name]
    for name, value in found.items():
        if not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise CheckError(f"the sizing's {name} is {value!r}, not a positive number")
    found["temp"] = corner.temp if temp is None else temp
    return found


def model(sizing, corner, kit_values=None, temp=None):
    """Expected VOD and its parts at one corner, from the sizing and the kit's rppd model."""
    sheets, terms = kit_values or kit_rppd()
    if corner.res not in sheets:
        raise CheckError(f"corner {corner.name} has resistor corner {corner.res!r}, which the kit does not give")
    values = inputs(sizing, corner, temp)
    numbers = {
        vbg: values["vbg"], sheet: sheets[corner.res], delta: values["temp"] - NOMINAL_TEMP,
        tc1: terms["tc1"], tc2: terms["tc2"], tc_end: terms["tc_end"], end: terms["end_per_width"],
        width_gain: terms["width_gain"],
        set_count: values["set_count"], set_length: values["set_length"], set_width: values["set_width"],
        sense_count: values["sense_count"], sense_length: values["sense_length"],
        sense_width: values["sense_width"],
        p_ratio: values["p_ratio"], n_ratio: values["n_ratio"], tail_ratio: values["tail_ratio"],
        load: LOAD_OHM,
    }
    return {
        "vbg_v": values["vbg"],
        "rset_kohm": float(RSET.subs(numbers)) / 1e3,
        "iset_ua": float((vbg / RSET).subs(numbers)) * 1e6,
        "tail_ma": float(TAIL.subs(numbers)) * 1e3,
        "sense_kohm": float(SENSE.subs(numbers)) / 1e3,
        "load_ohm": float(NETWORK.subs(numbers)),
        "vod_mv": float(VOD.subs(numbers)) * 1e3,
    }


def measured(path):
    """The VOD of each state that the dc bench printed, in mV."""
    path = Path(path)
    if not path.exists():
        raise CheckError(f"no dc run log {path}")
    values = []
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        match = FIGURE.match(line)
        if match:
            values.append(_number(match.group(1), f"{path} line {number}"))
    if len(values) != len(STATES):
        raise CheckError(f"{path} gives {len(values)} values of vod_mv, not {len(STATES)}")
    for state, value in zip(STATES, values):
        if not value > 0:
            raise CheckError(f"VOD with {state} is {value} mV, not above 0")
    return values


def report(values, expected):
    lines = [f"* model at {expected['vbg_v']:.5f} V vbg: Rset {expected['rset_kohm']:.3f} kohm, "
             f"tail {expected['tail_ma']:.4f} mA, sense {expected['sense_kohm']:.3f} kohm, "
             f"load {expected['load_ohm']:.3f} ohm",
             f"vod_model_mv = {expected['vod_mv']:.3f}"]
    for state, value in zip(STATES, values):
        lines.append(f"* {state}: {value:.3f} mV")
        lines.append(f"vod_check_ratio = {value / expected['vod_mv']:.5f}")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="blocks.lvds_tx.vod_check",
                                     description="measured VOD of the dc bench over the sizing's model")
    parser.add_argument("log", nargs="?", help="the dc run's log (default: run.log in $SIGNOFF_DIR)")
    parser.add_argument("--corner", help="corner name (default: $SIGNOFF_CORNER)")
    parser.add_argument("--sizing", default=str(SIZING))
    parser.add_argument("--limits", default=str(sim.LIMITS))
    args = parser.parse_args(argv)
    try:
        log = args.log
        if log is None:
            folder = os.environ.get("SIGNOFF_DIR")
            if not folder:
                raise CheckError("no log given and SIGNOFF_DIR is not set")
            log = Path(folder) / "run.log"
        name = args.corner or os.environ.get("SIGNOFF_CORNER")
        if not name:
            raise CheckError("no corner given and SIGNOFF_CORNER is not set")
        corners = sim.corners(args.limits)
        if name not in corners:
            raise CheckError(f"no corner {name} in {args.limits}")
        temp = os.environ.get("SIGNOFF_TEMP")
        temp = None if temp is None else _number(temp, "SIGNOFF_TEMP")
        expected = model(load_sizing(args.sizing), corners[name], temp=temp)
        print(report(measured(log), expected))
    except CheckError as error:
        print(f"vod_check: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
