import os
import shutil
import struct
from pathlib import Path

import pytest

from glaprim import gds, gds_cell, magic
from glaprim.primitives.mos_row import mos_row
from glaprim.primitives.resistor_string import resistor_string

from blocks.lvds_tx import build

# stream record types, and the date fields that every writer of the build leaves
BGNLIB, ENDLIB, BGNSTR = 0x01, 0x04, 0x05
NO_DATE = (0,) * 12


def dates(path):
    """The twelve date fields of every BGNLIB and BGNSTR record of a GDS file."""
    data = Path(path).read_bytes()
    found = []
    position = 0
    while position + 4 <= len(data):
        length, kind = struct.unpack(">HB", data[position:position + 3])
        if kind in (BGNLIB, BGNSTR):
            found.append((kind, struct.unpack(">12h", data[position + 4:position + 28])))
        if kind == ENDLIB or length < 4:
            break
        position += length
    return found


# the row is written by magic alone, and the resistor string is then rewritten by klayout
@pytest.mark.parametrize("make", [lambda: mos_row("sg13_lv_nmos", 1.0, 0.13, 2),
                                  lambda: resistor_string(1.0, 2.0, 2, "rppd")],
                         ids=["magic", "klayout"])
def test_two_builds_alike(tmp_path, make):
    written = []
    for folder in (tmp_path / "a", tmp_path / "b"):
        cell = make()
        written.append(magic.write_gds(cell, folder / f"{cell.name}.gds", folder / "magic" / cell.name))
    assert written[0].read_bytes() == written[1].read_bytes()

    found = dates(written[0])
    assert [kind for kind, _ in found].count(BGNLIB) == 1
    assert [kind for kind, _ in found].count(BGNSTR) == gds.read(written[0])[0].cells()
    assert all(fields == NO_DATE for _, fields in found)


def test_pcell_file_undated(tmp_path, monkeypatch):
    monkeypatch.setattr(gds_cell, "CACHE", tmp_path)
    cell = gds_cell.pcell("npn13G2", {"Nx": 1, "le": "0.9u", "we": "0.07u"}, "npn13G2_nx1")
    found = dates(cell.path)
    assert [kind for kind, _ in found] == [BGNLIB, BGNSTR]
    assert all(fields == NO_DATE for _, fields in found)


# a fault build without its own sizing must give what the whole build gave
def test_kept_sizing_builds_the_same_cells(lvds_tx_build, tmp_path):
    _, folder = lvds_tx_build
    root = tmp_path / "build"
    shutil.copytree(folder / "build", root, ignore=shutil.ignore_patterns("magic", "loop"))
    for name in ("gds/lvds_stage.gds", "gds/lvds_tx.gds", "spice/lvds_tx.spice", "sizing/lvds_tx_start_low.inc"):
        (root / name).unlink()
    assert build.main(["--root", str(root), "--only", "lvds_stage", "lvds_tx", "--keep-sizing"]) == 0
    for name in ("gds/lvds_stage.gds", "gds/lvds_tx.gds", "spice/lvds_stage.spice", "spice/lvds_tx.spice",
                 "sizing/lvds_tx_start_low.inc", "sizing/lvds_tx_start_high.inc", "sizing/lvds_tx.json"):
        assert (root / name).read_bytes() == (folder / "build" / name).read_bytes(), name


@pytest.mark.parametrize("record", [None, "{\"switch_p\": "])
def test_kept_sizing_needs_a_whole_record(tmp_path, record, capsys):
    root = tmp_path / "build"
    if record is not None:
        (root / "sizing").mkdir(parents=True)
        (root / "sizing/lvds_tx.json").write_text(record)
    with pytest.raises((SystemExit, ValueError)) as failure:
        build.main(["--root", str(root), "--only", "lvds_tx", "--keep-sizing"])
    if failure.type is SystemExit:
        assert failure.value.code != 0
        assert "lvds_tx.json" in capsys.readouterr().err
    assert not (root / "gds/lvds_tx.gds").exists()


def test_stale_build_is_refused(tmp_path):
    from conftest import stale_build
    (tmp_path / "glaprim").mkdir()
    (tmp_path / "blocks").mkdir()
    source = tmp_path / "blocks/cell.py"
    source.write_text("")
    assert "missing" in stale_build(tmp_path)
    stamp = tmp_path / "build/.built"
    stamp.parent.mkdir()
    stamp.write_text("")
    os.utime(source, (1000, 1000))
    os.utime(stamp, (2000, 2000))
    assert stale_build(tmp_path) is None
    os.utime(source, (3000, 3000))
    assert "blocks/cell.py is newer" in stale_build(tmp_path)
