# Mixer switch quad

import klayout.db as kdb

from surfbaseband.layout.cell import Cell, CellError
from surfbaseband.primitives.guard_ring import draw_ring
from surfbaseband.primitives.mos import mos
from surfbaseband.tech import sky130 as tech
from surfbaseband.tech.sky130 import nm

PORTS = ["RFP", "RFN", "LOP", "LON", "BBP", "BBN", "VSS"]

# switch: drain, gate, source
SWITCHES = {
    "A": ("RFP", "LOP", "BBP"),
    "B": ("RFN", "LOP", "BBN"),
    "C": ("RFP", "LON", "BBN"),
    "D": ("RFN", "LON", "BBP"),
}

# each switch sits on a diagonal, point-symmetric about the array's centre
ROWS = [["A", "B", "C", "D"], ["D", "C", "B", "A"]]

UNIT_GAP = 0.36
RAIL_WIDTH = 0.3
STRAP_WIDTH = 0.33
RING_MARGIN = 0.3

SOURCE_DRAIN_RAILS = ["RFP", "RFN", "BBP", "BBN"]
STRAP_NETS = ["RFP", "RFN", "LOP", "LON", "BBP", "BBN"]


def switch_quad(w=10.0, l=0.15, nf=2, name=None, kit=tech.KIT):
    """Four nfet_01v8_lvt switches of width w each, in cross-coupled common centroid.

    Every switch is two units of w/2 on the diagonals of a 2 x 4 array, with a dummy at each
    row end and a ptap guard ring to VSS around the whole.
    """
    tech.check_kit(kit)
    if w <= 0:
        raise CellError(f"switch_quad: switch width must be positive, got {w}")
    name = name or f"switch_quad_w{w:g}".replace(".", "p")
    unit = mos("nfet_01v8_lvt", w / 2, l, nf, name=f"{name}_unit")
    cell = Cell(name, list(PORTS))

    # unit geometry in its own coordinates
    unit_w = unit.diff.width()
    pitch = unit_w + nm(UNIT_GAP)
    m1_columns = [box for net in ("S", "D") for box in unit.net_boxes(net, tech.MET1)]
    column_top = max(box.top for box in m1_columns)
    column_bottom = min(box.bottom for box in m1_columns)
    rail, rail_space = nm(RAIL_WIDTH), nm(tech.MET2_SPACING)
    via1 = nm(tech.VIA1_SIZE)
    via_margin = nm(tech.MET1_VIA1_ENCLOSURE_END) - (rail - via1) // 2
    rail_tops = [column_top - via_margin - index * (rail + rail_space) for index in range(4)]
    band_bottom = rail_tops[-1] - rail - via_margin
    gate_y = unit.gate_y
    gate_rails = {"LOP": gate_y, "LON": gate_y + rail + rail_space}

    # place units, row 1 mirrored so that its gates face down
    low = min(column_bottom, band_bottom)
    poly_clear = 2 * nm(tech.POLY_GATE_EXTENSION) + nm(tech.POLY_SPACING)
    row_offset = tech.snap(max(poly_clear, nm(tech.MET1_SPACING) - 2 * low))
    placed = []
    for row, order in enumerate(ROWS):
        mirror = row == 1
        y = -row_offset if mirror else 0
        line = ["dummy"] + order + ["dummy"]
        for column, switch in enumerate(line):
            x = column * pitch
            if switch == "dummy":
                nets = {"D": "VSS", "G": "VSS", "S": "VSS", "B": "VSS"}
                label = f"dummy_r{row}_{'l' if column == 0 else 'r'}"
                instance = cell.place(unit, label, x, y, nets, mirror)
            else:
                drain, gate, source = SWITCHES[switch]
                nets = {"D": drain, "G": gate, "S": source, "B": "VSS"}
                instance = cell.place(unit, f"{switch}{row}", x, y, nets, mirror, unit=switch)
            placed.append((row, switch, instance))

    def flip(row, value):
        return -row_offset - value if row == 1 else value

    def span(row, low, high):
        return (min(flip(row, low), flip(row, high)), max(flip(row, low), flip(row, high)))

    # straps over the middle of the array
    strap, strap_space = nm(STRAP_WIDTH), nm(tech.MET3_SPACING)
    array_left, array_right = pitch, 5 * pitch - nm(UNIT_GAP)
    straps_w = len(STRAP_NETS) * strap + (len(STRAP_NETS) - 1) * strap_space
    first = tech.snap((array_left + array_right - straps_w) // 2, up=False)
    strap_x = {net: first + index * (strap + strap_space) for index, net in enumerate(STRAP_NETS)}
    enclosure = nm(tech.MET2_VIA2_ENCLOSURE_END)
    rail_left = min(array_left, first) - enclosure
    rail_right = max(array_right, first + straps_w) + enclosure

    # source and drain rails, columns stretched down over them
    rail_y = {}
    for row in (0, 1):
        for index, net in enumerate(SOURCE_DRAIN_RAILS):
            bottom, top = span(row, rail_tops[index] - rail, rail_tops[index])
            cell.box(tech.MET2, rail_left, bottom, rail_right, top, net)
            rail_y[(row, net)] = (bottom + top) // 2
        for net, centre in gate_rails.items():
            bottom, top = span(row, centre - rail // 2, centre + rail // 2)
            cell.box(tech.MET2, rail_left, bottom, rail_right, top, net)
            rail_y[(row, net)] = (bottom + top) // 2

    via_half = via1 // 2
    for row, switch, instance in placed:
        x0 = instance.trans.disp.x
        if switch == "dummy":
            continue
        drain, gate, source = SWITCHES[switch]
        for x, port in unit.columns:
            net = drain if port == "D" else source
            if band_bottom < column_bottom:
                bottom, top = span(row, band_bottom, column_bottom + 10)
                half = (m1_columns[0].width()) // 2
                cell.box(tech.MET1, x0 + x - half, bottom, x0 + x + half, top, net)
            y = rail_y[(row, net)]
            cell.box(tech.VIA1, x0 + x - via_half, y - via_half, x0 + x + via_half, y + via_half)
        bar = unit.gate_bar
        centre = x0 + (bar.left + bar.right) // 2
        y = rail_y[(row, gate)]
        if gate == "LON":
            stub = nm(tech.VIA1_SIZE) // 2 + nm(tech.MET1_VIA1_ENCLOSURE)
            reach = gate_rails["LON"] + via_half + nm(tech.MET1_VIA1_ENCLOSURE_END)
            bottom, top = span(row, gate_y, reach)
            cell.box(tech.MET1, centre - stub, bottom, centre + stub, top, gate)
        cell.box(tech.VIA1, centre - via_half, y - via_half, centre + via_half, y + via_half)

    # straps join the two rows' rails
    via2 = nm(tech.VIA2_SIZE)
    strap_end = via2 // 2 + nm(tech.MET3_VIA2_ENCLOSURE)
    for net, x in strap_x.items():
        top_y, bottom_y = rail_y[(0, net)], rail_y[(1, net)]
        box = cell.box(tech.MET3, x, bottom_y - strap_end, x + strap, top_y + strap_end, net)
        centre = x + strap // 2
        for y in (top_y, bottom_y):
            cell.box(tech.VIA2, centre - via2 // 2, y - via2 // 2, centre + via2 // 2, y + via2 // 2)
        cell.pin(tech.MET3, net, kdb.Box(x, (bottom_y + top_y) // 2 - strap // 2, x + strap,
                                         (bottom_y + top_y) // 2 + strap // 2))

    # implants merged over the whole array
    for layer in (tech.NSDM, tech.LVTN):
        extent = cell.bbox([layer])
        cell.box(layer, extent.left, extent.bottom, extent.right, extent.top)

    # guard ring, and the dummies tied to it on met1
    inner = cell.bbox()
    margin = nm(RING_MARGIN)
    hole = inner.enlarged(margin, margin)
    hole = kdb.Box(tech.snap(hole.left, up=False), tech.snap(hole.bottom, up=False),
                   tech.snap(hole.right), tech.snap(hole.top))
    draw_ring(cell, hole, "VSS", "ptap")
    for row, switch, instance in placed:
        if switch != "dummy":
            continue
        x0 = instance.trans.disp.x
        extent = unit.bbox([tech.MET1])
        bottom, top = span(row, min(extent.bottom, band_bottom), extent.top)
        column_half = m1_columns[0].width() // 2
        if x0 == 0:
            left, right = hole.left, x0 + unit.columns[-1][0] + column_half
        else:
            left, right = x0 + unit.columns[0][0] - column_half, hole.right
        cell.box(tech.MET1, left, bottom, right, top, "VSS")
    ring = cell.bbox([tech.MET1])
    cell.pin(tech.MET1, "VSS", kdb.Box(ring.left, ring.bottom, ring.left + nm(0.29), ring.top))
    cell.unit = unit
    return cell
