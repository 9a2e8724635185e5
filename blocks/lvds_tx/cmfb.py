from glaprim import kit, magic
from glaprim.cell import Cell, Rect, snap
from glaprim.primitives.diffpair import diffpair
from glaprim.primitives.guard_ring import ring_width
from glaprim.primitives.mirror import mirror
from glaprim.primitives.mos_row import mos_row
from glaprim.primitives.resistor_string import resistor_string
from glaprim.route import top_via, via_row

from blocks.lvds_tx.stage import label, spans

TEMPLATE = "blocks/lvds_tx/lvds_cmamp.spice.j2"
PORTS = ["outp", "outn", "vcm_ref", "ibias", "ref_control", "vdd", "vss"]
GAP = 2.5
WIRE = 0.6
BUS = 2.0


def strap_ring(cell, instance, x_positions, width=1.0):
    """Metal1 straps from a row's ring bottom up to its source bar, where both are one net."""
    ring = instance.port("B").rect
    bar = instance.port("S").rect
    for x in x_positions:
        cell.paint("metal1", Rect(x - width / 2, ring.y1 - 0.05, x + width / 2, bar.y0 + 0.05))


def drop(cell, x, upper, lower, low_upper="metal2", low_lower="metal2", layer="metal3"):
    """A vertical wire at x from one bar to another, with via stacks at both ends."""
    top = upper.center[1]
    bottom = lower.center[1]
    cell.paint(layer, Rect(x - WIRE / 2, min(top, bottom) - 0.3, x + WIRE / 2, max(top, bottom) + 0.3))
    for bar, low in ((upper, low_upper), (lower, low_lower)):
        if low != layer:
            via_row(cell, x, x, bar.center[1], low, layer)


