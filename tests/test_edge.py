import math
import os
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy
import pytest

from glaprim import sim
from glaprim.checks import edge

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "blocks/lvds_tx/benches/edge.sp"
BIT = 5e-9
START = 0.5e-9
STOP = 54e-9
STEP = 1e-12
DELAY = 3.3e-9
LEVEL = 0.35
DIN_HIGH = 3.3
COMMON = 1.25
NAMES = ["time", "v(din)", "v(rxp)", "v(rxn)"]


def limit(path, row):
    with open(ROOT / path, "rb") as handle:
        rows = tomllib.load(handle)["spec"]
    return next(r["max"] for r in rows if r["name"] == row)


def linear(time, centre, transition):
    """0 to 1 in a straight line whose 20 to 80 % time is transition."""
    length = transition / 0.6
    return numpy.clip((time - centre) / length + 0.5, 0, 1)


def exponential(time, centre, transition):
    """A first-order edge of 20 to 80 % time transition, at half height at centre."""
    tau = transition / math.log(4)
    start = centre - tau * math.log(2)
    return numpy.where(time > start, 1 - numpy.exp(-numpy.clip(time - start, 0, None) / tau), 0)


def waveform(transitions, shifts=None, shape=linear):
    """The bench's square wave on din and at the termination.

    transitions holds the 20 to 80 % time of each of the ten edges (two of
    lead-in, eight measured) and shifts moves each 0 V crossing."""
    shifts = shifts or [0.0] * len(transitions)
    time = numpy.arange(0, STOP + STEP / 2, STEP)
    din = numpy.zeros_like(time)
    differential = numpy.full_like(time, -LEVEL)
    for k, (transition, shift) in enumerate(zip(transitions, shifts)):
        sign = 1 if k % 2 == 0 else -1
        start = START + k * BIT
        din += sign * DIN_HIGH * numpy.clip((time - start) / 50e-12, 0, 1)
        differential += sign * 2 * LEVEL * shape(time, start + 25e-12 + DELAY + shift, transition)
    return {"time": time, "v(din)": din, "v(rxp)": COMMON + differential / 2, "v(rxn)": COMMON - differential / 2}


def edges_of(rises, falls):
    """Ten transition times, lead-in edges at 100 ps, then the measured rises and falls in turn."""
    measured = [t for pair in zip(rises, falls) for t in pair]
    return [100e-12, 100e-12] + measured


def figures(columns):
    text = edge.report(edge.measure(columns))
    return {name: float(value) for name, value in
            (line.split(" = ") for line in text.splitlines() if " = " in line)}


def write(path, columns, names=NAMES):
    rows = [" ".join(names)]
    table = numpy.column_stack([columns[name] for name in names])
    rows += [" ".join(f"{value:.9e}" for value in row) for row in table]
    path.write_text("\n".join(rows) + "\n")
    return path


@pytest.mark.parametrize("shape", [linear, exponential])
def test_known_transition(shape):
    found = figures(waveform([80e-12] * 10, shape=shape))
    assert found["rise_ps"] == pytest.approx(80, abs=0.1)
    assert found["fall_ps"] == pytest.approx(80, abs=0.1)
    assert found["dcd_ps"] == pytest.approx(0, abs=0.1)


@pytest.mark.parametrize("order", [(90e-12, 240e-12), (240e-12, 90e-12)])
def test_slowest_rise_in_both_orders(order):
    rises = [order[0], 120e-12, 120e-12, order[1]]
    found = figures(waveform(edges_of(rises, [150e-12] * 4)))
    assert found["rise_ps"] == pytest.approx(240, abs=0.1)
    assert found["fall_ps"] == pytest.approx(150, abs=0.1)


@pytest.mark.parametrize("order", [(90e-12, 240e-12), (240e-12, 90e-12)])
def test_slowest_fall_in_both_orders(order):
    falls = [order[0], 120e-12, 120e-12, order[1]]
    found = figures(waveform(edges_of([150e-12] * 4, falls)))
    assert found["fall_ps"] == pytest.approx(240, abs=0.1)
    assert found["rise_ps"] == pytest.approx(150, abs=0.1)


