import math
import shutil
import subprocess
from pathlib import Path

import pytest

from glaprim import sim
from glaprim.checks import overshoot

ROOT = Path(__file__).resolve().parents[1]
SETTLED = 1.25
STEP = 1e-6
STOP = 20e-6
DT = 1e-9


def hand_overshoot(zeta):
    return math.exp(-math.pi * zeta / math.sqrt(1 - zeta ** 2))


def sampled(deviation, stop=STOP, dt=DT):
    """Columns of a run whose VOS is SETTLED plus deviation(t - STEP) after the step, as wrdata writes them."""
    count = int(round(stop / dt)) + 1
    time = [k * dt for k in range(count)]
    kick = [min(1.0, max(0.0, 0.5 + (t - STEP) / (4 * dt))) for t in time]
    vos = [SETTLED + (deviation(t - STEP) if t >= STEP else 0.0) for t in time]
    # a differential part that the common mode must ignore
    return {"time": time, "v(kick)": kick, "v(outp)": [v + 0.175 for v in vos], "v(outn)": [v - 0.175 for v in vos]}


def ringing(zeta, amplitude=20e-3, frequency=1e6):
    """The response of a second-order loop to a load step: a damped sine that starts at settled VOS."""
    omega = 2 * math.pi * frequency
    sigma, damped = zeta * omega, omega * math.sqrt(1 - zeta ** 2)
    return lambda t: amplitude * math.exp(-sigma * t) * math.sin(damped * t)


def step_response(zeta, size=20e-3, frequency=1e6):
    """A classic second-order step from settled VOS minus size: its start is the initial peak."""
    omega = 2 * math.pi * frequency
    sigma, damped = zeta * omega, omega * math.sqrt(1 - zeta ** 2)
    return lambda t: -size * math.exp(-sigma * t) * (math.cos(damped * t) + sigma / damped * math.sin(damped * t))


def piecewise(points):
    """Linear between (time after the step, deviation) points, flat after the last."""
    def value(t):
        for (t0, v0), (t1, v1) in zip(points, points[1:]):
            if t0 <= t <= t1:
                return v0 + (v1 - v0) * (t - t0) / (t1 - t0)
        return points[-1][1]
    return value


def write(path, columns):
    names = list(columns)
    lines = [" ".join(names)]
    lines += [" ".join(f"{columns[n][k]:.9e}" for n in names) for k in range(len(columns["time"]))]
    path.write_text("\n".join(lines) + "\n")
    return path


@pytest.mark.parametrize("zeta", [0.3, 0.4, 0.5, 0.7])
def test_second_order_against_the_hand_formula(zeta):
    result = overshoot.measure(sampled(ringing(zeta)))
    assert result.overshoot_pct == pytest.approx(100 * hand_overshoot(zeta), rel=1e-3)
    assert result.settled == pytest.approx(SETTLED, abs=1e-9)


@pytest.mark.parametrize("zeta", [0.3, 0.5])
def test_classic_step_against_the_hand_formula(zeta):
    result = overshoot.measure(sampled(step_response(zeta)))
    assert result.peak == pytest.approx(-20e-3, rel=1e-6)
    assert result.overshoot_pct == pytest.approx(100 * hand_overshoot(zeta), rel=1e-3)


@pytest.mark.parametrize("sign", [1, -1])
def test_step_in_both_directions(sign):
    shape = ringing(0.4)
    result = overshoot.measure(sampled(lambda t: sign * shape(t)))
    assert math.copysign(1, result.peak) == sign
    assert result.overshoot_pct == pytest.approx(100 * hand_overshoot(0.4), rel=1e-3)


def test_no_crossing_has_no_overshoot_and_the_right_settling():
    amplitude, tau = 20e-3, 500e-9
    result = overshoot.measure(sampled(lambda t: amplitude * math.exp(-t / tau)))
    assert result.overshoot_pct == 0
    assert result.settle == pytest.approx(tau * math.log(amplitude / overshoot.BAND), abs=1e-9)


