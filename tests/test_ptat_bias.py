import math
import re
from pathlib import Path

import pytest

import layout
from glaprim import gds, sim
from glaprim.checks import rings
from test_npn_array import BOLTZMANN_OVER_Q, model_parameter

from blocks.ptat_bias.layout import PORTS

ROOT = Path(__file__).resolve().parent.parent
# the architecture's target footprint of the cell
SIDE = 60.0
# mirror branches that draw from vdd: Q2's reference, vbg through Q1, and vptat
BRANCHES = 3


@pytest.fixture(scope="module")
def cell(lvds_tx_build):
    import json
    _, folder = lvds_tx_build
    parameters = json.loads((folder / "build/sizing/ptat_bias.json").read_text())
    return parameters, folder


def test_ports_rings_and_footprint(cell):
    parameters, folder = cell
    top_layout, top = gds.read(folder / "build/gds/ptat_bias.gds")
    texts = {text for text, _, _ in gds.labels(top_layout, top, gds.METALS["metal4"])}
    assert set(PORTS) <= texts
    box = top.dbbox()
    assert box.width() <= SIDE and box.height() <= SIDE
    verdicts = rings.judge(top_layout, top)
    assert verdicts and all(verdict.closed for verdict in verdicts)
    # the array, three resistor strings, the mirror and six MOS rows
    assert len(verdicts) == 11


def test_netlist_follows_the_sizing(cell):
    parameters, folder = cell
    netlist = (folder / "build/spice/ptat_bias.spice").read_text()
    header = re.search(r"^\.subckt ptat_bias (.*)$", netlist, re.M)
    assert header.group(1).split() == PORTS
    assert layout.project_instances_with_m(netlist) == []
    for role in ("r1", "r2", "r3"):
        count = parameters[f"{role}_segments"]
        name = f"rstring_rhigh_w{parameters['width_um']:g}_l{parameters['segment_l_um']:g}_n{count}".replace(".", "p")
        body = re.search(rf"^\.subckt {name} .*?^\.ends", netlist, re.M | re.S).group(0)
        assert len(re.findall(r"^XR\d+ ", body, re.M)) == count


def chain_resistance(corner, count, length, width, volts, folder):
    """Resistance of count rhigh segments in series with volts across them."""
    nodes = ["a"] + [f"n{k}" for k in range(1, count)] + ["0"]
    lines = ["rhigh chain", sim.header(corner), f"v1 a 0 {volts:.6g}"]
    lines += [f"xr{k} {p} {q} 0 rhigh w={width:g}u l={length:g}u" for k, (p, q) in enumerate(zip(nodes, nodes[1:]))]
    lines += [".control", "op", "let r = -v(a) / i(v1)", 'echo "resistance = $&r"', ".endc", ".end", ""]
    return sim.run("\n".join(lines), folder, ["resistance"])["resistance"][0]


def test_core_current_and_vptat_by_hand(cell, tmp_path):
    parameters, folder = cell
    corner = sim.corners()["tt"]
    deck = sim.bench(ROOT / "blocks/ptat_bias/benches/ptat.sp", [folder / "build/spice/ptat_bias.spice"], corner)
    # the operating points alone, because the rising sweep warns of a singular matrix on its way
    # through gmin stepping and the runner refuses that warning
    deck = "\n".join(line for line in deck.splitlines() if not line.startswith(("dc temp", "wrdata")))
    found = sim.run(deck, tmp_path / "ptat", ["supply_27_ua", "dvbe_27_mv", "vptat_v"])
    iptat = found["supply_27_ua"][0] / BRANCHES * 1e-6
    dvbe = found["dvbe_27_mv"][0] * 1e-3
    vptat = found["vptat_v"][0]

    length, width = parameters["segment_l_um"], parameters["width_um"]
    r1 = chain_resistance(corner, parameters["r1_segments"], length, width, dvbe, tmp_path / "r1")
    r3 = chain_resistance(corner, parameters["r3_segments"], length, width, vptat, tmp_path / "r3")

    # IPTAT = nf kT/q ln 8 / R1, and vptat = IPTAT R3
    thermal = BOLTZMANN_OVER_Q * (27 + 273.15)
    hand = model_parameter("nf") * thermal * math.log(8) / r1
    assert iptat == pytest.approx(hand, rel=0.03)
    assert vptat == pytest.approx(iptat * r3, rel=0.03)
