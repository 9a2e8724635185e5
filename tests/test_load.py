import math
import shutil
import subprocess
from pathlib import Path

import numpy
import pytest

ROOT = Path(__file__).resolve().parents[1]
LENGTH = 0.5
RESISTANCE = 12.0
INDUCTANCE = 301e-9
CAPACITANCE = 120e-12
SOURCE_RESISTANCE = 25.0
START = 1.02e-9
# 300 ps after a wavefront the lead inductance and pad capacitance have rung out
SETTLE = 300e-12


@pytest.fixture(scope="module")
def step(tmp_path_factory):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    folder = tmp_path_factory.mktemp("line_step")
    deck = (ROOT / "tests/cases/line_step.sp").read_text().replace("$ROOT", str(ROOT))
    (folder / "deck.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    data = numpy.loadtxt(folder / "line_step.txt", skiprows=1)
    return data[:, 0], data[:, 1], data[:, 2]


def impedance():
    return math.sqrt(INDUCTANCE / CAPACITANCE)


def delay():
    return LENGTH * math.sqrt(INDUCTANCE * CAPACITANCE)


def crossing(time, values, level):
    index = int(numpy.argmax(values >= level))
    assert values[index] >= level, f"never reaches {level}"
    return numpy.interp(level, values[index - 1:index + 1], time[index - 1:index + 1])


def test_hand_figures():
    assert impedance() == pytest.approx(50.08, abs=0.01)
    assert delay() == pytest.approx(3.005e-9, abs=1e-12)


def test_one_way_delay(step):
    time, near, far = step
    launched = impedance() / (impedance() + SOURCE_RESISTANCE)
    # the open far end doubles the wave that arrives, less the loss of one pass
    arrived = 2 * launched * math.exp(-RESISTANCE * LENGTH / (2 * impedance()))
    measured = crossing(time, far, arrived / 2) - crossing(time, near, launched / 2)
    assert measured == pytest.approx(delay(), rel=0.02)


def test_launched_step(step):
    time, near, _ = step
    launched = impedance() / (impedance() + SOURCE_RESISTANCE)
    assert numpy.interp(START + SETTLE, time, near) == pytest.approx(launched, rel=0.02)


def test_first_reflected_step(step):
    time, near, _ = step
    launched = impedance() / (impedance() + SOURCE_RESISTANCE)
    reflection = (SOURCE_RESISTANCE - impedance()) / (SOURCE_RESISTANCE + impedance())
    round_trip_loss = math.exp(-RESISTANCE * LENGTH / impedance())
    expected = launched * round_trip_loss * (1 + reflection)
    arrival = START + 2 * delay()
    measured = numpy.interp(arrival + SETTLE, time, near) - numpy.interp(arrival - 50e-12, time, near)
    assert measured == pytest.approx(expected, rel=0.02)
