import cmath
import math

import pytest

from glaprim import loop

from blocks.lvds_tx import cmfb_loop


def second_order(a0, p1, p2, frequencies):
    return [a0 / ((1 + 1j * f / p1) * (1 + 1j * f / p2)) for f in frequencies]


def sweep(start=1.0, stop=1e9, per_decade=200):
    count = int(math.log10(stop / start) * per_decade) + 1
    return [start * 10 ** (k / per_decade) for k in range(count)]


def exact_margin(a0, p1, p2):
    # bisection on |T| = 1 in log frequency
    low, high = math.log(p1), math.log(1e12)
    for _ in range(200):
        middle = (low + high) / 2
        f = math.exp(middle)
        if abs(a0 / ((1 + 1j * f / p1) * (1 + 1j * f / p2))) > 1:
            low = middle
        else:
            high = middle
    f = math.exp(low)
    return 180 - math.degrees(math.atan(f / p1) + math.atan(f / p2)), f


@pytest.mark.parametrize("a0, p1, p2", [(1000, 1e3, 1e6), (300, 1e3, 1e5), (1e4, 10, 2e5)])
def test_second_order_loop(a0, p1, p2):
    frequencies = sweep()
    found = loop.margin(frequencies, second_order(a0, p1, p2, frequencies))
    phase, crossover = exact_margin(a0, p1, p2)
    assert found.phase_deg == pytest.approx(phase, abs=0.2)
    assert found.crossover_hz == pytest.approx(crossover, rel=0.01)


def test_loop_that_never_crosses():
    frequencies = sweep(stop=1e4)
    with pytest.raises(ValueError, match="never falls"):
        loop.margin(frequencies, second_order(1000, 1e3, 1e6, frequencies))
    with pytest.raises(ValueError, match="not above 0 dB"):
        loop.margin(frequencies, second_order(0.5, 1e3, 1e6, frequencies))


def test_positive_feedback_is_refused():
    frequencies = sweep()
    with pytest.raises(ValueError, match="negative feedback"):
        loop.margin(frequencies, [-g for g in second_order(1000, 1e3, 1e6, frequencies)])


def two_crossings(first_phase, second_phase):
    # down to exactly 0 dB, up again and down to exactly 0 dB a second time
    magnitudes = [10, 1.0, 3, 1.0, 0.1]
    phases = [-5, first_phase, -100, second_phase, -170]
    return [m * cmath.exp(1j * math.radians(p)) for m, p in zip(magnitudes, phases)]


@pytest.mark.parametrize("first, second", [(-120, -150), (-150, -120)])
def test_least_margin_of_two_crossings_in_both_orders(first, second):
    frequencies = [1e3 * 10 ** k for k in range(5)]
    found = loop.margin(frequencies, two_crossings(first, second))
    assert found.phase_deg == pytest.approx(30)
    assert found.crossover_hz == pytest.approx(1e4 if first == -150 else 1e6)


def test_phase_unwraps_past_minus_180():
    gains = [cmath.exp(1j * math.radians(p)) for p in (0, -170, -190, -350, -370)]
    assert loop.unwrapped(gains) == pytest.approx([0, -170, -190, -350, -370])


def test_read_gain(tmp_path):
    path = tmp_path / "loop.txt"
    path.write_text(" 1.0e1 5.0 -1.0 \n 1.0e2 2.0 -3.0\n")
    frequencies, gains = loop.read_gain(path)
    assert frequencies == [10.0, 100.0]
    assert gains == [complex(5, -1), complex(2, -3)]


@pytest.mark.parametrize("text", [
    "",
    "1e1 5 -1\n",
    "1e1 5\n1e2 2\n",
    "1e1 5 -1\n1e2 abc -3\n",
    "1e1 5 -1\n1e2 nan -3\n",
    "1e2 5 -1\n1e1 2 -3\n",
])
def test_read_gain_garbled(tmp_path, text):
    path = tmp_path / "loop.txt"
    path.write_text(text)
    with pytest.raises(ValueError):
        loop.read_gain(path)


def test_read_gain_missing(tmp_path):
    with pytest.raises(FileNotFoundError):
        loop.read_gain(tmp_path / "none.txt")


NETLIST = """.subckt inner a b
r1 a b 1k
.ends
.subckt nokit_amp in out vdd
Xpair d out in ref t t nokit_pair
Xload d out 0 0 nokit_load
.ends
"""


def test_break_loop_moves_one_pin():
    broken, net = loop.break_loop(NETLIST, "nokit_amp", "Xpair", 3)
    assert net == "in"
    assert "Xpair d out loop_in ref t t nokit_pair" in broken
    body = broken.split(".subckt nokit_amp")[1].split(".ends")[0]
    assert "lbreak in loop_in 1e+06" in body and "cbreak loop_in loop_ac 0.001" in body
    assert "vbreak loop_ac 0 dc 0 ac 1" in body
    assert "r1 a b 1k" in broken


@pytest.mark.parametrize("subckt, instance, pin", [
    ("nokit_none", "Xpair", 3), ("nokit_amp", "Xnone", 3), ("nokit_amp", "Xpair", 7), ("nokit_amp", "Xpair", 0)])
def test_break_loop_refuses_what_is_not_there(subckt, instance, pin):
    with pytest.raises(ValueError):
        loop.break_loop(NETLIST, subckt, instance, pin)


def test_break_loop_without_ends():
    with pytest.raises(ValueError):
        loop.break_loop(".subckt nokit_amp a b\nXpair a b c nokit_pair\n", "nokit_amp", "Xpair", 1)


@pytest.mark.parametrize("margins", [(44.9, 45.0), (45.0, 44.9)])
def test_short_margins_in_both_orders(margins):
    rows = [{"phase_margin_deg": m} for m in margins]
    assert cmfb_loop.short(rows) == [{"phase_margin_deg": 44.9}]
    assert cmfb_loop.short([{"phase_margin_deg": 45.0}]) == []
    assert cmfb_loop.short([{"phase_margin_deg": float("nan")}]) != []


@pytest.mark.parametrize("vos", [1.199, 1.301])
def test_unregulated_operating_point_fails(vos):
    with pytest.raises(RuntimeError):
        cmfb_loop.regulated(vos)
    assert cmfb_loop.regulated(1.2) == 1.2 and cmfb_loop.regulated(1.3) == 1.3
