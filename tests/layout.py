import re

import klayout.db as db

from glaprim import gds
from glaprim.checks.rings import closed_rings, gates, gates_outside_rings
from glaprim.gds import ACTIV, GATPOLY, METALS, labels, read, region

PSD = (14, 0)
POLYRES = (128, 0)
CONT = (6, 0)
VIA1 = (19, 0)
MIM = (36, 0)


def port_on_metal(layout, top, port):
    """True when a label of the port lies on drawn metal of its layer."""
    layer = gds.METALS[port.layer]
    metal = gds.region(layout, top, layer)
    for text, x, y in gds.labels(layout, top, layer):
        if text != port.name:
            continue
        point = db.Box(round(x / layout.dbu) - 1, round(y / layout.dbu) - 1,
                       round(x / layout.dbu) + 1, round(y / layout.dbu) + 1)
        if not (db.Region(point) & metal).is_empty():
            return True
    return False


def check_views(cell, built):
    gds_path, netlist = built(cell)
    top_layout, top = gds.read(gds_path)
    assert top.name == cell.name

    # ports on metal
    for port in cell.ports:
        assert port_on_metal(top_layout, top, port), f"port {port.name} is not on {port.layer}"

    # bounding box
    box = top.dbbox()
    drawn = cell.bbox
    for ours, theirs in zip((drawn.x0, drawn.y0, drawn.x1, drawn.y1), (box.left, box.bottom, box.right, box.top)):
        assert abs(ours - theirs) < 0.006

    # subcircuit header in port order
    header = re.search(rf"^\.subckt {cell.name} (.*)$", netlist, re.M)
    assert header and header.group(1).split() == cell.port_order
    return top_layout, top, netlist


def project_instances_with_m(netlist):
    ours = set(re.findall(r"^\.subckt (\S+)", netlist, re.M))
    bad = []
    for line in netlist.splitlines():
        fields = line.split()
        if fields and fields[0][0] in "Xx":
            model = [f for f in fields[1:] if "=" not in f][-1]
            if model in ours and any(f.lower().startswith("m=") for f in fields):
                bad.append(line)
    return bad


def gates_on(layout, top, name, layer="metal2"):
    """Gates whose poly is contacted by Metal1 that a Via1 joins to the Metal2 labelled name."""
    dbu = layout.dbu
    points = db.Region()
    for text, x, y in labels(layout, top, METALS[layer]):
        if text == name:
            points.insert(db.Box(round(x / dbu) - 1, round(y / dbu) - 1, round(x / dbu) + 1, round(y / dbu) + 1))
    bar = region(layout, top, METALS[layer]).merged().interacting(points)
    metal1 = region(layout, top, METALS["metal1"]).merged().interacting(region(layout, top, *VIA1) & bar)
    poly = region(layout, top, *GATPOLY).merged().interacting(region(layout, top, *CONT) & metal1)
    return gates(layout, top).merged().interacting(poly)


def centroid(layout, shapes):
    """Area-weighted centre (um) of a region of rectangles."""
    area = x = y = 0.0
    for polygon in shapes.each():
        box = polygon.bbox()
        weight = polygon.area()
        area += weight
        x += weight * box.center().x
        y += weight * box.center().y
    if not area:
        raise ValueError("no shapes to take a centroid of")
    return x / area * layout.dbu, y / area * layout.dbu


def assert_ports_labelled(gds_path, cell, names):
    """The cell has exactly these ports, each labelled on drawn metal of its layer."""
    top_layout, top = gds.read(gds_path)
    assert sorted(p.name for p in cell.ports) == sorted(names)
    for port in cell.ports:
        assert port_on_metal(top_layout, top, port), port.name


def subckt_ports(netlist, name):
    header = re.search(rf"^\.subckt {name} (.*)$", netlist, re.M)
    return header.group(1).split() if header else None


def instances(netlist, name):
    """Instance name and nets of every line of one subcircuit in a rendered netlist."""
    found, inside = {}, False
    for line in netlist.splitlines():
        fields = line.split()
        if fields[:2] == [".subckt", name]:
            inside = True
        elif inside and fields[:1] == [".ends"]:
            return found
        elif inside and fields:
            found[fields[0]] = fields[1:-1]
    raise ValueError(f"no subcircuit {name}")


def rings_around_gates(gds_path):
    """The number of closed rings around gates; every gate must be inside one."""
    top_layout, top = gds.read(gds_path)
    outside, count = gates_outside_rings(top_layout, top)
    assert outside.is_empty()
    return count
