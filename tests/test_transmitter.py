import json
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

import layout
from glaprim import gds
from glaprim.cell import Cell, Rect
from glaprim.wiring import Router

from blocks.lvds_tx.transmitter import PORTS, lvds_tx

ROOT = Path(__file__).resolve().parent.parent
FAULTS = ROOT / "tests" / "faults"


@pytest.fixture(scope="module")
def transmitter(lvds_tx_build):
    parameters, folder = lvds_tx_build
    return parameters, lvds_tx(parameters), folder


def test_ports_on_the_edges(transmitter):
    _, cell, folder = transmitter
    layout.assert_ports_labelled(folder / "build/gds/lvds_tx.gds", cell, PORTS)
    box = cell.bbox
    assert cell.port("outp").rect.y0 == box.y0 and cell.port("outn").rect.y0 == box.y0
    assert cell.port("din").rect.x1 == box.x1
    assert cell.port("vddl").rect.x1 == box.x1
    assert cell.port("vbg").rect.y1 == box.y1
    for name in ("outp", "outn", "vdd", "vss"):
        assert min(cell.port(name).rect.width, cell.port(name).rect.height) >= 2.0 - 1e-9, name


def test_start_nets_labelled_in_the_top_cell(transmitter):
    # a layout fault's extraction keeps only the top cell's labels, and the nodesets need the names
    _, cell, folder = transmitter
    top_layout, top = gds.read(folder / "build/gds/lvds_tx.gds")
    found = set()
    for number in gds.METALS.values():
        found.update(text for text, _, _ in gds.labels(top_layout, top, number))
    for level in ("low", "high"):
        text = (folder / f"build/sizing/lvds_tx_start_{level}.inc").read_text()
        flat = set(re.findall(r"^\.nodeset v\(xdut\.([^.)]+)\)=", text, re.M))
        assert flat and not flat - found, sorted(flat - found)
    for label in cell.labels:
        assert layout.port_on_metal(top_layout, top, label), f"label {label.name} is not on {label.layer}"


def labelled_pair(tmp_path, nets):
    template = tmp_path / "outer.spice.j2"
    template.write_text(f".subckt outer a\nXamp {nets} inner\n.ends\n")
    inner = Cell("inner", "")
    inner.paint("metal2", Rect(0, 0, 4, 0.4))
    inner.add_port("in", "metal2", Rect(0, 0, 1, 0.4))
    inner.add_port("out", "metal2", Rect(3, 0, 4, 0.4))
    inner.add_probe("ctrl", "metal2", Rect(1.5, 0, 2.5, 0.4))
    inner.port_order = ["in", "out"]
    outer = Cell("outer", str(template))
    outer.place(inner, "amp", 10, 20)
    outer.add_port("a", "metal2", Rect(10, 20, 11, 20.4))
    outer.port_order = ["a"]
    return outer


def test_inner_nets_labelled_under_flat_names(tmp_path):
    outer = labelled_pair(tmp_path, "a mid")
    outer.label_inner_nets()
    assert [(label.name, label.rect) for label in outer.labels] == [
        ("mid", Rect(13, 20, 14, 20.4)), ("xamp_ctrl", Rect(11.5, 20, 12.5, 20.4))]
    assert "label ctrl" not in outer.instances[0].cell.body_tcl()
    # a label is no port, and comes after every port make
    body = outer.body_tcl()
    assert body.count("port make") == 1
    assert body.index("label mid c metal2") > body.index("port make 1")
    assert body.rstrip().endswith("label xamp_ctrl c metal2")


def test_inner_nets_need_a_net_for_each_port(tmp_path):
    with pytest.raises(ValueError, match="1 nets for the 2 ports"):
        labelled_pair(tmp_path, "a").label_inner_nets()


def test_netlist_joins_the_five_cells(transmitter):
    _, _, folder = transmitter
    text = (folder / "build/spice/lvds_tx.spice").read_text()
    assert layout.subckt_ports(text, "lvds_tx") == PORTS
    body = text[text.index(".subckt lvds_tx "):]
    for name in ("lvds_shifter", "lvds_predriver", "lvds_stage", "lvds_ref", "lvds_cmamp"):
        assert re.search(rf"^X\S+ .* {name}$", body, re.M), name
    assert not re.search(r"\bm=", body.split(".ends")[0])


def test_router_refuses_a_short():
    cell = Cell("probe", "")
    router = Router(cell)
    router.paint("a", "metal4", Rect(0, 0, 10, 0.6))
    with pytest.raises(ValueError, match="meets a"):
        router.paint("b", "metal4", Rect(0, 0.7, 10, 1.3))
    router.paint("b", "metal4", Rect(0, 0.81, 10, 1.4))
    router.paint("a", "metal5", Rect(0, 0, 10, 0.6))


def test_router_keeps_clear_of_placed_cells():
    inner = Cell("inner", "")
    inner.paint("metal3", Rect(0, 0, 4, 0.4))
    outer = Cell("outer", "")
    outer.place(inner, "inner", 0, 0)
    router = Router(outer)
    with pytest.raises(ValueError, match="placed cell"):
        router.paint("x", "metal3", Rect(0, 0.5, 4, 1.0))
    with pytest.raises(ValueError, match="placed cell"):
        router.paint("x", "via3", Rect(1, 0.1, 1.2, 0.3))
    router.paint("x", "metal4", Rect(0, 0, 4, 0.4))


def patched_sizing(tmp_path, patch):
    copy = tmp_path / "copy"
    for folder in ("glaprim", "blocks", "signoff"):
        shutil.copytree(ROOT / folder, copy / folder, ignore=shutil.ignore_patterns("__pycache__"))
    subprocess.run(["patch", "-p1", "-s", "-i", str(patch)], cwd=copy, check=True)
    script = ("import json, sys\nfrom blocks.lvds_tx import sizing\n"
              "print(json.dumps(sizing.size(sys.argv[1])['source']))\n")
    result = subprocess.run([sys.executable, "-c", script, str(tmp_path / "sizing")], cwd=copy,
                            check=True, capture_output=True, text=True)
    return json.loads(result.stdout.strip().splitlines()[-1])


def test_half_width_fault_halves_the_ratio(transmitter, tmp_path):
    parameters = transmitter[0]
    source = parameters["source"]
    patched = patched_sizing(tmp_path, FAULTS / "tail_source_half_width.patch")
    ratio = source["output_units"] / source["reference_units"]
    assert patched["output_units"] / patched["reference_units"] == pytest.approx(ratio / 2)
    assert patched["reference_ua"] == source["reference_ua"]


@pytest.mark.parametrize("name", ["tail_source_half_width.patch", "cmfb_resistor_open.patch"])
def test_fault_patches_say_what_they_are(name):
    text = (FAULTS / name).read_text()
    assert text.splitlines()[0].lower().startswith("deliberate test bug")
    subprocess.run(["patch", "-p1", "--dry-run", "-s", "-i", str(FAULTS / name)], cwd=ROOT, check=True,
                   stdout=subprocess.DEVNULL)
