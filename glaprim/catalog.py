from glaprim.primitives.guard_ring import guard_ring
from glaprim.primitives.mirror import mirror
from glaprim.primitives.mos_row import mos_row


def primitives():
    """Every primitive at the two sizes that sign-off and the tests build."""
    return [
        mos_row("sg13_hv_nmos", 2.0, 0.45, 4),
        mos_row("sg13_hv_pmos", 2.0, 0.4, 3),
        mos_row("sg13_lv_nmos", 1.0, 0.13, 2),
        mos_row("sg13_lv_pmos", 1.0, 0.13, 4),
        guard_ring(5.0, 4.0, "p", around=mos_row("sg13_hv_nmos", 1.0, 0.45, 1, ring=False)),
        guard_ring(7.0, 6.0, "n", around=mos_row("sg13_hv_pmos", 2.0, 0.4, 2, ring=False)),
        mirror("sg13_hv_nmos", 2.0, 1.0, 1, [4]),
        mirror("sg13_hv_pmos", 2.0, 0.8, 2, [3, 1]),
    ]


def cells():
    return primitives()
