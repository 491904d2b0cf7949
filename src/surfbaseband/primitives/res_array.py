# Interleaved res_xhigh_po array

import klayout.db as kdb

from surfbaseband.layout.cell import Cell, CellError
from surfbaseband.primitives.guard_ring import RING_WIDTH, draw_ring
from surfbaseband.primitives.mos import contact_row
from surfbaseband.tech import sky130 as tech
from surfbaseband.tech.sky130 import nm

UNIT_PORTS = ["R0", "R1", "B"]  # bottom head, top head, body
RAIL_WIDTH = 0.3
TRACK_GAP = 0.3
RING_MARGIN = 0.3


class ResistorUnit(Cell):
    """One res_xhigh_po, written with the kit's model of its width and without w, which the
    model fixes."""

    def spice_subckt(self):
        lines = [f".subckt {self.name} {' '.join(self.ports)}"]
        for device in self.devices:
            lines.append(f"X{device.name} {' '.join(device.nets)} {device.kind} l={device.l:g}")
        lines.append(f".ends {self.name}")
        return "\n".join(lines)


def whole(value):
    return isinstance(value, int) and not isinstance(value, bool)


def xhigh_po_model(w):
    """The kit's model for a body width, stopping on a width the kit has none for."""
    for width, model in tech.XHIGH_PO_MODELS.items():
        if isinstance(w, (int, float)) and not isinstance(w, bool) and abs(w - width) < 1e-9:
            return model
    widths = ", ".join(f"{width:g}" for width in tech.XHIGH_PO_MODELS)
    raise CellError(f"res_xhigh_po has no model at w = {w!r} um; the kit has w = {widths} um")


def check_length(l):
    if isinstance(l, bool) or not isinstance(l, (int, float)) or not l > 0:
        raise CellError(f"res_xhigh_po: l must be a positive length in um, got {l!r}")
    if l < tech.XHIGH_PO_LEAST_LENGTH - 1e-9:
        raise CellError(f"res_xhigh_po: l = {l:g} um is below {tech.XHIGH_PO_LEAST_LENGTH} um")


