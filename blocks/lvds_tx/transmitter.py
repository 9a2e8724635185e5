from glaprim.cell import Cell, Rect, snap
from glaprim.wiring import Router

from blocks.lvds_tx.cmfb import lvds_cmamp
from blocks.lvds_tx.predriver import lvds_predriver
from blocks.lvds_tx.reference import lvds_ref
from blocks.lvds_tx.shifter import lvds_shifter
from blocks.lvds_tx.stage import lvds_stage

TEMPLATE = "blocks/lvds_tx/lvds_tx.spice.j2"
PORTS = ["din", "vbg", "outp", "outn", "vdd", "vddl", "vss"]
CHANNEL = 14.0
BAND = 10.0
PREDRIVER_GAP = 6.0
SHIFTER_GAP = 4.0
WIRE = 0.6
OUTPUT = 2.0
SUPPLY = 1.0
TRUNK = 3.0

# tracks in stage coordinates, inside the span of the pre-driver's output straps
GATE_TRACKS = {"gp_outp": -18.5, "gp_outn": -20.8, "gn_outp": -23.1, "gn_outn": -25.6}
GATE_SITES = {"gp_outp": -10.0, "gp_outn": 10.0, "gn_outp": -7.0, "gn_outn": 7.0}
# predriver y = 0 sits this far under the stage top, so its straps span the gate tracks
PREDRIVER_DROP = 30.0
# tracks in the band between the reference chain and the row below it, from the top
BAND_TRACKS = ["vcm_ref", "ref_source", "ref_fixed", "ref_control", "ref_cmfb"]
BAND_PITCH = 1.6


