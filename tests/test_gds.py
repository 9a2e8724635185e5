import pytest

import layout
from glaprim import gds
from glaprim.cell import Cell, Rect

MARK = (111, 0)


def marked_cell(name="gds_mark_leaf"):
    cell = Cell(name, "guard_ring.spice.j2", {"net": "B", "ports": [], "inner": None})
    cell.paint("metal1", Rect(0, 0, 2, 1))
    cell.add_gds_shape(*MARK, Rect(-0.5, -0.5, 2.5, 1.5))
    return cell


def test_shape_lands_in_its_cell(built):
    cell = marked_cell()
    top_layout, top = layout.read(built(cell)[0])
    box = layout.region(top_layout, top, *MARK).bbox()
    assert (box.left, box.bottom, box.right, box.top) == (-500, -500, 2500, 1500)
    assert cell.bbox == Rect(-0.5, -0.5, 2.5, 1.5)


def test_shape_of_a_placed_cell(built):
    leaf = marked_cell()
    parent = Cell("gds_mark_parent", "guard_ring.spice.j2", {"net": "B", "ports": [], "inner": None})
    parent.place(leaf, "leaf", 10, 0)
    top_layout, top = layout.read(built(parent)[0])
    assert top.name == "gds_mark_parent"
    own = top.shapes(top_layout.find_layer(*MARK))
    assert own.is_empty()
    box = layout.region(top_layout, top, *MARK).bbox()
    assert (box.left, box.right) == (9500, 12500)


def add_marks(path):
    return gds.add_shapes(path, [marked_cell()])


@pytest.mark.parametrize("reader", [add_marks, gds.clear_dates])
def test_missing_gds(tmp_path, reader):
    with pytest.raises(RuntimeError, match="no GDS"):
        reader(tmp_path / "none.gds")


# the last stream stops after its BGNLIB
@pytest.mark.parametrize("content", [b"", b"\x00\x06\x00\x02\x00\x03 not a stream", b"plain text",
                                     b"\x00\x06\x00\x02\x00\x03\x00\x1c\x01\x02" + bytes(24)])
@pytest.mark.parametrize("reader", [add_marks, gds.clear_dates])
def test_garbled_gds(tmp_path, reader, content):
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(content)
    with pytest.raises(RuntimeError, match="cannot read"):
        reader(garbled)


def test_cell_not_in_gds(built):
    gds_path = built(marked_cell())[0]
    with pytest.raises(RuntimeError, match="has no cell"):
        gds.add_shapes(gds_path, [marked_cell("gds_mark_elsewhere")])
