import klayout.db as db

# GDS layer numbers of the kit's metals; labels sit on datatype 25
METALS = {"metal1": 8, "metal2": 10, "metal3": 30, "metal4": 50, "metal5": 67, "metal6": 126, "metal7": 134}
ACTIV = (1, 0)
GATPOLY = (5, 0)
PSD = (14, 0)
POLYRES = (128, 0)
CONT = (6, 0)
VIA1 = (19, 0)
MIM = (36, 0)


def read(gds):
    layout = db.Layout()
    layout.read(str(gds))
    tops = layout.top_cells()
    if len(tops) != 1:
        raise ValueError(f"{gds} has {len(tops)} top cells")
    return layout, tops[0]


def region(layout, top, layer, datatype=0):
    index = layout.find_layer(layer, datatype)
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index))


def labels(layout, top, layer):
    """Text strings and points (um) on a metal's label layer of the top cell only."""
    index = layout.find_layer(layer, 25)
    found = []
    if index is None:
        return found
    for shape in top.shapes(index).each():
        if shape.is_text():
            point = shape.text.trans.disp
            found.append((shape.text.string, point.x * layout.dbu, point.y * layout.dbu))
    return found


def port_on_metal(layout, top, port):
    """True when a label of the port lies on drawn metal of its layer."""
    layer = METALS[port.layer]
    metal = region(layout, top, layer)
    for text, x, y in labels(layout, top, layer):
        if text != port.name:
            continue
        point = db.Box(round(x / layout.dbu) - 1, round(y / layout.dbu) - 1,
                       round(x / layout.dbu) + 1, round(y / layout.dbu) + 1)
        if not (db.Region(point) & metal).is_empty():
            return True
    return False


def ring_holes(layout, top):
    """Each closed Activ ring of the cell with the region of its hole."""
    active = region(layout, top, *ACTIV).merged()
    for polygon in active.each():
        if polygon.holes():
            hull = db.Region(db.Polygon(list(polygon.each_point_hull())))
            yield polygon, hull - db.Region(polygon)


def gates(layout, top):
    return region(layout, top, *GATPOLY) & region(layout, top, *ACTIV)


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
