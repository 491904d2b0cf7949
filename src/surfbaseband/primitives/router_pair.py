# Router test cell

import klayout.db as kdb

from surfbaseband.layout.cell import Cell
from surfbaseband.primitives.guard_ring import draw_ring
from surfbaseband.primitives.mos import mos
from surfbaseband.router import Node, Router, Terminal
from surfbaseband.tech import sky130 as tech
from surfbaseband.tech.sky130 import nm

NAME = "router_pair"
ROW_PITCH = 320


def router_pair(kit=tech.KIT):
    """Two nfet_01v8_lvt units in a ptap ring, wired in series by the router."""
    tech.check_kit(kit)
    unit = mos("nfet_01v8_lvt", 2.0, 0.15, 2, name=f"{NAME}_unit")
    cell = Cell(NAME, ["IN", "MID", "OUT", "G", "VSS"])
    column_pitch = unit.columns[1][0] - unit.columns[0][0]
    first = cell.place(unit, "M1", 0, 0, {"D": "MID", "G": "G", "S": "IN", "B": "VSS"})
    second = cell.place(unit, "M2", 4 * column_pitch, 0,
                        {"D": "OUT", "G": "G", "S": "MID", "B": "VSS"})

    # implants merged, ring with room below the units for the ports
    for layer in (tech.NSDM, tech.LVTN):
        extent = cell.bbox([layer])
        cell.box(layer, extent.left, extent.bottom, extent.right, extent.top)
    inner = cell.bbox()
    hole = kdb.Box(tech.snap(inner.left - 300, up=False), tech.snap(inner.bottom - 2400, up=False),
                   tech.snap(inner.right + 300), tech.snap(inner.top + 300))
    draw_ring(cell, hole, "VSS", "ptap")

    # terminals and ports
    pins = {"IN": [], "MID": [], "OUT": [], "G": []}
    for instance in (first, second):
        for port in ("D", "G", "S"):
            for box in cell.instance_boxes(instance, port, tech.MET1):
                pins[instance.nets[port]].append(Terminal(tech.MET1, box))
    origin = (unit.columns[0][0], unit.gate_y)
    port_y = origin[1] - 8 * ROW_PITCH
    ports = {"IN": (tech.MET3, 0), "G": (tech.MET4, 2), "MID": (tech.MET4, 4),
             "OUT": (tech.MET3, 6)}
    for net, (layer, column) in ports.items():
        pins[net].insert(0, Node(layer, origin[0] + column * column_pitch, port_y))
    router = Router(cell, hole, (column_pitch, ROW_PITCH), origin)
    for net in ("G", "IN", "MID", "OUT"):
        router.add_net(net, pins[net])
    shapes = router.route()
    for net, (layer, column) in ports.items():
        x, half = origin[0] + column * column_pitch, nm(tech.MET3_WIDTH) // 2
        cell.pin(layer, net, kdb.Box(x - half, port_y - half, x + half, port_y + half))
    ring = cell.bbox([tech.MET1])
    cell.pin(tech.MET1, "VSS", kdb.Box(ring.left, ring.bottom, ring.left + nm(0.29), ring.top))
    cell.router = router
    cell.routed = shapes
    return cell