def test_rise_and_fall_kept_apart():
    found = figures(waveform(edges_of([120e-12] * 4, [260e-12] * 4)))
    assert found["rise_ps"] == pytest.approx(120, abs=0.1)
    assert found["fall_ps"] == pytest.approx(260, abs=0.1)


@pytest.mark.parametrize("kind", ["rise", "fall"])
@pytest.mark.parametrize("time_ps, met", [(349, True), (351, False)])
def test_transition_just_past_the_limit(kind, time_ps, met):
    # a straight edge of 581.67 ps from 0 to 100 % has 349 ps from 20 to 80 %
    slow = [time_ps * 1e-12] * 4
    fast = [100e-12] * 4
    transitions = edges_of(slow, fast) if kind == "rise" else edges_of(fast, slow)
    found = figures(waveform(transitions))
    assert found[f"{kind}_ps"] == pytest.approx(time_ps, abs=0.01)
    assert (found[f"{kind}_ps"] <= limit("signoff/lvds_tx.limits.toml", kind)) == met


@pytest.mark.parametrize("skew_ps, met", [(29, True), (31, False)])
def test_distortion_just_past_the_limit(skew_ps, met):
    # every fall moved late by the skew makes each high bit 5 ns + skew and each low bit 5 ns - skew,
    # so |T_high - T_low| / 2 is the skew
    shifts = [0.0 if k % 2 == 0 else skew_ps * 1e-12 for k in range(10)]
    found = figures(waveform([100e-12] * 10, shifts))
    assert found["dcd_ps"] == pytest.approx(skew_ps, abs=0.01)
    assert (found["dcd_ps"] <= limit("signoff/lvds_tx.toml", "dcd")) == met


@pytest.mark.parametrize("late", [1, 6])
def test_worst_bit_pair_in_both_orders(late):
    shifts = [0.0] * 10
    shifts[2 + late] = 20e-12
    found = figures(waveform([100e-12] * 10, shifts))
    assert found["dcd_ps"] == pytest.approx(20, abs=0.01)


def test_inverted_output_fails():
    columns = waveform([100e-12] * 10)
    columns["v(rxp)"], columns["v(rxn)"] = columns["v(rxn)"], columns["v(rxp)"]
    with pytest.raises(edge.EdgeError, match="wrong sense"):
        edge.measure(columns)


def test_lost_bit_fails():
    columns = waveform([100e-12] * 10)
    time = columns["time"]
    # the fourth measured bit never reaches the termination
    lost = (time > START + 5 * BIT + DELAY) & (time < START + 7 * BIT + DELAY)
    for name, sign in (("v(rxp)", -1), ("v(rxn)", 1)):
        columns[name] = numpy.where(lost, COMMON + sign * LEVEL / 2, columns[name])
    with pytest.raises(edge.EdgeError, match="crosses 0 V 0 times"):
        edge.measure(columns)


def test_short_waveform_fails():
    columns = waveform([100e-12] * 10)
    keep = columns["time"] < 50e-9
    with pytest.raises(edge.EdgeError, match="ends before"):
        edge.measure({name: values[keep] for name, values in columns.items()})


def test_file_round_trip(tmp_path, capsys):
    path = write(tmp_path / "edge.txt", waveform(edges_of([130e-12] * 4, [170e-12] * 4)))
    assert edge.main([str(path)]) == 0
    out = capsys.readouterr().out
    assert "rise_ps = 130.000" in out
    assert "fall_ps = 170.000" in out


