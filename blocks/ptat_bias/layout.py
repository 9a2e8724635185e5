from glaprim.cell import Cell, Port, Rect, snap
from glaprim.primitives.guard_ring import draw_ring, ring_width
from glaprim.primitives.mos_row import mos_row
from glaprim.primitives.mirror import mirror
from glaprim.primitives.npn_array import npn_array
from glaprim.primitives.resistor_string import resistor_string
from glaprim.primitives.rows import via
from glaprim.route import NetStraps, strap, tracks_of

GAP = 2.5
# the channel and the resistor rows are packed closer, to keep the cell near 60 um square
MARGIN = 1.5
TRACK = 0.5
TRACK_PITCH = 0.8
STRAP = 0.4
# C1 of the array joins its base spine over the top of the p+ ring
JUMP = 0.3
JUMP_ABOVE = 0.6

TEMPLATE = "blocks/ptat_bias/ptat_bias.spice.j2"
PORTS = ["vbg", "vptat", "vdd", "vss"]
# rows of the column beside the array, lowest first, and the two resistor rows below the channel;
# the bare devices of a row share one tap ring, which is the port "ring" of the row, and the mirror
# brings its own
COLUMN = [["release", "start"], ["cascode_reference", "cascode_bandgap", "cascode_ptat", "kick"], ["mirror"]]
RING_KIND = {"release": "p", "cascode_reference": "n"}
RESISTOR_ROWS = [["r2", "r1"], ["r3"]]
# the second resistor row starts this far right, so that its end straps pass between the heads of the first
ROW_SHIFT = 1.0
# space between devices inside one ring, and between a ring and what it surrounds
INSIDE = 1.0
RING_CLEARANCE = 0.6


def parts(parameters):
    """The primitives of the cell, by role."""
    devices = parameters["devices"]
    found = {"array": npn_array(1)}
    width, length = parameters["width_um"], parameters["segment_l_um"]
    for role in ("r1", "r2", "r3"):
        found[role] = resistor_string(width, length, parameters[f"{role}_segments"], parameters["resistor"])
    values = devices["mirror"]
    found["mirror"] = mirror(values["device"], values["w"], values["l"], 1, [1, 1])
    # the start-up pull-down and its release match nothing, so they go without dummies
    for role in ("cascode", "start", "release", "kick"):
        values = devices[role]
        found[role] = mos_row(values["device"], values["w"], values["l"], values["fingers"],
                              dummies=role in ("cascode", "kick"), ring=False)
    return found


def template_values(parameters, found):
    values = {role: cell.name for role, cell in found.items()}
    values.update({f"{role}_segments": parameters[f"{role}_segments"] for role in ("r1", "r2", "r3")})
    return values


def connections(parameters):
    """Each net and the instance ports on it, in the order of their tracks from the top.

    The nets of the MOS column alone take the upper tracks, so that the resistors' straps stay in the
    lower part of the channel. C1 of the array is joined to its base apart from these."""
    return {
        "vdd": [("mirror", "B"), ("cascode_reference", "ring"), ("kick", "D")],
        "pg": [("mirror", "R"), ("cascode_reference", "S"), ("start", "D")],
        "n1": [("mirror", "O1"), ("cascode_bandgap", "S")],
        "n3": [("mirror", "O2"), ("cascode_ptat", "S")],
        "pc": [("cascode_reference", "D"), ("array", "C2")],
        "x": [("start", "G"), ("kick", "G")],
        "vbg": [("cascode_bandgap", "D"), ("r2", f"T{parameters['r2_segments']}"), ("release", "G")],
        "vptat": [("cascode_ptat", "D"), ("r3", "T0")],
        "b": [("array", "B"), ("r2", "T0")],
        "e2": [("array", "E2"), ("r1", "T0")],
        "vss": [("array", "E1"), ("array", "SUB"), ("r1", f"T{parameters['r1_segments']}"), ("r1", "B"),
                ("r2", "B"), ("r3", f"T{parameters['r3_segments']}"), ("r3", "B"), ("release", "ring")],
    }


def join_collector(cell, array):
    """Q1's collector over the top of the ring and down onto the base spine, on Metal2."""
    c1, base = array.port("C1").rect, array.port("B").rect
    top = snap(array.bbox.y1 + JUMP_ABOVE)
    x_base = snap(base.center[0])
    x_c1 = snap(c1.center[0])
    cell.paint("metal2", Rect(x_c1 - JUMP / 2, c1.y0, x_c1 + JUMP / 2, top + JUMP / 2))
    cell.paint("metal2", Rect(x_base - JUMP / 2, top - JUMP / 2, x_c1 + JUMP / 2, top + JUMP / 2))
    y = snap(base.y1 - 0.3)
    cell.paint("metal2", Rect(x_base - JUMP / 2, y, x_base + JUMP / 2, top + JUMP / 2))
    via(cell, x_base, y)


def diode(cell, instance):
    """The drain bar of a one-finger row up to its gate bar, on Metal2."""
    drain, gate = instance.port("D").rect, instance.port("G").rect
    x = snap(gate.center[0])
    cell.paint("metal2", Rect(x - 0.15, drain.y0, x + 0.15, gate.y1))
    via(cell, x, gate.center[1])


def source_to_ring(cell, source, ring):
    """A source bar down to the lower side of the tap ring under it, on Metal1."""
    x = snap(source.center[0])
    cell.paint("metal1", Rect(x - 0.15, ring.y0, x + 0.15, source.y1))


