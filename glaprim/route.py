import math

from glaprim import kit
from glaprim.cell import Rect, snap

LEVELS = ["metal1", "metal2", "metal3", "metal4", "metal5"]
CUTS = {"metal1": "via1", "metal2": "via2", "metal3": "via3", "metal4": "via4"}
PITCH = 0.60


def cut():
    """Magic's contact area of one via: the cut with its 5 nm border."""
    return snap(kit.rule("Vn_a") + 2 * kit.rule("Vn_c"))


def pad_halves():
    """Half heights of the pad on the lowest level and on the levels above.

    The lowest pad encloses the cut by Vn.c1 and stays within a 0.30 um bar,
    the others are square enough to meet the Metal2 and higher minimum area."""
    low = cut() / 2 + kit.rule("Vn_c1")
    high = max(low, math.sqrt(kit.rule("Mn_d")) / 2)
    return math.ceil(low / 0.005 - 1e-6) * 0.005, math.ceil(high / 0.005 - 1e-6) * 0.005


def levels(low, high):
    first, last = LEVELS.index(low), LEVELS.index(high)
    if last <= first:
        raise ValueError(f"a via stack runs upwards, not from {low} to {high}")
    return LEVELS[first:last + 1]


def via_row(cell, x0, x1, y, low, high, pitch=PITCH):
    """Cuts from low to high along a horizontal line, with a shared pad on every level."""
    count = max(1, int((x1 - x0) / pitch + 1e-6) + 1)
    span = (count - 1) * pitch
    start = snap((x0 + x1 - span) / 2)
    stack = levels(low, high)
    low_half, high_half = pad_halves()
    for metal in stack:
        half = low_half if metal == low else high_half
        cell.paint(metal, Rect(start - high_half, y - half, start + span + high_half, y + half))
    size = cut()
    for metal in stack[:-1]:
        for k in range(count):
            x = start + k * pitch
            cell.paint(CUTS[metal], Rect(x - size / 2, y - size / 2, x + size / 2, y + size / 2))


def top_via(cell, x, y):
    """A TopVia1 from Metal5 up to TopMetal1, with pads of TopMetal1's minimum width on both."""
    size = snap(kit.rule("TV1_a") + 2 * kit.rule("TV1_c"))
    half = snap(max(kit.rule("TM1_a"), kit.rule("TV1_a") + 2 * kit.rule("TV1_d")) / 2)
    pad = Rect(x - half, y - half, x + half, y + half)
    cell.paint("metal5", pad)
    cell.paint("metal6", pad)
    cell.paint("via5", Rect(x - size / 2, y - size / 2, x + size / 2, y + size / 2))
    return pad
