from glaprim import kit
from glaprim.cell import Cell
from glaprim.primitives.rows import FingerRow, check_mos, ring_around


def mos_row(device, w, l, fingers, dummies=True, ring=True, name=None):
    """One transistor of several fingers in a row, in its tap ring.

    w is the width of one finger. With dummies, one finger at each end has its
    gate and both strips on the source. Without its ring the row's body is
    whatever well or substrate it is placed on."""
    check_mos(device, w, l, fingers)
    info = kit.MOS_DEVICES[device]
    name = name or f"row_{device[5:]}_w{w:g}_l{l:g}_f{fingers}{'' if ring else '_bare'}".replace(".", "p")
    strips = ["S" if i % 2 == 0 else "D" for i in range(fingers + 1)]
    gates = ["G"] * fingers
    dummy_drains = []
    if dummies:
        # with an odd count the right dummy sits between a drain and the outer source strip
        dummy_drains = ["S", strips[-1]]
        strips = ["S"] + strips + ["S"]
        gates = ["S"] + gates + ["S"]
    cell = Cell(name, "mos_row.spice.j2", {
        "device": device, "w": w, "l": l, "fingers": fingers, "dummy_drains": dummy_drains})
    row = FingerRow(cell, device, w, l, strips, gates, "S", "m0")
    cell.add_port("D", "metal2", row.bars["D"])
    cell.add_port("G", "metal1", row.gate_bar)
    cell.add_port("S", "metal1", row.source_bar)
    cell.port_order = ["D", "G", "S"]
    if ring:
        ring_around(cell, row.bbox, info["channel"], info["thick"], "B")
        cell.port_order.append("B")
    return cell
