from pathlib import Path

import pytest

import layout
from glaprim import sim

from blocks.lvds_tx import sizing
from blocks.lvds_tx.shifter import PORTS, lvds_shifter

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "blocks/lvds_tx/benches/shifter.sp"


@pytest.fixture(scope="module")
def shifter(lvds_tx_build):
    parameters, folder = lvds_tx_build
    return (parameters, lvds_shifter(parameters), folder / "build/gds/lvds_shifter.gds",
            folder / "build/spice/lvds_shifter.spice", folder)


def pulse(delays, vdd=3.3, vddl=1.2, step=1e-12, stop=6e-9):
    """Columns of a lone 1 ns din pulse from 2 ns, with out and out_b switching at the given delays.

    A delay of None leaves that crossing out, so the output does not flip back."""
    rise, fall = 2e-9, 3e-9
    times = [k * step for k in range(int(stop / step) + 1)]

    def level(t, start, stop_, high):
        inside = start is not None and t >= start and (stop_ is None or t < stop_)
        return high if inside else 0.0

    up = rise + delays["out_rise"] if delays["out_rise"] is not None else None
    down = fall + delays["out_fall"] if delays["out_fall"] is not None else None
    up_b = rise + delays["out_b_rise"]
    down_b = fall + delays["out_b_fall"]
    return {
        "time": times,
        "v(vdd)": [vdd] * len(times),
        "v(vddl)": [vddl] * len(times),
        "v(din)": [level(t, rise, fall, vddl) for t in times],
        "v(out)": [level(t, up, down, vdd) for t in times],
        "v(out_b)": [vdd - level(t, up_b, down_b, vdd) for t in times],
    }


def test_pulse_delays_read_each_output_and_edge():
    delays = {"out_rise": 300e-12, "out_b_rise": 340e-12, "out_fall": 360e-12, "out_b_fall": 310e-12}
    found = sizing.pulse_delays(pulse(delays))
    for key, value in delays.items():
        assert found[key] == pytest.approx(value, abs=1.5e-12), key


def test_dcd_sign_in_both_orders():
    slow_rise = {"out_rise": 400e-12, "out_b_rise": 420e-12, "out_fall": 300e-12, "out_b_fall": 320e-12}
    slow_fall = {"out_rise": 300e-12, "out_b_rise": 320e-12, "out_fall": 400e-12, "out_b_fall": 420e-12}
    assert sizing.shifter_dcd(slow_rise) == pytest.approx(100e-12)
    assert sizing.shifter_dcd(slow_fall) == pytest.approx(-100e-12)


def test_an_output_that_stays_is_no_flip():
    delays = {"out_rise": 300e-12, "out_b_rise": 340e-12, "out_fall": None, "out_b_fall": 310e-12}
    assert sizing.pulse_delays(pulse(delays)) is None


def test_a_din_that_is_no_lone_pulse_fails():
    columns = pulse({"out_rise": 300e-12, "out_b_rise": 340e-12, "out_fall": 360e-12, "out_b_fall": 310e-12})
    columns["v(din)"] = [0.0] * len(columns["time"])
    with pytest.raises(RuntimeError, match="no lone pulse"):
        sizing.pulse_delays(columns)


def test_stack_is_the_narrowest_that_meets_the_target(shifter):
    values = shifter[0]["shifter"]
    stack = values["stack_um"]
    assert values["worst_delay_ps"] <= sizing.SHIFTER_TARGET * 1e12
    narrower = [w for w in sizing.STACK_WIDTHS if w < stack]
    for width in narrower:
        worst = [values["stack_sweep_ps"][case][f"{width:g}"] for case in values["cases"]]
        assert None in worst or max(worst) > sizing.SHIFTER_TARGET * 1e12


def test_ports(shifter):
    _, cell, gds_path, netlist, _ = shifter
    layout.assert_ports_labelled(gds_path, cell, PORTS)
    assert layout.subckt_ports(netlist.read_text(), "lvds_shifter") == PORTS


def test_every_gate_in_a_ring(shifter):
    assert layout.rings_around_gates(shifter[2]) == 4


def test_no_multiplier_on_project_cells(shifter):
    assert layout.project_instances_with_m(shifter[3].read_text()) == []


def test_sizing_delays_against_the_bench(shifter, tmp_path, monkeypatch):
    # the sizing's crossings on flat devices, without its wiring estimate, against ngspice meas on the
    # rendered schematic at tt; the rows' dummies and drain areas differ, so 10 % is allowed
    monkeypatch.setattr(sizing, "SHIFTER_WIRE", 0.0)
    parameters, _, _, netlist, root = shifter
    corner = sim.corners()["tt"]
    sizes = {d["name"]: d for d in parameters["shifter"]["devices"]}
    ours = sizing.run_shifters(corner, [sizes], tmp_path / "sizing")[0]
    deck = sim.bench(BENCH, [netlist], corner, root)
    found = sim.run(deck, tmp_path / "bench", ["delay_ps"])["delay_ps"]
    expected = [ours["out_rise"], ours["out_b_rise"], ours["out_fall"], ours["out_b_fall"]]
    for measured, value in zip(found, expected):
        assert value * 1e12 == pytest.approx(measured, rel=0.1)


@pytest.mark.parametrize("fingers, dummies", [(1, 1), (2, 0), (3, 1)])
def test_row_lines_add_the_active_dummy_of_an_odd_row(fingers, dummies):
    size = {"w": 1.0, "fingers": fingers, "total": float(fingers)}
    lines = sizing.row_lines("x1", "d", "g", "s", "b", "sg13_lv_nmos", size, 0.13)
    assert len(lines) == 1 + dummies
    if dummies:
        assert lines[1].split()[1:5] == ["d", "s", "s", "b"]
        assert "w=1u" in lines[1]
