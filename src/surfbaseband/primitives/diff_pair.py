# Differential pair

import klayout.db as kdb

from surfbaseband.layout.cell import Cell, CellError
from surfbaseband.primitives.guard_ring import draw_ring
from surfbaseband.primitives.mos import mos
from surfbaseband.tech import sky130 as tech
from surfbaseband.tech.sky130 import nm

UNIT_GAP = 0.36
RAIL_WIDTH = 0.3
RING_MARGIN = 0.3

# transistor: drain, gate
SIDES = {"A": ("D1", "G1"), "B": ("D2", "G2")}
ORDER = ["A", "B", "B", "A"]

# ring kind and net for each device polarity
RINGS = {"nfet": ("ptap", "VSS"), "pfet": ("ntap", "B")}


def polarity(kind):
    """Short letter of a device kind, n or p, after checking that the PDK has it."""
    tech.model(kind)
    return kind[0]


def unit_row(cell, unit, dummy, slots, column_nets, gate_nets, ring_kind, ring_net):
    """Place units in one row between two dummies, wire them on met2 rails, and ring them.

    Each slot is (instance name, device, nets of D, G and S). The source and drain rails run
    over the top of the columns in the order of column_nets, and the gate rails above the
    gate bars in the order of gate_nets. A gate rail whose net is also the first column rail
    is drawn as one plate with it.
    """
    unit_w, dummy_w = unit.diff.width(), dummy.diff.width()
    if dummy.gate_y != unit.gate_y or dummy.diff.height() != unit.diff.height():
        raise CellError(f"{cell.name}: dummy and unit differ in finger width")
    gap = nm(UNIT_GAP)

    # place dummies and units left to right
    dummy_nets = {"D": ring_net, "G": ring_net, "S": ring_net, "B": ring_net}
    dummies = [cell.place(dummy, "dummy_l", 0, 0, dummy_nets)]
    placed = []
    x = dummy_w + gap
    for name, device, nets in slots:
        terminals = dict(nets, B=ring_net)
        placed.append((cell.place(unit, name, x, 0, terminals, unit=device), terminals))
        x += unit_w + gap
    dummies.append(cell.place(dummy, "dummy_r", x, 0, dummy_nets))

    # stack the rails down from the gate bar
    rail, space = nm(RAIL_WIDTH), nm(tech.MET2_SPACING)
    pitch = rail + space
    via1 = nm(tech.VIA1_SIZE)
    via_half = via1 // 2
    columns = [box for net in ("S", "D") for box in unit.net_boxes(net, tech.MET1)]
    column_top = max(box.top for box in columns)
    column_bottom = min(box.bottom for box in columns)
    column_half = columns[0].width() // 2
    via_margin = nm(tech.MET1_VIA1_ENCLOSURE_END) - (rail - via1) // 2
    gate_y = unit.gate_y
    merged = gate_nets[0] == column_nets[0]
    first_top = column_top - via_margin
    if not merged:
        first_top = min(first_top, gate_y - rail // 2 - space)
    column_y = {net: first_top - rail // 2 - index * pitch for index, net in enumerate(column_nets)}
    gate_rail_y = {net: gate_y + index * pitch for index, net in enumerate(gate_nets)}
    band_bottom = first_top - len(column_nets) * pitch + space - via_margin

    # stretch the columns down over their rails
    vias = []
    for instance, terminals in placed:
        x0 = instance.trans.disp.x
        for x, port in unit.columns:
            net = terminals[port]
            if band_bottom < column_bottom:
                cell.box(tech.MET1, x0 + x - column_half, band_bottom, x0 + x + column_half,
                         column_bottom + column_half, net)
            vias.append((x0 + x, column_y[net], net))

    # reach each gate rail, with a met1 stub where it lies above the bar
    stub_half = via_half + nm(tech.MET1_VIA1_ENCLOSURE)
    stub_end = via_half + nm(tech.MET1_VIA1_ENCLOSURE_END)
    for instance, terminals in placed:
        bar = unit.gate_bar.transformed(instance.trans)
        centre = (bar.left + bar.right) // 2
        net = terminals["G"]
        y = gate_rail_y[net]
        if y != gate_y:
            cell.box(tech.MET1, centre - stub_half, gate_y, centre + stub_half, y + stub_end, net)
        vias.append((centre, y, net))
    for x, y, _ in vias:
        cell.box(tech.VIA1, x - via_half, y - via_half, x + via_half, y + via_half)

    # draw the rails across the units
    end = via_half + nm(tech.MET2_VIA1_ENCLOSURE_END)
    rail_left = tech.snap(min(x for x, _, _ in vias) - end, up=False)
    rail_right = tech.snap(max(x for x, _, _ in vias) + end)
    rails = {}
    for net, y in column_y.items():
        rails[net] = kdb.Box(rail_left, y - rail // 2, rail_right, y + rail // 2)
    for net, y in gate_rail_y.items():
        box = kdb.Box(rail_left, y - rail // 2, rail_right, y + rail // 2)
        rails[net] = rails[net] + box if net in rails else box
    for net, box in rails.items():
        cell.box(tech.MET2, box.left, box.bottom, box.right, box.top, net)
        cell.pin(tech.MET2, net, kdb.Box(box.left, box.top - rail, box.left + rail, box.top))

    # merge implants and well over the row
    layers = [tech.LVTN]
    layers += [tech.NSDM] if ring_kind == "ptap" else [tech.PSDM, tech.NWELL]
    for layer in layers:
        extent = cell.bbox([layer])
        cell.box(layer, extent.left, extent.bottom, extent.right, extent.top)

    # ring the row and tie the dummies to it on met1
    margin = nm(RING_MARGIN)
    hole = cell.bbox().enlarged(margin, margin)
    hole = kdb.Box(tech.snap(hole.left, up=False), tech.snap(hole.bottom, up=False),
                   tech.snap(hole.right), tech.snap(hole.top))
    draw_ring(cell, hole, ring_net, ring_kind)
    extent = dummy.bbox([tech.MET1])
    first, last = dummy.columns[0][0], dummy.columns[-1][0]
    left_x, right_x = dummies[0].trans.disp.x, dummies[1].trans.disp.x
    cell.box(tech.MET1, hole.left, extent.bottom, left_x + last + column_half, extent.top,
             ring_net)
    cell.box(tech.MET1, right_x + first - column_half, extent.bottom, hole.right, extent.top,
             ring_net)
    ring = cell.bbox([tech.MET1])
    cell.pin(tech.MET1, ring_net, kdb.Box(ring.left, hole.bottom, hole.left, hole.top))
    cell.ring_hole = hole
    cell.rails = rails
    cell.unit, cell.dummy = unit, dummy
    return [instance for instance, _ in placed]


def diff_pair(w=4.0, l=0.5, kind="nfet_01v8_lvt", nf=1, name=None, kit=tech.KIT):
    """Two matched transistors of width w each, placed A B B A between two dummies.

    Every transistor is two units of w/2 with nf fingers each. An NMOS pair sits in a ptap
    ring to VSS, a PMOS pair in an ntap ring that is its own well, brought out as B.
    """
    tech.check_kit(kit)
    letter = polarity(kind)
    ring_kind, ring_net = RINGS[kind[:4]]
    if not w > 0:
        raise CellError(f"diff_pair: transistor width must be positive, got {w}")
    name = name or f"diff_pair_{letter}_w{w:g}_l{l:g}".replace(".", "p")
    unit = mos(kind, round(w / 2, 6), l, nf, name=f"{name}_unit")
    dummy = unit if nf == 1 else mos(kind, round(w / 2 / nf, 6), l, 1, name=f"{name}_dummy")
    cell = Cell(name, ["D1", "D2", "G1", "G2", "S", ring_net])

    # number the units of A and B along the row
    slots = []
    count = {side: 0 for side in SIDES}
    for side in ORDER:
        drain, gate = SIDES[side]
        slots.append((f"{side}{count[side]}", side, {"D": drain, "G": gate, "S": "S"}))
        count[side] += 1
    unit_row(cell, unit, dummy, slots, ["D1", "D2", "S"], ["G1", "G2"], ring_kind, ring_net)
    return cell