def test_post_script_reads_signoff_dir(tmp_path):
    write(tmp_path / "edge.txt", waveform([100e-12] * 10))
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path), PYTHONPATH=str(ROOT))
    result = subprocess.run([sys.executable, "-m", "glaprim.checks.edge"], cwd=ROOT, env=environment,
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert "dcd_ps = 0.000" in result.stdout
    (tmp_path / "edge.txt").unlink()
    result = subprocess.run([sys.executable, "-m", "glaprim.checks.edge"], cwd=ROOT, env=environment,
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "no waveform file" in result.stderr


@pytest.fixture(scope="module")
def good_file(tmp_path_factory):
    return write(tmp_path_factory.mktemp("edge") / "edge.txt", waveform([100e-12] * 10))


def garble(source, target, line, text):
    lines = source.read_text().splitlines()
    lines[line] = text
    target.write_text("\n".join(lines) + "\n")
    return target


@pytest.mark.parametrize("case, message", [
    ("missing", "no waveform file"),
    ("empty", "is empty"),
    ("column", "no column rxn"),
    ("nan", "v(rxp) is nan"),
    ("garbled", "is no number"),
    ("short_line", "has 3 columns, not 4"),
])
def test_bad_input_fails(case, message, good_file, tmp_path, capsys):
    path = tmp_path / "edge.txt"
    if case == "empty":
        path.write_text("")
    elif case == "column":
        write(path, waveform([100e-12] * 10), NAMES[:3])
    elif case == "nan":
        garble(good_file, path, 2000, "1.999000000e-09 0.000000000e+00 nan 1.425000000e+00")
    elif case == "garbled":
        garble(good_file, path, 2000, "1.999000000e-09 0.0 1.0.75 1.425000000e+00")
    elif case == "short_line":
        garble(good_file, path, 2000, "1.999000000e-09 0.0 1.075")
    assert edge.main([str(path)]) == 1
    error = capsys.readouterr().err
    assert error.startswith("edge: ")
    assert message in error


def test_no_signoff_dir_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert edge.main([]) == 1
    assert "SIGNOFF_DIR" in capsys.readouterr().err


def meas_lines():
    """ngspice meas of the first measured rise and fall, with the script's windows and levels."""
    lines = ["let diff = v(rxp) - v(rxn)"]
    for kind, din_edge in (("rise", START + 2 * BIT), ("fall", START + 3 * BIT)):
        lines += [f"meas tran zero_{kind} when diff=0 {kind}=1 td={din_edge}",
                  f"let from_before = zero_{kind} - {0.4 * BIT}",
                  f"let to_before = zero_{kind} - {0.1 * BIT}",
                  f"let from_after = zero_{kind} + {0.6 * BIT}",
                  f"let to_after = zero_{kind} + {0.9 * BIT}",
                  f"meas tran before_{kind} avg diff from=$&from_before to=$&to_before",
                  f"meas tran after_{kind} avg diff from=$&from_after to=$&to_after",
                  f"let level_near = before_{kind} + 0.2 * (after_{kind} - before_{kind})",
                  f"let level_far = before_{kind} + 0.8 * (after_{kind} - before_{kind})",
                  f"meas tran near_{kind} when diff=$&level_near {kind}=1 td=$&to_before",
                  f"meas tran far_{kind} when diff=$&level_far {kind}=1 td=$&to_before",
                  f"let time_{kind} = (far_{kind} - near_{kind}) * 1e12",
                  f'echo "meas_{kind}_ps = $&time_{kind}"']
    return lines


def test_against_ngspice_meas(lvds_tx_build, tmp_path):
    # the schematic at tt; a factor of 2 or a rise taken for a fall would be tens of ps off
    _, root = lvds_tx_build
    load = root / "blocks/lvds_tx/benches/test_load.sp"
    load.parent.mkdir(parents=True, exist_ok=True)
    load.write_text((ROOT / "blocks/lvds_tx/benches/test_load.sp").read_text())
    deck = sim.bench(BENCH, [root / "build/spice/lvds_tx.spice"], sim.corners()["tt"], root)
    deck = deck.replace("\n.endc", "\n" + "\n".join(meas_lines()) + "\n.endc")
    found = sim.run(deck, tmp_path / "run", ["meas_rise_ps", "meas_fall_ps"])
    ours = edge.measure(edge.read(tmp_path / "run" / "edge.txt"))
    assert [e.kind for e in ours[:2]] == ["rise", "fall"]
    assert ours[0].transition * 1e12 == pytest.approx(found["meas_rise_ps"][0], abs=0.5)
    assert ours[1].transition * 1e12 == pytest.approx(found["meas_fall_ps"][0], abs=0.5)
