from glaprim import kit
from glaprim.cell import Cell, Rect, snap
from glaprim.primitives.cap_array import Frame
from glaprim.primitives.cap_array import cap_array
from glaprim.primitives.diffpair import diffpair
from glaprim.primitives.mirror import mirror
from glaprim.primitives.mos_row import mos_row
from glaprim.primitives.resistor_string import resistor_string
from glaprim.route import Straps, strap, tracks_of

GAP = 2.5
TRACK = 0.5
TRACK_PITCH = 1.0
STRAP = 0.4
TOP_ROW = ["mirror2", "mirror1", "bias_mirror", "pair"]
BOTTOM_ROW = ["sink", "follower", "string", "gain", "load", "bias_string", "compensation"]

TEMPLATE = "blocks/lvds_tx/lvds_ref.spice.j2"
PORTS = ["vbg", "vcm_ref", "ref_source", "ref_fixed", "ref_cmfb", "vdd", "vss"]


def pmos_rows(values):
    """The pmos mirror as rows of one reference unit each, the vcm_ref and sink feed outputs in the first.

    Returns (units, nets) of each row's outputs."""
    rows = values["reference_units"]
    fixed = [values["fixed_units"] // rows + (1 if k < values["fixed_units"] % rows else 0) for k in range(rows)]
    found = []
    for k in range(rows):
        units, nets = [], []
        if k == 0:
            units += [values["vcm_ref_units"], values["sink_feed_units"]]
            nets += ["vcm_ref", "nfeed"]
        units.append(fixed[k])
        nets.append("ref_fixed")
        found.append((units, nets))
    return found


def parts(parameters):
    """The primitives of the reference chain, by role."""
    reference = parameters["reference"]
    opamp = reference["opamp"]
    found = {}
    w, l, count, kind = (opamp["bias_string"][k] for k in ("w", "l", "segments", "resistor"))
    found["bias_string"] = resistor_string(w, l, count, kind)
    values = opamp["bias_mirror"]
    found["bias_mirror"] = mirror(values["device"], values["w"], values["l"], values["reference_units"],
                                  [values["tail_units"], values["stage_units"]])
    values = opamp["pair"]
    found["pair"] = diffpair(values["device"], values["w"], values["l"], values["units"])
    values = opamp["load"]
    found["load"] = mirror(values["device"], values["w"], values["l"], values["reference_units"],
                           [values["output_units"]])
    values = opamp["gain"]
    found["gain"] = mos_row(values["device"], values["w"], values["l"], values["fingers"])
    values = opamp["follower"]
    found["follower"] = mos_row(values["device"], values["w"], values["l"], values["fingers"])
    side = opamp["compensation"]["side_um"]
    found["compensation"] = cap_array([1], side)
    values = reference["pmos_mirror"]
    found["pmos_rows"] = [(mirror(values["device"], values["w"], values["l"], 1, units), nets)
                          for units, nets in pmos_rows(values)]
    values = reference["nmos_mirror"]
    found["sink"] = mirror(values["device"], values["w"], values["l"], values["reference_units"],
                           [values["source_units"], values["cmfb_units"]])
    values = reference["resistors"]
    found["string"] = resistor_string(values["width_um"], values["length_um"],
                                      values["set_segments"] + values["ref_segments"])
    return found


def template_values(parameters, found):
    resistors = parameters["reference"]["resistors"]
    names = {role: cell.name for role, cell in found.items() if role != "pmos_rows"}
    return {**names, "bias_segments": parameters["reference"]["opamp"]["bias_string"]["segments"],
            "set_segments": resistors["set_segments"], "ref_segments": resistors["ref_segments"],
            "pmos_rows": [{"name": cell.name, "nets": nets} for cell, nets in found["pmos_rows"]]}


def vbg_choice(vbg, corners, tolerance=1e-4):
    """An ngspice expression that picks each corner's vbg by its vdd.

    Corners that share a vdd must share vbg within tolerance (V), since the
    bench sees nothing else of the corner."""
    by_vdd = {}
    for name, corner in corners.items():
        if name not in vbg:
            raise KeyError(f"the sizing has no vbg for corner {name}")
        by_vdd.setdefault(corner.vdd, []).append((name, vbg[name]))
    levels = []
    for vdd in sorted(by_vdd):
        values = [value for _, value in by_vdd[vdd]]
        if max(values) - min(values) > tolerance:
            names = ", ".join(name for name, _ in by_vdd[vdd])
            raise ValueError(f"corners {names} share vdd {vdd:g} V but not vbg ({min(values):.5f} to {max(values):.5f} V)")
        levels.append((vdd, sum(values) / len(values)))
    expression = f"{levels[-1][1]:.5f}"
    for (vdd, value), (above, _) in zip(reversed(levels[:-1]), reversed(levels[1:])):
        expression = f"vdd < {(vdd + above) / 2:.4g} ? {value:.5f} : {expression}"
    return expression


def bench_parameters(parameters, corners):
    """The ref bench's parameters: vbg per corner, the stage's reference diodes and the target currents."""
    references = parameters["reference"]["references"]
    lines = ["* written by blocks/lvds_tx/build.py from the sizing",
             f".param vbg={{{vbg_choice(parameters['reference']['vbg_v'], corners)}}}"]
    for part, name in (("source", "source"), ("sink_fixed", "fixed")):
        values = parameters[part]
        lines.append(f".param w_{name}={2 * values['w']:.6g}u l_{name}={values['l']:g}u ng_{name}=2")
    lines.append(f".csparam target_source={references['source_target_ua']:.6g} "
                 f"target_fixed={references['fixed_target_ua']:.6g}")
    return "\n".join(lines) + "\n"


def connections(cells, rows):
    """Each net and the instance ports on it."""
    nets = {
        "vdd": [("bias_mirror", "S"), ("bias_mirror", "B")],
        "vss": [("bias_string", "T0"), ("bias_string", "B"), ("load", "S"), ("load", "B"), ("gain", "S"),
                ("gain", "B"), ("follower", "B"), ("sink", "S"), ("sink", "B"), ("string", None), ("string", "B")],
        "pbias": [("bias_string", None), ("bias_mirror", "R")],
        "tail": [("bias_mirror", "O1"), ("pair", "S"), ("pair", "B")],
        "out2": [("bias_mirror", "O2"), ("gain", "D"), ("follower", "G"), ("compensation", "B")],
        "ndiode": [("pair", "DA"), ("load", "R")],
        "n1": [("pair", "DB"), ("load", "O1"), ("gain", "G"), ("compensation", "T1")],
        "fb": [("pair", "GA"), ("follower", "S"), ("string", "T0")],
        "vbg": [("pair", "GB")],
        "pgate": [("follower", "D")],
        "vcm_ref": [("string", None)],
        "nfeed": [("sink", "R")],
        "ref_fixed": [],
        "ref_source": [("sink", "O1")],
        "ref_cmfb": [("sink", "O2")],
    }
    # string taps that depend on the counts
    string, bias = cells["string"], cells["bias_string"]
    set_count = len([p for p in string.ports if p.name.startswith("T")]) - 1
    nets["vss"][nets["vss"].index(("string", None))] = ("string", f"T{rows['set_segments']}")
    nets["vcm_ref"][0] = ("string", f"T{set_count}")
    bias_count = len([p for p in bias.ports if p.name.startswith("T")]) - 1
    nets["pbias"][0] = ("bias_string", f"T{bias_count}")
    for k, (cell, row_nets) in enumerate(rows["pmos"], 1):
        role = f"mirror{k}"
        nets["pgate"].append((role, "R"))
        nets["vdd"] += [(role, "S"), (role, "B")]
        for index, net in enumerate(row_nets, 1):
            nets[net].append((role, f"O{index}"))
    return nets


def place_row(cell, parts, names, top, upward):
    """Cells side by side from x = 0, their bottoms on y = top when upward, else their tops."""
    placed = {}
    x = 0.0
    for name in names:
        part = parts[name]
        box = part.bbox
        dy = top - box.y0 if upward else top - box.y1
        placed[name] = cell.place(part, name, x - box.x0, dy)
        x += box.width + GAP
    return placed


def drop_to_metal5(cell, port):
    """A TopVia1 under a TopMetal1 port and a Metal5 pad around it; returns the pad."""
    size = kit.rule("TV1_a") + 2 * kit.rule("TV1_c")
    pad = max(kit.rule("TM1_a"), kit.rule("TV1_a") + 2 * kit.rule("TV1_d"))
    x, y = port.rect.center
    cell.paint("metal5", Rect(x - pad / 2, y - pad / 2, x + pad / 2, y + pad / 2))
    cell.paint("via5", Rect(x - size / 2, y - size / 2, x + size / 2, y + size / 2))
    return Rect(x - pad / 2, y - pad / 2, x + pad / 2, y + pad / 2)


def lvds_ref(parameters):
    """The reference chain from the sizing's parameters, two rows of primitives about a channel of Metal4 tracks."""
    found = parts(parameters)
    rows = {"pmos": found["pmos_rows"], "set_segments": parameters["reference"]["resistors"]["set_segments"]}
    cells = {role: part for role, part in found.items() if role != "pmos_rows"}
    for k, (part, _) in enumerate(found["pmos_rows"], 1):
        cells[f"mirror{k}"] = part
    cell = Cell("lvds_ref", TEMPLATE, template_values(parameters, found))

    # rows about the channel
    instances = {}
    nets = connections(cells, rows)
    depth = len(nets) * TRACK_PITCH + 2 * GAP
    instances.update(place_row(cell, cells, [n for n in TOP_ROW if n in cells], 0.0, True))
    instances.update(place_row(cell, cells, BOTTOM_ROW, -depth, False))
    tracks = {net: snap(-GAP - TRACK_PITCH / 2 - k * TRACK_PITCH) for k, net in enumerate(nets)}

    # straps from every port to its net's track
    straps = Straps()
    spans = {}
    for net, ends in nets.items():
        y = tracks[net]
        for role, port_name in ends:
            port = instances[role].port(port_name)
            rect = port.rect
            if port.layer == "metal6":
                rect = drop_to_metal5(cell, port)
            x = straps.claim(rect, y, margin=0.4 if port.layer != "metal6" else 0.6)
            strap(cell, x, snap(rect.center[1]), y, "metal5" if port.layer == "metal6" else port.layer, STRAP)
            low, high = spans.get(net, (x, x))
            spans[net] = (min(low, x), max(high, x))

    # tracks, the pins labelled on theirs
    tracks_of(cell, spans, tracks, TRACK, PORTS, cell.add_probe)
    cell.port_order = PORTS
    return cell
