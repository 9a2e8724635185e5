from glaprim import kit
from glaprim.cell import Cell, Rect, snap
from glaprim.primitives.guard_ring import ring_width, well_margin
from glaprim.primitives.mos_row import mos_row
from glaprim.primitives.rows import ring_around
from glaprim.route import via_row

TEMPLATE = "blocks/lvds_tx/lvds_predriver.spice.j2"
PORTS = ["din", "gp_outp", "gp_outn", "gn_outp", "gn_outn", "vdd", "vss"]
WIRE = 0.4
PITCH = 0.9
COLUMN_GAP = 1.0
TAB_RISE = 0.45
TRACK_PITCH = 0.8
TRACK = 0.3
CLEARANCE = 0.6
# the n-well keeps this much more than the thick-oxide margin from the p+ ring
WELL_GAP = 1.5


def vertical(cell, x, y0, y1, layer="metal3"):
    return cell.paint(layer, Rect(x - WIRE / 2, min(y0, y1), x + WIRE / 2, max(y0, y1)))


def gate_tab(cell, gate_bar, x):
    """A Metal1 tab up from a row's gate bar and across to x, with a stack up to Metal3 there."""
    y = snap(gate_bar.y1 + TAB_RISE)
    middle = snap(gate_bar.center[0])
    cell.paint("metal1", Rect(middle - 0.15, gate_bar.y0, middle + 0.15, y + 0.15))
    pad = cell.paint("metal1", Rect(min(x, middle) - 0.2, y - 0.15, max(x, middle) + 0.2, y + 0.15))
    via_row(cell, x, x, y, "metal1", "metal3")
    return y, pad.grown(0.05)


class Column:
    """One stage, its NMOS row below and its PMOS row above, each with its Metal3 verticals."""

    def __init__(self, stage):
        self.stage = stage
        self.kind = stage["kind"]
        self.rows = {c: mos_row(stage[c]["device"], stage[c]["w"], stage[c]["l"], stage[c]["fingers"],
                                ring=False) for c in ("n", "p")}
        self.row_width = max(r.bbox.width for r in self.rows.values())
        # a pass gate's two gate wires run left of its rows
        self.extra = 2 * PITCH + 0.3 if self.kind == "pass" else 0.0
        self.width = snap(self.row_width + self.extra)
        self.out_offset = min(r.port("D").rect.x1 - r.bbox.center[0] for r in self.rows.values()) - 0.3
        self.placed = {}
        self.tabs = {}
        self.pads = []

    def place(self, cell, channel, x0, source_y):
        row = self.rows[channel]
        centre = x0 + self.extra + self.row_width / 2
        dx = centre - row.bbox.center[0]
        dy = source_y - row.port("S").rect.y0
        instance = cell.place(row, f"{channel}_{self.stage['name']}", dx, dy)
        self.placed[channel] = instance
        self.x_out = snap(centre + self.out_offset)
        self.x_in = snap(self.x_out - PITCH)
        if self.kind == "pass":
            self.x_gate = {"n": snap(self.x_in - PITCH), "p": snap(self.x_in - 2 * PITCH)}
            y, pad = gate_tab(cell, instance.port("G").rect, self.x_gate[channel])
        else:
            y, pad = gate_tab(cell, instance.port("G").rect, self.x_in)
        self.tabs[channel] = y
        self.pads.append(pad)
        return instance