@pytest.mark.parametrize("share", [24, 26])
def test_just_either_side_of_the_row(share):
    dip = -20e-3 * share / 100
    shape = piecewise([(0, 0), (100e-9, 20e-3), (400e-9, 0), (600e-9, dip), (800e-9, 0), (2e-6, 0)])
    result = overshoot.measure(sampled(shape))
    assert result.overshoot_pct == pytest.approx(share, abs=1e-6)
    assert (result.overshoot_pct <= 25) == (share < 25)
    # the last exit from the 5 mV band: on the way down from the peak at 24 %, back up from the dip at 26 %
    last = 100e-9 + 300e-9 * 15 / 20 if -dip < 5e-3 else 600e-9 + 200e-9 * (1 - 5e-3 / -dip)
    assert result.settle == pytest.approx(last, abs=1e-12)


@pytest.mark.parametrize("dips", [(3e-3, 6e-3), (6e-3, 3e-3)])
def test_only_the_first_opposite_swing_counts(dips):
    first, second = dips
    shape = piecewise([(0, 0), (100e-9, 20e-3), (300e-9, 0), (400e-9, -first), (500e-9, 0),
                       (600e-9, 2e-3), (700e-9, 0), (800e-9, -second), (900e-9, 0), (2e-6, 0)])
    assert overshoot.measure(sampled(shape)).overshoot_pct == pytest.approx(100 * first / 20e-3, abs=1e-6)


@pytest.mark.parametrize("dips", [(2e-3, 4e-3), (4e-3, 2e-3)])
def test_deepest_point_of_the_first_opposite_swing(dips):
    first, second = dips
    shape = piecewise([(0, 0), (100e-9, 20e-3), (300e-9, 0), (400e-9, -first), (450e-9, -1e-3),
                       (500e-9, -second), (600e-9, 0), (2e-6, 0)])
    assert overshoot.measure(sampled(shape)).overshoot_pct == pytest.approx(100 * 4e-3 / 20e-3, abs=1e-6)


def test_the_greater_excursion_is_the_peak_in_both_orders():
    for shape in (piecewise([(0, 0), (50e-9, 20e-3), (100e-9, 0), (150e-9, -8e-3), (300e-9, 0), (2e-6, 0)]),
                  piecewise([(0, 0), (50e-9, 8e-3), (100e-9, 0), (150e-9, -20e-3), (300e-9, 0), (2e-6, 0)])):
        result = overshoot.measure(sampled(shape))
        assert abs(result.peak) == pytest.approx(20e-3, abs=1e-9)


def test_an_end_still_moving_fails():
    with pytest.raises(overshoot.WaveformError, match="has not settled"):
        overshoot.measure(sampled(lambda t: 20e-3 * math.exp(-t / 500e-9) + 400 * t))


@pytest.mark.parametrize("share", [0.019, 0.021])
def test_end_drift_either_side_of_the_flatness_bound(share):
    drift = share * 20e-3 / (1 + share / 2)
    end = STOP - STEP
    shape = piecewise([(0, 0), (100e-9, 20e-3), (1e-6, 0), (end - overshoot.TAIL, 0), (end, drift)])
    if share < overshoot.FLAT_SHARE:
        assert overshoot.measure(sampled(shape)).spread == pytest.approx(drift, rel=1e-6)
    else:
        with pytest.raises(overshoot.WaveformError, match="has not settled"):
            overshoot.measure(sampled(shape))


def test_a_step_inside_the_band_fails():
    with pytest.raises(overshoot.WaveformError, match="too small"):
        overshoot.measure(sampled(lambda t: 4e-3 * math.exp(-t / 500e-9)))


def test_a_run_too_short_after_the_step_fails():
    with pytest.raises(overshoot.WaveformError, match="ends"):
        overshoot.measure(sampled(lambda t: 20e-3 * math.exp(-t / 500e-9), stop=2.5e-6))


