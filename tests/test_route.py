import pytest

from glaprim.cell import Cell, Rect
from glaprim.route import STRAP_PITCH, NetStraps, Straps, strap, tracks_of

PORT = Rect(0.0, 5.0, 4.0, 5.3)


def test_straps_keep_a_pitch_apart():
    straps = Straps()
    first = straps.claim(PORT, -2.0)
    second = straps.claim(PORT, -3.0)
    assert first == pytest.approx(2.0)
    assert abs(second - first) >= STRAP_PITCH - 1e-9
    with pytest.raises(RuntimeError):
        straps.claim(Rect(1.9, 5.0, 2.1, 5.3), -2.5)


@pytest.mark.parametrize("second, shared", [("a", True), ("b", False)])
def test_a_net_may_share_its_own_strap_only(second, shared):
    straps = NetStraps()
    narrow = Rect(1.8, 5.0, 2.2, 5.3)
    straps.claim_for("a", narrow, -2.0)
    if shared:
        assert straps.claim_for(second, narrow, -2.0) == pytest.approx(2.0)
    else:
        with pytest.raises(RuntimeError):
            straps.claim_for(second, narrow, -2.0)


def test_a_net_never_lands_beside_its_own_strap():
    straps = NetStraps()
    straps.reserve("a", 2.0, -2.0, 5.15)
    # 0.5 um from a strap of its own net would leave a notch under the Metal3 spacing
    with pytest.raises(RuntimeError):
        straps.claim_for("a", Rect(2.1, 5.0, 2.9, 5.3), -2.0)


def test_strap_and_tracks_by_layer():
    cell = Cell("scratch", "")
    strap(cell, 1.0, 5.0, -2.0, "metal1", 0.4)
    strap(cell, 3.0, 5.0, -2.0, "metal4", 0.4)
    layers = [layer for layer, _ in cell.shapes]
    assert layers.count("via1") == 1 and layers.count("via2") == 1
    # the Metal4 port needs one via down to Metal3, and both straps one up to their track
    assert layers.count("via3") == 3
    tracks_of(cell, {"vdd": (1.0, 3.0), "x": (1.0, 1.0)}, {"vdd": -2.0, "x": -3.0}, 0.5, ["vdd"], cell.add_label)
    assert [port.name for port in cell.ports] == ["vdd"]
    assert cell.port("vdd").rect == Rect(0.5, -2.25, 3.5, -1.75)
    assert [label.name for label in cell.labels] == ["x"]
