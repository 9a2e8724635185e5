from glaprim import kit
from glaprim.cell import Cell, ParameterError
from glaprim.primitives.rows import FingerRow, check_mos, drain_bar_room, ring_around


def common_centroid(units):
    """ABBA repeated along the row, for an even number of units of each device."""
    return "ABBA" * (units // 2)


def check_pattern(pattern, units):
    if len(pattern) != 2 * units or set(pattern) - {"A", "B"}:
        raise ParameterError("pattern", f"{pattern!r} must hold {units} A and {units} B, one letter a unit")
    first = [k for k, unit in enumerate(pattern) if unit == "A"]
    second = [k for k, unit in enumerate(pattern) if unit == "B"]
    if len(first) != len(second) or sum(first) != sum(second):
        raise ParameterError("pattern", f"{pattern!r} does not put the A and B units on one centroid")


def diffpair(device, w, l, units, pattern=None, name=None):
    """A differential pair in one common-centroid row with a dummy at each end.

    A unit is one drain strip with the two fingers beside it, so each device
    has 2 units fingers of width w. The devices share the source, and each
    drain and gate has a bar of its own."""
    check_mos(device, w, l, 1)
    if int(units) != units or units < 2 or units % 2:
        raise ParameterError("units", f"must be an even whole number of at least 2 for a common-centroid row, "
                                      f"not {units}")
    units = int(units)
    if drain_bar_room(w) < 2:
        raise ParameterError("w", f"{w} um per finger leaves no room for the two drain bars")
    pattern = pattern or common_centroid(units)
    check_pattern(pattern, units)

    info = kit.MOS_DEVICES[device]
    strips = ["S", "S"]
    gates = ["S"]
    for unit in pattern:
        strips += [f"D{unit}", "S"]
        gates += [f"G{unit}", f"G{unit}"]
    strips.append("S")
    gates.append("S")

    name = name or f"diffpair_{device[5:]}_w{w:g}_l{l:g}_u{units}".replace(".", "p")
    cell = Cell(name, "diffpair.spice.j2", {"device": device, "w": w, "l": l, "units": units})
    row = FingerRow(cell, device, w, l, strips, gates, "S", "m0", bar_order=["DA", "DB"])

    for net in ("DA", "DB"):
        cell.add_port(net, "metal2", row.bars[net])
    for net in ("GA", "GB"):
        cell.add_port(net, "metal2", row.gate_bars[net])
    cell.add_port("S", "metal1", row.source_bar)
    ring_around(cell, row.bbox, info["channel"], info["thick"], "B")
    cell.port_order = ["DA", "DB", "GA", "GB", "S", "B"]
    return cell
