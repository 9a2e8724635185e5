import pytest

from glaprim import sim

from blocks.lvds_tx.sizing import first, hand_width, square_law


def test_figures_in_order():
    text = "vod_mv = 351.2\nnoise\nvod_mv = -349.8\nheadroom_mv = 491\n"
    found = sim.figures(text, ["vod_mv", "headroom_mv"])
    assert found == {"vod_mv": [351.2, -349.8], "headroom_mv": [491.0]}


@pytest.mark.parametrize("text", [
    "headroom_mv = 491\n",
    "",
    "vod_mv = abc\nheadroom_mv = 491\n",
    "vod_mv = nan\nheadroom_mv = 491\n",
])
def test_figures_missing_or_garbled(text):
    with pytest.raises(ValueError):
        sim.figures(text, ["vod_mv", "headroom_mv"])


def test_corners_of_the_lock():
    corners = sim.corners()
    assert set(corners) == {"tt", "ss_hot", "ff_cold", "sf", "fs"}
    assert corners["ss_hot"].vdd == 3.0 and corners["ss_hot"].res == "wcs"
    assert "mos_ss" in sim.header(corners["ss_hot"]) and ".temp 125" in sim.header(corners["ss_hot"])


def test_corners_missing_file(tmp_path):
    with pytest.raises(FileNotFoundError):
        sim.corners(tmp_path / "none.toml")
    garbled = tmp_path / "garbled.toml"
    garbled.write_text("[[corner]\nname = tt\n")
    with pytest.raises(Exception):
        sim.corners(garbled)


# the sweep takes the least size that meets a target
def test_first_takes_the_least_candidate():
    assert first([0.5, 0.79, 0.8, 0.9], [4, 6, 8, 10], lambda h: h >= 0.8) == (8, 0.8)
    assert first([0.9, 0.8, 0.79, 0.5], [4, 6, 8, 10], lambda h: h >= 0.8) == (4, 0.9)
    assert first([0.31, 0.3001, 0.2999], [2, 4, 6], lambda v: v <= 0.3) == (6, 0.2999)


def test_first_with_nothing_in_reach():
    with pytest.raises(RuntimeError):
        first([0.5, 0.7999], [4, 6], lambda h: h >= 0.8)
    with pytest.raises(ValueError):
        first([0.5], [4, 6], lambda h: h >= 0.8)


def synthetic_point(current, k=50e-6, vth=0.6, w_over_l=50):
    return current, vth + (2 * current / (k * w_over_l)) ** 0.5


@pytest.mark.parametrize("currents", [(50e-6, 200e-6), (200e-6, 50e-6)])
def test_square_law_fit_in_both_orders(currents):
    k, vth = square_law([synthetic_point(i) for i in currents], 50)
    assert k == pytest.approx(50e-6, rel=1e-6)
    assert vth == pytest.approx(0.6, abs=1e-6)


def test_square_law_refuses_bad_points():
    with pytest.raises(ValueError):
        square_law([synthetic_point(50e-6), synthetic_point(50e-6)], 50)
    # more current at a lower gate voltage fits no saturated device
    with pytest.raises(ValueError):
        square_law([(50e-6, 0.9), (200e-6, 0.8)], 50)


def test_hand_width():
    # 3.5 mA at 0.3 V with k' = 70 uA/V2 and L = 0.45 um: W/L = 2 * 3.5e-3 / (70e-6 * 0.09) = 1111
    assert hand_width(70e-6, 3.5e-3, 0.45, 0.3) == pytest.approx(500.0, rel=1e-3)


def test_run_stopped_by_iteration_limit(tmp_path):
    # v = -(1 + v^2) has no real root, so every convergence aid runs out of steps
    deck = "\n".join([
        "no operating point", sim.header(sim.corners()["tt"]),
        "b1 0 x i = 1 + v(x) * v(x)", "r1 x 0 1",
        ".control", "op", 'echo "vx = 0"', ".endc", ".end", ""])
    with pytest.raises(RuntimeError, match="iteration limits"):
        sim.run(deck, tmp_path / "run", ["vx"])


def test_run_within_iteration_limits(tmp_path):
    deck = "\n".join([
        "divider", sim.header(sim.corners()["tt"]),
        "v1 a 0 2", "r1 a x 1k", "r2 x 0 1k",
        ".control", "op", "let half = v(x)", 'echo "vx = $&half"', ".endc", ".end", ""])
    assert sim.run(deck, tmp_path / "run", ["vx"]) == {"vx": [1.0]}



def test_stepping_warning_is_no_stop():
    assert sim.stopped("Warning: Dynamic gmin stepping failed\nNote: Starting source stepping\nvx = 1\n") is None
    assert sim.stopped("Warning: source stepping failed\nDC solution failed -\n") == "DC solution failed -"
    assert sim.stopped("doAnalyses: TRAN:  Timestep too small; trouble with node x\n").startswith("doAnalyses")
