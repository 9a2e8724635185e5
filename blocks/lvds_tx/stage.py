from glaprim import kit
from glaprim.cell import Cell, Rect, snap
from glaprim.primitives.guard_ring import ring_width, well_margin
from glaprim.primitives.mirror import mirror
from glaprim.primitives.mos_row import mos_row
from glaprim.primitives.rows import ring_around
from glaprim.route import via_row

TEMPLATE = "blocks/lvds_tx/lvds_stage.spice.j2"
TAIL_WIRE = 2.0
CLEARANCE = 0.6
KEEPOUT = 0.5
PORTS = ["outp", "outn", "gp_outp", "gp_outn", "gn_outp", "gn_outn",
         "ref_source", "ref_fixed", "ref_control", "tail_p", "tail_n", "vdd", "vss"]


def spans(x0, x1, keepouts, margin=KEEPOUT):
    """The parts of [x0, x1] left between keep-out intervals."""
    pieces = []
    start = x0
    for k0, k1 in sorted(keepouts):
        if k1 + margin <= start or k0 - margin >= x1:
            continue
        if k0 - margin - start >= 0.4:
            pieces.append((start, k0 - margin))
        start = max(start, k1 + margin)
    if x1 - start >= 0.4:
        pieces.append((start, x1))
    return pieces


def vertical(cell, layer, x, y0, y1, width=TAIL_WIRE):
    return cell.paint(layer, Rect(x - width / 2, min(y0, y1), x + width / 2, max(y0, y1)))


def stub_positions(x0, x1, count):
    """Centres of count wires spread evenly over [x0, x1]."""
    if count == 1:
        return [snap((x0 + x1) / 2)]
    step = (x1 - x0 - TAIL_WIRE) / (count - 1)
    return [snap(x0 + TAIL_WIRE / 2 + k * step) for k in range(count)]


def label(cell, name, layer, rect):
    cell.paint(layer, rect)
    cell.add_port(name, layer, rect)


