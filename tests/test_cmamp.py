import math
import re

import pytest

import layout
from glaprim import gds, sim
from glaprim.checks import rings

from blocks.lvds_tx import cmfb_loop, sizing
from blocks.lvds_tx.cmfb import PORTS, lvds_cmamp
from test_stage import ROOT


@pytest.fixture(scope="module")
def cmamp(lvds_tx_build):
    parameters, folder = lvds_tx_build
    return parameters, lvds_cmamp(parameters), folder / "build"


def test_sizing_meets_its_targets(cmamp):
    values = cmamp[0]["cmfb"]
    hand = values["hand"]
    assert hand["crossover_khz"] <= sizing.CROSSOVER_SHARE * hand["line_pole_khz"]
    assert hand["bare_flat_gain"] <= sizing.CROSSOVER_SHARE * 1.1
    assert values["tail_ua"] * sizing.CMFB_TAIL_RATIO == pytest.approx(25.0, rel=1e-3)
    # the drive and output mirror give the controlled sink's nominal reference
    mirror = values["mirror"]
    assert values["drive"]["current_ua"] * mirror["output_units"] / mirror["reference_units"] == pytest.approx(
        cmamp[0]["sink_control"]["reference_ua"])


def test_rppd_and_mim_hand_figures():
    # the sense string's four 9.5 um segments are the 10.04 kohm of signoff/primitives.toml
    assert 4 * sizing.rppd_segment(1.0, 9.5) == pytest.approx(10.04e3, rel=1e-3)
    assert sizing.mim_unit(30.0) == pytest.approx(1.35e-12 + 22.8e-15)


def test_ports_and_views(cmamp):
    _, cell, root = cmamp
    layout.assert_ports_labelled(root / "gds/lvds_cmamp.gds", cell, PORTS)
    netlist = (root / "spice/lvds_cmamp.spice").read_text()
    header = re.search(r"^\.subckt lvds_cmamp (.*)$", netlist, re.M)
    assert header.group(1).split() == PORTS
    assert layout.project_instances_with_m(netlist) == []
    _, top = gds.read(root / "gds/lvds_cmamp.gds")
    box = top.dbbox()
    drawn = cell.bbox
    for ours, theirs in zip((drawn.x0, drawn.y0, drawn.x1, drawn.y1), (box.left, box.bottom, box.right, box.top)):
        assert abs(ours - theirs) < 0.006


def test_every_gate_in_a_ring(cmamp):
    top_layout, top = gds.read(cmamp[2] / "gds/lvds_cmamp.gds")
    outside, count = rings.gates_outside_rings(top_layout, top)
    assert outside.is_empty()
    assert count == 5


def test_ugf_against_gm_over_c(cmamp, tmp_path):
    # the schematic at tt against gm / (2 pi C) of the sizing, tight enough to catch a factor of 2
    root = cmamp[2]
    deck = sim.bench(ROOT / "blocks/lvds_tx/benches/cmamp.sp", [root / "spice/lvds_cmamp.spice"],
                     sim.corners()["tt"], root.parent)
    found = sim.run(deck, tmp_path / "run", ["ugf_khz", "gain_db", "offset_mv"])
    hand = cmamp[0]["cmfb"]["hand"]["ugf_khz"]
    assert found["ugf_khz"][0] == pytest.approx(hand, rel=0.15)
    assert found["gain_db"][0] > 40


def test_loop_margin_at_tt(cmamp):
    rows = cmfb_loop.study(cmamp[2], ["tt"])
    assert {row["load"] for row in rows} == {"bare", "line"}
    assert cmfb_loop.short(rows) == []
    for row in rows:
        assert row["crossover_khz"] < 1000
        assert math.isfinite(row["phase_margin_deg"])
    # the line's first half-wave resonance, 1 / (2 x 3 ns), shows that the LTRA is in the loop
    line = next(row for row in rows if row["load"] == "line")
    assert 150 < line["high_gain_mhz"] < 175
    assert line["high_gain_db"] < -10
