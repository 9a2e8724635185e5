from glaprim import kit
from glaprim.cell import Cell, Port, Rect, snap
from glaprim.primitives.guard_ring import ring_width, well_margin
from glaprim.primitives.mos_row import mos_row
from glaprim.primitives.rows import ring_around
from glaprim.wiring import Router, level_of

from blocks.lvds_tx.sizing import SHIFTER_STAGE

TEMPLATE = "blocks/lvds_tx/lvds_shifter.spice.j2"
PORTS = ["din", "out", "vdd", "vddl", "vss"]
WIRE = 0.3
TRACK_PITCH = 0.9
ROW_GAP = 1.6
GROUP_GAP = 4.0
CLEARANCE = 0.6
SAME_NET_GAP = 0.8
# the n-wells of vddl and vdd and the thick-oxide edges keep this far apart
WELL_GAP = 1.5


# output stage columns from left to right, each an nmos row under its pmos row
COLUMNS = [("sense_a_n", "sense_a_p"), ("set_n_sense", "set_p_sense"), ("set_n_settled", "set_p_settled"),
           ("out_n_set", "out_p_set"), ("out_n_reset", "out_p_reset"), ("reset_n", "reset_p"),
           ("sense_b_n", "sense_b_p"), ("watch_n", "watch_p"), ("slow_n", "slow_p"), ("settled_n", "settled_p")]


def stage_rows(channel):
    """Output stage rows of one channel in column order."""
    return [pair[0 if channel == "n" else 1] for pair in COLUMNS if pair[0 if channel == "n" else 1]]


STAGE_NAMES = {name for name, *_ in SHIFTER_STAGE}
# rows of each group from left to right; the groups are the four rings
GROUPS = {
    "lv_n": ["inv_n", "front_n", "pass_n", "pull_a", "pull_b"],
    "hv_n": ["cascode_a", "cascode_b", "bias_upper", "bias_lower", "bias_hold", *stage_rows("n")],
    "lv_p": ["inv_p", "front_p", "pass_p"],
    "hv_p": ["latch_a", "latch_b", "bias_source", *stage_rows("p")],
}
RING_NET = {"lv_n": "vss", "hv_n": "vss", "lv_p": "vddl", "hv_p": "vdd"}
# where along a row its stacks sit, as a share of its width, so the verticals of one row stay apart
SITES = {"G": 0.1, "D": 0.5, "S": 0.9}
# an output stage column has its two gate stacks in the middle, where they meet on one vertical
STAGE_SITES = {"G": 0.5, "D": 0.15, "S": 0.85}
# tracks from the nmos side up: nets of nmos rows alone lowest, and the rails in the middle, vdd under
# vss, so that the pass gate's rail gates reach them from either band without crossing
NETS = ["stack_a", "stack_b", "bias_mid", "set_pull", "out_pull", "din", "din_b", "din_d", "din_bd", "vddl", "bias",
        "latch_a", "latch_b", "sense_a", "sense_b", "watch", "slow", "vdd", "vss", "reset", "settled", "set", "out"]


