# MOS transistor unit

import klayout.db as kdb

from surfbaseband.layout.cell import Cell, CellError
from surfbaseband.tech import sky130 as tech
from surfbaseband.tech.sky130 import nm

PORTS = ["D", "G", "S", "B"]


def contact_row(start, stop, size, spacing):
    """Centres of as many cuts of one size as fit between start and stop, centred."""
    room = stop - start
    count = (room + spacing) // (size + spacing)
    if count < 1:
        return []
    used = count * size + (count - 1) * spacing
    first = start + tech.snap((room - used) // 2, up=False) + size // 2
    return [first + index * (size + spacing) for index in range(count)]


def mos(kind="nfet_01v8_lvt", w=1.0, l=0.15, nf=1, name=None, kit=tech.KIT):
    """One transistor of nf fingers, gates joined on a met1 bar above the diffusion.

    Source and drain columns alternate from the left, starting with the source. The bulk is
    a port only: the guard ring around the unit ties it. A pfet sits in its own nwell, which
    the ntap ring around it joins. A native nfet carries its thick-oxide and 3.3 V marks over
    the whole diffusion, because a mark edge across the device fails DRC.
    """
    tech.check_kit(kit)
    model, least_w, least_l = tech.model(kind)
    if not isinstance(nf, int) or nf < 1:
        raise CellError(f"{kind}: nf must be a whole number of at least 1, got {nf}")
    if w <= 0 or l <= 0:
        raise CellError(f"{kind}: w and l must be positive, got w={w} l={l}")
    finger_w = w / nf
    if finger_w < least_w - 1e-9:
        raise CellError(f"{kind}: finger width {finger_w:g} um is below {least_w} um, "
                        "where the PDK has no model")
    if l < least_l - 1e-9:
        raise CellError(f"{kind}: l = {l:g} um is below {least_l} um")
    native = kind.endswith("_nvt")
    if native and l > tech.NATIVE_GREATEST_LENGTH + 1e-9:
        raise CellError(f"{kind}: l = {l:g} um is above {tech.NATIVE_GREATEST_LENGTH} um, "
                        "where the PDK has no model")
    wf = nm(round(finger_w, 6))
    length = nm(l)
    name = name or f"{kind}_w{w:g}_l{l:g}_nf{nf}".replace(".", "p")
    cell = Cell(name, list(PORTS))
    cell.device("M0", kind, ("D", "G", "S", "B"), w, l, nf)

    licon, mcon, via1 = nm(tech.LICON_SIZE), nm(tech.MCON_SIZE), nm(tech.VIA1_SIZE)
    gate_gap = nm(tech.LICON_GATE_SPACING)
    column_pitch = length + 2 * gate_gap + licon
    end = nm(tech.DIFF_LICON_ENCLOSURE_END) + licon + gate_gap
    end = max(end, nm(tech.DIFF_GATE_EXTENSION))
    diff_right = 2 * end + nf * length + (nf - 1) * (2 * gate_gap + licon)
    cell.box(tech.DIFF, 0, 0, diff_right, wf)

    # source and drain columns
    m1_half = max(mcon // 2 + nm(tech.MET1_MCON_ENCLOSURE),
                  via1 // 2 + nm(tech.MET1_VIA1_ENCLOSURE))
    end_gap = nm(tech.DIFF_LICON_ENCLOSURE_END)
    licons = contact_row(end_gap, wf - end_gap, licon, nm(tech.LICON_SPACING))
    li_bottom = licons[0] - licon // 2 - nm(tech.LI_LICON_ENCLOSURE_END)
    li_top = licons[-1] + licon // 2 + nm(tech.LI_LICON_ENCLOSURE_END)
    mcons = contact_row(li_bottom, li_top, mcon, nm(tech.MCON_SPACING))
    m1_bottom = min(li_bottom, mcons[0] - mcon // 2 - nm(tech.MET1_MCON_ENCLOSURE_END))
    m1_top = max(li_top, mcons[-1] + mcon // 2 + nm(tech.MET1_MCON_ENCLOSURE_END))
    cell.columns = []
    for index in range(nf + 1):
        x = end - gate_gap - licon // 2 + index * column_pitch
        net = "S" if index % 2 == 0 else "D"
        for y in licons:
            cell.box(tech.LICON, x - licon // 2, y - licon // 2, x + licon // 2, y + licon // 2)
        cell.box(tech.LI1, x - licon // 2, li_bottom, x + licon // 2, li_top, net)
        for y in mcons:
            cell.box(tech.MCON, x - mcon // 2, y - mcon // 2, x + mcon // 2, y + mcon // 2)
        cell.box(tech.MET1, x - m1_half, m1_bottom, x + m1_half, m1_top, net)
        cell.columns.append((x, net))

    # gate contact row, placed so that its met1 bar clears the columns' met1
    gate_m1_half = via1 // 2 + nm(tech.MET1_VIA1_ENCLOSURE)
    gate_y = m1_top + nm(tech.MET1_SPACING) + gate_m1_half
    gate_y = max(gate_y, wf + nm(tech.POLY_LICON_DIFF_SPACING) + licon // 2)
    if kind.startswith("pfet"):
        gate_y = max(gate_y, wf + nm(tech.POLY_LICON_PDIFF_SPACING) + licon // 2)
    gate_y = tech.snap(gate_y)
    poly_half = licon // 2 + nm(tech.POLY_LICON_ENCLOSURE)
    gates = [end + index * column_pitch for index in range(nf)]
    head_half = licon // 2 + nm(tech.POLY_LICON_ENCLOSURE_END)
    bar_left = min(gates[0], gates[0] + length // 2 - head_half)
    bar_right = max(gates[-1] + length, gates[-1] + length // 2 + head_half)
    bar_left, bar_right = tech.snap(bar_left, up=False), tech.snap(bar_right)
    gate_extension = nm(tech.POLY_GATE_EXTENSION)
    for x in gates:
        cell.box(tech.POLY, x, -gate_extension, x + length, gate_y - poly_half, "G")
    cell.box(tech.POLY, bar_left, gate_y - poly_half, bar_right, gate_y + poly_half, "G")
    poly_licons = contact_row(bar_left + nm(tech.POLY_LICON_ENCLOSURE_END),
                              bar_right - nm(tech.POLY_LICON_ENCLOSURE_END),
                              licon, nm(tech.LICON_SPACING))
    for x in poly_licons:
        cell.box(tech.LICON, x - licon // 2, gate_y - licon // 2, x + licon // 2, gate_y + licon // 2)
    npc = nm(tech.NPC_POLY_LICON_ENCLOSURE)
    cell.box(tech.NPC, poly_licons[0] - licon // 2 - npc, gate_y - licon // 2 - npc,
             poly_licons[-1] + licon // 2 + npc, gate_y + licon // 2 + npc)
    li_left = poly_licons[0] - licon // 2 - nm(tech.LI_LICON_ENCLOSURE_END)
    li_right = poly_licons[-1] + licon // 2 + nm(tech.LI_LICON_ENCLOSURE_END)
    cell.box(tech.LI1, li_left, gate_y - licon // 2, li_right, gate_y + licon // 2, "G")
    gate_mcons = contact_row(li_left, li_right, mcon, nm(tech.MCON_SPACING))
    for x in gate_mcons:
        cell.box(tech.MCON, x - mcon // 2, gate_y - mcon // 2, x + mcon // 2, gate_y + mcon // 2)
    m1_left = gate_mcons[0] - mcon // 2 - nm(tech.MET1_MCON_ENCLOSURE_END)
    m1_right = gate_mcons[-1] + mcon // 2 + nm(tech.MET1_MCON_ENCLOSURE_END)
    least = tech.snap(round(tech.MET1_AREA / (2 * gate_m1_half * tech.DBU) / tech.DBU))
    if m1_right - m1_left < least:
        centre = (m1_left + m1_right) // 2
        m1_left, m1_right = tech.snap(centre - least // 2, up=False), tech.snap(centre + least // 2)
    cell.box(tech.MET1, m1_left, gate_y - gate_m1_half, m1_right, gate_y + gate_m1_half, "G")
    cell.gate_y = gate_y
    cell.gate_bar = kdb.Box(m1_left, gate_y - gate_m1_half, m1_right, gate_y + gate_m1_half)

    # implants and wells
    sdm = nm(tech.SDM_DIFF_ENCLOSURE)
    if kind.startswith("nfet"):
        cell.box(tech.NSDM, -sdm, -sdm, diff_right + sdm, wf + sdm)
    else:
        cell.box(tech.PSDM, -sdm, -sdm, diff_right + sdm, wf + sdm)
        well_box(cell, kdb.Box(0, 0, diff_right, wf))
    if "lvt" in kind or native:
        lvtn = nm(tech.LVTN_GATE_ENCLOSURE)
        cell.box(tech.LVTN, -lvtn, -lvtn, diff_right + lvtn, wf + lvtn)

    # thick-oxide and native marks around the whole diffusion
    if native:
        hvi = nm(tech.HVI_DIFF_ENCLOSURE)
        for layer in (tech.HVI, tech.LVID):
            cell.box(layer, -hvi, -hvi, diff_right + hvi, wf + hvi)
    cell.diff = kdb.Box(0, 0, diff_right, wf)
    return cell


def well_box(cell, diff):
    """Draw the nwell around a pdiff box, at least as wide as the rule allows."""
    enclosure, least = nm(tech.NWELL_PDIFF_ENCLOSURE), nm(tech.NWELL_WIDTH)
    well = diff.enlarged(enclosure, enclosure)
    grow_x = max(0, least - well.width())
    grow_y = max(0, least - well.height())
    left = well.left - tech.snap(grow_x // 2)
    bottom = well.bottom - tech.snap(grow_y // 2)
    right = max(well.right, left + least)
    top = max(well.top, bottom + least)
    return cell.box(tech.NWELL, left, bottom, right, top)
