from glaprim import kit
from glaprim.cell import Cell, ParameterError, Rect, snap

# diffusion and contact types of the two ring kinds, thin and thick oxide
RING_TYPES = {
    ("p", False): ("psd", "psc"),
    ("p", True): ("hvpsd", "hvpsc"),
    ("n", False): ("nsd", "nsc"),
    ("n", True): ("hvnsd", "hvnsc"),
}


def ring_width():
    """Diffusion width of a ring: one contact with its enclosure on both sides."""
    return snap(kit.rule("Cnt_a") + 2 * kit.rule("Cnt_c") + 0.04)


def well_margin():
    """How far the n-well reaches past the outer edge of an n+ ring."""
    return kit.rule("NW_c1")


def draw_ring(cell, box, kind="p", thick=True, net="B", with_port=True):
    """Draw a closed ring of tap diffusion, contacts and Metal1 around box."""
    if kind not in ("p", "n"):
        raise ParameterError("kind", f"must be 'p' (substrate) or 'n' (well), not {kind!r}")
    diff, contact = RING_TYPES[(kind, thick)]
    width = ring_width()
    cut = kit.rule("Cnt_a")
    inset = snap((width - cut) / 2)
    outer = box.grown(width)
    sides = [
        Rect(outer.x0, outer.y0, outer.x1, box.y0),
        Rect(outer.x0, box.y1, outer.x1, outer.y1),
        Rect(outer.x0, box.y0, box.x0, box.y1),
        Rect(box.x1, box.y0, outer.x1, box.y1),
    ]
    if kind == "n":
        cell.paint("nwell", outer.grown(well_margin()))
    for side in sides:
        cell.paint("metal1", side)
        cell.paint(diff, side)
    inner = box.grown(inset)
    middle = outer.grown(-inset)
    for side in (Rect(middle.x0, middle.y0, middle.x1, inner.y0),
                 Rect(middle.x0, inner.y1, middle.x1, middle.y1),
                 Rect(middle.x0, inner.y0, inner.x0, inner.y1),
                 Rect(inner.x1, inner.y0, middle.x1, inner.y1)):
        cell.paint(contact, side)
    if with_port:
        cell.add_port(net, "metal1", sides[0])
    return outer


def guard_ring(width, height, kind="p", thick=True, around=None, name=None):
    """A closed tap ring around a box of the given inner size (um).

    around is an optional cell placed in the middle of the box; its ports
    become ports of the ring cell, and the ring is its body terminal B."""
    minimum = 2 * kit.rule("Act_b")
    for parameter, value in (("width", width), ("height", height)):
        if value < minimum:
            raise ParameterError(parameter, f"{value} um is under the smallest opening of {minimum} um")
    if kind not in ("p", "n"):
        raise ParameterError("kind", f"must be 'p' (substrate) or 'n' (well), not {kind!r}")
    box = Rect(0, 0, width, height)
    content = None
    if around is not None:
        content = around.bbox
        clearance = kit.rule("Act_b")
        for parameter, inner, outer in (("width", content.width, width), ("height", content.height, height)):
            if inner + 2 * clearance > outer + 1e-9:
                raise ParameterError(parameter, f"{outer} um does not hold {around.name} "
                                                f"({inner} um and {clearance} um of clearance each side)")

    oxide = "hv" if thick else "lv"
    name = name or f"ring_{kind}_{oxide}_{width:g}x{height:g}".replace(".", "p")
    inner_ports = [p.name for p in around.ports] if around is not None else []
    cell = Cell(name, "guard_ring.spice.j2", {
        "net": "B", "ports": inner_ports, "inner": around.name if around is not None else None})
    if around is not None:
        dx = snap((width - content.width) / 2 - content.x0)
        dy = snap((height - content.height) / 2 - content.y0)
        instance = cell.place(around, "inner", dx, dy)
        for port_name in inner_ports:
            port = instance.port(port_name)
            cell.add_port(port.name, port.layer, port.rect)
    draw_ring(cell, box, kind, thick)
    cell.port_order = inner_ports + ["B"]
    return cell
