import math
import re
from dataclasses import dataclass

from glaprim import kit, magic
from glaprim.cell import Cell, ParameterError, Rect, snap
from glaprim.primitives.mirror import check_units, spread


def generator_minimum():
    """The smallest side that Magic's cap_cmim generator draws as asked (um).

    The generator quietly widens a smaller side to this value, so the layout
    would no longer match the netlist."""
    path = kit.pdk_root() / "libs.tech" / "magic" / f"{kit.KIT}-cap.tcl"
    defaults = re.search(r"proc sg13g2::cap_cmim_defaults \{\} \{(.*?)\n\}", path.read_text(), re.S)
    if not defaults:
        raise RuntimeError(f"{path} has no cap_cmim_defaults")
    sides = [float(re.search(rf"\b{key}\s+([\d.]+)", defaults.group(1)).group(1)) for key in ("wmin", "lmin")]
    return max(sides)


def extraction_halo():
    """How far Magic's extraction looks sideways for fringe capacitance (um)."""
    path = kit.pdk_root() / "libs.tech" / "magic" / f"{kit.KIT}-extract.tech"
    found = re.search(r"^\s*sidehalo\s+([\d.]+)", path.read_text(), re.M)
    if not found:
        raise RuntimeError(f"{path} gives no sidehalo")
    return float(found.group(1))


def unit_minimum():
    return max(kit.rule("Mim_a"), generator_minimum())


def check_unit(w, l):
    minimum = unit_minimum()
    for parameter, value in (("w", w), ("l", l)):
        if value < minimum - 1e-9:
            raise ParameterError(parameter, f"{value} um is under the kit's minimum MIM side of {minimum} um")
    if w * l < kit.rule("Mim_f") - 1e-9:
        raise ParameterError("l", f"a {w} by {l} um unit is under the kit's minimum MIM area of {kit.rule('Mim_f')} um2")


def check_groups(groups):
    if not groups:
        raise ParameterError("groups", "an array needs at least one group")
    for units in groups:
        check_units("groups", units)
    odd = [k for k, units in enumerate(groups) if units % 2]
    if len(odd) > 1:
        raise ParameterError("groups", f"{len(odd)} groups have an odd unit count, and only one of them "
                                       f"can hold the centre unit of a common-centroid grid")


def default_columns(total):
    """The smallest divisor of total that is at least its square root."""
    return next(c for c in range(math.ceil(math.sqrt(total) - 1e-9), total + 1) if total % c == 0)


