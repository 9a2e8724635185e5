from pathlib import Path

import klayout.db as db

# GDS layer numbers of the kit; metal labels sit on datatype 25 and PCell pins on datatype 2
METALS = {"metal1": 8, "metal2": 10, "metal3": 30, "metal4": 50, "metal5": 67, "metal6": 126, "metal7": 134}
ACTIV = (1, 0)
GATPOLY = (5, 0)
PIN = 2
LABEL = 25

# stream record types
HEADER = 0x00
BGNLIB = 0x01
ENDLIB = 0x04
BGNSTR = 0x05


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


def save_options():
    """GDS writer options that keep the clock out of the file."""
    options = db.SaveLayoutOptions()
    options.gds2_write_timestamps = False
    return options


def clear_dates(gds_path):
    """Set the dates of the library and of every structure in a GDS file to zero.

    Magic's gds datestamp option fixes the creation date alone and always
    writes the modification date from the clock, so both are cleared here.
    Zero is what KLayout writes with its time stamps off."""
    gds_path = Path(gds_path)
    if not gds_path.is_file():
        raise RuntimeError(f"no GDS at {gds_path}")
    data = bytearray(gds_path.read_bytes())
    position = 0
    kind = None
    while kind != ENDLIB:
        if position + 4 > len(data):
            raise RuntimeError(f"cannot read {gds_path}: the stream ends before ENDLIB")
        length = int.from_bytes(data[position:position + 2], "big")
        kind = data[position + 2]
        if length < 4 or position + length > len(data) or (position == 0 and kind != HEADER):
            raise RuntimeError(f"cannot read {gds_path}: no GDS record at byte {position}")
        if kind in (BGNLIB, BGNSTR):
            data[position + 4:position + length] = bytes(length - 4)
        position += length
    gds_path.write_bytes(data)


def add_shapes(gds_path, cells):
    """Add each cell's recorded GDS shapes to the cell of the same name in a GDS file.

    The file is read even when no cell has shapes, so a missing or unreadable
    GDS fails here and not in a later check."""
    gds_path = Path(gds_path)
    if not gds_path.is_file():
        raise RuntimeError(f"no GDS at {gds_path}")
    try:
        layout, _ = read(gds_path)
    except ValueError as error:
        raise RuntimeError(f"cannot read {error}") from None

    added = 0
    for cell in cells:
        if not cell.gds_shapes:
            continue
        target = layout.cell(cell.name)
        if target is None:
            raise RuntimeError(f"{gds_path} has no cell {cell.name}")
        for layer, datatype, rect in cell.gds_shapes:
            index = layout.layer(layer, datatype)
            target.shapes(index).insert(db.DBox(rect.x0, rect.y0, rect.x1, rect.y1))
            added += 1
    if added:
        layout.write(str(gds_path), save_options())
    return added
