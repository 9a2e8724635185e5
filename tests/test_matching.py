import math

import pytest

from glaprim import matching, sim
from glaprim.matching import MirrorEstimate

HV_NMOS = {"delvto": 0.007, "factuo": 0.005, "dw": 3e-9, "dl": 3e-9}


def test_kit_parameters():
    assert matching.kit_mismatch("sg13_hv_nmos") == pytest.approx(HV_NMOS)
    assert matching.kit_mismatch("sg13_hv_pmos")["delvto"] == pytest.approx(0.0045)
    assert matching.kit_mismatch("sg13_lv_nmos")["delvto"] == pytest.approx(0.0039)


def test_kit_parameters_unknown_device():
    with pytest.raises(KeyError):
        matching.kit_mismatch("nokit_nmos")


@pytest.mark.parametrize("text, message", [
    (".param sg13g2_hv_nmos_delvto_mm = 0.007\n", "factuo"),
    (".param sg13g2_hv_nmos_delvto_mm = seven\n.param sg13g2_hv_nmos_factuo_mm = 0.005\n", "no number"),
    (".param sg13g2_hv_nmos_delvto_mm = 0\n.param sg13g2_hv_nmos_factuo_mm = 0.005\n"
     ".param sg13g2_hv_nmos_dw_mm = 3e-9\n.param sg13g2_hv_nmos_dl_mm = 3e-9\n", "not positive"),
    ("", "delvto"),
])
def test_kit_parameters_garbled(tmp_path, text, message):
    path = tmp_path / "mismatch.lib"
    path.write_text(text)
    with pytest.raises(ValueError, match=message):
        matching.kit_mismatch("sg13_hv_nmos", path)


def test_kit_parameters_missing_file(tmp_path):
    with pytest.raises(FileNotFoundError):
        matching.kit_mismatch("sg13_hv_nmos", tmp_path / "none.lib")


def test_ratio_sigma_by_hand():
    # one finger of 2 um by 1 um at gm/Id = 6.45 /V:
    # (6.45 * 7 mV)^2 / 2 + 0.5 %^2 / 2 + (3 nm / 2 um)^2 + (3 nm / 1 um)^2 = 1.0430e-3
    # a 2-finger reference and an 8-finger output: 1.0430e-3 * (1/2 + 1/8) = 6.519e-4, sigma 2.553 %
    assert matching.ratio_sigma_pct(HV_NMOS, 2.0, 1.0, 2, 8, 6.45) == pytest.approx(2.553, abs=0.002)


def test_ratio_sigma_scales_with_area():
    small = matching.ratio_sigma_pct(HV_NMOS, 2.0, 1.0, 2, 8, 5.0)
    large = matching.ratio_sigma_pct(HV_NMOS, 2.0, 1.0, 8, 32, 5.0)
    assert large == pytest.approx(small / 2, rel=1e-9)


@pytest.mark.parametrize("field", ["w", "l", "reference_fingers", "output_fingers", "gm_over_id"])
def test_ratio_sigma_refuses_bad_input(field):
    values = {"w": 2.0, "l": 1.0, "reference_fingers": 2, "output_fingers": 8, "gm_over_id": 5.0, field: 0}
    with pytest.raises(ValueError, match=field):
        matching.ratio_sigma_pct(HV_NMOS, **values)


def candidate(w, l, sigma, gm_over_id=5.0):
    return MirrorEstimate("sg13_hv_nmos", w, l, 1, [4], 20e-6, gm_over_id, [sigma])


@pytest.mark.parametrize("order", [1, -1])
def test_least_area_in_both_orders(order):
    candidates = [candidate(4.0, 4.0, 0.3), candidate(2.0, 2.0, 0.45), candidate(1.0, 1.0, 0.9)][::order]
    chosen = matching.least_area(candidates, 1.5, 4.0)
    assert (chosen.w, chosen.l) == (2.0, 2.0)


def test_least_area_at_the_bound():
    # 3 sigma of 1.4997 % is inside a 1.5 % bound and 1.5003 % is past it
    assert matching.least_area([candidate(1.0, 1.0, 0.4999)], 1.5, 4.0).w == 1.0
    with pytest.raises(RuntimeError, match="best gives 1.5"):
        matching.least_area([candidate(1.0, 1.0, 0.5001)], 1.5, 4.0)


def test_least_area_leaves_out_large_overdrive():
    candidates = [candidate(1.0, 8.0, 0.3, gm_over_id=3.99), candidate(5.0, 5.0, 0.45, gm_over_id=4.01)]
    assert matching.least_area(candidates, 1.5, 4.0).w == 5.0
    with pytest.raises(RuntimeError, match="gm/Id"):
        matching.least_area(candidates[:1], 1.5, 4.0)


