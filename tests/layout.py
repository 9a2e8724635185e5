import re

import klayout.db as db

from glaprim import gds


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
