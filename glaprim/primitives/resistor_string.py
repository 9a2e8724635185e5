import math

from glaprim import kit, magic
from glaprim.cell import GRID, Cell, ParameterError, Rect, snap
from glaprim.primitives.guard_ring import draw_ring

# kit limits and the enclosures of the layers that Magic leaves out
RESISTORS = {
    "rppd": {"width": "rppd_minW", "length": "rppd_minL", "extblock": "Rppd_d", "nsd": None},
    "rhigh": {"width": "rhigh_minW", "length": "rhigh_minL", "extblock": "Rhi_e", "nsd": "Rhi_c"},
}
EXTBLOCK = (111, 0)
NSD = (7, 0)

# The ring stays 1 um from the poly, so its pSD never merges with the
# resistors' pSD, which the nSD over rhigh must equal exactly (Rhi.b).
RING_CLEARANCE = 1.0


def check_string(resistor, width, length, count):
    if resistor not in RESISTORS:
        raise ParameterError("resistor", f"unknown resistor {resistor!r}; one of {sorted(RESISTORS)}")
    limits = RESISTORS[resistor]
    for parameter, value in (("width", width), ("length", length)):
        minimum = kit.rule(limits[parameter])
        if value < minimum - 1e-9:
            raise ParameterError(parameter, f"{value} um is under the kit's minimum of {minimum} um for {resistor}")
        if abs(snap(value) - value) > 1e-9:
            raise ParameterError(parameter, f"{value} um is off the {GRID * 1000:g} nm grid")
    if int(count) != count or count < 1:
        raise ParameterError("count", f"must be a whole number of segments of at least 1, not {count}")


def heads(device):
    """Metal1 over the bottom and top contacts of a segment."""
    found = []
    for upper in (False, True):
        box = None
        for layer in ("metal1", "polycont"):
            for rect in device.rects(layer):
                if (rect.center[1] > 0) == upper:
                    box = rect.union(box)
        found.append(box)
    return found


def padded(head, downward):
    """A head grown away from its segment until it meets the Metal1 minimum area."""
    height = math.ceil(kit.rule("M1_d") / head.width / GRID - 1e-6) * GRID
    if height <= head.height:
        return head
    if downward:
        return Rect(head.x0, head.y1 - height, head.x1, head.y1)
    return Rect(head.x0, head.y0, head.x1, head.y0 + height)


def resistor_string(width, length, count, resistor="rppd", name=None):
    """count equal segments of a kit poly resistor in series, with a tap at every joint.

    Segments stand side by side and are joined at alternate ends on Metal1, so
    node Tk lies after k segments (T0 and Tcount are the ends). A dummy
    segment at each side and the resistor body are tied to the p+ ring B."""
    check_string(resistor, width, length, count)
    limits = RESISTORS[resistor]
    name = name or f"rstring_{resistor}_w{width:g}_l{length:g}_n{count}".replace(".", "p")
    nodes = [f"T{k}" for k in range(count + 1)]
    cell = Cell(name, "resistor_string.spice.j2", {
        "device": resistor, "w": f"{width:g}", "l": f"{length:g}", "nodes": nodes,
        "segments": list(zip(nodes[:-1], nodes[1:]))})

    # segments, with a dummy at each side
    device = magic.generate(resistor, w=f"{width:g}", l=f"{length:g}", m=1, nx=1,
                            guard=0, bar=0, vias=0, full_metal=1)
    bottom, top = heads(device)
    pitch = snap(max(device.bbox.width + kit.rule("Gat_b"), top.width + kit.rule("M1_b")))
    placed = [cell.add_device(device, f"r{index}", index * pitch, 0) for index in range(count + 2)]
    ends = [heads(segment) for segment in placed]
    row = None
    for segment in placed:
        row = segment.bbox.union(row)

    # joints and taps; segment k runs up when k is odd
    for k in range(1, count):
        at_top = k % 2 == 1
        left, right = ends[k][at_top], ends[k + 1][at_top]
        joint = cell.paint("metal1", Rect(left.x0, left.y0, right.x1, left.y1))
        cell.add_port(nodes[k], "metal1", joint)
    cell.add_port(nodes[0], "metal1", cell.paint("metal1", padded(ends[1][0], True)))
    last_at_top = count % 2 == 1
    cell.add_port(nodes[count], "metal1",
                  cell.paint("metal1", padded(ends[count][last_at_top], not last_at_top)))

    # ring, with the dummies strapped to its sides
    box = row.grown(RING_CLEARANCE)
    for head in ends[0]:
        cell.paint("metal1", Rect(box.x0, head.y0, head.x1, head.y1))
    for head in ends[-1]:
        cell.paint("metal1", Rect(head.x0, head.y0, box.x1, head.y1))
    draw_ring(cell, box, "p", thick=False, net="B")

    # implant and block layers that Magic does not write
    cell.add_gds_shape(*EXTBLOCK, row.grown(kit.rule(limits["extblock"])))
    if limits["nsd"]:
        cell.add_gds_shape(*NSD, row.grown(kit.rule(limits["nsd"])))
    cell.port_order = nodes + ["B"]
    return cell
