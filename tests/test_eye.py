import os
import re
import subprocess
import sys
from pathlib import Path

import numpy
import pytest

from glaprim import sim
from glaprim.checks import eye, prbs

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "blocks/lvds_tx/benches/eye.sp"
UI = 1e-9
DELAY = 3.4 * UI
RAMP = 0.05 * UI
LEVEL = 0.35
SUPPLY = 4e-3
# an isolated one early and late in the compared bits (stream indices 13 to 139 at this delay)
EARLY, LATE = 22, 130


def lone(stream, k, value):
    return stream[k] == value and stream[k - 1] != value and stream[k + 1] != value


def synthetic(received=None, levels=None, shifts=None, delay=DELAY):
    """Columns of an eye bench run with a piecewise-linear received waveform.

    Bit k of received arrives over [k UI + delay, (k + 1) UI + delay] at +-LEVEL, or at
    levels[k]; every change of value crosses 0 V at the bit boundary moved by shifts[k] UI,
    ramping over RAMP from the level before to the level after."""
    sent = prbs.stream()
    received = list(sent if received is None else received)
    levels = levels or {}
    shifts = shifts or {}
    count = len(sent) + 2

    def level(k):
        value = received[k] if k < len(received) else received[k - prbs.LENGTH]
        magnitude = levels.get(k, LEVEL)
        return magnitude if value else -magnitude

    rx_time, rx_value = [0.0], [level(0)]
    for k in range(1, count):
        boundary = k * UI + delay + shifts.get(k, 0) * UI
        if level(k) * level(k - 1) < 0:
            rx_time += [boundary - RAMP / 2, boundary, boundary + RAMP / 2]
            rx_value += [level(k - 1), 0.0, level(k)]
        else:
            rx_time += [boundary - RAMP / 2, boundary + RAMP / 2]
            rx_value += [level(k - 1), level(k)]

    din_time, din_value = [0.0], [3.3 * sent[0]]
    for k in range(1, len(sent)):
        din_time += [k * UI - 25e-12, k * UI + 25e-12]
        din_value += [3.3 * sent[k - 1], 3.3 * sent[k]]

    stop = (len(sent) + 1) * UI
    time = numpy.concatenate((rx_time, din_time, [stop], numpy.arange(0, stop, 5e-12)))
    time = numpy.unique(numpy.round(time * 1e16)) / 1e16
    time = time[time <= stop]
    differential = numpy.interp(time, rx_time, rx_value)
    # three times the current outside the pattern, so a wrong window shows
    inside = (time >= prbs.LEAD * UI) & (time <= (prbs.LEAD + prbs.LENGTH) * UI)
    return {
        "time": time,
        "v(rxp)": 1.25 + differential / 2,
        "v(rxn)": 1.25 - differential / 2,
        "v(din)": numpy.interp(time, din_time, din_value),
        "i(vsup)": numpy.where(inside, -SUPPLY, -3 * SUPPLY),
        "bitrate": numpy.full(time.size, 1 / UI),
    }


def write(columns, path):
    names = list(columns)
    rows = [" ".join(names)]
    rows += [" ".join(f"{columns[n][k]:.12e}" for n in names) for k in range(columns["time"].size)]
    path.write_text("\n".join(rows) + "\n")
    return path


def figures(text):
    return {m.group(1): float(m.group(2)) for m in re.finditer(r"^(\w+) = (\S+)$", text, re.M)}


def test_prbs7_is_maximal():
    pattern = prbs.prbs7()
    assert len(pattern) == 127
    assert sum(pattern) == 64
    text = "".join(map(str, pattern * 2))
    assert "1" * 7 in text and "1" * 8 not in text
    assert "0" * 6 in text and "0" * 7 not in text
    # every non-zero 7-bit word once in a period
    words = {text[k:k + 7] for k in range(127)}
    assert len(words) == 127 and "0000000" not in words


def test_stream_leads_with_the_pattern_end():
    stream = prbs.stream()
    assert len(stream) == 143
    assert stream[:16] == stream[127:]


def test_committed_include_matches_generator():
    assert (ROOT / prbs.INCLUDE).read_text() == prbs.include()


def test_clean_eye_by_hand():
    found = eye.analyse(synthetic())
    assert found.errors == []
    assert found.compared == 127
    assert found.height == pytest.approx(2 * LEVEL, abs=1e-9)
    assert found.width == pytest.approx(1.0, abs=1e-9)
    assert found.idd == pytest.approx(SUPPLY, rel=1e-4)
    # the bits are sampled about the middle of their UI at the receiver
    centre = ((found.delay + found.phase - DELAY) / UI) % 1
    assert 0.2 < centre < 0.8


