from pathlib import Path

import pytest

import layout
from glaprim import sim

from blocks.lvds_tx import sizing
from blocks.lvds_tx.shifter import COLUMNS, PORTS, lvds_shifter

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "blocks/lvds_tx/benches/shifter.sp"


@pytest.fixture(scope="module")
def shifter(lvds_tx_build):
    parameters, folder = lvds_tx_build
    return (parameters, lvds_shifter(parameters), folder / "build/gds/lvds_shifter.gds",
            folder / "build/spice/lvds_shifter.spice", folder)


def pulse(rise_delay, fall_delay, vdd=3.3, vddl=1.2, step=1e-12, stop=6e-9):
    """Columns of a lone 1 ns din pulse from 2 ns, with out switching at the given delays.

    A fall delay of None leaves out high, so it does not flip back."""
    rise, fall = 2e-9, 3e-9
    times = [k * step for k in range(int(stop / step) + 1)]
    up = rise + rise_delay
    down = None if fall_delay is None else fall + fall_delay

    def high(t, start, stop_):
        return t >= start and (stop_ is None or t < stop_)

    return {
        "time": times,
        "v(vdd)": [vdd] * len(times),
        "v(vddl)": [vddl] * len(times),
        "v(din)": [vddl if high(t, rise, fall) else 0.0 for t in times],
        "v(out)": [vdd if high(t, up, down) else 0.0 for t in times],
    }


def test_pulse_delays_read_each_edge():
    found = sizing.pulse_delays(pulse(300e-12, 360e-12))
    assert found["rise"] == pytest.approx(300e-12, abs=1.5e-12)
    assert found["fall"] == pytest.approx(360e-12, abs=1.5e-12)


def test_dcd_sign_in_both_orders():
    assert sizing.shifter_dcd({"rise": 400e-12, "fall": 300e-12}) == pytest.approx(100e-12)
    assert sizing.shifter_dcd({"rise": 300e-12, "fall": 400e-12}) == pytest.approx(-100e-12)


def test_an_output_that_stays_is_no_flip():
    assert sizing.pulse_delays(pulse(300e-12, None)) is None


def test_a_din_that_is_no_lone_pulse_fails():
    columns = pulse(300e-12, 360e-12)
    columns["v(din)"] = [0.0] * len(columns["time"])
    with pytest.raises(RuntimeError, match="no lone pulse"):
        sizing.pulse_delays(columns)


@pytest.mark.parametrize("values, index", [([30e-12, 10e-12, -25e-12], 1), ([-25e-12, 10e-12, 30e-12], 1),
                                           ([16e-12, 21e-12], 0), ([21e-12, 16e-12], 1)])
def test_pass_gate_choice_is_nearest_the_aim_in_both_orders(values, index):
    assert sizing.nearest(values, 18e-12) == index


def test_pass_gate_choice_of_nothing_fails():
    with pytest.raises(ValueError):
        sizing.nearest([], 18e-12)


def test_stage_widths_take_the_whole_gate_name():
    assert sizing.stage_width("set_n_sense", "hv_n") == sizing.STAGE_WIDTHS["set"][0]
    assert sizing.stage_width("settled_p", "hv_p") == sizing.STAGE_WIDTHS["settled"][1]
    assert sizing.stage_width("sense_b_p", "hv_p") == sizing.STAGE_WIDTHS["sense_b"][1]


def test_every_stage_device_has_a_column():
    placed = sorted(name for pair in COLUMNS for name in pair if name)
    assert placed == sorted(name for name, *_ in sizing.SHIFTER_STAGE)


def test_stack_is_the_narrowest_that_meets_the_target(shifter):
    values = shifter[0]["shifter"]
    stack = values["stack_um"]
    assert values["worst_delay_ps"] <= sizing.SHIFTER_TARGET * 1e12
    narrower = [w for w in sizing.STACK_WIDTHS if w < stack]
    for width in narrower:
        worst = [values["stack_sweep_ps"][case][f"{width:g}"] for case in values["cases"]]
        assert None in worst or max(worst) > sizing.SHIFTER_TARGET * 1e12


def test_din_drives_the_front_inverter_alone(shifter):
    # a gate's output edge then meets one small inverter, never the pull-downs and the pass gate
    found = layout.instances(shifter[3].read_text(), "lvds_shifter")
    on_din = sorted(name for name, nets in found.items() if "din" in nets)
    assert on_din == ["Xfront_n", "Xfront_p"]
    assert [found[name].index("din") for name in on_din] == [1, 1]


def test_bias_hold_is_a_gate_on_bias(shifter):
    found = layout.instances(shifter[3].read_text(), "lvds_shifter")
    assert found["Xbias_hold"] == ["vss", "bias", "vss", "vss"]
    hold = next(d for d in shifter[0]["shifter"]["devices"] if d["name"] == "bias_hold")
    assert hold["device"] == "sg13_hv_nmos"
    # a thick-oxide gate holds about 4.35 fF/um2 at 1.8 V (kit model, tt), so 0.5 pF needs 115 um2
    assert hold["total"] * hold["l"] >= 115


def test_instances_of_a_missing_subcircuit_fail():
    with pytest.raises(ValueError):
        layout.instances(".subckt other a b\nX1 a b row\n.ends\n", "lvds_shifter")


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
    monkeypatch.setattr(sizing, "SHIFTER_WIRE", {})
    monkeypatch.setattr(sizing, "STAGE_WIRE", {name: 0.0 for name in sizing.STAGE_NETS})
    parameters, _, _, netlist, root = shifter
    corner = sim.corners()["tt"]
    sizes = {d["name"]: d for d in parameters["shifter"]["devices"]}
    ours = sizing.run_shifters(corner, [sizes], tmp_path / "sizing")[0]
    deck = sim.bench(BENCH, [netlist], corner, root)
    found = sim.run(deck, tmp_path / "bench", ["delay_ps"])["delay_ps"]
    for measured, value in zip(found, [ours["rise"], ours["fall"]]):
        assert value * 1e12 == pytest.approx(measured, rel=0.1)


@pytest.mark.parametrize("fingers, dummies", [(1, 1), (2, 0), (3, 1)])
def test_row_lines_add_the_active_dummy_of_an_odd_row(fingers, dummies):
    size = {"w": 1.0, "fingers": fingers, "total": float(fingers)}
    lines = sizing.row_lines("x1", "d", "g", "s", "b", "sg13_lv_nmos", size, 0.13)
    assert len(lines) == 1 + dummies
    if dummies:
        assert lines[1].split()[1:5] == ["d", "s", "s", "b"]
        assert "w=1u" in lines[1]
