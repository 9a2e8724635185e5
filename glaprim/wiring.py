from glaprim import kit
from glaprim.cell import Cell, Rect, snap
from glaprim.route import LEVELS, top_via, via_row

CUT_LEVELS = {"via1": ("metal1", "metal2"), "via2": ("metal2", "metal3"), "via3": ("metal3", "metal4"),
              "via4": ("metal4", "metal5"), "via5": ("metal5", "metal6"), "mimcapcontact": ("metal6",)}
ALL_LEVELS = LEVELS + ["metal6"]


def level_of(layer):
    """The metal levels that a Magic type occupies; contacts to diffusion and poly sit on Metal1."""
    if layer in ALL_LEVELS:
        return (layer,)
    if layer in CUT_LEVELS:
        return CUT_LEVELS[layer]
    if layer.endswith(("c", "cont")) and layer not in ("mimcap",):
        return ("metal1",)
    return ()


def spacing(level):
    """Least space between two nets on a level, from the kit's rules."""
    if level == "metal6":
        return kit.rule("TM1_b")
    return kit.rule("M1_b") if level == "metal1" else kit.rule("Mn_b")


def occupancy(cell, dx=0.0, dy=0.0, found=None):
    """Every rectangle of a cell and its subcells by metal level, in the parent's coordinates."""
    found = {} if found is None else found
    for layer, rect in cell.shapes:
        for level in level_of(layer):
            found.setdefault(level, []).append(rect.moved(dx, dy))
    for device in cell.devices:
        for layer, rects in device.layers.items():
            for level in level_of(layer):
                found.setdefault(level, []).extend(r.moved(dx, dy) for r in rects)
    for instance in cell.instances:
        occupancy(instance.cell, dx + instance.dx, dy + instance.dy, found)
    return found


def apart(a, b, gap):
    return a.x1 + gap <= b.x0 or b.x1 + gap <= a.x0 or a.y1 + gap <= b.y0 or b.y1 + gap <= a.y0


class Router:
    """Top-level wires by net, kept clear of the placed cells and of every other net.

    Placed cells must all be in place before the first wire, since their shapes are read once."""

    def __init__(self, cell):
        self.cell = cell
        self.below = occupancy(Cell("scratch", "", instances=list(cell.instances)))
        self.wires = {}

    def clash(self, net, level, rect, landing=False, joins=None):
        gap = spacing(level)
        if not landing:
            for other in self.below.get(level, []):
                if joins is not None and not apart(other, joins, 0.0):
                    continue
                if not apart(rect, other, gap):
                    return f"{net} on {level} at {rect} meets a placed cell's {other}"
        for (other_net, other_level), rects in self.wires.items():
            if other_net == net or other_level != level:
                continue
            for other in rects:
                if not apart(rect, other, gap):
                    return f"{net} on {level} at {rect} meets {other_net} at {other}"
        return None

    def paint(self, net, layer, rect, landing=False, joins=None):
        for level in level_of(layer):
            problem = self.clash(net, level, rect, landing in (True, level), joins)
            if problem:
                raise ValueError(problem)
        self.cell.paint(layer, rect)
        for level in level_of(layer):
            self.wires.setdefault((net, level), []).append(rect)
        return rect

    def stack_shapes(self, x, y, low, high, span=0.0):
        scratch = Cell("scratch", "")
        if high == "metal6":
            if low != "metal5":
                via_row(scratch, x - span / 2, x + span / 2, y, low, "metal5")
            top_via(scratch, x, y)
        else:
            via_row(scratch, x - span / 2, x + span / 2, y, low, high)
        return scratch.shapes

    def stack_fits(self, net, x, y, low, high, span=0.0):
        for layer, rect in self.stack_shapes(x, y, low, high, span):
            for level in level_of(layer):
                if self.clash(net, level, rect, landing=(level == low)):
                    return False
        return True

    def stack(self, net, x, y, low, high, span=0.0):
        """Vias from low to high at (x, y); the pad on low lands on a port."""
        for layer, rect in self.stack_shapes(x, y, low, high, span):
            self.paint(net, layer, rect, landing=low)
        return x, y

    def site(self, net, port, high, near=None, step=0.1):
        """A place on a port for a stack up to high, nearest to near along the port's long side."""
        rect = port.rect
        across = rect.width >= rect.height
        low, high_end = (rect.x0, rect.x1) if across else (rect.y0, rect.y1)
        margin = 0.2
        start, stop = low + margin, high_end - margin
        if start > stop:
            start = stop = (low + high_end) / 2
        target = (start + stop) / 2 if near is None else min(max(near, start), stop)
        count = int((stop - start) / step) + 1
        candidates = sorted({snap(start + k * step) for k in range(count)} | {snap(target)},
                            key=lambda value: abs(value - target))
        middle = snap(rect.center[1] if across else rect.center[0])
        for value in candidates:
            x, y = (value, middle) if across else (middle, value)
            if self.stack_fits(net, x, y, port.layer, high):
                return self.stack(net, x, y, port.layer, high)
        raise ValueError(f"no room for a stack from {port.name} ({port.layer}) up to {high}")

    def line(self, net, layer, points, width):
        """A Manhattan path through points, each corner squared off by half the width."""
        half = width / 2
        for (xa, ya), (xb, yb) in zip(points, points[1:]):
            if xa != xb and ya != yb:
                raise ValueError(f"{net}: a segment from {(xa, ya)} to {(xb, yb)} is not straight")
            self.paint(net, layer, Rect(min(xa, xb) - half, min(ya, yb) - half, max(xa, xb) + half, max(ya, yb) + half))

    def via(self, net, x, y, low, high):
        """A stack between two of the router's own wires, landing on no cell."""
        for layer, rect in self.stack_shapes(x, y, low, high):
            self.paint(net, layer, rect)
        return x, y

