import re
from pathlib import Path

import pytest

import layout
from glaprim import catalog, kit, sim
from glaprim.cell import ParameterError
from glaprim.primitives.cap_array import cap_array, minimum_pitch, unit_minimum
from test_primitives import check_views, project_instances_with_m

LIMITS = "signoff/primitives.limits.toml"
MODELS = kit.pdk_root() / "libs.tech" / "ngspice" / "models"


def unit_centres(top_layout, top):
    """Centre of every MIM in the GDS (um)."""
    mims = layout.region(top_layout, top, *layout.MIM).merged()
    return [((p.bbox().left + p.bbox().right) / 2 * top_layout.dbu, (p.bbox().bottom + p.bbox().top) / 2 * top_layout.dbu)
            for p in mims.each()]


def group_centroids(cell, top_layout, top):
    """Centroid of each net's units, matching the GDS's MIMs to the netlist's units by position."""
    centres = sorted(unit_centres(top_layout, top), key=lambda p: (round(p[1], 3), round(p[0], 3)))
    nets = [net for _, net in cell.values["units"]]
    assert len(centres) == len(nets)
    found = {}
    for (x, y), net in zip(centres, nets):
        found.setdefault(net, []).append((x, y))
    return {net: (sum(x for x, _ in p) / len(p), sum(y for _, y in p) / len(p)) for net, p in found.items()}


@pytest.mark.parametrize("size", catalog.CAP_ARRAYS)
def test_cap_array(size, built):
    groups, w, l, pitch = size
    cell = cap_array(groups, w, l, pitch)
    top_layout, top, netlist = check_views(cell, built)
    assert project_instances_with_m(netlist) == []

    # one kit capacitor per unit, dummies on the bottom plate
    units = re.findall(rf"^X\S+ (\S+) B cap_cmim w={w:g}u l={l:g}u$", netlist, re.M)
    columns = len(set(round(x, 3) for x, _ in unit_centres(top_layout, top)))
    rows = len(units) // columns
    assert len(units) == columns * rows
    assert units.count("B") == 2 * (columns + rows) - 4
    for k, count in enumerate(groups, 1):
        assert units.count(f"T{k}") == count

    # common centroid within one grid step
    centroids = group_centroids(cell, top_layout, top)
    x0, y0 = centroids["T1"]
    for net, (x, y) in centroids.items():
        assert abs(x - x0) <= 0.005 and abs(y - y0) <= 0.005, f"{net} centroid ({x}, {y}) against ({x0}, {y0})"


def test_odd_group_takes_the_centre(built):
    cell = cap_array([1, 8], 4.0)
    top_layout, top, _ = check_views(cell, built)
    centroids = group_centroids(cell, top_layout, top)
    assert abs(centroids["T1"][0] - centroids["T2"][0]) <= 0.005
    assert abs(centroids["T1"][1] - centroids["T2"][1]) <= 0.005


def kit_cap_constants():
    """Area (fF/um2) and perimeter (fF/um) capacitance of cmim at the kit's typical corner."""
    corner = (MODELS / "cornerCAP.lib").read_text()
    typical = re.search(r"^\.LIB cap_typ\s*$(.*?)^\.ENDL", corner, re.M | re.S | re.I).group(1)
    area = float(re.search(r"cap_carea\s*=\s*(\S+)", typical).group(1))
    model = (MODELS / "capacitors_mod.lib").read_text()
    perimeter = float(re.search(r"\.model cmim_core C \(.*CJSW=(\S+?)\)", model).group(1))
    return area * 1e15, perimeter * 1e15


def test_group_against_hand_figure(tmp_path):
    groups, w, l, pitch = catalog.CAP_ARRAYS[0]
    cell = cap_array(groups, w, l, pitch)
    netlist = tmp_path / f"{cell.name}.spice"
    netlist.write_text(cell.spice())
    corner = sim.corners(LIMITS)["tt"]
    deck = sim.bench(Path("benches/primitives/cap_w4.sp"), [netlist], corner)
    found = sim.run(deck, tmp_path / "run", ["c1_ff", "c2_ff"])
    area, perimeter = kit_cap_constants()
    hand = groups[0] * (area * w * l + perimeter * 2 * (w + l))
    assert hand == pytest.approx(98.56, abs=0.01)
    assert found["c1_ff"][0] == pytest.approx(hand, rel=0.05)
    assert found["c2_ff"][0] == pytest.approx(hand, rel=0.05)


# parameters just past their limits
@pytest.mark.parametrize("parameter", ["w", "l"])
def test_unit_under_minimum(parameter):
    least = unit_minimum()
    sizes = {"w": 4.0, "l": 4.0, parameter: least - 0.005}
    with pytest.raises(ParameterError) as error:
        cap_array([4, 4], **sizes)
    assert error.value.parameter == parameter
    cap_array([4, 4], **{**sizes, parameter: least})


def test_pitch_under_spacing_rule():
    least = minimum_pitch([4, 4], 4.0)
    with pytest.raises(ParameterError) as error:
        cap_array([4, 4], 4.0, pitch=least - 0.005)
    assert error.value.parameter == "pitch"
    cap_array([4, 4], 4.0, pitch=least)


@pytest.mark.parametrize("groups", [[3, 5], [1, 1, 2], [3, 3, 1]])
def test_groups_off_centroid(groups):
    with pytest.raises(ParameterError) as error:
        cap_array(groups, 4.0)
    assert error.value.parameter == "groups"


def test_one_odd_group_is_placed():
    cap_array([3, 4], 4.0, columns=7)
    cap_array([4, 4, 1], 4.0)


@pytest.mark.parametrize("groups", [[], [4, 0], [4, -2], [2.5, 2]])
def test_no_group_or_empty_group(groups):
    with pytest.raises(ParameterError) as error:
        cap_array(groups, 4.0)
    assert error.value.parameter == "groups"


def test_columns_that_leave_a_partial_row():
    with pytest.raises(ParameterError) as error:
        cap_array([4, 4], 4.0, columns=3)
    assert error.value.parameter == "columns"