def gate_to_drain(cell, gate_instance, drain_instance):
    """One row's gate bar over to the near end of the drain bar of a row beside it, on Metal2."""
    gate, drain = gate_instance.port("G").rect, drain_instance.port("D").rect
    x, y = snap(gate.center[0]), snap(gate.center[1])
    via(cell, x, y)
    x1 = snap(drain.x0 + 0.15) if drain.x0 > x else snap(drain.x1 - 0.15)
    cell.paint("metal2", Rect(min(x, x1) - 0.15, y - 0.15, max(x, x1) + 0.15, y + 0.15))
    cell.paint("metal2", Rect(x1 - 0.15, drain.y0, x1 + 0.15, y + 0.15))


def gate_line(cell, instances):
    """The gate bars of rows side by side joined on Metal2 just above them."""
    gates = [instance.port("G").rect for instance in instances]
    y = snap(max(gate.y1 for gate in gates) + 0.35)
    for gate in gates:
        x = snap(gate.center[0])
        via(cell, x, gate.center[1])
        cell.paint("metal2", Rect(x - 0.15, gate.center[1], x + 0.15, y + 0.15))
    x0, x1 = snap(gates[0].center[0]), snap(gates[-1].center[0])
    cell.paint("metal2", Rect(x0 - 0.15, y - 0.15, x1 + 0.15, y + 0.15))


def place_column_row(cell, cells, names, left, bottom):
    """A row of the column from (left, bottom); a row of bare devices gets one closed tap ring.

    Returns the instances and the ring's lower side as a port, or None for a row that brings its own."""
    kind = RING_KIND.get(names[0])
    inset = RING_CLEARANCE + ring_width() if kind else 0.0
    placed = {}
    x = left + inset
    for name in names:
        part = cells[name].bbox
        placed[name] = cell.place(cells[name], name, x - part.x0, bottom + inset - part.y0)
        x += part.width + (INSIDE if kind else GAP)
    if not kind:
        return placed, None
    content = None
    for instance in placed.values():
        content = instance.bbox.union(content)
    box = content.grown(RING_CLEARANCE)
    outer = draw_ring(cell, box, kind, thick=True, with_port=False)
    return placed, Port("ring", "metal1", Rect(outer.x0, outer.y0, outer.x1, box.y0))


def ptat_bias(parameters):
    """The bias and temperature cell, with the array and the MOS column above a channel of Metal4 tracks
    and the resistors below it."""
    found = parts(parameters)
    cell = Cell("ptat_bias", TEMPLATE, template_values(parameters, found))
    cells = dict(found)
    for role in ("cascode_reference", "cascode_bandgap", "cascode_ptat"):
        cells[role] = found["cascode"]
    del cells["cascode"]
    nets = connections(parameters)

    # array on the channel, the column of MOS rows beside it
    instances = {}
    box = cells["array"].bbox
    instances["array"] = cell.place(cells["array"], "array", -box.x0, -box.y0)
    left = snap(box.width + GAP)
    bottom = 0.0
    rings = {}
    for names in COLUMN:
        row, ring = place_column_row(cell, cells, names, left, bottom)
        instances.update(row)
        top_edge = max(instance.bbox.y1 for instance in row.values())
        if ring:
            rings[names[0]] = ring
            top_edge += RING_CLEARANCE + ring_width()
        bottom = snap(top_edge + GAP)
    join_collector(cell, instances["array"])
    diode(cell, instances["cascode_reference"])
    gate_to_drain(cell, instances["start"], instances["release"])
    for name, ring in (("start", rings["release"].rect), ("release", rings["release"].rect),
                       ("kick", rings["cascode_reference"].rect), ("mirror", instances["mirror"].port("B").rect)):
        source_to_ring(cell, instances[name].port("S").rect, ring)
    gate_line(cell, [instances[name] for name in ("cascode_reference", "cascode_bandgap", "cascode_ptat")])

    # resistor rows under the channel
    depth = len(nets) * TRACK_PITCH + 2 * MARGIN
    top = -depth
    for k, names in enumerate(RESISTOR_ROWS):
        x = k * ROW_SHIFT
        row = {}
        for name in names:
            part = cells[name].bbox
            row[name] = cell.place(cells[name], name, x - part.x0, top - part.y1)
            x += part.width + GAP
        instances.update(row)
        top = snap(min(instance.bbox.y0 for instance in row.values()) - MARGIN)
    tracks = {net: snap(-MARGIN - TRACK_PITCH / 2 - k * TRACK_PITCH) for k, net in enumerate(nets)}

    # straps from every port to its net's track
    straps = NetStraps()
    spans = {}
    emitter = instances["array"].port("E1").rect
    # Q1's emitter strap keeps clear of the Metal3 loop of the outer emitters
    straps.reserve("vss", snap(emitter.x1 - 1.0), tracks["vss"], emitter.center[1])
    # the narrowest ports choose first, since a wide one has room further along
    ends = [(net, role, rings[role] if name == "ring" else instances[role].port(name))
            for net, roles in nets.items() for role, name in roles]
    for net, role, port in sorted(ends, key=lambda end: end[2].rect.width):
        if (role, port.name) == ("array", "E1"):
            x = snap(emitter.x1 - 1.0)
        else:
            x = straps.claim_for(net, port.rect, tracks[net])
        strap(cell, x, snap(port.rect.center[1]), tracks[net], port.layer, STRAP)
        low, high = spans.get(net, (x, x))
        spans[net] = (min(low, x), max(high, x))

    # tracks, the pins and the inner nets labelled on theirs
    tracks_of(cell, spans, tracks, TRACK, PORTS, cell.add_label)
    cell.port_order = PORTS
    return cell
