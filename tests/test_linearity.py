import pytest

from glaprim import sim
from glaprim.checks import linearity

GRID = [linearity.START + k * linearity.STEP for k in range(linearity.POINTS)]
MIDDLES = [t + linearity.STEP / 2 for t in GRID[:-1]]
HEADER = "temp-sweep v(xdut.vptat)"
SLOPE = 2e-3
FIGURES = ["linearity_pct", "endpoint_slope_mv_per_c", "worst_at_c"]


def write(path, temperatures, voltages, header=HEADER):
    lines = [header] + [f"{t:.9e} {v:.9e}" for t, v in zip(temperatures, voltages)]
    path.write_text("\n".join(lines) + "\n")
    return path


def measured(tmp_path, voltages, header=HEADER):
    return linearity.measure(linearity.read(write(tmp_path / "sweep.txt", GRID, voltages, header)))


def integrated(slopes, start=0.3):
    voltages = [start]
    for slope in slopes:
        voltages.append(voltages[-1] + slope * linearity.STEP)
    return voltages


def deviated(shares):
    """Local slopes of SLOPE times 1 + share at the steps whose middles are given.

    The other steps take up the opposite of the shares' sum evenly, so the
    end-point slope stays SLOPE."""
    rest = -sum(shares.values()) / (len(MIDDLES) - len(shares))
    return integrated([SLOPE * (1 + shares.get(middle, rest)) for middle in MIDDLES])


@pytest.mark.parametrize("header", [HEADER, "temp v(vptat)"])
def test_a_straight_line_is_zero(tmp_path, header):
    # values that %.9e writes exactly, to keep rounding out of the 1e-9 bound
    result = measured(tmp_path, [0.4 + 0.25e-3 * (t - linearity.START) for t in GRID], header)
    assert result.linearity_pct == pytest.approx(0, abs=1e-9)
    assert result.endpoint_slope == pytest.approx(0.25e-3, rel=1e-12)


def test_a_bend_at_40_c_against_the_hand_figure(tmp_path):
    s = SLOPE
    result = measured(tmp_path, integrated([s if middle < 40 else 1.1 * s for middle in MIDDLES]))
    # 80 C at s, then 85 C at 1.1 s
    endpoint = (80 * s + 85 * 1.1 * s) / 165
    hand = 100 * max(abs(s / endpoint - 1), abs(1.1 * s / endpoint - 1))
    assert hand == pytest.approx(100 * 8.5 / 173.5)
    assert result.endpoint_slope == pytest.approx(endpoint, rel=1e-7)
    assert result.linearity_pct == pytest.approx(hand, abs=1e-5)
    assert result.worst_at < 40


@pytest.mark.parametrize("c", [2e-6, -2e-6])
def test_a_quadratic_against_the_hand_figure(tmp_path, c):
    a, b = 0.5, 2e-3
    result = measured(tmp_path, [a + b * t + c * t ** 2 for t in GRID])
    # local slope b + 2 c m at the step middle m, end-point slope b + c (-40 + 125)
    endpoint = b + 85 * c
    # m - 42.5 is largest at both end steps (m = -37.5 and 122.5), so they tie
    hand = 100 * abs(2 * c * 80 / endpoint)
    assert result.endpoint_slope == pytest.approx(endpoint, rel=1e-7)
    assert result.linearity_pct == pytest.approx(hand, abs=1e-5)
    assert result.worst_at in (-37.5, 122.5)


@pytest.mark.parametrize("share", [1.01, 0.99])
def test_just_either_side_of_the_row(tmp_path, share):
    result = measured(tmp_path, deviated({2.5: share / 100}))
    assert result.linearity_pct == pytest.approx(share, abs=1e-5)
    assert (result.linearity_pct <= 1.0) == (share < 1)
    assert result.worst_at == 2.5


@pytest.mark.parametrize("shares, worst", [
    ({-27.5: 0.03, 102.5: -0.02}, -27.5),
    ({-27.5: 0.02, 102.5: -0.03}, 102.5),
])
def test_the_largest_deviation_in_both_orders(tmp_path, shares, worst):
    result = measured(tmp_path, deviated(shares))
    assert result.endpoint_slope == pytest.approx(SLOPE, rel=1e-7)
    assert result.linearity_pct == pytest.approx(3, abs=1e-5)
    assert result.deviation == pytest.approx(shares[worst], abs=1e-7)
    assert result.worst_at == worst


def test_figures_from_the_run_folder(tmp_path, monkeypatch, capsys):
    write(tmp_path / "sweep.txt", GRID, deviated({-27.5: 0.02, 102.5: -0.03}))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert linearity.main([]) == 0
    figures = sim.figures(capsys.readouterr().out, FIGURES)
    assert figures["linearity_pct"][0] == pytest.approx(3, abs=1e-4)
    assert figures["endpoint_slope_mv_per_c"][0] == pytest.approx(SLOPE * 1e3, abs=1e-6)
    assert figures["worst_at_c"][0] == 102.5


def test_no_folder_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert linearity.main([]) == 1
    output = capsys.readouterr()
    assert output.out == ""
    assert "SIGNOFF_DIR" in output.err


def bad(path, kind):
    header = HEADER.split()
    table = [[t, 0.4 + 1e-3 * (t - linearity.START)] for t in GRID]
    if kind == "33 points":
        table = [[linearity.START + k * 165 / 32, 0.4 + 5e-3 * k] for k in range(33)]
    elif kind == "stops at 120 C":
        table = table[:-1]
    elif kind == "10 C gap":
        del table[16]
    elif kind == "falling":
        table.reverse()
    elif kind == "repeated step":
        table = table[:10] + table[9:-1]
    elif kind == "extra column":
        header.append("v(xdut.vbe)")
        table = [row + [0.7] for row in table]
    elif kind == "no voltage":
        header, table = header[:1], [row[:1] for row in table]
    elif kind == "flat":
        table = [[t, 0.5] for t, _ in table]
    lines = [" ".join(header)] + [" ".join(f"{x:.9e}" for x in row) for row in table]
    if kind in ("nan", "abc"):
        lines[10] = f"{lines[10].split()[0]} {kind}"
    if kind == "empty":
        lines = []
    if kind != "missing":
        path.write_text("\n".join(lines) + "\n")
    return path


@pytest.mark.parametrize("kind, message", [
    ("missing", "no waveform file"),
    ("empty", "holds no waveform"),
    ("33 points", "sweep point 2 is at -34.84375 C, not -35 C"),
    ("stops at 120 C", "33 points up to 120 C"),
    ("10 C gap", "sweep point 17 is at 45 C, not 40 C"),
    ("falling", "does not rise"),
    ("repeated step", "does not rise from 5 to 5 C"),
    ("nan", "is nan"),
    ("abc", "is no number"),
    ("extra column", "not a temperature and one voltage"),
    ("no voltage", "not a temperature and one voltage"),
    ("flat", "no end-point slope"),
])
def test_bad_sweeps_fail_without_figures(tmp_path, capsys, kind, message):
    assert linearity.main([str(bad(tmp_path / "sweep.txt", kind))]) == 1
    output = capsys.readouterr()
    assert output.out == ""
    assert message in output.err
