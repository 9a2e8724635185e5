import json
import re
from pathlib import Path

import pytest

import layout
from glaprim import gds, sim
from glaprim.loop import Margin
from glaprim.checks import rings

from blocks.lvds_tx import ref_loop, sizing
from blocks.lvds_tx.reference import PORTS, vbg_choice
from blocks.ptat_bias import sizing as ptat

ROOT = Path(__file__).resolve().parent.parent


# ptat_bias sizing
def test_flat_ratio():
    # VBE falls 1.5 mV/K and dVBE rises 0.2 mV/K, so R2 / R1 is 7.5
    vbe = [0.6375, 0.63, 0.6225]
    dvbe = [0.054, 0.055, 0.056]
    assert ptat.flat_ratio(vbe, dvbe, 5.0) == pytest.approx(7.5)


@pytest.mark.parametrize("vbe, dvbe", [
    ([0.63, 0.63, 0.64], [0.054, 0.055, 0.056]),
    ([0.6375, 0.63, 0.6225], [0.056, 0.055, 0.054]),
    ([0.6375, 0.63], [0.054, 0.055]),
    ([0.6375, float("nan"), 0.6225], [0.054, 0.055, 0.056]),
    # ratios just outside 4 to 12
    ([0.63 + 0.01995, 0.63, 0.63 - 0.01995], [0.045, 0.05, 0.055]),
    ([0.63 + 0.06005, 0.63, 0.63 - 0.06005], [0.045, 0.05, 0.055]),
])
def test_flat_ratio_refuses(vbe, dvbe):
    with pytest.raises(ValueError):
        ptat.flat_ratio(vbe, dvbe, 5.0)


def test_check_vbg():
    assert ptat.check_vbg({"tt": 1.0, "ss_hot": 1.1}) == {"tt": 1.0, "ss_hot": 1.1}
    for bad in ({"tt": 0.9999}, {"tt": 1.1001}, {"tt": float("nan")}, {"tt": "1.02"}, {}):
        with pytest.raises(ValueError):
            ptat.check_vbg(bad)


def test_load_refuses_garbled(tmp_path):
    path = tmp_path / "ptat_bias.json"
    path.write_text("{ not json")
    with pytest.raises(ValueError):
        ptat.load(path)
    path.write_text(json.dumps({"iptat_ua": {"tt": 0.28}}))
    with pytest.raises(ValueError):
        ptat.load(path)


def test_line_fit_and_segment_length():
    for points in ([(5.0, 1600.0), (20.0, 5500.0)], [(20.0, 5500.0), (5.0, 1600.0)]):
        offset, slope = ptat.line_fit(points)
        assert (offset, slope) == pytest.approx((300.0, 260.0))
    assert ptat.segment_length((300.0, 260.0), 300.0 + 260.0 * 17.44) == pytest.approx(17.44)
    with pytest.raises(ValueError):
        ptat.segment_length((300.0, 260.0), 299.0)
    with pytest.raises(ValueError):
        ptat.segment_length((300.0, -1.0), 5000.0)
    with pytest.raises(ValueError):
        ptat.line_fit([(5.0, 1.0), (5.0, 2.0)])


# reference chain hand sizing
def test_resistor_counts():
    assert sizing.resistor_counts(1.25 / 1.02382) == (9, 11)
    assert sizing.resistor_counts(1.5) == (6, 9)
    # 11 / 9 is 0.198 % over 1.2198 and 0.206 % over 1.2197
    assert sizing.resistor_counts(1.2198, counts=[9]) == (9, 11)
    with pytest.raises(RuntimeError):
        sizing.resistor_counts(1.2197, counts=[9])
    with pytest.raises(ValueError):
        sizing.resistor_counts(0.0)


def test_mirror_units_in_both_orders():
    for references in ((1, 2, 3), (3, 2, 1)):
        reference, output, error = sizing.mirror_units(25e-6, 185.9e-6, references)
        assert (reference, output) == (2, 15)
        assert error == pytest.approx(187.5 / 185.9 - 1)
    assert sizing.mirror_units(25e-6, 72.9e-6)[:2] == (1, 3)
    with pytest.raises(ValueError):
        sizing.mirror_units(0.0, 72.9e-6)