def narrow(index, level=0.12, early=0.1, late=0.08):
    """A lone bit at index whose level is low and whose edges close in from both sides."""
    return {index: level}, {index: early, index + 1: -late}


@pytest.mark.parametrize("index", [EARLY, LATE])
def test_narrow_ui_early_or_late(index):
    sent = prbs.stream()
    assert lone(sent, index, 1) or lone(sent, index, 0)
    levels, shifts = narrow(index)
    found = eye.analyse(synthetic(levels=levels, shifts=shifts))
    assert found.errors == []
    assert found.height == pytest.approx(LEVEL + 0.12, abs=1e-9)
    assert found.width == pytest.approx(1 - 0.18, abs=1e-9)


@pytest.mark.parametrize("first, second", [(EARLY, LATE), (LATE, EARLY)])
def test_narrow_ui_both_orders(first, second):
    # the narrower of two unequal UIs sets both figures wherever it lies
    levels, shifts = narrow(first, level=0.12, early=0.1, late=0.08)
    more_levels, more_shifts = narrow(second, level=0.2, early=0.05, late=0.04)
    levels.update(more_levels)
    shifts.update(more_shifts)
    found = eye.analyse(synthetic(levels=levels, shifts=shifts))
    assert found.height == pytest.approx(LEVEL + 0.12, abs=1e-9)
    assert found.width == pytest.approx(1 - 0.18, abs=1e-9)


@pytest.mark.parametrize("level, height, above", [(0.0995, 199, False), (0.1005, 201, True)])
def test_height_either_side_of_the_limit(level, height, above):
    levels = {k: level for k in range(145)}
    text = eye.report(eye.analyse(synthetic(levels=levels)))
    value = figures(text)["height_mv"]
    assert value == pytest.approx(height, abs=1e-6)
    assert (value >= 200) == above


@pytest.mark.parametrize("shift, width, above", [(0.155, 0.69, False), (0.145, 0.71, True)])
def test_width_either_side_of_the_limit(shift, width, above):
    # one boundary late and another early by shift: the crossings spread over 2 * shift
    text = eye.report(eye.analyse(synthetic(shifts={EARLY: shift, LATE: -shift})))
    value = figures(text)["width_ui"]
    assert value == pytest.approx(width, abs=1e-6)
    assert (value >= 0.7) == above


def test_dropped_bit_is_an_error():
    sent = prbs.stream()
    assert lone(sent, EARLY, 1)
    received = list(sent)
    received[EARLY] = 0
    found = eye.analyse(synthetic(received=received))
    assert found.errors == [(EARLY, True)]
    assert figures(eye.report(found))["bit_errors"] == 1
    # the lost one lies at the level of the zeros
    assert found.height == pytest.approx(0, abs=1e-9)


def test_inverted_sense_is_an_error():
    # a complemented m-sequence agrees with the pattern in 64 of 127 bit centres at any shift, and
    # little better at any other delay
    received = [1 - b for b in prbs.stream()]
    found = eye.analyse(synthetic(received=received))
    assert len(found.errors) > 50
    assert found.height < 0


def test_bitrate_comes_from_the_file():
    columns = synthetic()
    columns["bitrate"] = columns["bitrate"] * 2
    with pytest.raises(eye.WaveformError, match="din differs"):
        eye.analyse(columns)


def test_stale_din_source_fails():
    columns = synthetic()
    time = columns["time"]
    columns["v(din)"] = numpy.where((time > 40.2 * UI) & (time < 40.8 * UI), 3.3 - columns["v(din)"],
                                    columns["v(din)"])
    with pytest.raises(eye.WaveformError, match="bit 40"):
        eye.analyse(columns)


def test_short_run_fails():
    columns = synthetic()
    keep = columns["time"] < 140 * UI
    with pytest.raises(eye.WaveformError, match="ends at"):
        eye.analyse({name: values[keep] for name, values in columns.items()})


def test_file_round_trip(tmp_path, capsys):
    levels, shifts = narrow(LATE)
    path = write(synthetic(levels=levels, shifts=shifts), tmp_path / "eye.txt")
    assert eye.main([str(path)]) == 0
    found = figures(capsys.readouterr().out)
    assert found["height_mv"] == pytest.approx((LEVEL + 0.12) * 1e3, abs=1e-3)
    assert found["width_ui"] == pytest.approx(0.82, abs=1e-4)
    assert found["bit_errors"] == 0
    assert found["idd_ma"] == pytest.approx(4, abs=1e-4)