def lvds_tx(parameters):
    """The transmitter from its five signed-off cells, wired on Metal4 to TopMetal1."""
    stage, predriver, shifter = lvds_stage(parameters), lvds_predriver(parameters), lvds_shifter(parameters)
    reference, cmamp = lvds_ref(parameters), lvds_cmamp(parameters)
    cell = Cell("lvds_tx", TEMPLATE, {})

    # amplifier at the left, stage right of the supply channel, tops aligned
    top = cmamp.bbox.height
    a = cell.place(cmamp, "cmamp", -cmamp.bbox.x0, top - cmamp.bbox.y1)
    channel_x0 = a.bbox.x1
    stage_left = channel_x0 + CHANNEL
    s = cell.place(stage, "stage", stage_left - stage.bbox.x0, top - stage.bbox.y1)
    stage_x, stage_y = s.dx, s.dy
    p = cell.place(predriver, "predriver", s.bbox.x1 + PREDRIVER_GAP - predriver.bbox.x0,
                   stage_y - PREDRIVER_DROP)
    # level shifter under the pre-driver, left sides aligned, clear of the stage
    h = cell.place(shifter, "shifter", p.bbox.x0 - shifter.bbox.x0, p.bbox.y0 - SHIFTER_GAP - shifter.bbox.y1)
    r = cell.place(reference, "ref", -reference.bbox.x0, top + BAND - reference.bbox.y0)
    router = Router(cell)
    bottom = a.bbox.y0

    # supply trunks in the channel
    vss_x = snap(channel_x0 + 4.8)
    vdd_x = snap(vss_x + TRUNK + 2.5)

    def tie(net, port, x_trunk, layer):
        rect = port.rect
        y = snap(rect.center[1])
        half = SUPPLY if rect.height >= 2 * SUPPLY else rect.height / 2
        x0, x1 = (rect.x1 - 0.1, x_trunk + TRUNK / 2) if x_trunk > rect.x1 else (x_trunk - TRUNK / 2, rect.x0 + 0.1)
        router.paint(net, layer, Rect(x0, y - half, x1, y + half), joins=rect)
        router.stack(net, x_trunk, y, layer, "metal6")

    tie("vdd", a.port("vdd"), vdd_x, "metal4")
    tie("vss", a.port("vss"), vss_x, "metal4")
    tie("vdd", s.port("vdd"), vdd_x, "metal4")
    tie("vss", s.port("vss"), vss_x, "metal3")
    for net, x in (("vdd", vdd_x), ("vss", vss_x)):
        y = snap(r.port(net).rect.center[1])
        router.stack(net, x, y, "metal4", "metal6")
        trunk = router.paint(net, "metal6", Rect(x - TRUNK / 2, bottom, x + TRUNK / 2, y + 0.8))
        router.paint(net, "metal6", Rect(trunk.x0, bottom, trunk.x1, bottom + 2.0))
        cell.add_port(net, "metal6", Rect(trunk.x0, bottom, trunk.x1, bottom + 2.0))

    # pre-driver supplies to the stage's buses
    for net in ("vdd", "vss"):
        x, y = router.site(net, p.port(net), "metal5", near=p.port(net).rect.x1)
        bus = s.port(net)
        bus_x, bus_y = snap(bus.rect.x1 - 1.0), snap(bus.rect.center[1])
        router.stack(net, bus_x, bus_y, bus.layer, "metal5")
        router.line(net, "metal5", [(x, y), (x, bus_y), (bus_x, bus_y)], SUPPLY)

    # outputs from the bridge down to the bottom edge
    outputs = {}
    for net in ("outp", "outn"):
        strap = s.port(net).rect
        x = snap(strap.center[0])
        for y in (strap.y0 + 0.4, strap.y0 + 1.1):
            router.stack(net, x, snap(y), "metal3", "metal5", span=strap.width - 0.6)
        router.paint(net, "metal5", Rect(strap.x0, bottom, strap.x1, strap.y0 + 1.3))
        cell.add_port(net, "metal5", Rect(strap.x0, bottom, strap.x1, bottom + 2.0))
        outputs[net] = x

    # sense string ends to the outputs, outp over outn
    ends = {net: router.site(net, a.port(net), "metal5") for net in ("outp", "outn")}
    rise = {"outp": 3.2, "outn": 0.0}
    turn = {"outp": snap(channel_x0 + 2.4), "outn": snap(channel_x0 + 1.2)}
    for net, (x, y) in ends.items():
        level = snap(y + rise[net])
        router.line(net, "metal5", [(x, y), (x, level), (turn[net], level)], WIRE)
        router.via(net, turn[net], level, "metal4", "metal5")
        router.line(net, "metal4", [(turn[net], level), (outputs[net], level)], WIRE)
        router.via(net, outputs[net], level, "metal4", "metal5")

    # switch gates from the pre-driver straps
    for net, track in GATE_TRACKS.items():
        y_track = snap(stage_y + track)
        x, y = router.site(net, s.port(net), "metal5", near=stage_x + GATE_SITES[net])
        router.line(net, "metal5", [(x, y), (x, y_track)], WIRE)
        router.via(net, x, y_track, "metal4", "metal5")
        strap = p.port(net).rect
        x_strap = snap(strap.center[0])
        router.stack(net, x_strap, y_track, "metal3", "metal4")
        router.line(net, "metal4", [(x, y_track), (x_strap, y_track)], WIRE)

    # shifter ground to the stage's bus from the left end of its track, its supply up to the pre-driver's ring
    track = h.port("vss").rect
    x, y = snap(track.x0 + 0.6), snap(track.center[1])
    router.stack("vss", x, y, "metal4", "metal5")
    bus = s.port("vss")
    bus_x, bus_y = snap(bus.rect.x1 - 1.0), snap(bus.rect.center[1])
    router.line("vss", "metal5", [(x, y), (x, bus_y), (bus_x, bus_y)], SUPPLY)
    track = h.port("vdd").rect
    ring = p.port("vdd").rect
    x, y = snap(min(track.x1, ring.x1) - 8.0), snap(track.center[1])
    router.stack("vdd", x, y, "metal4", "metal5")
    y_ring = snap(ring.center[1])
    router.line("vdd", "metal5", [(x, y), (x, y_ring)], SUPPLY)
    router.stack("vdd", x, y_ring, "metal1", "metal5")

    # shifter output up to the pre-driver's input track, through the gap between the two
    jog = snap(h.bbox.y1 + SHIFTER_GAP / 2)
    for net, source, target in (("shifted", "out", "din"),):
        track = p.port(target).rect
        x, y = router.site(net, p.port(target), "metal5", near=track.x1)
        lower = h.port(source).rect
        x_low = snap(min(max(x, lower.x0 + 4.0), lower.x1 - 1.0))
        y_low = snap(lower.center[1])
        router.line(net, "metal5", [(x, y), (x, jog), (x_low, jog), (x_low, y_low)], WIRE)
        router.stack(net, x_low, y_low, "metal4", "metal5")

    # din and vddl along their shifter tracks to the right edge
    right = max(r.bbox.x1, p.bbox.x1, h.bbox.x1)
    for net in ("din", "vddl"):
        track = h.port(net).rect
        wire = router.paint(net, "metal4", Rect(track.x1 - 0.1, track.y0, right, track.y1), joins=track)
        cell.add_port(net, "metal4", Rect(right - 2.0, wire.y0, right, wire.y1))

    # reference chain to the stage and the amplifier through the band
    band_top = r.bbox.y0
    levels = {net: snap(band_top - 1.1 - k * BAND_PITCH) for k, net in enumerate(BAND_TRACKS)}

    def through_band(net, upper, lower):
        (xu, yu), (xl, yl) = upper, lower
        level = levels[net]
        if xu == xl:
            router.line(net, "metal5", [(xu, yu), (xl, yl)], WIRE)
            return
        router.line(net, "metal5", [(xu, yu), (xu, level)], WIRE)
        router.via(net, xu, level, "metal4", "metal5")
        router.line(net, "metal4", [(xu, level), (xl, level)], WIRE)
        router.via(net, xl, level, "metal4", "metal5")
        router.line(net, "metal5", [(xl, level), (xl, yl)], WIRE)

    routes = [
        ("vcm_ref", r.port("vcm_ref"), a.port("vcm_ref"), None, a.port("vcm_ref").rect.x0 + 2.5),
        ("ref_source", r.port("ref_source"), s.port("ref_source"), None, s.port("ref_source").rect.center[0]),
        ("ref_fixed", r.port("ref_fixed"), s.port("ref_fixed"), 50.0, s.port("ref_fixed").rect.x0 + 3.6),
        ("ref_cmfb", r.port("ref_cmfb"), a.port("ibias"), None, None),
    ]
    for net, upper_port, lower_port, near_upper, near_lower in routes:
        upper = router.site(net, upper_port, "metal5", near=near_upper)
        lower = router.site(net, lower_port, "metal5", near=near_lower if near_lower is not None else upper[0])
        through_band(net, upper, lower)
    upper = router.site("ref_control", a.port("ref_control"), "metal5")
    lower = router.site("ref_control", s.port("ref_control"), "metal5", near=s.port("ref_control").rect.x0 + 3.0)
    through_band("ref_control", upper, lower)

    # vbg up to the top edge
    x, y = router.site("vbg", r.port("vbg"), "metal5")
    edge = r.bbox.y1
    router.line("vbg", "metal5", [(x, y), (x, edge - WIRE / 2)], WIRE)
    cell.add_port("vbg", "metal5", Rect(x - WIRE / 2, edge - 2.0, x + WIRE / 2, edge))

    cell.port_order = PORTS
    cell.label_inner_nets()
    return cell
