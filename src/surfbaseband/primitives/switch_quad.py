# Mixer switch quad

import klayout.db as kdb

from surfbaseband.layout.cell import Cell, CellError
from surfbaseband.primitives.guard_ring import draw_ring
from surfbaseband.primitives.mos import mos
from surfbaseband.router import Node, Router, Terminal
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

KINDS = ("drain", "gate", "source")

# each switch sits on a diagonal, point-symmetric about the array's centre
ROWS = [["A", "B", "C", "D"], ["D", "C", "B", "A"]]

# routing grid rows; met1 and met3 take every second one
ROW_PITCH = 0.32
RING_MARGIN = 0.3
ROUTE_NETS = ["LOP", "LON", "RFP", "RFN", "BBP", "BBN"]

# ports on met4 tracks beside the switches, nearest first; each right port mirrors a left one
PORT_SIDES = {-1: ["BBP", "RFP", "LOP"], 1: ["BBN", "RFN", "LON"]}


def switch_quad(w=10.0, l=0.15, nf=2, name=None, kit=tech.KIT):
    """Four nfet_01v8_lvt switches of width w each, in cross-coupled common centroid.

    Every switch is two units of w/2 on the diagonals of a 2 x 4 array, with a dummy at each
    row end and a ptap guard ring to VSS around the whole. The grid router wires every unit's
    source, drain and gate to its port on met4, and each port grows its net as a shortest-path
    tree, so that switches in matching places see matching wire.
    """
    tech.check_kit(kit)
    if w <= 0:
        raise CellError(f"switch_quad: switch width must be positive, got {w}")
    name = name or f"switch_quad_w{w:g}".replace(".", "p")
    unit = mos("nfet_01v8_lvt", w / 2, l, nf, name=f"{name}_unit")
    cell = Cell(name, list(PORTS))

    # grid columns on the units' source and drain columns, so that units sit whole columns apart
    column_pitch = unit.columns[1][0] - unit.columns[0][0]
    unit_pitch = (nf + 2) * column_pitch
    row_pitch = nm(ROW_PITCH)
    gate_y = unit.gate_y

    # rows far enough apart for the poly ends and columns, with both gate bars on the grid
    column_bottom = min(box.bottom for box in unit.net_boxes("S", tech.MET1))
    clear = max(2 * nm(tech.POLY_GATE_EXTENSION) + nm(tech.POLY_SPACING),
                nm(tech.MET1_SPACING) - 2 * column_bottom)
    steps = -(-(clear + 2 * gate_y) // (2 * row_pitch))
    row_offset = 2 * steps * row_pitch - 2 * gate_y

    # place units, row 1 mirrored so that its gates face down
    placed = []
    for row, order in enumerate(ROWS):
        mirror = row == 1
        y = -row_offset if mirror else 0
        line = ["dummy"] + order + ["dummy"]
        for column, switch in enumerate(line):
            x = column * unit_pitch
            if switch == "dummy":
                nets = {"D": "VSS", "G": "VSS", "S": "VSS", "B": "VSS"}
                label = f"dummy_r{row}_{'l' if column == 0 else 'r'}"
                instance = cell.place(unit, label, x, y, nets, mirror)
            else:
                drain, gate, source = SWITCHES[switch]
                nets = {"D": drain, "G": gate, "S": source, "B": "VSS"}
                instance = cell.place(unit, f"{switch}{row}", x, y, nets, mirror, unit=switch)
            placed.append((row, switch, instance))

    # guard ring, and the dummies tied to it on met1
    inner = cell.bbox()
    margin = nm(RING_MARGIN)
    hole = inner.enlarged(margin, margin)
    hole = kdb.Box(tech.snap(hole.left, up=False), tech.snap(hole.bottom, up=False),
                   tech.snap(hole.right), tech.snap(hole.top))
    draw_ring(cell, hole, "VSS", "ptap")
    column_half = unit.net_boxes("S", tech.MET1)[0].width() // 2
    extent = unit.bbox([tech.MET1])
    for row, switch, instance in placed:
        if switch != "dummy":
            continue
        x0 = instance.trans.disp.x
        span = extent.transformed(instance.trans)
        if x0 == 0:
            left, right = hole.left, x0 + unit.columns[-1][0] + column_half
        else:
            left, right = x0 + unit.columns[0][0] - column_half, hole.right
        cell.box(tech.MET1, left, span.bottom, right, span.top, "VSS")

    # terminals of every switch unit
    pins = {net: [] for net in ROUTE_NETS}
    owners = {net: [None] for net in ROUTE_NETS}
    for row, switch, instance in placed:
        if switch == "dummy":
            continue
        for kind, net in zip(KINDS, SWITCHES[switch]):
            for box in cell.instance_boxes(instance, kind[0].upper(), tech.MET1):
                pins[net].append(Terminal(tech.MET1, box))
                owners[net].append((switch, kind))

    # ports on met4 beside the switches, mirrored pairs about the array's centre
    origin = (unit.columns[0][0] - column_pitch, gate_y)
    centre_x = (5 * unit_pitch + unit.diff.width()) // 2
    centre_y = -row_offset // 2
    track = 2 * column_pitch
    nearest = (centre_x - unit_pitch - unit.columns[0][0]) // track + 1
    for side, nets in PORT_SIDES.items():
        for slot, net in enumerate(nets):
            x = centre_x + side * (nearest + slot) * track
            pins[net].insert(0, Node(tech.MET4, x, centre_y))

    router = Router(cell, hole, (column_pitch, row_pitch), origin)
    for net in ROUTE_NETS:
        router.add_net(net, pins[net])
    router.route()
    half = nm(tech.MET4_WIDTH) // 2
    for net in ROUTE_NETS:
        port = pins[net][0]
        cell.pin(tech.MET4, net, kdb.Box(port.x - half, port.y - half, port.x + half,
                                         port.y + half))

    # implants merged over the whole array
    for layer in (tech.NSDM, tech.LVTN):
        extent = cell.bbox([layer])
        cell.box(layer, extent.left, extent.bottom, extent.right, extent.top)

    ring = cell.bbox([tech.MET1])
    cell.pin(tech.MET1, "VSS", kdb.Box(ring.left, ring.bottom, ring.left + nm(0.29), ring.top))
    cell.unit = unit
    cell.router = router
    cell.owners = owners
    return cell


def route_lengths(cell):
    """Mean routed wire length in nm from each port to the drain, gate and source terminals of
    every switch, with the mean via count."""
    found = {switch: {kind: [] for kind in KINDS} for switch in SWITCHES}
    for net, route in cell.router.routes.items():
        for owner, length in zip(cell.owners[net], route.lengths):
            if owner:
                switch, kind = owner
                found[switch][kind].append(length)
    return {switch: {kind: (sum(wire for wire, _ in values) / len(values),
                            sum(vias for _, vias in values) / len(values))
                     for kind, values in kinds.items()}
            for switch, kinds in found.items()}
