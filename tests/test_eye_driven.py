import re
from pathlib import Path

import pytest

from glaprim import kit, sim
from glaprim.checks import eye

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "blocks/lvds_tx/benches/eye_driven.sp"
STDCELL = "libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
SCALE = {"n": 1e-9, "u": 1e-6}
# every transistor of the expanded deck outside the transmitter
DEVICE = re.compile(r"^\s*(?:\d+ : )?(n\.(?!xdut\.)\S+)\s.*?\bw=\s*(\S+)", re.M)


def render(folder, drive, bitrate=None, control=None):
    """The driven eye bench on the schematic at tt, with its drive, bit rate or control block replaced."""
    deck = sim.bench(BENCH, [folder / "build/spice/lvds_tx.spice"], sim.corners()["tt"], ROOT)
    deck = deck.replace(str(ROOT / "build"), str(folder / "build"))
    deck = deck.replace(".param drive=4\n", f".param drive={drive}\n")
    if bitrate:
        deck = deck.replace(".param bitrate=1e9\n", f".param bitrate={bitrate}\n")
    if control:
        deck = re.sub(r"^\.control\n.*?^\.endc\n", f".control\n{control}\n.endc\n", deck, flags=re.M | re.S)
    return deck


def kit_widths(drive):
    """Channel widths of the transistors of sg13g2_buf_<drive> in the kit's netlist."""
    text = (kit.pdk_root() / STDCELL).read_text()
    body = re.search(rf"^\.subckt sg13g2_buf_{drive} .*?^\.ends", text, re.M | re.S)
    widths = re.findall(r"\bw=([\d.]+)([nu])", body.group(0))
    return sorted(round(float(value) * SCALE[unit], 12) for value, unit in widths)


@pytest.mark.parametrize("drive", [2, 4, 8, 16])
def test_drive_places_one_buffer(lvds_tx_build, tmp_path, drive):
    _, folder = lvds_tx_build
    deck = render(folder, drive, control="listing e\nop")
    sim.run(deck, tmp_path / "run")
    listing = (tmp_path / "run/ngspice.out").read_text()
    widths = [round(float(w), 12) for _, w in DEVICE.findall(listing)]
    assert sorted(widths) == kit_widths(drive)


@pytest.mark.parametrize("drive", [3, 0])
def test_unknown_drive_fails(lvds_tx_build, tmp_path, drive):
    _, folder = lvds_tx_build
    with pytest.raises(RuntimeError):
        sim.run(render(folder, drive), tmp_path / "run")
    assert "no_buffer_for_drive" in (tmp_path / "run/ngspice.out").read_text()


def test_buffer_carries_the_stream(lvds_tx_build, tmp_path):
    # at 2 Gbit/s the run is half as long and the buffer's delay is a larger part of the bit
    _, folder = lvds_tx_build
    sim.run(render(folder, 2, bitrate="2e9"), tmp_path / "run")
    found = eye.analyse(eye.read(tmp_path / "run/eye.txt"))
    assert found.bitrate == pytest.approx(2e9)
    assert found.errors == []