def resistor_unit(w, l, name=None, kit=tech.KIT):
    """One vertical res_xhigh_po of body width w and model length l, heads at both ends.

    l is the length of the poly.res mark, which runs 0.08 um into each contact head, and it is
    the l that Magic extracts. R0 is the bottom head and R1 the top head, each with its li1 and
    met1 over the full head. The body terminal B is the substrate under the unit.
    """
    tech.check_kit(kit)
    model = xhigh_po_model(w)
    check_length(l)
    width, length = nm(w), nm(l)
    name = name or f"res_xhigh_po_w{w:g}_l{l:g}".replace(".", "p")
    cell = ResistorUnit(name, list(UNIT_PORTS))
    cell.device("R0", model, ("R0", "R1", "B"), w, l)

    # poly with the poly.res mark over the body
    beyond = nm(tech.RES_HEAD_LENGTH) - nm(tech.RES_POLYRES_HEAD_OVERLAP)
    top = length + 2 * beyond
    cell.box(tech.POLY, 0, 0, width, top)
    cell.box(tech.POLYRES, 0, beyond, width, beyond + length)

    # contact slots, li1 and met1 over each head
    slot_w, slot_l = nm(tech.RES_LICON_WIDTH), nm(tech.RES_LICON_LENGTH)
    edge = nm(tech.RES_POLY_LICON_ENCLOSURE)
    slots = contact_row(edge, width - edge, slot_w, nm(tech.RES_LICON_SPACING))
    if not slots:
        raise CellError(f"{name}: no contact slot fits a head {w} um wide")
    head = nm(tech.RES_HEAD_LENGTH)
    mcon = nm(tech.MCON_SIZE)
    heads = (("R0", 0, beyond - slot_l), ("R1", top - head, beyond + length))
    for net, bottom, slot_bottom in heads:
        for x in slots:
            cell.box(tech.LICON, x - slot_w // 2, slot_bottom, x + slot_w // 2,
                     slot_bottom + slot_l)
        cell.box(tech.LI1, 0, bottom, width, bottom + head, net)
        for x in contact_row(0, width, mcon, nm(tech.MCON_SPACING)):
            for y in contact_row(bottom, bottom + head, mcon, nm(tech.MCON_SPACING)):
                cell.box(tech.MCON, x - mcon // 2, y - mcon // 2, x + mcon // 2, y + mcon // 2)
        cell.box(tech.MET1, 0, bottom, width, bottom + head, net)

    # implants, the rpm mark widened to its least width
    implants = ((tech.NPC, tech.NPC_RES_ENCLOSURE), (tech.PSDM, tech.PSDM_RES_ENCLOSURE))
    for layer, enclosure in implants:
        grow = nm(enclosure)
        cell.box(layer, -grow, -grow, width + grow, top + grow)
    grow = nm(tech.URPM_RES_ENCLOSURE)
    side = max(0, tech.snap((nm(tech.URPM_WIDTH) - width - 2 * grow + 1) // 2))
    cell.box(tech.URPM, -grow - side, -grow, width + grow + side, top + grow)
    cell.poly = kdb.Box(0, 0, width, top)
    cell.head = head
    return cell


def interleave(resistors, units):
    """Resistor index of each unit along the row, mirrored about each pair of series steps.

    Every pair of steps is 0 1 ... n-1 n-1 ... 1 0, so each resistor's units lie symmetric
    about the centre of every group and therefore about the centre of the row.
    """
    if not whole(resistors) or resistors < 1:
        raise CellError(f"res_array: resistors must be a whole number of at least 1, "
                        f"got {resistors!r}")
    if not whole(units) or units < 1:
        raise CellError(f"res_array: units must be a whole number of at least 1, got {units!r}")
    if units % 2:
        raise CellError(f"res_array: units must be even for a common centroid, got {units}")
    group = list(range(resistors)) + list(reversed(range(resistors)))
    return group * (units // 2)


def unit_nets(device, step, units):
    """Nets of the two heads of a resistor's step-th unit (1 to units) in its series chain.

    Odd junctions join neighbours at the bottom and even ones at the top, so both ends of the
    resistor come out at the top.
    """
    nets = {}
    for port, parity in (("R0", 1), ("R1", 0)):
        junctions = [j for j in (step - 1, step) if 1 <= j < units and j % 2 == parity]
        if junctions:
            nets[port] = f"{device}_j{junctions[0]}"
        else:
            nets[port] = f"{device}A" if step == 1 else f"{device}B"
    return nets


def res_array(resistors=2, units=4, w=0.69, l=5.0, name=None, kit=tech.KIT):
    """resistors equal res_xhigh_po resistors of units series units each, in common centroid.

    The units stand in one row between a dummy at each end, in the interleave order, and are
    joined in series on met2 tracks above and below the row. Resistor k has ports RkA and RkB
    on top tracks, pinned at the left and right ends of the row, and the ptap ring around the
    row ties the body and the dummies to VSS.
    """
    tech.check_kit(kit)
    order = interleave(resistors, units)
    xhigh_po_model(w)
    check_length(l)
    name = name or f"res_array_{resistors}x{units}_w{w:g}_l{l:g}".replace(".", "p")
    unit = resistor_unit(w, l, name=f"{name}_unit", kit=kit)
    devices = [f"R{index + 1}" for index in range(resistors)]
    ports = [f"{device}{end}" for device in devices for end in "AB"]
    cell = Cell(name, ports + ["VSS"])

    # place dummies and units along the row
    width = unit.poly.width()
    pitch = width + nm(tech.RES_POLY_SPACING)
    dummy_nets = {"R0": "VSS", "R1": "VSS", "B": "VSS"}
    dummies = [cell.place(unit, "dummy_l", 0, 0, dummy_nets)]
    placed = []
    steps = {device: 0 for device in devices}
    for slot, index in enumerate(order, start=1):
        device = devices[index]
        steps[device] += 1
        nets = dict(unit_nets(device, steps[device], units), B="VSS")
        placed.append(cell.place(unit, f"{device}_{steps[device]}", slot * pitch, 0, nets,
                                 unit=device))
    dummies.append(cell.place(unit, "dummy_r", (len(order) + 1) * pitch, 0, dummy_nets))

    # find each net's vias, above the row for the top heads and below it for the bottom
    head, poly_top = unit.head, unit.poly.top
    sides = {"R1": {}, "R0": {}}
    for instance in placed:
        centre = instance.trans.disp.x + width // 2
        for port, nets in sides.items():
            nets.setdefault(instance.nets[port], []).append(centre)

    # span each track over its own vias, with A ends run out to the left and B ends to the right
    rail, via1 = nm(RAIL_WIDTH), nm(tech.VIA1_SIZE)
    track_end = via1 // 2 + nm(tech.MET2_VIA1_ENCLOSURE_END)
    centres = [x for nets in sides.values() for xs in nets.values() for x in xs]
    track_left = tech.snap(min(centres) - track_end, up=False)
    track_right = tech.snap(max(centres) + track_end)
    spans = {}
    for nets in sides.values():
        for net, xs in nets.items():
            left = tech.snap(min(xs) - track_end, up=False)
            right = tech.snap(max(xs) + track_end)
            if net in ports:
                left, right = (track_left, right) if net.endswith("A") else (left, track_right)
            spans[net] = (left, right)

    # share rows between tracks that do not overlap, nearest row first
    space = nm(tech.MET2_SPACING)
    rows = {}
    for port, nets in sides.items():
        ends = []
        for net in sorted(nets, key=lambda net: spans[net]):
            left, right = spans[net]
            row = next((index for index, end in enumerate(ends) if end + space <= left), len(ends))
            ends[row:row + 1] = [right]
            rows[net] = (port, row)
    track_pitch = rail + space
    gap = nm(TRACK_GAP)
    track_y = {}
    for net, (port, row) in rows.items():
        if port == "R1":
            track_y[net] = tech.snap(poly_top + gap + rail // 2) + row * track_pitch
        else:
            track_y[net] = -tech.snap(gap + rail // 2) - row * track_pitch

    # run each unit's heads out to their tracks on met1 strips, each with one via1
    via_end = via1 // 2 + nm(tech.MET1_VIA1_ENCLOSURE_END)
    for instance in placed:
        left = instance.trans.disp.x
        centre = left + width // 2
        for port in ("R1", "R0"):
            net = instance.nets[port]
            y = track_y[net]
            if port == "R1":
                cell.box(tech.MET1, left, poly_top - head, left + width, y + via_end, net)
            else:
                cell.box(tech.MET1, left, y - via_end, left + width, head, net)
            cell.box(tech.VIA1, centre - via1 // 2, y - via1 // 2, centre + via1 // 2,
                     y + via1 // 2)

    # draw the tracks, with each end's pin on its outer end
    tracks = {}
    for net, y in track_y.items():
        left, right = spans[net]
        tracks[net] = cell.box(tech.MET2, left, y - rail // 2, right, y + rail // 2, net)
        if net in ports:
            pin_left = left if net.endswith("A") else right - rail
            cell.pin(tech.MET2, net, kdb.Box(pin_left, y - rail // 2, pin_left + rail,
                                             y + rail // 2))

    # merge the implants over the row
    for layer in (tech.URPM, tech.PSDM, tech.NPC):
        extent = cell.bbox([layer])
        cell.box(layer, extent.left, extent.bottom, extent.right, extent.top)

    # ring the row, clear of the implants, and run the dummies' strips out to it
    sdm = nm(tech.SDM_DIFF_ENCLOSURE)
    implant = cell.bbox([tech.PSDM]).enlarged(nm(tech.PSDM_SPACING) + sdm,
                                              nm(tech.PSDM_SPACING) + sdm)
    margin = nm(RING_MARGIN)
    hole = cell.bbox().enlarged(margin, margin) + implant
    hole = kdb.Box(tech.snap(hole.left, up=False), tech.snap(hole.bottom, up=False),
                   tech.snap(hole.right), tech.snap(hole.top))
    draw_ring(cell, hole, "VSS", "ptap")
    for dummy in dummies:
        left = dummy.trans.disp.x
        cell.box(tech.MET1, left, poly_top - head, left + width, hole.top, "VSS")
        cell.box(tech.MET1, left, hole.bottom, left + width, head, "VSS")
    side = nm(RING_WIDTH)
    cell.pin(tech.MET1, "VSS", kdb.Box(hole.left - side, hole.bottom, hole.left, hole.top))
    cell.ring_hole = hole
    cell.tracks = tracks
    cell.unit = unit
    return cell
