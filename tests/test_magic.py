import pytest

from glaprim.magic import parse_mag

BODY = """<< poly >>
rect -50 -475 50 475
<< labels >>
rlabel polycont 0 503 0 503 0 R1
"""


@pytest.mark.parametrize("scale, unit", [("", 0.01), ("magscale 1 2\n", 0.005)])
def test_mag_units(scale, unit):
    layers, labels = parse_mag(f"magic\ntech ihp-sg13g2\n{scale}{BODY}")
    rect = layers["poly"][0]
    assert (rect.x0, rect.y1) == (pytest.approx(-50 * unit), pytest.approx(475 * unit))
    assert labels == [("R1", "polycont", pytest.approx(0.0), pytest.approx(503 * unit))]