def test_too_few_points_at_the_end_fail():
    columns = sampled(ringing(0.5), dt=10e-9)
    keep = [k for k, t in enumerate(columns["time"]) if t < STOP - 1.5e-6 or t == columns["time"][-1]]
    thin = {name: [values[k] for k in keep] for name, values in columns.items()}
    with pytest.raises(overshoot.WaveformError, match="fewer than two points"):
        overshoot.measure(thin)


def test_more_than_one_step_fails():
    columns = sampled(ringing(0.5))
    columns["v(kick)"] = [1.0 if 1e-6 <= t < 5e-6 or t >= 9e-6 else 0.0 for t in columns["time"]]
    with pytest.raises(overshoot.WaveformError, match="3 times"):
        overshoot.measure(columns)


def test_figures_from_a_file(tmp_path, capsys, monkeypatch):
    write(tmp_path / "cmfb.txt", sampled(ringing(0.5)))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert overshoot.main([]) == 0
    figures = sim.figures(capsys.readouterr().out, ["overshoot_pct", "settle_ns", "peak_mv"])
    assert figures["overshoot_pct"][0] == pytest.approx(100 * hand_overshoot(0.5), rel=1e-3)


def bad(tmp_path, kind):
    path = write(tmp_path / "cmfb.txt", sampled(ringing(0.5), stop=6e-6, dt=10e-9))
    lines = path.read_text().splitlines()
    if kind == "missing":
        path.unlink()
    elif kind == "empty":
        path.write_text("")
    elif kind == "column":
        path.write_text("\n".join(" ".join(line.split()[:3]) for line in lines) + "\n")
    elif kind == "nan":
        fields = lines[200].split()
        fields[2] = "nan"
        lines[200] = " ".join(fields)
        path.write_text("\n".join(lines) + "\n")
    elif kind == "garbled":
        lines[300] = lines[300][:25]
        path.write_text("\n".join(lines) + "\n")
    elif kind == "word":
        fields = lines[300].split()
        fields[1] = "1.0e-3x"
        lines[300] = " ".join(fields)
        path.write_text("\n".join(lines) + "\n")
    return path


@pytest.mark.parametrize("kind, message", [
    ("missing", "no waveform file"),
    ("empty", "holds no waveform"),
    ("column", "no column outn"),
    ("nan", "is nan"),
    ("garbled", "columns, not 4"),
    ("word", "is no number"),
])
def test_bad_input_fails_with_a_clear_error(tmp_path, capsys, kind, message):
    path = bad(tmp_path, kind)
    assert overshoot.main([str(path)]) == 1
    assert message in capsys.readouterr().err


def test_no_folder_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert overshoot.main([]) == 1
    assert "SIGNOFF_DIR" in capsys.readouterr().err


def test_simulated_tank_against_meas_and_hand(tmp_path):
    """A parallel RLC tank under the bench's step: script, ngspice meas and the hand formula agree."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    shutil.copy(ROOT / "tests/cases/overshoot_rlc.sp", tmp_path / "deck.sp")
    run = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, capture_output=True, text=True)
    assert run.returncode == 0, run.stdout + run.stderr
    meas = sim.figures(run.stdout, ["meas_peak_mv", "meas_dip_mv", "meas_overshoot_pct"])
    result = overshoot.measure(overshoot.read(tmp_path / "cmfb.txt"))
    zeta = math.sqrt(211.1e-6 / 120e-12) / (2 * 1658)
    assert result.peak * 1e3 == pytest.approx(meas["meas_peak_mv"][0], rel=1e-3)
    assert result.opposite * 1e3 == pytest.approx(meas["meas_dip_mv"][0], rel=1e-3)
    assert result.overshoot_pct == pytest.approx(meas["meas_overshoot_pct"][0], rel=1e-3)
    assert result.overshoot_pct == pytest.approx(100 * hand_overshoot(zeta), rel=2e-3)
