import re
from pathlib import Path

import pytest

import layout
from glaprim import gds, sim

from blocks.lvds_tx import sizing
from blocks.lvds_tx.stage import PORTS, lvds_stage

ROOT = Path(__file__).resolve().parent.parent
TAIL_NETS = ["outp", "outn", "tail_p", "tail_n", "vdd", "vss"]


@pytest.fixture(scope="module")
def stage(lvds_tx_build):
    parameters, folder = lvds_tx_build
    return (parameters, lvds_stage(parameters), folder / "build/gds/lvds_stage.gds",
            folder / "build/spice/lvds_stage.spice", folder)


def run_stage(stage, corner, names, folder):
    netlist, root = stage[3], stage[4]
    deck = sim.bench(ROOT / "blocks/lvds_tx/benches/stage.sp", [netlist], sim.corners()[corner], root)
    return sim.run(deck, folder, names)


def test_sizing_meets_its_targets(stage):
    parameters = stage[0]
    assert parameters["switch_p"]["headroom_v"] >= sizing.HEADROOM
    assert parameters["switch_n"]["headroom_v"] >= sizing.HEADROOM
    for part in ("source", "sink_fixed"):
        assert parameters[part]["vdsat_v"] <= sizing.VDSAT_MAX
    fixed = parameters["sink_fixed"]["current_ma"] / parameters["tail_ma"]
    assert fixed == pytest.approx(0.85, abs=0.01)


def test_ports_and_wires(stage):
    _, cell, gds_path, netlist, _ = stage
    layout.assert_ports_labelled(gds_path, cell, PORTS)
    for name in TAIL_NETS:
        port = cell.port(name)
        assert port.layer in ("metal2", "metal3", "metal4", "metal5")
        assert min(port.rect.width, port.rect.height) >= 2.0 - 1e-9, name
    assert layout.subckt_ports(netlist.read_text(), "lvds_stage") == PORTS


def test_every_gate_in_a_ring(stage):
    assert layout.rings_around_gates(stage[2]) == 5


def test_no_multiplier_on_project_cells(stage):
    text = stage[3].read_text()
    ours = set(re.findall(r"^\.subckt (\S+)", text, re.M))
    for line in text.splitlines():
        if line and line[0] in "Xx" and line.split()[-1] in ours:
            assert "m=" not in line.lower()


def test_bbox_matches_gds(stage):
    _, cell, gds_path, _, _ = stage
    _, top = gds.read(gds_path)
    box = top.dbbox()
    drawn = cell.bbox
    for ours, theirs in zip((drawn.x0, drawn.y0, drawn.x1, drawn.y1), (box.left, box.bottom, box.right, box.top)):
        assert abs(ours - theirs) < 0.006


def test_sizing_against_the_stage_schematic(stage, tmp_path):
    # the sweep's switch headroom and a second simulation of the whole stage at ss_hot
    parameters = stage[0]
    found = run_stage(stage, "ss_hot", ["source_vds_mv", "sink_vds_mv"], tmp_path / "run")
    for measured in found["source_vds_mv"]:
        assert measured / 1000 == pytest.approx(parameters["switch_p"]["headroom_v"], rel=0.05)
    for measured in found["sink_vds_mv"]:
        assert measured / 1000 == pytest.approx(parameters["switch_n"]["headroom_v"], rel=0.05)


def test_vod_against_hand_calculation(stage, tmp_path):
    # 3.5 mA into 100 ohm is 350 mV; the output resistance of the tails moves it by a few per cent
    found = run_stage(stage, "tt", ["vod_mv", "signed_vod_mv_state_1", "signed_vod_mv_state_0"], tmp_path / "run")
    for vod in found["vod_mv"]:
        assert vod == pytest.approx(sizing.TAIL * 100 * 1000, rel=0.05)
    assert found["signed_vod_mv_state_1"][0] > 0 > found["signed_vod_mv_state_0"][0]
