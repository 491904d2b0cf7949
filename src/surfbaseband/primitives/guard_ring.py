# Guard ring

import klayout.db as kdb

from surfbaseband.layout.cell import Cell, CellError
from surfbaseband.primitives.mos import contact_row, mos
from surfbaseband.tech import sky130 as tech
from surfbaseband.tech.sky130 import nm

RING_WIDTH = 0.29  # licon with its end enclosure on both sides
RING_MARGIN = 0.3


def ring_sides(hole, width):
    """Four boxes that close a loop of the given width around the hole."""
    left, bottom, right, top = hole.left, hole.bottom, hole.right, hole.top
    return [
        kdb.Box(left - width, bottom - width, right + width, bottom),
        kdb.Box(left - width, top, right + width, top + width),
        kdb.Box(left - width, bottom, left, top),
        kdb.Box(right, bottom, right + width, top),
    ]


def draw_ring(cell, hole, net, kind="ptap"):
    """Draw a closed tap ring with li1 and met1 around the hole, all tagged with the net."""
    if hole.width() <= 0 or hole.height() <= 0:
        raise CellError(f"{cell.name}: a guard ring needs a hole, got {hole}")
    width = nm(RING_WIDTH)
    licon, mcon = nm(tech.LICON_SIZE), nm(tech.MCON_SIZE)
    sides = ring_sides(hole, width)
    for side in sides:
        cell.box(tech.TAP, side.left, side.bottom, side.right, side.top, net)
        cell.box(tech.LI1, side.left, side.bottom, side.right, side.top, net)
        cell.box(tech.MET1, side.left, side.bottom, side.right, side.top, net)

    # contacts along each side, kept out of the corners
    keep = nm(tech.TAP_LICON_ENCLOSURE_END)
    for index, side in enumerate(sides):
        horizontal = index < 2
        centre = (side.bottom + side.top) // 2 if horizontal else (side.left + side.right) // 2
        start = (hole.left if horizontal else hole.bottom) + keep
        stop = (hole.right if horizontal else hole.top) - keep
        for cut, size, spacing in ((tech.LICON, licon, nm(tech.LICON_SPACING)),
                                   (tech.MCON, mcon, nm(tech.MCON_SPACING))):
            for along in contact_row(start, stop, size, spacing):
                x, y = (along, centre) if horizontal else (centre, along)
                cell.box(cut, x - size // 2, y - size // 2, x + size // 2, y + size // 2)

    # implant and well
    outer = hole.enlarged(width, width)
    sdm = nm(tech.SDM_DIFF_ENCLOSURE)
    if kind == "ptap":
        implant = tech.PSDM
    elif kind == "ntap":
        implant = tech.NSDM
        well = nm(tech.NWELL_NTAP_ENCLOSURE)
        cell.box(tech.NWELL, outer.left - well, outer.bottom - well, outer.right + well,
                 outer.top + well)
    else:
        raise CellError(f"{cell.name}: unknown tap kind '{kind}'")
    for side in ring_sides(hole.enlarged(-sdm, -sdm), width + 2 * sdm):
        cell.box(implant, side.left, side.bottom, side.right, side.top)
    cell.ring_hole = hole
    return outer


def guard_ring(w=1.0, l=None, kind="ptap", name=None, kit=tech.KIT):
    """A guard ring around one transistor unit, the ring's own test cell.

    A ring alone holds no device for LVS to match, so the cell guards a single nfet_01v8_lvt
    (ptap ring to VSS) or pfet_01v8_lvt (ntap ring in nwell to VDD). The length defaults to
    the device's least.
    """
    tech.check_kit(kit)
    if kind not in ("ptap", "ntap"):
        raise CellError(f"unknown tap kind '{kind}'")
    device = "nfet_01v8_lvt" if kind == "ptap" else "pfet_01v8_lvt"
    supply = "VSS" if kind == "ptap" else "VDD"
    if l is None:
        l = tech.model(device)[2]
    name = name or f"guard_ring_{kind}_w{w:g}".replace(".", "p")
    unit = mos(device, w, l, 1, name=f"{name}_unit")
    cell = Cell(name, ["D", "G", "S", supply])
    cell.place(unit, "M0", 0, 0, {"D": "D", "G": "G", "S": "S", "B": supply})
    margin = nm(RING_MARGIN)
    hole = cell.bbox().enlarged(margin, margin)
    hole = kdb.Box(tech.snap(hole.left, up=False), tech.snap(hole.bottom, up=False),
                   tech.snap(hole.right), tech.snap(hole.top))
    draw_ring(cell, hole, supply, kind)

    # terminals brought out on met1 pins inside the hole
    for port in ("D", "S"):
        box = cell.instance_boxes(cell.instances[0], port, tech.MET1)[0]
        cell.pin(tech.MET1, port, box)
    cell.pin(tech.MET1, "G", unit.gate_bar)
    side = nm(RING_WIDTH)
    cell.pin(tech.MET1, supply, kdb.Box(hole.left - side, hole.bottom, hole.left, hole.top))
    return cell
