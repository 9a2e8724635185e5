from glaprim import kit
from glaprim.cell import Cell, Port, Rect, snap
from glaprim.primitives.guard_ring import ring_width, well_margin
from glaprim.primitives.mos_row import mos_row
from glaprim.primitives.rows import ring_around
from glaprim.wiring import Router, level_of

TEMPLATE = "blocks/lvds_tx/lvds_shifter.spice.j2"
PORTS = ["din", "out", "out_b", "vdd", "vddl", "vss"]
WIRE = 0.3
TRACK_PITCH = 0.9
ROW_GAP = 1.6
GROUP_GAP = 4.0
CLEARANCE = 0.6
BRIDGE = 1.2
# the n-wells of vddl and vdd and the thick-oxide edges keep this far apart
WELL_GAP = 1.5

# rows of each group from left to right; the groups are the four rings
GROUPS = {
    "lv_n": ["inv_n", "pass_n", "pull_a", "pull_b"],
    "hv_n": ["cascode_a", "cascode_b", "out_n", "out_b_n"],
    "lv_p": ["inv_p", "pass_p"],
    "hv_p": ["latch_a", "latch_b", "out_p", "out_b_p"],
}
RING_NET = {"lv_n": "vss", "hv_n": "vss", "lv_p": "vddl", "hv_p": "vdd"}
# where along a row its stacks sit, as a share of its width, so the verticals of one row stay apart
SITES = {"G": 0.1, "D": 0.5, "S": 0.9}
NETS = ["din", "din_b", "din_d", "vddl", "vss", "stack_a", "stack_b", "latch_a", "latch_b", "out", "out_b", "vdd"]


def lvds_shifter(parameters):
    """Level shifter from din on vddl to complementary outputs on vdd, from the sizing."""
    devices = {d["name"]: d for d in parameters["shifter"]["devices"]}
    rows = {name: mos_row(d["device"], d["w"], d["l"], d["fingers"], ring=False) for name, d in devices.items()}
    cell = Cell("lvds_shifter", TEMPLATE, {"devices": [
        {**d, "row": rows[d["name"]].name} for d in parameters["shifter"]["devices"]]})
    ring = ring_width()
    placed = {}

    def place_group(group, x0, source_y):
        x = x0
        for name in GROUPS[group]:
            row = rows[name]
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
    contents["hv_n"] = place_group("hv_n", rings["lv_n"].x1 + GROUP_GAP + ring + CLEARANCE, 0.0)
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

    def drop(net, port, share):
        rect = port.rect
        near = rect.x0 + share * rect.width
        x, y = router.site(net, port, "metal3", near=near)
        track = tracks[net]
        router.line(net, "metal3", [(x, y), (x, track)], WIRE)
        # a vertical of the same net close by is joined to this one, so no notch or crowded via is left
        close = [(xb, yb) for xb, yb in reach[net] if abs(xb - x) < BRIDGE]
        if close:
            xb, yb = close[0]
            low = max(min(y, track), min(yb, track)) - WIRE / 2
            high = min(max(y, track), max(yb, track)) + WIRE / 2
            router.paint(net, "metal3", Rect(min(x, xb), low, max(x, xb), high))
        else:
            router.via(net, x, track, "metal3", "metal4")
        reach[net].append((x, y))

    for group, names in GROUPS.items():
        for name in names:
            device = devices[name]
            for terminal, net in (("G", device["gate"]), ("D", device["drain"]), ("S", device["source"])):
                if terminal == "S" and net == RING_NET[group]:
                    continue
                drop(net, placed[name].port(terminal), SITES[terminal])

    # rings to their nets, on the side that faces the channel
    for group, outer in rings.items():
        if group.endswith("_n"):
            side = Rect(outer.x0, outer.y1 - ring, outer.x1, outer.y1)
        else:
            side = Rect(outer.x0, outer.y0, outer.x1, outer.y0 + ring)
        net = RING_NET[group]
        drop(net, Port(net, "metal1", side), 0.5 if group.startswith("lv") else 0.1)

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
    cell.port_order = PORTS
    return cell
