import argparse
import re
import sys
from dataclasses import dataclass

import klayout.db as db

from glaprim import gds

# cell names of the library's primitives and of the kit's npn13G2 units
PRIMITIVE = re.compile(r"^(row|ring|mirror|diffpair|rstring|npn_array)_")
NPN_UNIT = re.compile(r"^npn13G2")
TRANS = (26, 0)
CONT = (6, 0)
POLYRES = (128, 0)

# a MIM array sits on metal alone, so it has no device for a ring to surround
RING_FREE = re.compile(r"^cap_cmim_")


@dataclass
class Verdict:
    path: str
    status: str
    devices: int
    inside: int

    @property
    def closed(self):
        return self.status == "closed"

    def line(self):
        return f"{self.path}: ring {self.status}, {self.inside} of {self.devices} devices in a closed ring"


def taps(layout, top):
    """Activ that carries contacts; an npn13G2 unit's own Activ ring has none and is no tap."""
    return gds.region(layout, top, *gds.ACTIV).merged().interacting(gds.region(layout, top, *CONT))


def ring_holes(layout, top):
    """Each closed tap ring under the cell with the region of its hole."""
    for polygon in taps(layout, top).each():
        if polygon.holes():
            hull = db.Region(db.Polygon(list(polygon.each_point_hull())))
            yield polygon, hull - db.Region(polygon)


def gates(layout, top):
    return gds.region(layout, top, *gds.GATPOLY) & gds.region(layout, top, *gds.ACTIV)


def closed_rings(layout, top):
    """Closed Activ rings whose hole holds every gate of the cell."""
    inside = gates(layout, top)
    return [polygon for polygon, hole in ring_holes(layout, top) if (inside - hole).is_empty()]


def gates_outside_rings(layout, top):
    """Gate area that no closed tap ring surrounds, and the number of rings around gates."""
    inside = gates(layout, top)
    covered = db.Region()
    rings = 0
    for _, hole in ring_holes(layout, top):
        if not (inside & hole).is_empty():
            rings += 1
            covered += hole
    return inside - covered, rings


def devices(layout, cell):
    """Each device under a cell as a region in its coordinates: MOS gates, resistor bodies and npn13G2 units."""
    found = [db.Region(polygon) for polygon in gates(layout, cell).merged().each()]
    found += [db.Region(polygon) for polygon in gds.region(layout, cell, *POLYRES).merged().each()]
    trans = layout.find_layer(*TRANS)
    for instance in cell.begin_instances_rec():
        unit = layout.cell(instance.inst_cell().cell_index())
        if not NPN_UNIT.match(unit.name):
            continue
        shapes = db.Region(unit.begin_shapes_rec(trans)) if trans is not None else db.Region()
        if shapes.is_empty():
            shapes = db.Region(unit.bbox())
        found.append(shapes.transformed(instance.trans() * instance.inst_trans()))
    return found


def instances(layout, top):
    """Primitive instances under the top cell that hold devices, as (path, cell, transformation)."""
    found = []

    def visit(cell, trans, path):
        if NPN_UNIT.match(cell.name):
            return
        if PRIMITIVE.match(cell.name) and devices(layout, cell):
            found.append((path, cell, trans))
        for instance in cell.each_inst():
            child = layout.cell(instance.cell_index)
            for placement in instance.cell_inst.each_cplx_trans():
                visit(child, trans * placement, f"{path}/{child.name}")

    visit(top, db.ICplxTrans(), top.name)
    if not found and devices(layout, top):
        found.append((top.name, top, db.ICplxTrans()))
    return found


def judge(layout, top):
    """A verdict on the ring of every primitive instance in a layout."""
    holes = [hole for _, hole in ring_holes(layout, top)]
    active = taps(layout, top)
    verdicts = []
    for path, cell, trans in instances(layout, top):
        parts = [part.transformed(trans) for part in devices(layout, cell)]
        everything = db.Region()
        for part in parts:
            everything += part
        inside = max((sum(1 for part in parts if (part - hole).is_empty()) for hole in holes), default=0)
        if inside == len(parts):
            status = "closed"
        elif inside or any(everything.bbox().inside(polygon.bbox())
                           for polygon in active.not_interacting(everything).each()):
            status = "open"
        else:
            status = "missing"
        verdicts.append(Verdict(path, status, len(parts), inside))
    return verdicts


def check(path):
    """The verdicts of a GDS file; a ring-free primitive has none, any other file must have some."""
    layout, top = gds.read(path)
    verdicts = judge(layout, top)
    if not verdicts and not RING_FREE.match(top.name):
        raise ValueError(f"{path} has no device that a ring must surround")
    return verdicts


def main(argv=None):
    parser = argparse.ArgumentParser(prog="glaprim.checks.rings",
                                     description="Is every primitive instance inside a closed tap ring?")
    parser.add_argument("gds", nargs="+")
    args = parser.parse_args(argv)
    failed = False
    for path in args.gds:
        try:
            verdicts = check(path)
        except (OSError, ValueError) as error:
            print(f"{path}: cannot be checked: {error}")
            failed = True
            continue
        if not verdicts:
            print(f"{path}: no device needs a ring")
        for verdict in verdicts:
            print(verdict.line())
            failed |= not verdict.closed
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
