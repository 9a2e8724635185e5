import json
import re
from pathlib import Path

import pytest

import layout
from layout import check_views, project_instances_with_m
from glaprim import catalog, gds, kit, sim
from glaprim.checks import rings
from glaprim.cell import ParameterError
from glaprim.primitives import resistor_string as strings
from glaprim.primitives.diffpair import diffpair
from glaprim.primitives.guard_ring import guard_ring
from glaprim.primitives.mirror import mirror, spread
from glaprim.primitives.mos_row import mos_row
from glaprim.primitives.resistor_string import resistor_string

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


@pytest.mark.parametrize("device, w, l, units", catalog.DIFFPAIRS)
def test_diffpair(device, w, l, units, built):
    cell = diffpair(device, w, l, units)
    top_layout, top, netlist = check_views(cell, built)
    assert len(layout.closed_rings(top_layout, top)) == 1
    assert project_instances_with_m(netlist) == []
    for side in "AB":
        assert f"X{side} D{side} G{side} S B {device} w={2 * w * units:.4g}u l={l}u ng={2 * units}" in netlist
    assert netlist.count(f"S S S B {device} w={w}u l={l}u ng=1") == 2

    # common centroid of the gates, each side found through its own gate bar
    first = layout.gates_on(top_layout, top, "GA")
    second = layout.gates_on(top_layout, top, "GB")
    assert first.count() == second.count() == 2 * units
    assert (first & second).is_empty()
    for a, b in zip(layout.centroid(top_layout, first), layout.centroid(top_layout, second)):
        assert abs(a - b) <= 0.005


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
    with pytest.raises(ParameterError) as error:
        diffpair(device, 2.0, short, 2)
    assert error.value.parameter == "l"
    mos_row(device, 1.0, kit.min_length(device), 2)
    diffpair(device, 2.0, kit.min_length(device), 2)


def test_unknown_device():
    for make in (lambda: mos_row("nokit_hv_nmos", 1.0, 0.45, 2), lambda: mirror("nokit_nmos", 2.0, 1.0, 1, [2]),
                 lambda: diffpair("nokit_nmos", 2.0, 1.0, 2)):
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


@pytest.mark.parametrize("width, length, count, resistor", catalog.RESISTOR_STRINGS)
def test_resistor_string(width, length, count, resistor, built):
    cell = resistor_string(width, length, count, resistor)
    top_layout, top, netlist = check_views(cell, built)
    assert len(layout.closed_rings(top_layout, top)) == 1
    assert project_instances_with_m(netlist) == []
    for k in range(1, count + 1):
        assert f"XR{k} T{k - 1} T{k} B {resistor} w={width:g}u l={length:g}u\n" in netlist
    assert netlist.count(f"B B B {resistor} w={width:g}u l={length:g}u") == 2
    assert len(re.findall(r"^X", netlist, re.M)) == count + 2

    # block layers over every resistor, nSD equal to pSD over rhigh
    limits = strings.RESISTORS[resistor]
    bodies = layout.region(top_layout, top, *layout.POLYRES)
    resistors = layout.region(top_layout, top, *layout.GATPOLY).interacting(bodies) + bodies
    assert bodies.count() == count + 2
    rim = kit.rule(limits["extblock"])
    extblock = layout.region(top_layout, top, *strings.EXTBLOCK)
    assert (resistors.sized(round(rim / top_layout.dbu)) - extblock).is_empty()
    nsd = layout.region(top_layout, top, *strings.NSD)
    if limits["nsd"]:
        psd = layout.region(top_layout, top, *layout.PSD).merged().interacting(bodies)
        assert (psd ^ nsd).is_empty()
        assert (resistors.sized(round(kit.rule(limits["nsd"]) / top_layout.dbu)) - nsd).is_empty()
    else:
        assert nsd.is_empty()


def hand_resistance(resistor, width, length, count):
    """The kit model's resistance at its nominal temperature.

    The model widens the body by the kit's width offset twice, once in the
    subcircuit and once in the model card, and adds an end resistance of
    rzspec / w at each contact."""
    prefix = {"rppd": "rppdG2", "rhigh": "rhighG2"}[resistor]
    sheet = kit.rule(f"{prefix}_rspec")
    effective = width + 2 * kit.rule(f"{prefix}_lwd")
    ends = 2 * kit.rule(f"{resistor}_rzspec") / (width * 1e-6)
    return count * (sheet * length / effective + ends)