def evaluate(expression, vdd):
    """A nested 'vdd < X ? A : B' expression of the bench's parameter file."""
    match = re.fullmatch(r"vdd < (\S+) \? (\S+) : (.+)", expression)
    if not match:
        return float(expression)
    return float(match.group(2)) if vdd < float(match.group(1)) else evaluate(match.group(3), vdd)


def test_vbg_choice_picks_each_corner():
    corners = sim.corners()
    vbg = {"tt": 1.02382, "ss_hot": 1.02759, "ff_cold": 1.02486, "sf": 1.02382, "fs": 1.02382}
    expression = vbg_choice(vbg, corners)
    for name, corner in corners.items():
        assert evaluate(expression, corner.vdd) == pytest.approx(vbg[name], abs=1e-5)


def test_vbg_choice_refuses():
    corners = sim.corners()
    vbg = {"tt": 1.02382, "ss_hot": 1.02759, "ff_cold": 1.02486, "sf": 1.02382, "fs": 1.0243}
    with pytest.raises(ValueError):
        vbg_choice(vbg, corners)
    del vbg["fs"]
    with pytest.raises(KeyError):
        vbg_choice(vbg, corners)


# loop study of the chain
def test_least_margin_in_both_orders():
    first = {"tt": Margin(57.9, 9e6), "ff_cold": Margin(52.8, 1.4e7)}
    second = dict(reversed(list(first.items())))
    assert ref_loop.least(first)[0] == ref_loop.least(second)[0] == "ff_cold"
    with pytest.raises(ValueError):
        ref_loop.least({})


def test_loop_deck_refuses_other_netlists():
    corner = sim.corners()["tt"]
    with pytest.raises(ValueError):
        ref_loop.loop_deck(".subckt nokit_ref a b\n.ends\n", corner, ROOT)
    with pytest.raises(ValueError, match="out2"):
        ref_loop.loop_deck(".subckt lvds_ref a b\nXfollower d g s b nokit_row\n.ends\n", corner, ROOT)


# the cell, its layout and the hand check at tt
@pytest.fixture(scope="module")
def block(lvds_tx_build):
    return lvds_tx_build


def test_ports_rings_and_multipliers(block):
    parameters, folder = block
    top_layout, top = gds.read(folder / "build/gds/lvds_ref.gds")
    netlist = (folder / "build/spice/lvds_ref.spice").read_text()
    header = re.search(r"^\.subckt lvds_ref (.*)$", netlist, re.M)
    assert header.group(1).split() == PORTS
    for name in PORTS:
        port = gds.labels(top_layout, top, gds.METALS["metal4"])
        assert name in [text for text, _, _ in port], name
    outside, count = rings.gates_outside_rings(top_layout, top)
    assert outside.is_empty()
    assert count == 8
    assert layout.project_instances_with_m(netlist) == []


def test_reference_current_by_hand(block, tmp_path):
    # vbg / Rset at tt, with Rset from the sizing's rppd fit, against the 1 : 1 copy that ref_cmfb sinks
    parameters, folder = block
    reference = parameters["reference"]
    resistors = reference["resistors"]
    rset = resistors["set_segments"] * (resistors["fit"]["head_ohm"]
                                        + resistors["fit"]["ohm_per_um"] * resistors["length_um"])
    hand = reference["vbg_v"]["tt"] / rset
    deck = sim.bench(ROOT / "blocks/lvds_tx/benches/ref.sp", [folder / "build/spice/lvds_ref.spice"],
                     sim.corners()["tt"], folder)
    found = sim.run(deck, tmp_path / "run", ["cmfb_ua", "vcm_ref_v"])
    assert found["cmfb_ua"][0] * 1e-6 == pytest.approx(hand, rel=0.02)
    assert found["vcm_ref_v"][0] == pytest.approx(resistors["vcm_ref_hand_v"], rel=0.01)