def lvds_shifter(parameters):
    """Level shifter from din on vddl to complementary outputs on vdd, from the sizing."""
    devices = {d["name"]: d for d in parameters["shifter"]["devices"]}
    rows = {name: mos_row(d["device"], d["w"], d["l"], d["fingers"], ring=False) for name, d in devices.items()}
    cell = Cell("lvds_shifter", TEMPLATE, {"devices": [
        {**d, "row": rows[d["name"]].name} for d in parameters["shifter"]["devices"]]})
    ring = ring_width()
    placed = {}
    column = {}

    def place_group(group, x0, source_y):
        x = x0
        for name in GROUPS[group]:
            row = rows[name]
            x = max(x, column.get(name, x))
            dx = x - row.bbox.x0
            dy = source_y - row.port("S").rect.y0
            placed[name] = cell.place(row, name, dx, dy)
            x = placed[name].bbox.x1 + ROW_GAP
        content = None
        for name in GROUPS[group]:
            content = placed[name].bbox.union(content)
        return content

    # nmos groups on one source line, thin oxide at the left
    contents = {"lv_n": place_group("lv_n", 0.0, 0.0)}
    rings = {"lv_n": ring_around(cell, contents["lv_n"], "n", False, "vss", CLEARANCE, with_port=False)}
    # output stage rows in columns, the nmos under its pmos, so that a gate's two verticals meet on one track
    hv_x0 = rings["lv_n"].x1 + GROUP_GAP + ring + CLEARANCE
    core = [[n for n in GROUPS[g] if n not in STAGE_NAMES] for g in ("hv_n", "hv_p")]
    x = hv_x0 + max(sum(rows[n].bbox.width + ROW_GAP for n in names) for names in core)
    for pair in COLUMNS:
        names = [name for name in pair if name]
        width = max(rows[name].bbox.width for name in names)
        for name in names:
            column[name] = snap(x + (width - rows[name].bbox.width) / 2)
        x += width + ROW_GAP
    contents["hv_n"] = place_group("hv_n", hv_x0, 0.0)
    rings["hv_n"] = ring_around(cell, contents["hv_n"], "n", True, "vss", CLEARANCE, with_port=False)

    # channel of metal4 tracks, one a net, then the pmos groups
    n_top = max(r.y1 for r in (rings["lv_n"], rings["hv_n"]))
    channel_bottom = n_top + kit.rule("TGO_a") + 0.8
    tracks = {net: snap(channel_bottom + TRACK_PITCH * k) for k, net in enumerate(NETS)}
    well_bottom = max(max(tracks.values()) + 0.8, n_top + kit.rule("TGO_a") + WELL_GAP)
    p_source_y = snap(well_bottom + well_margin() + ring + CLEARANCE)
    contents["lv_p"] = place_group("lv_p", contents["lv_n"].x0, p_source_y)
    rings["lv_p"] = ring_around(cell, contents["lv_p"], "p", False, "vddl", CLEARANCE, with_port=False)
    hv_left = max(contents["hv_n"].x0, rings["lv_p"].x1 + 2 * well_margin() + kit.rule("NW_b1") + ring + CLEARANCE)
    contents["hv_p"] = place_group("hv_p", hv_left, p_source_y)
    rings["hv_p"] = ring_around(cell, contents["hv_p"], "p", True, "vdd", CLEARANCE, with_port=False)

    # sources on a ring's net straight down to its bottom side
    for group, names in GROUPS.items():
        for name in names:
            if devices[name]["source"] != RING_NET[group]:
                continue
            bar = placed[name].port("S").rect
            cell.paint("metal1", Rect(bar.x0, contents[group].y0 - CLEARANCE, bar.x1, bar.y0 + 0.05))

    router = Router(cell)
    for layer, rect in cell.shapes:
        for level in level_of(layer):
            router.below.setdefault(level, []).append(rect)

    # every other terminal up to its net's track
    reach = {net: [] for net in NETS}

    def fits(net, x, y, layer, track):
        # verticals of one net keep apart as well, so that no notch or crowded via is left between them
        for xb, yb in reach[net]:
            if abs(xb - x) < SAME_NET_GAP and (y - track) * (yb - track) > 0:
                return False
        if not router.stack_fits(net, x, y, layer, "metal3"):
            return False
        line = Rect(x - WIRE / 2, min(y, track) - WIRE / 2, x + WIRE / 2, max(y, track) + WIRE / 2)
        if router.clash(net, "metal3", line):
            return False
        for via_layer, rect in router.stack_shapes(x, track, "metal3", "metal4"):
            if any(router.clash(net, level, rect) for level in level_of(via_layer)):
                return False
        return True

    def drop(net, port, share):
        """A stack on the port near share of its width, and a Metal3 vertical from it to the net's track."""
        rect = port.rect
        track = tracks[net]
        y = snap(rect.center[1])
        preferred = rect.x0 + share * rect.width
        spots = [snap(rect.x0 + 0.2 + 0.05 * k) for k in range(int((rect.width - 0.4) / 0.05) + 1)]
        spots = spots or [snap(rect.center[0])]
        spots.sort(key=lambda x: abs(x - preferred))
        # straight on through the track from a vertical of the same net on its other side, where the port allows
        across = [xb for xb, yb in reach[net] if (y - track) * (yb - track) < 0 and rect.x0 + 0.2 <= xb <= rect.x1 - 0.2]
        spots = across + spots
        x = next((spot for spot in spots if fits(net, spot, y, port.layer, track)), None)
        if x is None:
            raise ValueError(f"no room on {port.name} ({port.layer}) at x {rect.x0:.2f} for a drop of {net}")
        router.stack(net, x, y, port.layer, "metal3")
        router.line(net, "metal3", [(x, y), (x, track)], WIRE)
        # a vertical of the same net that ends on the track from the other side close by is joined on Metal3
        close = [xb for xb, _ in reach[net] if abs(xb - x) < SAME_NET_GAP]
        if close:
            router.line(net, "metal3", [(close[0], track), (x, track)], WIRE)
        else:
            router.via(net, x, track, "metal3", "metal4")
        reach[net].append((x, y))

    for group, names in GROUPS.items():
        for name in names:
            device = devices[name]
            for terminal, net in (("G", device["gate"]), ("D", device["drain"]), ("S", device["source"])):
                if terminal == "S" and net == RING_NET[group]:
                    continue
                sites = STAGE_SITES if name in STAGE_NAMES else SITES
                drop(net, placed[name].port(terminal), sites[terminal])

    # rings to their nets, on the side that faces the channel
    for group, outer in rings.items():
        if group.endswith("_n"):
            side = Rect(outer.x0, outer.y1 - ring, outer.x1, outer.y1)
        else:
            side = Rect(outer.x0, outer.y0, outer.x1, outer.y0 + ring)
        net = RING_NET[group]
        taken = [x for points in reach.values() for x, _ in points]
        spots = [snap(side.x0 + 1.0 + 0.1 * k) for k in range(int((side.width - 2.0) / 0.1) + 1)]
        spot = max(spots, key=lambda x: min((abs(x - t) for t in taken), default=0.0))
        drop(net, Port(net, "metal1", side), (spot - side.x0) / side.width)

    # tracks, the ports on their left ends
    left = min(r.x0 for r in rings.values())
    right = max(r.x1 for r in rings.values())
    for net, y in tracks.items():
        xs = [x for x, _ in reach[net]]
        x0 = left if net in PORTS else min(xs)
        x1 = right if net in PORTS else max(xs)
        track = router.paint(net, "metal4", Rect(x0 - WIRE / 2, y - WIRE / 2, x1 + WIRE / 2, y + WIRE / 2))
        if net in PORTS:
            cell.add_port(net, "metal4", track)
        else:
            cell.add_probe(net, "metal4", track)
    cell.port_order = PORTS
    return cell