@pytest.mark.parametrize("width, length, count, resistor", catalog.RESISTOR_STRINGS)
def test_resistance_by_hand(width, length, count, resistor, tmp_path):
    cell = resistor_string(width, length, count, resistor)
    netlist = tmp_path / f"{cell.name}.spice"
    netlist.write_text(cell.spice())
    corner = sim.corners(Path("signoff/primitives.limits.toml"))["tt"]
    deck = sim.bench(Path(f"benches/primitives/rstring_{resistor}.sp"), [netlist], corner)
    simulated = sim.run(deck, tmp_path / "run", ["resistance_kohm"])["resistance_kohm"][0] * 1e3
    assert simulated == pytest.approx(hand_resistance(resistor, width, length, count), rel=0.05)


@pytest.fixture
def no_magic(monkeypatch):
    """Fail a test that reaches Magic, so a parameter error is known to come before any Tcl."""
    def refuse(*args, **kwargs):
        raise AssertionError("magic was called")
    monkeypatch.setattr(strings.magic, "generate", refuse)


@pytest.mark.parametrize("resistor", sorted(strings.RESISTORS))
@pytest.mark.parametrize("parameter", ["width", "length"])
def test_string_size_under_minimum(resistor, parameter, no_magic):
    minimum = kit.rule(strings.RESISTORS[resistor][parameter])
    sizes = {"width": 1.0, "length": 10.0, parameter: minimum - 0.005}
    with pytest.raises(ParameterError) as error:
        resistor_string(sizes["width"], sizes["length"], 2, resistor)
    assert error.value.parameter == parameter


@pytest.mark.parametrize("resistor", sorted(strings.RESISTORS))
def test_string_at_minimum_size(resistor):
    limits = strings.RESISTORS[resistor]
    cell = resistor_string(kit.rule(limits["width"]), kit.rule(limits["length"]), 1, resistor)
    assert [p.name for p in cell.ports] == ["T0", "T1", "B"]


@pytest.mark.parametrize("count", [0, -1, 1.5])
def test_bad_segment_count(count, no_magic):
    with pytest.raises(ParameterError) as error:
        resistor_string(1.0, 10.0, count)
    assert error.value.parameter == "count"


def test_unknown_resistor(no_magic):
    with pytest.raises(ParameterError) as error:
        resistor_string(1.0, 10.0, 2, "nokit_res")
    assert error.value.parameter == "resistor"


def test_string_off_grid(no_magic):
    with pytest.raises(ParameterError) as error:
        resistor_string(1.002, 10.0, 2)
    assert error.value.parameter == "width"


def test_diffpair_narrow_finger():
    # 1.08 um fingers hold the two drain bars
    with pytest.raises(ParameterError) as error:
        diffpair("sg13_hv_nmos", 1.075, 1.0, 2)
    assert error.value.parameter == "w"
    diffpair("sg13_hv_nmos", 1.08, 1.0, 2)


@pytest.mark.parametrize("units", [0, 1, 3, 2.5, -2])
def test_diffpair_bad_units(units):
    with pytest.raises(ParameterError) as error:
        diffpair("sg13_hv_nmos", 2.0, 1.0, units)
    assert error.value.parameter == "units"


def test_diffpair_least_units():
    assert diffpair("sg13_hv_nmos", 2.0, 1.0, 2).values["units"] == 2


@pytest.mark.parametrize("pattern", ["ABAB", "AABB", "ABB", "ABBAAB", "ABCA", "abba"])
def test_diffpair_pattern_off_centroid(pattern):
    with pytest.raises(ParameterError) as error:
        diffpair("sg13_hv_nmos", 2.0, 1.0, 2, pattern=pattern)
    assert error.value.parameter == "pattern"


@pytest.mark.parametrize("pattern", ["ABBA", "BAAB"])
def test_diffpair_pattern_on_centroid(pattern):
    diffpair("sg13_hv_nmos", 2.0, 1.0, 2, pattern=pattern)
