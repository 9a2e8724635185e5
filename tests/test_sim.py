import pytest

from glaprim import sim

from blocks.lvds_tx.sizing import first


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
