import math

from glaprim import kit
from glaprim.cell import Rect, snap

LEVELS = ["metal1", "metal2", "metal3", "metal4", "metal5"]
CUTS = {"metal1": "via1", "metal2": "via2", "metal3": "via3", "metal4": "via4"}
PITCH = 0.60
# vertical straps to a channel's tracks
STRAP_PITCH = 1.0
STRAP_STEP = 0.25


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


def strap(cell, x, y_port, y_track, layer, width):
    """A Metal3 strap at x from a port on layer at y_port down or up to a Metal4 track at y_track."""
    if layer != "metal3":
        low, high = sorted((layer, "metal3"), key=LEVELS.index)
        via_row(cell, x, x, y_port, low, high)
    cell.paint("metal3", Rect(x - width / 2, min(y_port, y_track), x + width / 2, max(y_port, y_track)))
    via_row(cell, x, x, y_track, "metal3", "metal4")


def tracks_of(cell, spans, tracks, width, ports, inner):
    """A Metal4 track over the straps of each net, a port of the cell when the net is one of ports.

    inner(net, layer, rect) names the track of every other net."""
    for net, (x0, x1) in spans.items():
        track = cell.paint("metal4", Rect(x0 - 0.5, tracks[net] - width / 2, x1 + 0.5, tracks[net] + width / 2))
        if net in ports:
            cell.add_port(net, "metal4", track)
        else:
            inner(net, "metal4", track)


class Straps:
    """Vertical Metal3 straps from ports to their tracks, kept a pitch apart where they overlap."""

    def __init__(self):
        self.taken = []

    def free(self, x, y0, y1):
        for other, low, high in self.taken:
            if abs(other - x) < STRAP_PITCH - 1e-9 and low < y1 + STRAP_PITCH and y0 < high + STRAP_PITCH:
                return False
        return True

    def claim(self, rect, y_track, margin=0.4):
        """The x of a new strap on the port rect, nearest its centre."""
        centre = snap((rect.x0 + rect.x1) / 2)
        low, high = rect.x0 + margin, rect.x1 - margin
        if low > high:
            low = high = centre
        y0, y1 = min(rect.y0, y_track), max(rect.y1, y_track)
        candidates = sorted({snap(min(max(centre + sign * k * STRAP_STEP, low), high))
                             for k in range(int((high - low) / STRAP_STEP) + 2) for sign in (1, -1)},
                            key=lambda x: abs(x - centre))
        for x in candidates:
            if self.free(x, y0, y1):
                self.taken.append((x, y0, y1))
                return x
        raise RuntimeError(f"no room for a strap on {rect}")


class NetStraps(Straps):
    """Straps that may run onto a strap of their own net, at its very x or a pitch away."""

    def __init__(self):
        super().__init__()
        self.nets = []
        self.net = None

    def free(self, x, y0, y1):
        others = [held for held, net in zip(self.taken, self.nets) if net != self.net or held[0] != x]
        kept, self.taken = self.taken, others
        try:
            return super().free(x, y0, y1)
        finally:
            self.taken = kept

    def claim_for(self, net, rect, y_track):
        self.net = net
        x = self.claim(rect, y_track)
        self.nets.append(net)
        return x

    def reserve(self, net, x, y0, y1):
        self.taken.append((x, y0, y1))
        self.nets.append(net)
