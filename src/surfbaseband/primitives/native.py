# Native start-up device

import klayout.db as kdb

from surfbaseband.layout.cell import Cell
from surfbaseband.primitives.guard_ring import RING_MARGIN, RING_WIDTH, draw_ring
from surfbaseband.primitives.mos import mos
from surfbaseband.tech import sky130 as tech
from surfbaseband.tech.sky130 import nm

NATIVE = "nfet_03v3_nvt"


def native(w=2.0, l=0.5, name=None, kit=tech.KIT):
    """One nfet_03v3_nvt of a single finger in a ptap ring to VSS.

    The ring is an ordinary tap outside the thick-oxide mark, at least diff/tap.23 away from
    it, so the 3.3 V diffusion rules apply to the device alone.
    """
    tech.check_kit(kit)
    name = name or f"mos_native_w{w:g}_l{l:g}".replace(".", "p")
    unit = mos(NATIVE, w, l, 1, name=f"{name}_unit", kit=kit)
    cell = Cell(name, ["D", "G", "S", "VSS"])
    cell.place(unit, "M0", 0, 0, {"D": "D", "G": "G", "S": "S", "B": "VSS"})

    # ring hole around the unit and its marks
    margin = max(nm(RING_MARGIN), nm(tech.HVI_LV_DIFF_SPACING))
    hole = cell.bbox().enlarged(margin, margin)
    hole = kdb.Box(tech.snap(hole.left, up=False), tech.snap(hole.bottom, up=False),
                   tech.snap(hole.right), tech.snap(hole.top))
    draw_ring(cell, hole, "VSS", "ptap")

    # terminals on met1 pins inside the hole
    for port in ("D", "S"):
        box = cell.instance_boxes(cell.instances[0], port, tech.MET1)[0]
        cell.pin(tech.MET1, port, box)
    cell.pin(tech.MET1, "G", unit.gate_bar)
    side = nm(RING_WIDTH)
    cell.pin(tech.MET1, "VSS", kdb.Box(hole.left - side, hole.bottom, hole.left, hole.top))
    return cell