def pattern(groups, columns):
    """Group index of every core position (column, row), point-symmetric about the grid's centre."""
    total = sum(groups)
    if int(columns) != columns or columns < 1 or total % columns:
        raise ParameterError("columns", f"{columns} columns do not divide {total} units into whole rows")
    rows = total // columns
    positions = [(c, r) for r in range(rows) for c in range(columns)]
    half = total // 2
    pairs = {k: units // 2 for k, units in enumerate(groups) if units // 2}
    grid = {}
    for index, group in enumerate(spread(pairs) if pairs else []):
        c, r = positions[index]
        grid[(c, r)] = group
        grid[(columns - 1 - c, rows - 1 - r)] = group
    if total % 2:
        grid[positions[half]] = next(k for k, units in enumerate(groups) if units % 2)
    return grid, rows


@dataclass
class Frame:
    """The shapes of one unit and of its wiring, relative to the unit's centre."""

    device: magic.Device
    mim: Rect
    plate: Rect
    bottom: Rect
    pad: float
    bus: float
    bus_pitch: float
    tie: float

    @classmethod
    def of(cls, w, l):
        device = magic.generate("cap_cmim", w=f"{w:g}", l=f"{l:g}")
        mim = None
        for rect in device.rects("mimcap") + device.rects("mimcapcontact"):
            mim = rect.union(mim)
        plate = device.rects("mimcapcontact")[0]
        bottom = device.rects("metal5")[0]
        pad = snap(kit.rule("TV2_a") + 2 * max(kit.rule("TV2_c"), kit.rule("TV2_d")))
        bus = max(kit.rule("TM2_a"), pad)
        tie = max(kit.rule("TM1_a"), kit.rule("TV1_a") + 2 * kit.rule("TV1_d"))
        return cls(device, mim, plate, bottom, pad, bus, snap(bus + kit.rule("TM2_b")), snap(tie))

    def bus_x(self, k):
        """Centre of a column's k-th top-plate bus, the first over the plate's right edge."""
        return snap(self.plate.x1 - self.pad / 2 - k * self.bus_pitch)

    def top_left(self, buses):
        """Left edge of a unit's TopMetal1 with the pad of its column's last bus."""
        return min(self.plate.x0, self.bus_x(buses - 1) - self.pad / 2)

    def tie_via(self):
        """The TopVia1 area of a dummy's tie, under its Metal5 plate's lower edge."""
        size = kit.rule("TV1_a") + 2 * kit.rule("TV1_c")
        return Rect(-size / 2, self.bottom.y0 - size, size / 2, self.bottom.y0)

    def tie_pad(self):
        via = self.tie_via()
        x, y = via.center
        return Rect(x - self.tie / 2, y - self.tie / 2, x + self.tie / 2, y + self.tie / 2)

    def top_half_height(self):
        return max(self.plate.y1, self.pad / 2)

    def minimum_pitch(self, buses):
        """The least unit pitch for columns of up to the given number of buses."""
        metal5 = self.bottom.width
        metal5_space = kit.rule("Mn_f") if metal5 > kit.rule("Mn_f_w") else kit.rule("Mn_e")
        left = self.top_left(buses)
        across = [
            self.plate.x1 - left + kit.rule("TM1_b"),
            self.mim.x1 - left + kit.rule("Mim_e"),
            self.mim.width + kit.rule("Mim_b"),
            metal5 + metal5_space,
        ]
        if buses:
            across.append(self.bus_x(0) - self.bus_x(buses - 1) + self.bus + kit.rule("TM2_b"))
            # where the left half's columns meet the mirrored right half's
            across.append(2 * (self.bus_x(0) + self.bus / 2) + kit.rule("TM2_b"))
        pad = self.tie_pad()
        down = [
            self.top_half_height() - pad.y0 + kit.rule("TM1_b"),
            self.mim.y1 - pad.y0 + kit.rule("Mim_e"),
            self.mim.height + kit.rule("Mim_b"),
            self.bottom.height + metal5_space,
        ]
        return snap(math.ceil(max(across + down) / 0.005 - 1e-6) * 0.005)


def mirror_map(grid, rows, columns):
    """The group that each group becomes in the pattern mirrored left to right, or None."""
    found = {}
    for (c, r), group in grid.items():
        if found.setdefault(group, grid[(columns - 1 - c, r)]) != grid[(columns - 1 - c, r)]:
            return None
    return found if len(set(found.values())) == len(found) else None


def layout_plan(groups, w, l, columns):
    """The pattern and each column's buses in order, the first over the plates.

    The right half's columns route to the right as mirror images of the left
    half's, and where the pattern maps groups onto each other in that mirror,
    their buses follow, so those groups see the same wiring to the bottom plate."""
    check_unit(w, l)
    check_groups(groups)
    columns = columns or default_columns(sum(groups))
    grid, rows = pattern(groups, columns)
    nets = {c: sorted({grid[(c, r)] for r in range(rows)}) for c in range(columns)}
    mapping = mirror_map(grid, rows, columns)
    for c in range(columns - columns // 2, columns):
        if mapping:
            nets[c] = [mapping[group] for group in nets[columns - 1 - c]]
    return grid, rows, columns, nets


def minimum_pitch(groups, w, l=None, columns=None):
    l = w if l is None else l
    _, _, _, nets = layout_plan(groups, w, l, columns)
    return Frame.of(w, l).minimum_pitch(max(len(n) for n in nets.values()))


def cap_array(groups, w, l=None, pitch=None, columns=None, name=None):
    """cap_cmim units of w by l um on a square grid of the given pitch, in a ring of dummy units.

    groups lists the units of each group (top plates T1, T2, ...), placed
    point-symmetric about the centre of a core of the given column count.
    Every bottom plate is on B, and so is every dummy's top plate."""
    l = w if l is None else l
    grid, rows, columns, nets = layout_plan(groups, w, l, columns)
    frame = Frame.of(w, l)
    least = frame.minimum_pitch(max(len(n) for n in nets.values()))
    pitch = least if pitch is None else pitch
    if pitch < least - 1e-9:
        raise ParameterError("pitch", f"{pitch} um is under the {least} um that the spacing rules allow for "
                                      f"{w:g} by {l:g} um units")
    pitch = snap(pitch)

    sizes = "_".join(str(units) for units in groups)
    name = name or f"cap_cmim_w{w:g}_l{l:g}_g{sizes}".replace(".", "p")
    ports = [f"T{k}" for k in range(1, len(groups) + 1)]
    units = []
    for r in range(rows + 2):
        for c in range(columns + 2):
            core = (c - 1, r - 1)
            units.append((c, r, ports[grid[core]] if core in grid else "B"))
    names = []
    for net in [n for _, _, n in units]:
        kind = "D" if net == "B" else "C"
        names.append(f"{kind}{sum(1 for n in names if n[0] == kind) + 1}")
    cell = Cell(name, "cap_array.spice.j2", {
        "w": w, "l": l, "ports": ports, "units": list(zip(names, [n for _, _, n in units]))})

    # units
    for index, (c, r, _) in enumerate(units, 1):
        cell.add_device(frame.device, f"c{index}", c * pitch, r * pitch)

    # bottom plates, joined down each column to a bar under the array
    pad = frame.tie_pad()
    bar_top = pad.y0
    bar = Rect(frame.bottom.x0, bar_top - frame.tie, (columns + 1) * pitch + frame.bottom.x1, bar_top)
    cell.paint("metal5", bar)
    for c in range(columns + 2):
        x = c * pitch
        top = (rows + 1) * pitch
        cell.paint("metal5", Rect(x - frame.tie / 2, bar.y0, x + frame.tie / 2, top))

    # dummy top plates to the bottom plate below them
    for c, r, net in units:
        if net != "B":
            continue
        x, y = c * pitch, r * pitch
        cell.paint("metal6", Rect(x - frame.tie / 2, y + pad.y0, x + frame.tie / 2, y + frame.plate.y1))
        cell.paint("via5", frame.tie_via().moved(x, y))

    # top-plate buses over each column, up to one joiner per group over the array
    # the joiners sit a whole extraction halo above the dummies, because the lowest would
    # otherwise see more of the bottom plate than the others and skew the groups' ratio
    joiner_base = snap((rows + 1) * pitch + max(frame.bottom.y1 + extraction_halo(),
                                                 frame.top_half_height() + kit.rule("TM1_b")))
    joiner_pitch = snap(frame.pad + kit.rule("TM1_b"))
    buses = []
    for c in range(columns):
        x0 = (c + 1) * pitch
        side = -1 if c >= columns - columns // 2 else 1
        for k, group in enumerate(nets[c]):
            buses.append((x0 + side * frame.bus_x(k), group, [(r + 1) * pitch for r in range(rows) if grid[(c, r)] == group],
                          x0))
    vias = []
    for group in range(len(groups)):
        xs = [x for x, g, _, _ in buses if g == group]
        y = joiner_base + group * joiner_pitch
        # the label goes on a tab beside the vias, because magic drops one that falls on a via
        tab = Rect(min(xs) - frame.pad / 2 - kit.rule("TM1_a"), y, min(xs) - frame.pad / 2, y + frame.pad)
        cell.paint("metal6", Rect(tab.x0, y, max(xs) + frame.pad / 2, y + frame.pad))
        cell.add_port(ports[group], "metal6", tab)
    for x, group, centres, centre in buses:
        y = joiner_base + group * joiner_pitch
        cell.paint("metal7", Rect(x - frame.bus / 2, pitch - frame.pad / 2, x + frame.bus / 2, y + frame.pad))
        vias.append(Rect(x - frame.pad / 2, y, x + frame.pad / 2, y + frame.pad))
        for yc in centres:
            cell.paint("metal6", Rect(min(x - frame.pad / 2, centre + frame.plate.x0), yc - frame.pad / 2,
                                      max(x + frame.pad / 2, centre + frame.plate.x1), yc + frame.pad / 2))
            vias.append(Rect(x - frame.pad / 2, yc - frame.pad / 2, x + frame.pad / 2, yc + frame.pad / 2))
    # a via painted before the metal around it would be painted over
    for via in vias:
        cell.paint("via6", via)

    cell.add_port("B", "metal5", bar)
    cell.port_order = ports + ["B"]
    return cell

