import math

import pytest

from glaprim import sim
from glaprim.checks import settle

RUNNING = 0.55
VDD = 1.2
RAMP = 1e-6
STOP = 3e-6
DT = 1e-9
TAU = 100e-9
FIGURES = ["running_v", "ramp_end_us", "settle_us", "delay_us", "settled"]


def first_order(start, tau=TAU):
    return lambda t: RUNNING * (1 - math.exp(-(t - start) / tau)) if t > start else 0.0


def piecewise(points):
    """Linear between (time, vptat) points, flat after the last."""
    def value(t):
        for (t0, v0), (t1, v1) in zip(points, points[1:]):
            if t0 <= t <= t1:
                return v0 + (v1 - v0) * (t - t0) / (t1 - t0)
        return points[-1][1]
    return value


def bench(folder, vptat, running=RUNNING, stop=STOP):
    (folder / "running.txt").write_text(f" v(xdut.vptat)\n {0:.9e}  {running:.9e}\n")
    lines = ["time v(xdut.vptat) v(vdd)"]
    for k in range(int(round(stop / DT)) + 1):
        t = k * DT
        lines.append(f"{t:.9e} {vptat(t):.9e} {VDD * min(1.0, t / RAMP):.9e}")
    (folder / "startup.txt").write_text("\n".join(lines) + "\n")
    return folder


def run(folder, capsys, least="0.3"):
    assert settle.main(["--least", least, str(folder)]) == 0
    return sim.figures(capsys.readouterr().out, FIGURES)


def test_first_order_rise_after_the_ramp(tmp_path, capsys):
    figures = run(bench(tmp_path, first_order(RAMP)), capsys)

    # 0.55 (1 - exp(-x / 100 ns)) reaches 0.98 x 0.55 at x = 100 ns x ln(50) = 391.202 ns
    hand = TAU * math.log(1 / 0.02) * 1e6
    assert figures["running_v"][0] == pytest.approx(RUNNING)
    assert figures["ramp_end_us"][0] == pytest.approx(RAMP * 1e6, abs=1e-6)
    assert figures["settle_us"][0] == pytest.approx(hand, abs=1e-5)
    assert figures["delay_us"][0] == pytest.approx(RAMP * 1e6 + hand, abs=1e-5)
    assert figures["settled"][0] == 1


def test_entry_before_the_ramp_ends(tmp_path, capsys):
    figures = run(bench(tmp_path, first_order(0, tau=50e-9)), capsys)
    assert figures["settle_us"][0] == 0
    assert figures["delay_us"][0] == pytest.approx(50e-9 * math.log(50) * 1e6, abs=1e-5)


@pytest.mark.parametrize("share", [0.019, -0.019, 0.021, -0.021])
def test_either_side_of_the_band_at_the_end(tmp_path, capsys, share):
    rise = first_order(RAMP)
    drift = piecewise([(2.5e-6, RUNNING), (STOP, RUNNING * (1 + share))])
    figures = run(bench(tmp_path, lambda t: rise(t) if t < 2.5e-6 else drift(t)), capsys)
    if abs(share) < settle.BAND:
        assert figures["settled"][0] == 1
        assert figures["settle_us"][0] == pytest.approx(TAU * math.log(50) * 1e6, abs=1e-5)
    else:
        assert figures["settled"][0] == 0
        assert figures["settle_us"][0] == pytest.approx((STOP - RAMP) * 1e6, abs=1e-6)


@pytest.mark.parametrize("excursions", [(0.1,), (-0.1,), (0.1, -0.1), (-0.1, 0.1)])
def test_the_last_exit_counts_on_either_side(tmp_path, capsys, excursions):
    points = [(0, 0), (1.2e-6, RUNNING)]
    for share in excursions:
        start = points[-1][0]
        points += [(start + 0.2e-6, RUNNING * (1 + share)), (start + 0.4e-6, RUNNING)]
    figures = run(bench(tmp_path, piecewise(points)), capsys)

    # back from 10 % off, the band's 2 % edge is crossed 0.2 us x 2 / 10 before the return
    entry = points[-1][0] - 0.2e-6 * settle.BAND / 0.1
    assert figures["delay_us"][0] == pytest.approx(entry * 1e6, abs=1e-6)
    assert figures["settle_us"][0] == pytest.approx((entry - RAMP) * 1e6, abs=1e-6)