def lvds_cmamp(parameters):
    """The common-mode amplifier from the sizing's cmfb parameters."""
    values = parameters["cmfb"]

    def mirror_of(part):
        p = values[part]
        return mirror(p["device"], p["w"], p["l"], p["reference_units"], [p["output_units"]])

    bias, load, output_mirror = mirror_of("bias"), mirror_of("load"), mirror_of("mirror")
    p = values["pair"]
    pair = diffpair(p["device"], p["w"], p["l"], p["units"])
    p = values["drive"]
    drive = mos_row(p["device"], p["w"], p["l"], p["fingers"])
    sense_values = values["sense"]
    sense = resistor_string(sense_values["width"], sense_values["length"], 2 * sense_values["segments"])
    degeneration = values["degeneration_segments"]
    segments = degeneration + values["zero_segments"]
    resistors = resistor_string(values["segment"]["width"], values["segment"]["length"], segments)
    side = values["cap"]["side"]
    cap_units = values["cap"]["units"]

    cell = Cell("lvds_cmamp", TEMPLATE, {
        "sense": sense.name, "sense_taps": sense_values["segments"], "bias": bias.name, "pair": pair.name,
        "load": load.name, "drive": drive.name, "mirror": output_mirror.name, "resistors": resistors.name,
        "degeneration": degeneration, "segments": segments, "cap_units": cap_units, "cap_side": side})

    # bias mirror on top
    width = max(bias.bbox.width, pair.bbox.width + GAP + output_mirror.bbox.width)
    b = cell.place(bias, "bias", -bias.bbox.x0, -bias.bbox.y1)

    # pair and output mirror
    level = b.bbox.y0 - GAP
    a = cell.place(pair, "pair", -pair.bbox.x0, level - pair.bbox.y1)
    m = cell.place(output_mirror, "mirror", width - output_mirror.bbox.x1, level - output_mirror.bbox.y1)

    # load and drive, bottoms aligned
    level = min(a.bbox.y0, m.bbox.y0) - GAP
    bottom = level - max(load.bbox.height, drive.bbox.height)
    d = cell.place(drive, "drive", m.bbox.center[0] - drive.bbox.center[0], bottom - drive.bbox.y0)
    lo = cell.place(load, "load", a.bbox.center[0] - load.bbox.center[0], bottom - load.bbox.y0)

    # sense string under the pair's gate bars, resistor string under the drive
    level = bottom - GAP
    gate_a = a.port("GA").rect
    s = cell.place(sense, "sense", gate_a.x0 + 2.0 - sense.bbox.x0, level - sense.bbox.y1)
    r = cell.place(resistors, "resistors", d.bbox.center[0] - resistors.bbox.center[0], level - resistors.bbox.y1)

    # compensation capacitors in a row at the bottom
    device = magic.generate("cap_cmim", w=f"{side:g}", l=f"{side:g}")
    plate = device.bbox
    pitch = snap(plate.width + 2.0)
    cap_top = min(s.bbox.y0, r.bbox.y0) - 4.0
    caps = []
    right = width - plate.x1
    for k in range(cap_units):
        caps.append(cell.add_device(device, f"c{k + 1}", right - (cap_units - 1 - k) * pitch, cap_top - plate.y1))
    bottom_plates = [c.rects("metal5")[0] for c in caps]
    cell.paint("metal5", Rect(bottom_plates[0].x0, bottom_plates[0].y0 + 4.0,
                              bottom_plates[-1].x1, bottom_plates[0].y1 - 4.0))

    # same-net straps of ring and source bar
    for instance in (b, a, m, lo):
        bar = instance.port("S").rect
        strap_ring(cell, instance, [bar.x0 + 1.0, bar.x1 - 1.0])

    # tail from the bias output to the pair source
    tail_bar = b.port("O1").rect
    source = a.port("S").rect
    tail_x = [snap(source.x0 + 4.0), snap(source.x1 - 4.0)]
    for x in tail_x:
        drop(cell, x, tail_bar, source, "metal2", "metal1")

    # pair drains to the load
    drain_a, drain_b = a.port("DA").rect, a.port("DB").rect
    load_r, load_o = lo.port("R").rect, lo.port("O1").rect
    diode_x = snap(drain_a.x0 + 2.0)
    ctrl_x = snap(drain_b.x1 - 2.0)
    drop(cell, diode_x, drain_a, load_r)
    drop(cell, ctrl_x, drain_b, load_o)

    # ctrl across to the drive gate and down to the capacitors
    gate = d.port("G").rect
    gate_x = snap(gate.x0 + 0.6)
    y = gate.center[1]
    cap_x = snap((s.bbox.x1 + r.bbox.x0) / 2)
    pad_y = snap(min(c.rects("metal5")[0].y1 for c in caps) + 2.5)
    cell.paint("metal3", Rect(ctrl_x - WIRE / 2, min(y, load_o.center[1]) - WIRE / 2, ctrl_x + WIRE / 2, load_o.center[1]))
    cell.paint("metal3", Rect(min(cap_x, ctrl_x) - WIRE / 2, y - WIRE / 2, gate_x + WIRE / 2, y + WIRE / 2))
    via_row(cell, gate_x, gate_x, y, "metal1", "metal3")
    cell.paint("metal3", Rect(cap_x - WIRE / 2, pad_y, cap_x + WIRE / 2, y + WIRE / 2))
    via_row(cell, cap_x, cap_x, pad_y, "metal3", "metal5")
    top_via(cell, cap_x, pad_y)
    top_plates = [c.rects("mimcapcontact")[0] for c in caps]
    strap = kit.rule("TM1_a")
    cell.paint("metal6", Rect(cap_x - strap / 2, top_plates[0].center[1], cap_x + strap / 2, pad_y + strap / 2))
    cell.paint("metal6", Rect(min(cap_x - strap / 2, top_plates[0].x0), top_plates[0].center[1] - strap / 2,
                              top_plates[-1].x1, top_plates[0].center[1] + strap / 2))

    # drive drain to the output mirror, source to the degeneration
    drain = d.port("D").rect
    mirror_r = m.port("R").rect
    drop(cell, snap(drain.x1 - 0.6), mirror_r, drain)
    taps = [r.port(f"T{k}").rect for k in range(segments + 1)]
    drop(cell, snap(taps[0].center[0]), d.port("S").rect, taps[0], "metal1", "metal1")

    # plate from the last tap to the bottom plates
    last = taps[-1]
    x = snap(last.center[0])
    via_row(cell, x, x, last.center[1], "metal1", "metal5")
    cell.paint("metal5", Rect(x - 0.5, bottom_plates[-1].y1 - 1.0, x + 0.5, last.center[1] + 0.2))

    # sense midpoint to the pair gate
    middle = s.port(f"T{sense_values['segments']}").rect
    drop(cell, snap(middle.center[0]), gate_a, middle, "metal2", "metal1")

    # vdd over the bias source bar and down to the output mirror
    ring = ring_width()
    keepouts = [(x - 0.5, x + 0.5) for x in tail_x]
    bar = b.port("S").rect
    for x0, x1 in spans(bar.x0 + 0.3, bar.x1 - 0.3, keepouts):
        via_row(cell, x0, x1, bar.center[1], "metal1", "metal4")
    vdd = Rect(bar.x0, bar.center[1] - BUS / 2, bar.x1, bar.center[1] + BUS / 2)
    label(cell, "vdd", "metal4", vdd)
    bar = m.port("S").rect
    x = snap(bar.x0 + 1.0)
    via_row(cell, x, x + 1.2, bar.center[1], "metal1", "metal4")
    cell.paint("metal4", Rect(x - 0.3, bar.center[1] - 0.3, x + 1.5, vdd.y1))

    # vss along the bottoms of the load and drive rings, down to the resistor rings
    rings = [lo.port("B").rect, d.port("B").rect]
    crossing = [snap(middle.center[0]), cap_x, snap(taps[0].center[0])]
    keepouts = [(x - 0.6, x + 0.6) for x in crossing]
    for side_rect in rings:
        for x0, x1 in spans(side_rect.x0 + 0.6, side_rect.x1 - 0.6, keepouts):
            via_row(cell, x0, x1, side_rect.center[1], "metal1", "metal4")
    y = rings[0].center[1]
    vss = Rect(rings[0].x0, y - BUS / 2, rings[1].x1, y + BUS / 2)
    label(cell, "vss", "metal4", vss)
    for instance in (s, r):
        side_rect = instance.port("B").rect
        x = snap(side_rect.x0 + 1.2)
        via_row(cell, x, x + 0.6, side_rect.center[1], "metal1", "metal4")
        cell.paint("metal4", Rect(x - 0.5, side_rect.center[1] - 0.3, x + 1.1, vss.y0 + 0.1))
    tie = taps[degeneration]
    ring_bottom = r.port("B").rect
    cell.paint("metal1", Rect(tie.x0, ring_bottom.y1 - 0.05, tie.x1, tie.y1))

    # pins on the primitives' own bars
    label(cell, "ibias", "metal2", b.port("R").rect)
    label(cell, "vcm_ref", "metal2", a.port("GB").rect)
    label(cell, "ref_control", "metal2", m.port("O1").rect)
    label(cell, "outp", "metal1", s.port("T0").rect)
    label(cell, "outn", "metal1", s.port(f"T{2 * sense_values['segments']}").rect)

    # inner nets for the level above to label
    inner = {"cm": s.port(f"T{sense_values['segments']}"), "tail": b.port("O1"), "diode": lo.port("R"),
             "ctrl": lo.port("O1"), "drive": m.port("R"), "degeneration": r.port("T0"), "plate": r.port(f"T{segments}")}
    for net, port in inner.items():
        cell.add_probe(net, port.layer, port.rect)
    cell.port_order = PORTS
    return cell
