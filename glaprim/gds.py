from pathlib import Path

import klayout.db as db


def add_shapes(gds_path, cells):
    """Add each cell's recorded GDS shapes to the cell of the same name in a GDS file.

    The file is read even when no cell has shapes, so a missing or unreadable
    GDS fails here and not in a later check."""
    gds_path = Path(gds_path)
    if not gds_path.is_file():
        raise RuntimeError(f"no GDS at {gds_path}")
    layout = db.Layout()
    try:
        layout.read(str(gds_path))
    except RuntimeError as error:
        raise RuntimeError(f"cannot read {gds_path}: {error}") from None
    if layout.cells() == 0:
        raise RuntimeError(f"{gds_path} holds no cell")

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
        layout.write(str(gds_path))
    return added