@pytest.mark.parametrize("running", [1e-6, 0.299])
def test_an_operating_point_under_the_floor_never_settles(tmp_path, capsys, running):
    # a dead core settles to a dead operating point at once, so such a target must not be used
    bench(tmp_path, lambda t: running, running=running)
    assert settle.main(["--least", "0.3", str(tmp_path)]) == 0
    captured = capsys.readouterr()
    figures = sim.figures(captured.out, FIGURES)
    assert figures["settled"][0] == 0
    assert figures["settle_us"][0] == pytest.approx((STOP - RAMP) * 1e6, abs=1e-6)
    assert "floor" in captured.err


def test_an_operating_point_just_over_the_floor_is_the_target(tmp_path, capsys):
    figures = run(bench(tmp_path, lambda t: 0.301, running=0.301), capsys)
    assert figures["settled"][0] == 1
    assert figures["settle_us"][0] == 0


def test_dead_core_with_a_running_operating_point_does_not_settle(tmp_path, capsys):
    figures = run(bench(tmp_path, lambda t: 1e-6), capsys)
    assert figures["settled"][0] == 0
    assert figures["settle_us"][0] == pytest.approx((STOP - RAMP) * 1e6, abs=1e-6)


def test_folder_from_signoff_dir(tmp_path, capsys, monkeypatch):
    bench(tmp_path, first_order(RAMP))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert settle.main(["--least", "0.3"]) == 0
    assert sim.figures(capsys.readouterr().out, FIGURES)["settled"][0] == 1


def test_no_folder_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert settle.main(["--least", "0.3"]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "SIGNOFF_DIR" in captured.err


def spoil(folder, kind):
    running, startup = folder / "running.txt", folder / "startup.txt"
    lines = startup.read_text().splitlines()
    if kind == "no running":
        running.unlink()
    elif kind == "no startup":
        startup.unlink()
    elif kind == "two rows":
        running.write_text(running.read_text() + f" {0:.9e}  {RUNNING:.9e}\n")
    elif kind == "short":
        startup.write_text("\n".join(lines[:3]) + "\n")
    elif kind in ("nan", "abc"):
        fields = lines[500].split()
        fields[1] = kind
        lines[500] = " ".join(fields)
        startup.write_text("\n".join(lines) + "\n")
    elif kind == "time":
        lines[500], lines[501] = lines[501], lines[500]
        startup.write_text("\n".join(lines) + "\n")
    elif kind == "rising":
        bench(folder, first_order(RAMP), stop=RAMP)
    elif kind in ("flat", "unpowered"):
        supply = VDD if kind == "flat" else 0.0
        startup.write_text("\n".join(lines[:1] + [" ".join(line.split()[:2] + [f"{supply:.9e}"])
                                                  for line in lines[1:]]) + "\n")
    elif kind == "no vdd":
        startup.write_text("\n".join(" ".join(line.split()[:2]) for line in lines) + "\n")


@pytest.mark.parametrize("kind, argv, message", [
    ("no running", ["--least", "0.3"], "no operating point file"),
    ("no startup", ["--least", "0.3"], "no waveform file"),
    ("two rows", ["--least", "0.3"], "2 rows"),
    ("short", ["--least", "0.3"], "fewer than 3"),
    ("nan", ["--least", "0.3"], "is nan"),
    ("abc", ["--least", "0.3"], "is no number"),
    ("time", ["--least", "0.3"], "time does not rise"),
    ("rising", ["--least", "0.3"], "only at the end"),
    ("flat", ["--least", "0.3"], "has no ramp"),
    ("unpowered", ["--least", "0.3"], "has no ramp"),
    ("no vdd", ["--least", "0.3"], "ending in vdd)"),
    (None, [], "--least"),
])
def test_bad_input_fails_without_figures(tmp_path, capsys, kind, argv, message):
    spoil(bench(tmp_path, first_order(RAMP)), kind)
    assert settle.main(argv + [str(tmp_path)]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert message in captured.err
