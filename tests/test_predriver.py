from pathlib import Path

import pytest

import layout
from glaprim import sim

from blocks.lvds_tx import edges
from blocks.lvds_tx.predriver import PORTS, lvds_predriver

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "blocks/lvds_tx/benches/predriver.sp"


@pytest.fixture(scope="module")
def predriver(lvds_tx_build):
    parameters, folder = lvds_tx_build
    return (parameters, lvds_predriver(parameters), folder / "build/gds/lvds_predriver.gds",
            folder / "build/spice/lvds_predriver.spice", folder)


def test_sizing_check_at_tt(predriver):
    check = predriver[0]["predriver"]["check"]
    assert check["skew_ps"] < 20
    assert min(check["overlap_p_ps"] + check["overlap_n_ps"]) > 0


def test_ports(predriver):
    _, cell, gds_path, netlist, _ = predriver
    layout.assert_ports_labelled(gds_path, cell, PORTS)
    for name in ("gp_outp", "gp_outn", "gn_outp", "gn_outn"):
        assert cell.port(name).layer in ("metal2", "metal3", "metal4", "metal5")
    assert layout.subckt_ports(netlist.read_text(), "lvds_predriver") == PORTS


def test_every_gate_in_a_ring(predriver):
    assert layout.rings_around_gates(predriver[2]) == 2


def test_no_multiplier_on_project_cells(predriver):
    assert layout.project_instances_with_m(predriver[3].read_text()) == []


def test_skew_against_ngspice_meas(predriver, tmp_path):
    # the first rising and falling din edges, measured again by ngspice on the schematic at tt
    netlist, root = predriver[3], predriver[4]
    deck = sim.bench(BENCH, [netlist], sim.corners()["tt"], root)
    half = sim.corners()["tt"].vdd / 2
    lines = []
    for k, (fall, rise) in enumerate((("fall", "rise"), ("rise", "fall"))):
        lines += [f"meas tran pp{k} when v(gp_outp)={half} {fall}=1",
                  f"meas tran pn{k} when v(gp_outn)={half} {rise}=1",
                  f"meas tran np{k} when v(gn_outp)={half} {fall}=1",
                  f"meas tran nn{k} when v(gn_outn)={half} {rise}=1",
                  f"let skew{k} = ((pp{k} + pn{k}) - (np{k} + nn{k})) / 2 * 1e12",
                  f'echo "meas_skew_ps = $&skew{k}"']
    deck = deck.replace("\n.endc", "\n" + "\n".join(lines) + "\n.endc")
    found = sim.run(deck, tmp_path / "run", ["meas_skew_ps"])
    ours = edges.edges(edges.read(tmp_path / "run" / "gates.txt"))
    for measured, edge in zip(found["meas_skew_ps"], ours[:2]):
        assert edge.skew * 1e12 == pytest.approx(measured, abs=0.2)