def garble(path, how):
    lines = path.read_text().splitlines()
    if how == "missing column":
        rows = [line.split() for line in lines]
        drop = rows[0].index("v(rxn)")
        lines = [" ".join(f for k, f in enumerate(row) if k != drop) for row in rows]
    elif how == "nan":
        fields = lines[500].split()
        fields[1] = "nan"
        lines[500] = " ".join(fields)
    elif how == "empty":
        lines = []
    elif how == "garbled line":
        fields = lines[700].split()
        fields[2] = "1.2.5"
        lines[700] = " ".join(fields)
    elif how == "falling time":
        lines[300], lines[301] = lines[301], lines[300]
    elif how == "short line":
        lines[700] = " ".join(lines[700].split()[:3])
    path.write_text("\n".join(lines) + "\n" if lines else "")


@pytest.mark.parametrize("how, says", [("missing column", "no column rxn"), ("nan", "is nan"),
                                       ("empty", "holds no waveform"), ("garbled line", "no number"),
                                       ("short line", "has 3 columns"), ("falling time", "time falls")])
def test_garbled_waveform(tmp_path, capsys, how, says):
    path = write(synthetic(), tmp_path / "eye.txt")
    garble(path, how)
    assert eye.main([str(path)]) == 1
    assert says in capsys.readouterr().err


def test_missing_file_exits_non_zero(tmp_path):
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path), PYTHONPATH=str(ROOT))
    result = subprocess.run([sys.executable, "-m", "glaprim.checks.eye"], cwd=ROOT, env=environment,
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "no waveform file" in result.stderr
    assert result.stdout == ""


def meas_deck(raw, found, first):
    """An ngspice deck that measures the loaded run at the script's sampling instants and
    finds every 0 V crossing of the compared bits."""
    lines = ["eye figures by ngspice meas", "vdummy dummy 0 0", ".control", f"load {raw}",
             "let x = v(rxp) - v(rxn)"]
    sent = prbs.stream()
    for k in range(first, first + prbs.LENGTH):
        instant = k * found.ui + found.delay + found.phase
        name = "one" if sent[k] else "zero"
        lines += [f"meas tran s{k} find x at={instant:.6e}", f"let s{k} = s{k} * 1000",
                  f'echo "{name}_mv = $&s{k}"']
    start = first * found.ui + found.delay
    stop = (first + prbs.LENGTH) * found.ui + found.delay
    for n in range(1, 100):
        lines += [f"meas tran c{n} when x=0 cross={n} from={start:.6e} to={stop:.6e}",
                  f'echo "crossing_s = $&c{n}"']
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def test_against_ngspice_meas(lvds_tx_build, tmp_path):
    # the eye bench on the schematic at tt, read once by the script and once by ngspice meas
    _, folder = lvds_tx_build
    deck = sim.bench(BENCH, [folder / "build/spice/lvds_tx.spice"], sim.corners()["tt"], ROOT)
    deck = deck.replace(str(ROOT / "build"), str(folder / "build"))
    deck = deck.replace("\n.endc", "\nwrite eye.raw v(rxp) v(rxn)\n.endc")
    run = tmp_path / "run"
    sim.run(deck, run)
    found = eye.analyse(eye.read(run / "eye.txt"))
    assert found.errors == []

    first = eye.window(found.delay, found.ui)
    (run / "meas.sp").write_text(meas_deck(run / "eye.raw", found, first))
    result = subprocess.run(["ngspice", "-b", "meas.sp"], cwd=run, capture_output=True, text=True)
    log = result.stdout + result.stderr
    ones = [float(v) for v in re.findall(r"^one_mv = (\S+)", log, re.M)]
    zeros = [float(v) for v in re.findall(r"^zero_mv = (\S+)", log, re.M)]
    assert len(ones) == 64 and len(zeros) == 63, log[-2000:]
    assert min(ones) > 0 > max(zeros)
    assert found.height * 1e3 == pytest.approx(min(ones) - max(zeros), abs=0.5)

    times = []
    for value in re.findall(r"^crossing_s = (\S+)", log, re.M):
        try:
            times.append(float(value))
        except ValueError:
            break
    assert len(times) > 40
    offsets = (numpy.array(times) - found.delay) / found.ui
    offsets = numpy.mod(offsets + 0.5, 1) - 0.5
    assert found.width == pytest.approx(1 - (offsets.max() - offsets.min()), abs=0.002)
