from glaprim import kit
from glaprim.cell import Cell, ParameterError, Rect
from glaprim.primitives.rows import FingerRow, check_mos, drain_bar_room, ring_around, via


def spread(counts):
    """Order unit names so that each net's units are spread evenly along a row."""
    total = sum(counts.values())
    placed = {net: 0 for net in counts}
    order = []
    for position in range(total):
        # the net furthest behind its even share goes next; ties go to the first net
        net = max(counts, key=lambda n: counts[n] * (position + 1) / total - placed[n])
        placed[net] += 1
        order.append(net)
    return order


def check_units(parameter, value):
    if int(value) != value or value < 1:
        raise ParameterError(parameter, f"must be a whole number of units of at least 1, not {value}")


def mirror(device, w, l, reference_units, output_units, name=None):
    """A current mirror in one interdigitated row with a dummy at each end.

    A unit is one drain strip with the two fingers beside it, so a unit is 2 w
    wide. output_units lists the units of each output (O1, O2, ...), and the
    ratio of output k is output_units[k] / reference_units."""
    check_mos(device, w, l, 1)
    check_units("reference_units", reference_units)
    if isinstance(output_units, int):
        output_units = [output_units]
    if not output_units:
        raise ParameterError("output_units", "a mirror needs at least one output")
    for units in output_units:
        check_units("output_units", units)
    outputs = [f"O{k}" for k in range(1, len(output_units) + 1)]
    room = drain_bar_room(w)
    if len(outputs) + 1 > room:
        raise ParameterError(
            "output_units", f"{len(outputs)} outputs and the reference need {len(outputs) + 1} "
            f"drain bars, and {w} um fingers have room for {room}")

    info = kit.MOS_DEVICES[device]
    counts = {"R": reference_units, **dict(zip(outputs, output_units))}
    order = spread(counts)
    strips = ["S", "S"]
    gates = ["S"]
    for net in order:
        strips += [net, "S"]
        gates += ["G", "G"]
    strips.append("S")
    gates.append("S")

    ratio = "_".join(str(u) for u in output_units)
    name = name or f"mirror_{device[5:]}_w{w:g}_l{l:g}_r{reference_units}_o{ratio}".replace(".", "p")
    cell = Cell(name, "mirror.spice.j2", {
        "device": device, "w": w, "l": l, "reference_units": reference_units,
        "outputs": list(zip(outputs, output_units)), "order": order})
    row = FingerRow(cell, device, w, l, strips, gates, "S", "m0", bar_order=["R"] + outputs)

    # reference drain to the gate bar
    reference = row.bars["R"]
    gate = row.gate_bar
    x = row.patches[1].center[0]
    cell.paint("metal2", Rect(x - 0.15, reference.y0, x + 0.15, gate.y1))
    via(cell, x, gate.center[1])

    cell.add_port("R", "metal2", reference)
    for net in outputs:
        cell.add_port(net, "metal2", row.bars[net])
    cell.add_port("S", "metal1", row.source_bar)
    ring_around(cell, row.bbox, info["channel"], info["thick"], "B")
    cell.port_order = ["R", *outputs, "S", "B"]
    return cell