def lvds_stage(parameters):
    """The H-bridge with its PMOS tail source and split NMOS tail sink, from the sizing's parameters."""
    def tail(part):
        values = parameters[part]
        return mirror(values["device"], values["w"], values["l"], values["reference_units"],
                      [values["output_units"]])

    def switch(part):
        values = parameters[part]
        return mos_row(values["device"], values["w"], values["l"], values["fingers"], ring=False)

    source, fixed, control = tail("source"), tail("sink_fixed"), tail("sink_control")
    switch_p, switch_n = switch("switch_p"), switch("switch_n")

    cell = Cell("lvds_stage", TEMPLATE, {
        "source": source.name, "fixed": fixed.name, "control": control.name,
        "switch_p": switch_p.name, "switch_n": switch_n.name})
    ring = ring_width()
    p_ring_margin = CLEARANCE + ring + kit.rule("TGO_a")
    n_ring_margin = CLEARANCE + ring + well_margin()
    gap = TAIL_WIRE + 2 * 0.6

    # tail source on top
    top = 0.0
    a = cell.place(source, "source", -source.bbox.center[0], top - source.bbox.y1)

    # pmos switches in a well on the tail node
    well_top = a.bbox.y0 - max(gap, kit.rule("NW_b1"))
    row_top = well_top - n_ring_margin
    pitch = switch_p.bbox.width + 1.0
    bp = [cell.place(switch_p, f"switch_p{k}", (k - 0.5) * pitch - switch_p.bbox.center[0],
                     row_top - switch_p.bbox.y1) for k in range(2)]
    b_content = bp[0].bbox.union(bp[1].bbox)
    b_ring = ring_around(cell, b_content, "p", True, "tail_p", CLEARANCE, with_port=False)
    b_well = b_ring.grown(well_margin())

    # nmos switches in a substrate ring
    c_top = b_well.y0 - 1.5 - p_ring_margin
    pitch = switch_n.bbox.width + 1.0
    cn = [cell.place(switch_n, f"switch_n{k}", (k - 0.5) * pitch - switch_n.bbox.center[0],
                     c_top - switch_n.bbox.y1) for k in range(2)]
    c_content = cn[0].bbox.union(cn[1].bbox)
    c_ring = ring_around(cell, c_content, "n", True, "vss", CLEARANCE, with_port=False)

    # sink parts side by side below
    d_top = c_ring.y0 - kit.rule("TGO_a") - gap
    d_width = fixed.bbox.width + 1.0 + control.bbox.width
    d_left = -d_width / 2
    dfix = cell.place(fixed, "fixed", d_left - fixed.bbox.x0, d_top - fixed.bbox.y1)
    dctl = cell.place(control, "control", d_left + fixed.bbox.width + 1.0 - control.bbox.x0,
                      d_top - control.bbox.y1)

    # outputs from the pmos drains to the nmos drains
    outputs = []
    for k, name in enumerate(("outp", "outn")):
        upper, lower = bp[k].port("D"), cn[k].port("D")
        x = snap(upper.rect.x1 - TAIL_WIRE / 2 - 0.3) if k == 0 else snap(upper.rect.x0 + TAIL_WIRE / 2 + 0.3)
        x = min(max(x, lower.rect.x0 + TAIL_WIRE / 2), lower.rect.x1 - TAIL_WIRE / 2)
        strap = vertical(cell, "metal3", x, upper.rect.y1 + 0.1, lower.rect.y0 - 0.1)
        for bar in (upper.rect, lower.rect):
            via_row(cell, x - TAIL_WIRE / 2 + 0.3, x + TAIL_WIRE / 2 - 0.3, bar.center[1], "metal2", "metal3")
        label(cell, name, "metal3", strap)
        outputs.append((strap.x0, strap.x1))

    # tail_p bus between the source and the switch well
    tail_p_y = snap((a.bbox.y0 + b_well.y1) / 2)
    o1 = a.port("O1").rect
    p_sources = [row.port("S").rect for row in bp]
    bus_x0 = min(r.x0 for r in p_sources)
    bus_x1 = max(r.x1 for r in p_sources)
    tail_p_bus = cell.paint("metal3", Rect(bus_x0, tail_p_y - TAIL_WIRE / 2, bus_x1, tail_p_y + TAIL_WIRE / 2))
    label(cell, "tail_p", "metal3", tail_p_bus)
    up_stubs = stub_positions(bus_x0, bus_x1, 4)
    for x in up_stubs:
        vertical(cell, "metal3", x, tail_p_y, o1.y1)
        via_row(cell, x - TAIL_WIRE / 2 + 0.3, x + TAIL_WIRE / 2 - 0.3, o1.center[1], "metal2", "metal3")
    for row, bar in zip(bp, p_sources):
        x = row.bbox.center[0]
        vertical(cell, "metal3", x, tail_p_y, bar.y0)
        for x0, x1 in spans(bar.x0 + 0.2, bar.x1 - 0.2, outputs):
            via_row(cell, x0, x1, bar.center[1], "metal1", "metal3")
    ring_top_side = Rect(b_ring.x0, b_ring.y1 - ring, b_ring.x1, b_ring.y1)
    cell.paint("metal3", Rect(bus_x0, ring_top_side.center[1] - 0.2, bus_x1, tail_p_y))
    via_row(cell, bus_x0 + 0.3, bus_x1 - 0.3, ring_top_side.center[1], "metal1", "metal3")

    # vdd over the source's source bar, clear of the tail_p stubs
    s_bar = a.port("S").rect
    keepouts = [(x - TAIL_WIRE / 2, x + TAIL_WIRE / 2) for x in up_stubs]
    for x0, x1 in spans(s_bar.x0 + 0.2, s_bar.x1 - 0.2, keepouts):
        via_row(cell, x0, x1, s_bar.center[1], "metal1", "metal4")
    vdd_bus = cell.paint("metal4", Rect(s_bar.x0, s_bar.center[1] - TAIL_WIRE / 2, s_bar.x1, s_bar.center[1] + TAIL_WIRE / 2))
    label(cell, "vdd", "metal4", vdd_bus)
    a_ring = a.port("B").rect
    x = s_bar.x0 + 0.5
    while x + 1.0 <= s_bar.x1:
        cell.paint("metal1", Rect(x, a_ring.y1 - 0.05, x + 1.0, s_bar.y0 + 0.05))
        x += 4.0

    # tail_n bus between the switch ring and the sink parts
    tail_n_y = snap((c_ring.y0 - kit.rule("TGO_a") + d_top) / 2)
    n_sources = [row.port("S").rect for row in cn]
    sink_bars = [dfix.port("O1").rect, dctl.port("O1").rect]
    bus_x0 = min(r.x0 for r in n_sources + sink_bars)
    bus_x1 = max(r.x1 for r in n_sources + sink_bars)
    tail_n_bus = cell.paint("metal3", Rect(bus_x0, tail_n_y - TAIL_WIRE / 2, bus_x1, tail_n_y + TAIL_WIRE / 2))
    label(cell, "tail_n", "metal3", tail_n_bus)
    for row, bar in zip(cn, n_sources):
        x = row.bbox.center[0]
        vertical(cell, "metal3", x, tail_n_y, bar.y1)
        via_row(cell, bar.x0 + 0.2, bar.x1 - 0.2, bar.center[1], "metal1", "metal3")
    for bar in sink_bars:
        for x in stub_positions(bar.x0, bar.x1, 2 if bar.width < 20 else 3):
            vertical(cell, "metal3", x, tail_n_y, bar.y0)
            via_row(cell, x - TAIL_WIRE / 2 + 0.3, x + TAIL_WIRE / 2 - 0.3, bar.center[1], "metal2", "metal3")

    # vss over the sink source bars and rings, and the switch ring tied down to them
    s_bars = [dfix.port("S").rect, dctl.port("S").rect]
    d_rings = [dfix.port("B").rect, dctl.port("B").rect]
    for bar, side in zip(s_bars, d_rings):
        via_row(cell, bar.x0 + 0.2, bar.x1 - 0.2, bar.center[1], "metal1", "metal3")
        via_row(cell, side.x0 + 0.3, side.x1 - 0.3, side.center[1], "metal1", "metal3")
    bus_top = max(r.y1 for r in s_bars)
    vss_bus = cell.paint("metal3", Rect(min(r.x0 for r in d_rings), min(min(r.y0 for r in d_rings), bus_top - TAIL_WIRE),
                                        max(r.x1 for r in d_rings), bus_top))
    label(cell, "vss", "metal3", vss_bus)
    c_bottom = c_ring.y0 + ring / 2
    for ring_cell in (dfix, dctl):
        top_side = ring_cell.bbox.y1 - kit.rule("TGO_a") - ring
        x0 = max(ring_cell.bbox.x0, c_ring.x0) + 1.0
        x1 = min(ring_cell.bbox.x1, c_ring.x1) - 1.0
        for x in (x0, x1 - 0.6):
            cell.paint("metal1", Rect(x, top_side, x + 0.6, c_bottom))

    # gates and references
    for name, row in (("gp_outp", bp[0]), ("gp_outn", bp[1]), ("gn_outp", cn[0]), ("gn_outn", cn[1])):
        label(cell, name, "metal1", row.port("G").rect)
    for name, part in (("ref_source", a), ("ref_fixed", dfix), ("ref_control", dctl)):
        label(cell, name, "metal2", part.port("R").rect)

    cell.port_order = PORTS
    return cell
