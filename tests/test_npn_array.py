import math
import re
from pathlib import Path

import klayout.db as db
import pytest

from layout import check_views, project_instances_with_m
from glaprim import catalog, gds, kit, sim
from glaprim.cell import GRID, ParameterError
from glaprim.checks import rings
from glaprim.primitives.npn_array import emitter_limits, npn_array

ROOT = Path(__file__).resolve().parent.parent
VIA3 = (49, 0)
BOLTZMANN_OVER_Q = 1.380649e-23 / 1.602176634e-19


def units(layout, top):
    """Centre (um) of every npn13G2 unit placed in the top cell, and whether Via3 lands on it."""
    via3 = gds.region(layout, top, *VIA3)
    found = []
    for instance in top.each_inst():
        if not rings.NPN_UNIT.match(instance.cell.name):
            continue
        box = instance.bbox()
        stacked = not (via3 & db.Region(box)).is_empty()
        found.append((box.center().x * layout.dbu, box.center().y * layout.dbu, stacked))
    return found


@pytest.mark.parametrize("nx", catalog.NPN_EMITTERS)
def test_npn_array(nx, built):
    cell = npn_array(nx)
    top_layout, top, netlist = check_views(cell, built)
    assert project_instances_with_m(netlist) == []
    assert re.findall(r"^XQ1 C1 B E1 SUB npn13G2 (.*)$", netlist, re.M) == [f"Nx={nx} le=0.9u we=0.07u"]
    assert len(re.findall(rf"^XQ2_\d C2 B E2 SUB npn13G2 Nx={nx} le=0.9u we=0.07u$", netlist, re.M)) == 8

    # Q1 carries the only Via3, on its emitter, and sits at the centre of the other eight
    placed = units(top_layout, top)
    assert len(placed) == 9
    centre = [(x, y) for x, y, stacked in placed if stacked]
    assert len(centre) == 1
    outer = [(x, y) for x, y, stacked in placed if not stacked]
    mean_x = sum(x for x, _ in outer) / 8
    mean_y = sum(y for _, y in outer) / 8
    assert abs(mean_x - centre[0][0]) <= GRID and abs(mean_y - centre[0][1]) <= GRID

    verdicts = rings.judge(top_layout, top)
    assert [(v.status, v.devices, v.inside) for v in verdicts] == [("closed", 9, 9)]


# parameters just past their limits, and the limits themselves
def limit_cases():
    limits = emitter_limits()
    low, high = limits["nx"]
    cases = [("nx", low - 1, low), ("nx", high + 1, high), ("ratio", 7, 8), ("ratio", 9, 8)]
    for parameter in ("le", "we"):
        low, high = limits[parameter]
        cases += [(parameter, round(low - GRID, 3), low), (parameter, round(high + GRID, 3), high)]
    return cases


@pytest.mark.parametrize("parameter, bad, limit", limit_cases())
def test_parameter_limits(parameter, bad, limit):
    with pytest.raises(ParameterError) as error:
        npn_array(**{parameter: bad})
    assert error.value.parameter == parameter
    assert npn_array(**{parameter: limit}).name


@pytest.mark.parametrize("nx", [1.5, 2.5])
def test_emitter_count_not_whole(nx):
    with pytest.raises(ParameterError) as error:
        npn_array(nx)
    assert error.value.parameter == "nx"


def test_unknown_device():
    with pytest.raises(ParameterError) as error:
        npn_array(device="nokit_npn")
    assert error.value.parameter == "device"


def model_parameter(name):
    text = (kit.pdk_root() / "libs.tech/ngspice/models/sg13g2_hbt_mod.lib").read_text(errors="replace")
    body = text[text.index(".subckt npn13G2 "):]
    return float(re.search(rf"^\+\s*{name}\s*=\s*([-\d.eE+]+)\s*$", body, re.M).group(1))


def test_delta_vbe_by_hand(tmp_path):
    # equal emitter currents at a density ratio of 8: nf kT/q (ln 8 + dVBE / (VER - VBE)),
    # where the second term is the reverse Early effect on Q1's higher VBE
    netlists = []
    for nx in catalog.NPN_EMITTERS:
        cell = npn_array(nx)
        path = tmp_path / f"{cell.name}.spice"
        path.write_text(cell.spice())
        netlists.append(path)
    deck = sim.bench(ROOT / "benches/primitives/npn_array.sp", netlists, sim.corners()["tt"], ROOT)
    found = sim.run(deck, tmp_path / "run", ["dvbe_nx1_mv", "vbe_q1_nx1_mv"])
    measured = found["dvbe_nx1_mv"][0] / 1000
    vbe = found["vbe_q1_nx1_mv"][0] / 1000
    thermal = BOLTZMANN_OVER_Q * (27 + 273.15)
    nf, ver = model_parameter("nf"), model_parameter("ver")
    hand = nf * thermal * (math.log(8) + measured / (ver - vbe))
    assert measured == pytest.approx(hand, rel=0.02)
