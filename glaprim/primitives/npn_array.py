from glaprim import kit
from glaprim.cell import Cell, ParameterError, Rect, snap
from glaprim.gds_cell import pcell
from glaprim.primitives.guard_ring import draw_ring
from glaprim.primitives.rows import via
from glaprim.route import via_row

SIDE = 3
CENTRE = (1, 1)
SPINE = 0.6
WIRE = 0.6
JUMPER = 0.3
# metal2 jumpers keep this far from the edge of a unit's emitter pad
JUMPER_OFFSET = 0.6
CLEARANCE = 0.6


def emitter_limits():
    """The emitter length and width that the kit draws and checks, in um.

    The tech JSON names the 0.9 um side WE and the 0.07 um side LE, the other
    way round from the PCell's le and we, so they are read crosswise here."""
    return {
        "le": (kit.rule("npn13G2_minWE"), kit.rule("npn13G2_maxWE")),
        "we": (kit.rule("npn13G2_minLE"), kit.rule("npn13G2_maxLE")),
        "nx": (int(kit.rule("npn13G2_minNX")), int(kit.rule("npn13G2_maxNX"))),
    }


def check_npn(device, nx, le, we, ratio):
    if device not in kit.NPN_DEVICES:
        raise ParameterError("device", f"unknown device {device!r}; one of {kit.NPN_DEVICES}")
    limits = emitter_limits()
    low, high = limits["nx"]
    if int(nx) != nx or not low <= nx <= high:
        raise ParameterError("nx", f"must be a whole number of emitters from {low} to {high}, not {nx}")
    for parameter, value in (("le", le), ("we", we)):
        low, high = limits[parameter]
        if not low - 1e-9 <= value <= high + 1e-9:
            span = f"{low:g} um" if low == high else f"{low:g} to {high:g} um"
            raise ParameterError(parameter, f"{value} um is outside the {span} that {device} is drawn with")
    if ratio != SIDE * SIDE - 1:
        raise ParameterError("ratio", f"a {SIDE} x {SIDE} array with one unit in the centre holds "
                                      f"1 : {SIDE * SIDE - 1} only, not 1 : {ratio}")


def unit_cell(nx, le, we):
    name = f"npn13G2_nx{nx}"
    return pcell("npn13G2", {"Nx": nx, "le": f"{le:g}u", "we": f"{we:g}u"}, name)


def npn_array(nx=1, le=0.9, we=0.07, device="npn13G2", ratio=8, name=None):
    """A 1 : 8 npn array, Q1 in the centre of a 3 x 3 grid of equal units, in a p+ ring.

    nx is the number of emitters of each unit. The base is common, and the
    collectors and emitters of Q1 and of the eight Q2 units are apart."""
    check_npn(device, nx, le, we, ratio)
    unit = unit_cell(nx, le, we)
    name = name or f"npn_array_1_8_nx{nx}"
    cell = Cell(name, "npn_array.spice.j2", {
        "device": device, "nx": nx, "le": le, "we": we, "outer": SIDE * SIDE - 1})

    # units, abutted on their pSD
    pitch_x, pitch_y = unit.bbox.width, unit.bbox.height
    units = {}
    outer = 0
    for row in range(SIDE):
        for column in range(SIDE):
            if (column, row) == CENTRE:
                label = "Q1"
            else:
                outer += 1
                label = f"Q2_{outer}"
            units[(column, row)] = cell.place(unit, label, column * pitch_x, row * pitch_y)
    array = None
    for instance in units.values():
        array = instance.bbox.union(array)

    def terminal(column, row, net):
        return units[(column, row)].port(net).rect

    # base rows and their spine on the left
    spine_x1 = array.x0 - 0.3
    base_spine = Rect(spine_x1 - SPINE, terminal(0, 0, "B").y0, spine_x1, terminal(0, SIDE - 1, "B").y1)
    cell.paint("metal1", base_spine)
    for row in range(SIDE):
        left, right = terminal(0, row, "B"), terminal(SIDE - 1, row, "B")
        cell.paint("metal1", Rect(base_spine.x0, left.y0, right.x1, left.y1))

    # outer collectors to a spine on the right
    spine_x0 = array.x1 + 0.3
    collector_spine = Rect(spine_x0, terminal(0, 0, "C").y0, spine_x0 + SPINE, terminal(0, SIDE - 1, "C").y1)
    cell.paint("metal1", collector_spine)
    x = terminal(0, 1, "E").x0 - JUMPER_OFFSET
    for row in (0, SIDE - 1):
        left = terminal(0, row, "C")
        cell.paint("metal1", Rect(x - 0.2, left.y0, collector_spine.x1, left.y1))
    right = terminal(SIDE - 1, 1, "C")
    cell.paint("metal1", Rect(right.x0, right.y0, collector_spine.x1, right.y1))

    # the left middle collector jumps over the top row's base on metal2
    bar = terminal(0, 1, "C")
    top = terminal(0, SIDE - 1, "C")
    cell.paint("metal1", Rect(x - 0.2, bar.y0, bar.x0, bar.y1))
    cell.paint("metal2", Rect(x - JUMPER / 2, bar.center[1], x + JUMPER / 2, top.center[1]))
    via(cell, x, bar.center[1])
    via(cell, x, top.center[1])

    # Q1's collector leaves over the top row on metal2
    bar = terminal(*CENTRE, "C")
    x = terminal(*CENTRE, "E").x1 + JUMPER_OFFSET
    cell.paint("metal1", Rect(bar.x1, bar.y0, x + 0.2, bar.y1))
    via(cell, x, bar.center[1])
    c1 = Rect(x - WIRE / 2, bar.center[1], x + WIRE / 2, array.y1 + 0.3)
    cell.paint("metal2", c1)

    # outer emitters on a metal3 loop, Q1's emitter out on metal4
    centres = {}
    for key in units:
        pad = terminal(*key, "E")
        y = snap(pad.center[1])
        high = "metal4" if key == CENTRE else "metal3"
        # the cut pads stay inside the unit's own metal2
        via_row(cell, pad.x0 + 0.3, pad.x1 - 0.3, y, "metal2", high)
        centres[key] = (snap(pad.center[0]), y)
    half = WIRE / 2
    (x0, y0), (x1, y1) = centres[(0, 0)], centres[(SIDE - 1, SIDE - 1)]
    loop = [Rect(x0 - half, y0 - half, x1 + half, y0 + half), Rect(x0 - half, y1 - half, x1 + half, y1 + half),
            Rect(x0 - half, y0 - half, x0 + half, y1 + half), Rect(x1 - half, y0 - half, x1 + half, y1 + half)]
    for side in loop:
        cell.paint("metal3", side)
    cx, cy = centres[CENTRE]
    e1 = Rect(cx, cy - half, array.x1 + 0.3, cy + half)
    cell.paint("metal4", e1)

    content = array.union(base_spine).union(collector_spine).union(c1).union(e1)
    draw_ring(cell, content.grown(CLEARANCE), "p", thick=False, net="SUB")

    cell.add_port("C1", "metal2", c1)
    cell.add_port("C2", "metal1", collector_spine)
    cell.add_port("B", "metal1", base_spine)
    cell.add_port("E1", "metal4", e1)
    cell.add_port("E2", "metal3", loop[3])
    cell.port_order = ["C1", "C2", "B", "E1", "E2", "SUB"]
    return cell
