import klayout.db as db
import pytest

from glaprim import gds, magic
from glaprim.cell import Cell, Rect
from glaprim.checks import rings
from glaprim.primitives.cap_array import cap_array
from glaprim.primitives.mos_row import mos_row
from glaprim.primitives.npn_array import npn_array
from glaprim.primitives.resistor_string import resistor_string


def write(cell, folder):
    return magic.write_gds(cell, folder / f"{cell.name}.gds", folder / "magic" / cell.name)


def run(paths, capsys):
    status = rings.main([str(p) for p in paths])
    return status, capsys.readouterr().out.splitlines()


def test_closed_ring(tmp_path, capsys):
    status, lines = run([write(npn_array(1), tmp_path)], capsys)
    assert status == 0
    assert lines == ["npn_array_1_8_nx1: ring closed, 9 of 9 devices in a closed ring"]


def test_one_grid_gap(tmp_path, capsys):
    cell = npn_array(1)
    bottom = [rect for layer, rect in cell.shapes if layer == "psd"][0]
    x = bottom.center[0]
    cell.lines.append(f"box {x:g}um {bottom.y0 - 1:g}um {x + 0.005:g}um {bottom.y1 + 1:g}um\n"
                      f"erase psd\nerase psc")
    status, lines = run([write(cell, tmp_path)], capsys)
    assert status == 1
    assert lines == ["npn_array_1_8_nx1: ring open, 0 of 9 devices in a closed ring"]


def test_missing_ring(tmp_path, capsys):
    cell = mos_row("sg13_hv_nmos", 1.0, 0.45, 2, ring=False)
    status, lines = run([write(cell, tmp_path)], capsys)
    assert status == 1
    assert lines == [f"{cell.name}: ring missing, 0 of 4 devices in a closed ring"]


def pair(first, second):
    cell = Cell(f"pair_{first.name}_{second.name}", "")
    cell.place(first, "first", 0, 0)
    cell.place(second, "second", first.bbox.width + 2.0 - second.bbox.x0 + first.bbox.x0, 0)
    return cell


@pytest.mark.parametrize("good_first", [True, False])
def test_two_instances_in_both_orders(tmp_path, capsys, good_first):
    good = mos_row("sg13_hv_nmos", 1.0, 0.45, 2)
    bad = mos_row("sg13_hv_nmos", 1.0, 0.45, 2, ring=False)
    cell = pair(good, bad) if good_first else pair(bad, good)
    status, lines = run([write(cell, tmp_path)], capsys)
    assert status == 1
    assert sorted(lines) == sorted([
        f"{cell.name}/{good.name}: ring closed, 4 of 4 devices in a closed ring",
        f"{cell.name}/{bad.name}: ring missing, 0 of 4 devices in a closed ring"])


def test_good_file_after_a_bad_one(tmp_path, capsys):
    good = write(npn_array(1), tmp_path)
    bad = write(mos_row("sg13_hv_nmos", 1.0, 0.45, 2, ring=False), tmp_path)
    for order in ([good, bad], [bad, good]):
        status, lines = run(order, capsys)
        assert status == 1 and len(lines) == 2


def test_missing_file(tmp_path, capsys):
    status, lines = run([tmp_path / "none.gds"], capsys)
    assert status == 1
    assert "cannot be checked" in lines[0]


def test_garbled_file(tmp_path, capsys):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58" + b"not a stream" * 20)
    status, lines = run([path], capsys)
    assert status == 1
    assert "cannot be checked" in lines[0]


def test_file_without_devices(tmp_path, capsys):
    cell = Cell("plain_metal", "")
    cell.paint("metal1", Rect(0, 0, 2, 2))
    status, lines = run([write(cell, tmp_path)], capsys)
    assert status == 1
    assert "no device" in lines[0]


def test_count_against_a_region_merge(tmp_path):
    # the check's count against the holes of the top cell's own Activ, merged apart
    layout, top = gds.read(write(npn_array(2), tmp_path))
    verdict, = rings.judge(layout, top)
    index = layout.find_layer(*gds.ACTIV)
    own = db.Region(top.shapes(index)).merged()
    holes = [db.Region(db.Polygon(list(polygon.each_point_hole(k)))) for polygon in own.each()
             for k in range(polygon.holes())]
    assert len(holes) == 1
    inside = sum(1 for instance in top.each_inst()
                 if rings.NPN_UNIT.match(instance.cell.name)
                 and (db.Region(instance.bbox()) - holes[0]).is_empty())
    assert (verdict.devices, verdict.inside) == (9, inside)


def test_resistor_string_ring(tmp_path, capsys):
    cell = resistor_string(1.0, 9.5, 4)
    status, lines = run([write(cell, tmp_path)], capsys)
    assert status == 0
    assert lines == [f"{cell.name}: ring closed, 6 of 6 devices in a closed ring"]


def test_resistor_string_without_ring(tmp_path, capsys):
    cell = resistor_string(1.0, 9.5, 4)
    cell.lines = [line for line in cell.lines if "psd" not in line and "psc" not in line]
    status, lines = run([write(cell, tmp_path)], capsys)
    assert status == 1
    assert lines[0].startswith(f"{cell.name}: ring missing")


def test_cap_array_needs_no_ring(tmp_path, capsys):
    cell = cap_array([4, 4], 4.0, 4.0, 8.0)
    path = write(cell, tmp_path)
    status, lines = run([path], capsys)
    assert status == 0
    assert lines == [f"{path}: no device needs a ring"]
