import json

import pytest

from layout import check_views, project_instances_with_m
from glaprim import catalog, gds, kit
from glaprim.checks import rings
from glaprim.cell import ParameterError
from glaprim.primitives.guard_ring import guard_ring
from glaprim.primitives.mirror import mirror, spread
from glaprim.primitives.mos_row import mos_row

ROWS = [
    ("sg13_hv_nmos", 2.0, 0.45, 4),
    ("sg13_hv_pmos", 2.0, 0.4, 3),
    ("sg13_lv_nmos", 1.0, 0.13, 2),
    ("sg13_lv_pmos", 1.0, 0.13, 4),
]
RINGS = [
    (5.0, 4.0, "p", ("sg13_hv_nmos", 1.0, 0.45, 1)),
    (7.0, 6.0, "n", ("sg13_hv_pmos", 2.0, 0.4, 2)),
]
MIRRORS = [
    ("sg13_hv_nmos", 2.0, 1.0, 1, [4]),
    ("sg13_hv_pmos", 2.0, 0.8, 2, [3, 1]),
]


@pytest.mark.parametrize("device, w, l, fingers", ROWS)
def test_mos_row(device, w, l, fingers, built):
    cell = mos_row(device, w, l, fingers)
    top_layout, top, netlist = check_views(cell, built)
    assert len(rings.closed_rings(top_layout, top)) == 1
    assert f"w={w * fingers:.4g}u" in netlist and f"ng={fingers}" in netlist
    assert project_instances_with_m(netlist) == []


@pytest.mark.parametrize("width, height, kind, inner", RINGS)
def test_guard_ring(width, height, kind, inner, built):
    cell = guard_ring(width, height, kind, around=mos_row(*inner, ring=False))
    top_layout, top, netlist = check_views(cell, built)
    assert len(rings.closed_rings(top_layout, top)) == 1
    assert project_instances_with_m(netlist) == []


@pytest.mark.parametrize("device, w, l, reference, outputs", MIRRORS)
def test_mirror(device, w, l, reference, outputs, built):
    cell = mirror(device, w, l, reference, outputs)
    top_layout, top, netlist = check_views(cell, built)
    assert len(rings.closed_rings(top_layout, top)) == 1
    assert project_instances_with_m(netlist) == []
    assert f"XR R R S B {device} w={2 * w * reference:.4g}u" in netlist
    for k, units in enumerate(outputs, 1):
        assert f"XO{k} O{k} R S B {device} w={2 * w * units:.4g}u" in netlist


def test_empty_ring_is_closed(built):
    cell = guard_ring(4.0, 3.0, "p")
    top_layout, top, _ = check_views(cell, built)
    assert len(rings.closed_rings(top_layout, top)) == 1


def test_ring_check_sees_a_gap(built):
    cell = guard_ring(4.0, 3.0, "p")
    gap = cell.shapes[1][1]
    cell.lines.append(f"box {gap.x0 + 1:g}um {gap.y0 - 1:g}um {gap.x0 + 1.005:g}um {gap.y1 + 1:g}um\nerase hvpsd\nerase hvpsc")
    top_layout, top = gds.read(built(cell)[0])
    assert rings.closed_rings(top_layout, top) == []


def test_interdigitation_spreads_units():
    assert spread({"R": 1, "O1": 4}) == ["O1", "O1", "R", "O1", "O1"]
    order = spread({"R": 2, "O1": 6})
    assert order.count("R") == 2 and order[0] != "R" and order[-1] != "R"


# parameters just past their limits
@pytest.mark.parametrize("device", sorted(kit.MOS_DEVICES))
def test_length_under_minimum(device):
    short = kit.min_length(device) - 0.005
    with pytest.raises(ParameterError) as error:
        mos_row(device, 1.0, short, 2)
    assert error.value.parameter == "l"
    with pytest.raises(ParameterError) as error:
        mirror(device, 2.0, short, 1, [2])
    assert error.value.parameter == "l"
    mos_row(device, 1.0, kit.min_length(device), 2)


def test_unknown_device():
    for make in (lambda: mos_row("nokit_hv_nmos", 1.0, 0.45, 2), lambda: mirror("nokit_nmos", 2.0, 1.0, 1, [2])):
        with pytest.raises(ParameterError) as error:
            make()
        assert error.value.parameter == "device"


@pytest.mark.parametrize("fingers", [0, -1, 1.5])
def test_bad_finger_count(fingers):
    with pytest.raises(ParameterError) as error:
        mos_row("sg13_hv_nmos", 1.0, 0.45, fingers)
    assert error.value.parameter == "fingers"


@pytest.mark.parametrize("reference, outputs, parameter", [
    (0, [2], "reference_units"),
    (-1, [2], "reference_units"),
    (1, [0], "output_units"),
    (1, [3, -2], "output_units"),
    (1, [], "output_units"),
])
def test_bad_units(reference, outputs, parameter):
    with pytest.raises(ParameterError) as error:
        mirror("sg13_hv_nmos", 2.0, 1.0, reference, outputs)
    assert error.value.parameter == parameter


def test_ratio_that_does_not_fit():
    # 2 um fingers hold three drain bars, so the reference and two outputs fit and three outputs do not
    mirror("sg13_hv_nmos", 2.0, 1.0, 1, [2, 2])
    with pytest.raises(ParameterError) as error:
        mirror("sg13_hv_nmos", 2.0, 1.0, 1, [2, 2, 2])
    assert error.value.parameter == "output_units"


def test_narrow_finger():
    with pytest.raises(ParameterError) as error:
        mos_row("sg13_hv_nmos", 0.495, 0.45, 2)
    assert error.value.parameter == "w"
    mos_row("sg13_hv_nmos", 0.5, 0.45, 2)


@pytest.mark.parametrize("parameter", ["width", "height"])
def test_ring_opening_under_minimum(parameter):
    minimum = 2 * kit.rule("Act_b")
    sizes = {"width": 4.0, "height": 3.0, parameter: minimum - 0.005}
    with pytest.raises(ParameterError) as error:
        guard_ring(sizes["width"], sizes["height"], "p")
    assert error.value.parameter == parameter
    guard_ring(**{**sizes, parameter: minimum}, kind="p")


def test_ring_too_small_for_content():
    row = mos_row("sg13_hv_pmos", 2.0, 0.4, 2, ring=False)
    with pytest.raises(ParameterError) as error:
        guard_ring(row.bbox.width, 6.0, "n", around=row)
    assert error.value.parameter == "width"


def test_bad_ring_kind():
    with pytest.raises(ParameterError) as error:
        guard_ring(4.0, 3.0, "x")
    assert error.value.parameter == "kind"


def test_matched_mirror(built, tmp_path):
    cells = {c.name: c for c in catalog.primitives(tmp_path / "build")}
    cell = cells[catalog.MATCHED_NAME]
    top_layout, top, netlist = check_views(cell, built)
    assert len(rings.closed_rings(top_layout, top)) == 1
    record = json.loads((tmp_path / "build/sizing/mirrors.json").read_text())[catalog.MATCHED_NAME]
    w, l = record["w"], record["l"]
    assert f"XR R R S B sg13_hv_nmos w={2 * w:.4g}u l={l}u ng=2" in netlist
    assert f"XO1 O1 R S B sg13_hv_nmos w={8 * w:.4g}u l={l}u ng=8" in netlist
    assert 3 * record["sigma_pct"][0] <= 0.75 * catalog.MIRROR_MATCH_PCT