def lvds_predriver(parameters):
    """Thick-oxide inverters and a pass gate from din to the four switch gates, from the sizing."""
    stages = parameters["predriver"]["stages"]
    columns = [Column(stage) for stage in stages]
    cell = Cell("lvds_predriver", TEMPLATE, {"stages": [
        {"name": s["name"], "kind": s["kind"], "input": s["input"], "output": s["output"],
         "n_row": c.rows["n"].name, "p_row": c.rows["p"].name} for s, c in zip(stages, columns)]})
    ring = ring_width()

    # nmos rows on a common source line
    x = 0.0
    for column in columns:
        column.x0 = x
        column.place(cell, "n", x, 0.0)
        x += column.width + COLUMN_GAP
    n_content = None
    for column in columns:
        n_content = column.placed["n"].bbox.union(n_content)
        for pad in column.pads:
            n_content = pad.union(n_content)
    n_ring = ring_around(cell, n_content, "n", True, "vss", CLEARANCE)

    # channel for the stage-to-stage tracks
    nets = ["din", "din_b", "din_d", "drive_a", "drive_b"]
    channel_bottom = n_ring.y1 + kit.rule("TGO_a") + 0.5
    tracks = {net: snap(channel_bottom + TRACK_PITCH * k) for k, net in enumerate(nets)}
    well_bottom = max(tracks.values()) + 0.5
    well_bottom = max(well_bottom, n_ring.y1 + kit.rule("TGO_a") + WELL_GAP)
    p_source_y = snap(well_bottom + well_margin() + ring + CLEARANCE)

    # pmos rows
    p_content = None
    for column in columns:
        column.pads = []
        column.place(cell, "p", column.x0, p_source_y)
        p_content = column.placed["p"].bbox.union(p_content)
        for pad in column.pads:
            p_content = pad.union(p_content)
    p_ring = ring_around(cell, p_content, "p", True, "vdd", CLEARANCE)

    # sources to their rings
    for column in columns:
        if column.kind == "pass":
            continue
        bar = column.placed["n"].port("S").rect
        cell.paint("metal1", Rect(bar.x0, n_content.y0 - CLEARANCE, bar.x1, bar.y0 + 0.05))
        bar = column.placed["p"].port("S").rect
        cell.paint("metal1", Rect(bar.x0, p_content.y0 - CLEARANCE, bar.x1, bar.y0 + 0.05))

    # verticals
    ends = {}
    outputs = {}
    n_ring_bottom = n_ring.y0 + ring / 2
    p_ring_bottom = p_ring.y0 + ring / 2
    for column in columns:
        stage = column.stage
        n_drain = column.placed["n"].port("D").rect.center[1]
        p_drain = column.placed["p"].port("D").rect.center[1]
        output = vertical(cell, column.x_out, n_drain, p_drain)
        for y in (n_drain, p_drain):
            via_row(cell, column.x_out, column.x_out, y, "metal2", "metal3")
        ends.setdefault(stage["output"], []).append(column.x_out)
        outputs[stage["output"]] = output
        if column.kind == "pass":
            n_source = column.placed["n"].port("S").rect.center[1]
            p_source = column.placed["p"].port("S").rect.center[1]
            vertical(cell, column.x_in, n_source, p_source)
            for y in (n_source, p_source):
                via_row(cell, column.x_in, column.x_in, y, "metal1", "metal3")
            # the nmos gate up to the well ring, the pmos gate down to the substrate ring
            vertical(cell, column.x_gate["n"], column.tabs["n"], p_ring_bottom)
            via_row(cell, column.x_gate["n"], column.x_gate["n"], p_ring_bottom, "metal1", "metal3")
            vertical(cell, column.x_gate["p"], column.tabs["p"], n_ring_bottom)
            via_row(cell, column.x_gate["p"], column.x_gate["p"], n_ring_bottom, "metal1", "metal3")
        else:
            vertical(cell, column.x_in, column.tabs["n"], column.tabs["p"])
        ends.setdefault(stage["input"], []).append(column.x_in)

    # tracks between stages
    for net, y in tracks.items():
        xs = ends[net]
        left = n_ring.x0 if net == "din" else min(xs) - 0.25
        track = cell.paint("metal2", Rect(left, y - TRACK / 2, max(xs) + 0.25, y + TRACK / 2))
        for x in xs:
            via_row(cell, x, x, y, "metal2", "metal3")
        if net == "din":
            cell.add_port("din", "metal2", track)
        else:
            cell.add_probe(net, "metal2", track)

    for name in ("gp_outp", "gp_outn", "gn_outp", "gn_outn"):
        cell.add_port(name, "metal3", outputs[name])
    cell.port_order = PORTS
    return cell
