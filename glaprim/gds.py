import klayout.db as db

# GDS layer numbers of the kit; metal labels sit on datatype 25 and PCell pins on datatype 2
METALS = {"metal1": 8, "metal2": 10, "metal3": 30, "metal4": 50, "metal5": 67}
ACTIV = (1, 0)
GATPOLY = (5, 0)
PIN = 2
LABEL = 25


def read(gds):
    """The layout of a GDS file and its one top cell."""
    layout = db.Layout()
    try:
        layout.read(str(gds))
    except RuntimeError as error:
        raise ValueError(f"{gds} cannot be read as GDS: {error}") from None
    tops = layout.top_cells()
    if len(tops) != 1:
        raise ValueError(f"{gds} has {len(tops)} top cells")
    return layout, tops[0]


def region(layout, cell, layer, datatype=0):
    """Every shape of a layer in a cell and below it, as one region."""
    index = layout.find_layer(layer, datatype)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index))


def labels(layout, cell, layer, datatype=LABEL):
    """Text strings and points (um) of one layer in the cell itself, not below it."""
    index = layout.find_layer(layer, datatype)
    found = []
    if index is None:
        return found
    for shape in cell.shapes(index).each():
        if shape.is_text():
            point = shape.text.trans.disp
            found.append((shape.text.string, point.x * layout.dbu, point.y * layout.dbu))
    return found