def test_gm_over_id_against_the_model(tmp_path):
    # the one-per-cent current step against the PSP model's own gm / Id at the same point
    ratio = matching.gm_over_id("sg13_hv_nmos", [(2.0, 1.0, 2)], 20e-6, tmp_path / "step")[0]
    deck = "\n".join([
        "model gm", sim.header(sim.corners()["tt"]), "vsup vdd 0 {vdd}",
        "i1 vdd a 20u", "x1 a a 0 0 sg13_hv_nmos w=4u l=1u ng=2",
        ".control", "op", "let ratio = @n.x1.nsg13_hv_nmos[gm] / @n.x1.nsg13_hv_nmos[ids]",
        'echo "gm_over_id = $&ratio"', ".endc", ".end", ""])
    model = sim.run(deck, tmp_path / "model", ["gm_over_id"])["gm_over_id"][0]
    assert ratio == pytest.approx(model, rel=0.03)
    assert 2 < ratio < 20


def test_sized_mirror_meets_its_bound(tmp_path):
    design = matching.size_mirror("sg13_hv_nmos", 20e-6, 1, [4], 2.0, tmp_path / "size")
    assert 3 * design.sigma_pct[0] <= 0.75 * 2.0
    assert design.gm_over_id >= 4.0
    # the candidate one length shorter misses the bound or the overdrive floor
    shorter = [l for l in matching.LENGTHS if l < design.l]
    if shorter:
        other = matching.estimate("sg13_hv_nmos", design.w, shorter[-1], 1, [4], 20e-6, tmp_path / "other")
        assert 3 * other.sigma_pct[0] > 1.5 or other.gm_over_id < 4.0
    assert math.isclose(design.gate_area, 2 * design.w * design.l * 5)


def test_offset_sigma_by_hand():
    # one finger of 2 um by 1 um at gm/Id = 11.32 /V:
    # (11.32 * 7 mV)^2 / 2 + 0.5 %^2 / 2 + (3 nm / 2 um)^2 + (3 nm / 1 um)^2 = 3.1633e-3
    # four fingers a side: sqrt(2 * 3.1633e-3 / 4) / 11.32 = 3.513 mV
    assert matching.offset_sigma_mv(HV_NMOS, 2.0, 1.0, 4, 11.32) == pytest.approx(3.513, abs=0.001)


def test_offset_sigma_scales_with_area():
    small = matching.offset_sigma_mv(HV_NMOS, 2.0, 1.0, 4, 10.0)
    assert matching.offset_sigma_mv(HV_NMOS, 2.0, 1.0, 16, 10.0) == pytest.approx(small / 2, rel=1e-9)


@pytest.mark.parametrize("field", ["w", "l", "fingers", "gm_over_id"])
@pytest.mark.parametrize("value", [0, -1.0])
def test_offset_sigma_refuses_bad_input(field, value):
    values = {"w": 2.0, "l": 1.0, "fingers": 4, "gm_over_id": 10.0, field: value}
    with pytest.raises(ValueError, match=field):
        matching.offset_sigma_mv(HV_NMOS, **values)


def test_three_sigma_bound_by_hand():
    # 3 (1 + 1 / sqrt(78)) + 1 / sqrt(40) = 3.3397 + 0.1581
    assert matching.three_sigma_bound(1.0, 40) == pytest.approx(3.4978, abs=1e-4)
    # two samples are the fewest: 3 (1 + 1 / sqrt(2)) + 1 / sqrt(2)
    assert matching.three_sigma_bound(2.0, 2) == pytest.approx(2 * 5.8284, abs=1e-3)


@pytest.mark.parametrize("sigma, samples, message", [
    (0.0, 40, "sigma"), (-1.0, 40, "sigma"), (1.0, 1, "samples"), (1.0, 2.5, "samples")])
def test_three_sigma_bound_refuses_bad_input(sigma, samples, message):
    with pytest.raises(ValueError, match=message):
        matching.three_sigma_bound(sigma, samples)


def test_pair_estimate_unknown_device(tmp_path):
    with pytest.raises(KeyError):
        matching.pair_estimate("nokit_nmos", 2.0, 1.0, 2, 20e-6, tmp_path / "pair")


def test_pair_estimate_with_the_kit(tmp_path):
    estimate = matching.pair_estimate("sg13_hv_nmos", 2.0, 1.0, 2, 20e-6, tmp_path / "pair")
    ratio = matching.gm_over_id("sg13_hv_nmos", [(2.0, 1.0, 4)], 10e-6, tmp_path / "half")[0]
    assert estimate.gm_over_id == pytest.approx(ratio, rel=1e-9)
    assert estimate.sigma_mv == pytest.approx(
        matching.offset_sigma_mv(HV_NMOS, 2.0, 1.0, 4, ratio), rel=1e-9)
