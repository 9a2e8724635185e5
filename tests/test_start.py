import math
import re
from pathlib import Path

import pytest

from glaprim import sim
from blocks.lvds_tx import start

ROOT = Path(__file__).resolve().parent.parent
CASE = ROOT / "tests/cases/newton_from_zero.sp"


def solution(outp, outn, **nets):
    found = {"outp": outp, "outn": outn, "vdd": 3.3, "xdut.vdd": 3.3, "vsup#branch": -4e-3}
    found.update({f"xdut.{name.replace('__', '.')}": value for name, value in nets.items()})
    return found


def test_names_for_schematic_and_extraction():
    values = start.start_values(solution(1.07, 1.44, vcm_ref=1.25, xshifter__latch_a=3.3,
                                         xref__xstring__xr1__dt=0.0, vss=0.0), "low")
    assert values["xdut.vcm_ref"] == 1.25
    assert values["xdut.xshifter.latch_a"] == values["xdut.xshifter_latch_a"] == 3.3
    assert (values["outp"], values["outn"]) == (1.07, 1.44)
    # pins are the bench's own nodes, and nets inside the primitives have no flat name
    assert "xdut.vss" not in values and "xdut.vdd" not in values and "vdd" not in values
    assert not any("xstring" in name for name in values)


@pytest.mark.parametrize("level, outp, outn", [("low", 1.44, 1.07), ("high", 1.07, 1.44)])
def test_outputs_against_din_fail(level, outp, outn):
    with pytest.raises(ValueError, match="din " + level):
        start.start_values(solution(outp, outn, vcm_ref=1.25), level)


def test_no_net_inside_fails():
    with pytest.raises(ValueError, match="no net inside"):
        start.start_values(solution(1.44, 1.07), "high")


def test_missing_output_fails():
    found = solution(1.07, 1.44, vcm_ref=1.25)
    del found["outn"]
    with pytest.raises(KeyError):
        start.start_values(found, "low")


@pytest.mark.parametrize("order", [[3.0, 3.3, 3.6], [3.6, 3.0, 3.3]])
def test_sets_chosen_by_vdd_in_either_order(order):
    sets = {3.0: ("ss_hot", {"xdut.vcm_ref": 1.26}), 3.3: ("tt", {"xdut.vcm_ref": 1.255}),
            3.6: ("ff_cold", {"xdut.vcm_ref": 1.259})}
    text = start.start_file({vdd: sets[vdd] for vdd in order}, "low")
    blocks = re.findall(r"^(\.if|\.elseif|\.else|\.endif)(?: \((.*)\))?$", text, re.M)
    assert blocks == [(".if", "vdd < 3.15"), (".elseif", "vdd < 3.45"), (".else", ""), (".endif", "")]
    assert re.findall(r"^\* (\w+)$", text, re.M) == ["ss_hot", "tt", "ff_cold"]
    assert text.count(".nodeset v(xdut.vcm_ref)=") == 3


def test_one_supply_needs_no_choice():
    text = start.start_file({3.3: ("tt", {"outp": 1.07})}, "low")
    assert ".if" not in text and ".nodeset v(outp)=1.07" in text


def case(folder, corner, with_start):
    deck = sim.bench(CASE, [folder / "build/spice/lvds_tx.spice"], corner, folder)
    if with_start:
        deck = deck.replace("\n.control", f"\n.include {folder}/build/sizing/lvds_tx_start_low.inc\n.control", 1)
    return deck


def test_newton_from_zero_and_from_the_start(lvds_tx_build, tmp_path):
    # Newton's method alone on the schematic at ff_cold: from 0 V it ends in NaN, and from the
    # start nodesets it lands on the operating point that gmin stepping found for the start file
    _, folder = lvds_tx_build
    corner = sim.corners()["ff_cold"]
    with pytest.raises(RuntimeError, match="iteration limits"):
        sim.run(case(folder, corner, False), tmp_path / "zero")
    assert "nan" in (tmp_path / "zero" / "ngspice.out").read_text()

    # the case switches every aid off, so a result at all means the direct iteration converged
    found = sim.run(case(folder, corner, True), tmp_path / "start", ["outp", "outn"])
    text = (folder / "build/sizing/lvds_tx_start_low.inc").read_text()
    block = text.split("* ff_cold")[1]
    stepped = {name: float(value) for name, value in re.findall(r"^\.nodeset v\((outp|outn)\)=(\S+)$", block, re.M)}
    assert found["outp"][0] == pytest.approx(stepped["outp"], abs=1e-4)
    assert found["outn"][0] == pytest.approx(stepped["outn"], abs=1e-4)
    assert not math.isclose(stepped["outp"], stepped["outn"], abs_tol=0.2)


def test_string_taps():
    netlist = """.subckt lvds_ref fb vss
Xstring fb set1 vss rstring_rppd_w1_l17p44_n2
Xfollower pgate set1 fb vss row_hv_nmos_w2_l1_f6
Xbias vss bias1 pbias vss rstring_rhigh_w0p5_l20_n2
.ends
.subckt lvds_tx vss
Xref fb vss lvds_ref
.ends
"""
    assert start.string_taps(netlist) == {"xdut.xref.bias1", "xdut.xref.pbias"}


def test_string_taps_need_lvds_tx():
    with pytest.raises(ValueError, match="no subcircuit lvds_tx"):
        start.string_taps(".subckt lvds_ref a b\n.ends\n")
