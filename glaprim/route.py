from glaprim.cell import Rect, snap

LEVELS = ["metal1", "metal2", "metal3", "metal4", "metal5"]
CUTS = {"metal1": "via1", "metal2": "via2", "metal3": "via3", "metal4": "via4"}
CUT = 0.20
PITCH = 0.60


def levels(low, high):
    first, last = LEVELS.index(low), LEVELS.index(high)
    if last <= first:
        raise ValueError(f"a via stack runs upwards, not from {low} to {high}")
    return LEVELS[first:last + 1]


def via_row(cell, x0, x1, y, low, high, pitch=PITCH):
    """Cuts from low to high along a horizontal line, with a shared pad on every level.

    The pad on low is 0.30 um tall so that it fits on a 0.30 um bar, and the
    pads above are 0.40 um tall to meet the Metal2 and higher minimum area."""
    count = max(1, int((x1 - x0) / pitch + 1e-6) + 1)
    span = (count - 1) * pitch
    start = snap((x0 + x1 - span) / 2)
    stack = levels(low, high)
    for metal in stack:
        half = 0.15 if metal == low else 0.20
        cell.paint(metal, Rect(start - 0.2, y - half, start + span + 0.2, y + half))
    for metal in stack[:-1]:
        for k in range(count):
            x = start + k * pitch
            cell.paint(CUTS[metal], Rect(x - CUT / 2, y - CUT / 2, x + CUT / 2, y + CUT / 2))

