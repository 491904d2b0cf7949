# MiM capacitor array

import re
from dataclasses import dataclass
from fractions import Fraction

import klayout.db as kdb

from surfbaseband.layout.cell import Cell, CellError
from surfbaseband.primitives.mos import contact_row
from surfbaseband.tech import sky130 as tech
from surfbaseband.tech.sky130 import nm

DUMMY_NET = "VSS"
NAME = re.compile(r"[A-Za-z][A-Za-z0-9_]*$")

# wiring widths and pitches
STRIP_WIDTH = 0.4  # met4 strip of a row's top plates, and the met4 ties of the dummies
SPINE_WIDTH = 0.4  # met3 spines of the top plates and of VSS
TRACK_WIDTH = 0.3  # met1 tracks of the bottom plates under a row
TRACK_PITCH = 0.45  # least, as the tracks spread over the plate
STUB_WIDTH = 0.3  # met2 from a tab down to its track, and the met2 spines
TOP_CUTS = 2  # via3 cuts along each side of the top plate's cluster
TAB_CUTS = 2  # via2 cuts on each tab
TAB_CUT_GAP = 0.2  # between the via2 cuts and the dummy's via3 on the same tab

# feedback sets of the block, outermost rows first
PATHS = ("IP", "QP", "QN", "IN")


@dataclass
class MimUnit(Cell):
    """One cap_mim_m3_1, top plate first, as the kit's device with its drawn w and l."""
    w: float = 0.0
    l: float = 0.0

    def spice_subckt(self):
        return "\n".join([f".subckt {self.name} {' '.join(self.ports)}",
                          f"XC0 TOP BOT {tech.MIM_MODEL} w={self.w:g} l={self.l:g}",
                          f".ends {self.name}"])


def mim_unit(w, l, name):
    """One capacitor of capm w by l on its own met3 plate, with a via3 cluster under a met4 pad.

    The cluster is kept small and at the capm's lower edge, because Magic keeps the capm on a
    plane of its own above metal5 and so counts every met4 over the capm as coupling to the
    bottom plate, which the top plate shields in the process.

    The plate reaches beyond the capm at both ends as a tab. The lower tab carries the via2 cuts
    down to met2 and holds the place of the via3 that shorts a dummy's plates. The upper tab is
    bare, so that the cell's extent is centred on the capm whichever way a row is flipped.
    """
    width, length = nm(w), nm(l)
    unit = MimUnit(name, ["TOP", "BOT"], w=w, l=l)
    enclosure = nm(tech.MET3_CAPM_ENCLOSURE)
    via2, via3 = nm(tech.VIA2_SIZE), nm(tech.VIA3_SIZE)
    clearance = max(nm(tech.CAPM_VIA2_SPACING), nm(tech.CAPM_VIA3_SPACING))
    tab = clearance + max(via2 + nm(tech.MET3_VIA2_ENCLOSURE),
                          via3 + nm(tech.MET3_VIA3_ENCLOSURE))
    unit.capm = unit.box(tech.CAPM, 0, 0, width, length, "TOP").box
    unit.plate = unit.box(tech.MET3, -enclosure, -tab, width + enclosure, length + tab,
                          "BOT").box

    # small via3 cluster at the lower edge of the capm, under the met4 pad
    inset, spacing = nm(tech.CAPM_VIA3_ENCLOSURE), nm(tech.VIA3_SPACING)
    cluster = TOP_CUTS * (via3 + spacing) - spacing
    left = max(inset, tech.snap(width // 2, up=False) - cluster // 2)
    xs = contact_row(left, min(width - inset, left + cluster), via3, spacing)
    ys = contact_row(inset, min(length - inset, inset + cluster), via3, spacing)
    half = via3 // 2
    for x in xs:
        for y in ys:
            unit.box(tech.VIA3, x - half, y - half, x + half, y + half, "TOP")
    around = nm(tech.MET4_VIA3_ENCLOSURE)
    unit.pad = unit.box(tech.MET4, xs[0] - half - around, ys[0] - half - around,
                        xs[-1] + half + around, ys[-1] + half + around, "TOP").box

    # via2 cuts at the right end of the lower tab, with their met2 bar inside the plate
    centre = tech.snap(width // 2, up=False)
    cut_top = -clearance
    cut_bottom = cut_top - via2
    right = width + enclosure - max(nm(tech.MET3_VIA2_ENCLOSURE),
                                    nm(tech.MET2_VIA2_ENCLOSURE_END))
    left = centre + half + nm(TAB_CUT_GAP)
    spacing = nm(tech.VIA2_SPACING)
    count = min(TAB_CUTS, (right - left + spacing) // (via2 + spacing))
    if count < 1:
        raise CellError(f"{name}: no room for a via2 on the tab")
    first = right - count * via2 - (count - 1) * spacing
    cuts = [first + index * (via2 + spacing) for index in range(count)]
    for x in cuts:
        unit.box(tech.VIA2, x, cut_bottom, x + via2, cut_top, "BOT")
    side, end = nm(tech.MET2_VIA2_ENCLOSURE), nm(tech.MET2_VIA2_ENCLOSURE_END)
    unit.bar = unit.box(tech.MET2, cuts[0] - end, cut_bottom - side, cuts[-1] + via2 + end,
                        cut_top + side, "BOT").box
    unit.stub_x = cuts[-1] + via2 // 2

    # place of a dummy's short, under the centre of the pad
    unit.centre_x = centre
    unit.short_cut = kdb.Box(centre - half, cut_top - via3, centre + half, cut_top)
    return unit


def least_length(area, width):
    """Length in nm of a wire of the given width that meets the least area."""
    return tech.snap(-(-round(area / tech.DBU / tech.DBU) // width))


def checked(capacitors):
    """The capacitors as (name, units, top) tuples, after stopping on a garbled entry."""
    if not capacitors:
        raise CellError("mim_array: no capacitors given")
    found = []
    for entry in capacitors:
        if not isinstance(entry, (tuple, list)) or len(entry) != 3:
            raise CellError(f"mim_array: a capacitor is (name, units, top), got {entry!r}")
        name, units, top = entry
        for word in (name, top):
            if not isinstance(word, str) or not NAME.match(word):
                raise CellError(f"mim_array: {word!r} is no usable net name")
        if isinstance(units, bool) or not isinstance(units, int) or units < 1:
            raise CellError(f"mim_array: capacitor {name} needs a whole number of units of at "
                            f"least 1, got {units!r}")
        found.append((name, units, top))
    names = [name for name, _, _ in found]
    tops = {top for _, _, top in found}
    repeated = sorted({name for name in names if names.count(name) > 1})
    if repeated:
        raise CellError(f"mim_array: capacitors {repeated} are named twice")
    if DUMMY_NET in set(names) | tops:
        raise CellError(f"mim_array: {DUMMY_NET} is kept for the dummies")
    clashes = sorted(set(names) & tops)
    if clashes:
        raise CellError(f"mim_array: nets {clashes} are both a top and a bottom plate")
    return found


def placement(capacitors, columns):
    """Common-centroid sites of every unit, and the top plate of every row.

    Capacitors that share a top plate fill whole rows together, and every row carries one top
    plate. Each unit at (row, column) has its mate at the point reflection through the centre
    of the grid, so every capacitor's centroid lies on the centre. A capacitor with an odd count
    takes the centre site, which exists only where both the rows and the columns are odd.
    Returns ({(row, column): capacitor}, [top plate of each row, bottom row first]).
    """
    capacitors = checked(capacitors)
    if isinstance(columns, bool) or not isinstance(columns, int) or columns < 1:
        raise CellError(f"mim_array: columns must be a whole number of at least 1, got "
                        f"{columns!r}")

    # rows of each top plate
    groups = {}
    for name, units, top in capacitors:
        groups.setdefault(top, []).append((name, units))
    rows = {}
    for top, members in groups.items():
        total = sum(units for _, units in members)
        if total % columns:
            raise CellError(f"mim_array: top plate {top} holds {total} units, which is not a "
                            f"whole number of rows of {columns}")
        rows[top] = total // columns
    odd = [top for top in groups if rows[top] % 2]
    if len(odd) > 1:
        raise CellError(f"mim_array: top plates {odd} each fill an odd number of rows, and "
                        "only one of them can take the middle row")

    # stack the row pairs from the outside in, the odd group last
    count = sum(rows.values())
    row_tops = [None] * count
    low = 0
    for top in [top for top in groups if top not in odd] + odd:
        for _ in range(rows[top] // 2):
            row_tops[low] = row_tops[count - 1 - low] = top
            low += 1
    if odd:
        row_tops[low] = odd[0]

    # pair every site with its reflection, and spread each capacitor over its group's pairs
    sites = {}
    for top, members in groups.items():
        pairs, centre = [], None
        for row in range(count):
            if row_tops[row] != top or row > count - 1 - row:
                continue
            for column in range(columns):
                mate = (count - 1 - row, columns - 1 - column)
                if mate == (row, column):
                    centre = mate
                elif (row, column) < mate:
                    pairs.append(((row, column), mate))
        odd_members = [name for name, units in members if units % 2]
        if len(odd_members) > 1 or (odd_members and centre is None):
            raise CellError(f"mim_array: capacitors {odd_members} have odd unit counts, and "
                            "only one capacitor on a centre site of odd rows and odd columns "
                            "can have one")
        slots = []
        for index, (name, units) in enumerate(members):
            share = units // 2
            slots += [(Fraction(2 * step + 1, 2) * len(pairs) / share, index, name)
                      for step in range(share)]
        slots.sort()
        for (site, mate), (_, _, name) in zip(pairs, slots):
            sites[site] = sites[mate] = name
        if odd_members:
            sites[centre] = odd_members[0]
    return sites, row_tops


def mim_array(capacitors, w=2.6, l=2.6, columns=2, name=None, kit=tech.KIT):
    """Capacitors of equal cap_mim_m3_1 units in a common-centroid grid inside a ring of dummies.

    Each capacitor is (name, units, top): its bottom plates are the port of its own name, and its
    top plates the port top, which capacitors in the same rows share. A row's top plates join a
    met4 strip in the channel beyond the row's lower tabs, and the strips of one top plate join
    on a met3 spine at the left, beside a VSS shield. The upper half of the grid is flipped, so
    the channel between the two middle rows carries no strip. Each bottom plate drops through
    via2 to a met1 track under its row, and the tracks of one capacitor join on a met2 spine at
    the right. Every dummy has its plates shorted through a via3 on its tab and tied to VSS.
    """
    tech.check_kit(kit)
    for value in (w, l):
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise CellError(f"mim_array: unit size must be a number, got {value!r}")
    if min(w, l) < tech.CAPM_WIDTH - 1e-9:
        raise CellError(f"mim_array: unit w={w:g} l={l:g} um is below the least MiM size of "
                        f"{tech.CAPM_WIDTH:g} um (capm.1)")
    capacitors = checked(capacitors)
    sites, row_tops = placement(capacitors, columns)
    tops = list(dict.fromkeys(top for _, _, top in capacitors))
    bottoms = [capacitor for capacitor, _, _ in capacitors]
    top_of = {capacitor: top for capacitor, _, top in capacitors}
    name = name or f"mim_array_w{w:g}_l{l:g}".replace(".", "p")
    unit = mim_unit(w, l, f"{name}_unit")
    cell = Cell(name, tops + bottoms + [DUMMY_NET])

    # grid of the units with one ring of dummies, the upper half flipped
    rows, length = len(row_tops), nm(l)
    gap = nm(tech.CAPM_PLATE_SPACING)
    pitch_x = unit.plate.width() + gap
    pitch_y = unit.plate.height() + gap
    places = {}
    for row in range(rows + 2):
        flipped = 2 * row > rows + 1
        for column in range(columns + 2):
            x, y = column * pitch_x - unit.plate.left, row * pitch_y - unit.plate.bottom
            if flipped:
                places[(row, column)] = kdb.Trans(kdb.Trans.M0, x, y + length)
            else:
                places[(row, column)] = kdb.Trans(kdb.Trans.R0, x, y)

    def inner(row, column):
        return 0 < row <= rows and 0 < column <= columns

    def draw(layer, trans, left, bottom, right, top, net):
        """Draw a box given in the unit's own coordinates at one place of the grid."""
        box = kdb.Box(left, bottom, right, top).transformed(trans)
        return cell.box(layer, box.left, box.bottom, box.right, box.top, net).box

    def span(trans, low, high):
        """Bottom and top in the cell of a band given in the unit's own coordinates."""
        box = kdb.Box(0, low, 1, high).transformed(trans)
        return box.bottom, box.top

    # place units and dummies
    counts = {capacitor: 0 for capacitor in bottoms}
    for (row, column), trans in places.items():
        mirror = trans.is_mirror()
        x, y = trans.disp.x, trans.disp.y
        if inner(row, column):
            capacitor = sites[(row - 1, column - 1)]
            nets = {"TOP": top_of[capacitor], "BOT": capacitor}
            cell.place(unit, f"{capacitor}_{counts[capacitor]}", x, y, nets, mirror, capacitor)
            counts[capacitor] += 1
        else:
            nets = {"TOP": DUMMY_NET, "BOT": DUMMY_NET}
            cell.place(unit, f"dummy_{row}_{column}", x, y, nets, mirror)

    # wiring sizes
    strip, spine, track = nm(STRIP_WIDTH), nm(SPINE_WIDTH), nm(TRACK_WIDTH)
    half_strip, half_spine, stub = strip // 2, spine // 2, nm(STUB_WIDTH)
    via1, via3 = nm(tech.VIA1_SIZE), nm(tech.VIA3_SIZE)
    strip_top = unit.plate.bottom - nm(tech.MET4_SPACING)
    strip_bottom = strip_top - strip
    centre = unit.centre_x
    array = kdb.Box()
    for trans in places.values():
        array += unit.plate.transformed(trans)

    # met3 spines at the left, a VSS shield beside each top plate's and VSS outermost
    lefts = [net for top in tops for net in (top, DUMMY_NET)]
    left_x = [array.left - gap - half_spine - index * (spine + nm(tech.MET3_SPACING))
              for index in range(len(lefts))]
    spine_x = {net: x for net, x in zip(lefts, left_x) if net != DUMMY_NET}
    vss_x = [x for net, x in zip(lefts, left_x) if net == DUMMY_NET]
    outermost, right_vss_x = vss_x[-1], array.right + gap + half_spine
    vss_x.append(right_vss_x)

    def via(layer, x, y, size, net):
        cell.box(layer, x - size // 2, y - size // 2, x + size // 2, y + size // 2, net)

    # short every dummy through its lower tab
    for (row, column), trans in places.items():
        if not inner(row, column):
            cut = unit.short_cut
            draw(tech.VIA3, trans, cut.left, cut.bottom, cut.right, cut.top, DUMMY_NET)
            draw(tech.MET4, trans, centre - half_strip, unit.plate.bottom, centre + half_strip,
                 unit.pad.bottom + strip, DUMMY_NET)

    # met4 strip of each row in the channel beyond its lower tab, with a stub from each pad
    spine_ends, vss_y = {}, []
    for row in range(rows + 2):
        dummy_row = row in (0, rows + 1)
        net = DUMMY_NET if dummy_row else row_tops[row - 1]
        joined = range(columns + 2) if dummy_row else range(1, columns + 1)
        for column in joined:
            draw(tech.MET4, places[(row, column)], centre - half_strip, strip_bottom,
                 centre + half_strip, unit.pad.bottom + strip, net)
        bottom, top = span(places[(row, 0)], strip_bottom, strip_top)
        y = (bottom + top) // 2
        if dummy_row:
            cell.box(tech.MET4, outermost - half_spine, bottom, right_vss_x + half_spine, top, net)
            vss_y.append(y)
        else:
            last = places[(row, joined[-1])].disp.x + centre + half_strip
            cell.box(tech.MET4, spine_x[net] - half_spine, bottom, last, top, net)
            via(tech.VIA3, spine_x[net], y, via3, net)
            spine_ends.setdefault(net, []).append(y)

    # met4 ties from the side dummies out to the VSS spines
    pad_y = (unit.pad.bottom + unit.pad.top) // 2
    for row in range(1, rows + 1):
        left, right = places[(row, 0)], places[(row, columns + 1)]
        y = left.trans(kdb.Point(0, pad_y)).y
        cell.box(tech.MET4, outermost - half_spine, y - half_strip,
                 left.disp.x + unit.pad.left + strip, y + half_strip, DUMMY_NET)
        cell.box(tech.MET4, right.disp.x + unit.pad.right - strip, y - half_strip,
                 right_vss_x + half_spine, y + half_strip, DUMMY_NET)
        vss_y.append(y)

    # met3 spines of the top plates, each with its pin at the top end
    for net, ends in spine_ends.items():
        x = spine_x[net]
        bottom, top = min(ends) - half_spine, max(ends) + half_spine
        top = max(top, bottom + least_length(tech.MET3_AREA, spine))
        cell.box(tech.MET3, x - half_spine, bottom, x + half_spine, top, net)
        cell.pin(tech.MET3, net, kdb.Box(x - half_spine, top - spine, x + half_spine, top))

    # met3 VSS spines, joined to every VSS strip and tie that crosses them
    bottom, top = min(vss_y) - half_spine, max(vss_y) + half_spine
    for x in vss_x:
        cell.box(tech.MET3, x - half_spine, bottom, x + half_spine, top, DUMMY_NET)
        for y in vss_y:
            via(tech.VIA3, x, y, via3, DUMMY_NET)
    cell.pin(tech.MET3, DUMMY_NET,
             kdb.Box(outermost - half_spine, top - spine, outermost + half_spine, top))

    # met1 tracks of the bottom plates under each row, spread over the plate to keep them apart,
    # and reached by met2 stubs from the tabs
    track_pitch = nm(TRACK_PITCH)
    reach = via1 // 2 + nm(tech.MET1_VIA1_ENCLOSURE_END)
    bottom_spine_x = {net: tech.snap(array.right + nm(tech.MET2_SPACING) + stub // 2
                                     + index * track_pitch)
                      for index, net in enumerate(bottoms)}
    track_ends = {}
    for row in range(1, rows + 1):
        nets = list(dict.fromkeys(sites[(row - 1, column)] for column in range(columns)))
        if (len(nets) - 1) * track_pitch + track > unit.plate.top:
            raise CellError(f"{name}: {len(nets)} bottom plates do not fit under one row")
        spread = track_pitch
        if len(nets) > 1:
            spread = tech.snap((unit.plate.top - track) // (len(nets) - 1), up=False)
        local = {net: index * spread + track // 2 for index, net in enumerate(nets)}
        track_y = {net: places[(row, 0)].trans(kdb.Point(0, y)).y for net, y in local.items()}
        for column in range(1, columns + 1):
            trans = places[(row, column)]
            net = sites[(row - 1, column - 1)]
            x = unit.stub_x
            draw(tech.MET2, trans, x - stub // 2, unit.bar.bottom, x + stub // 2,
                 local[net] + reach, net)
            draw(tech.VIA1, trans, x - via1 // 2, local[net] - via1 // 2, x + via1 // 2,
                 local[net] + via1 // 2, net)
        for net in nets:
            first = min(column for column in range(1, columns + 1)
                        if sites[(row - 1, column - 1)] == net)
            left = places[(row, first)].disp.x + unit.stub_x - reach
            right = bottom_spine_x[net] + reach
            cell.box(tech.MET1, left, track_y[net] - track // 2, right, track_y[net] + track // 2,
                     net)
            via(tech.VIA1, bottom_spine_x[net], track_y[net], via1, net)
            track_ends.setdefault(net, []).append(track_y[net])

    # met2 spines, each with its pin at the top end
    for net in bottoms:
        x = bottom_spine_x[net]
        bottom, top = min(track_ends[net]) - reach, max(track_ends[net]) + reach
        top = max(top, bottom + least_length(tech.MET2_AREA, stub))
        cell.box(tech.MET2, x - stub // 2, bottom, x + stub // 2, top, net)
        cell.pin(tech.MET2, net, kdb.Box(x - stub // 2, top - stub, x + stub // 2, top))

    cell.sites, cell.row_tops, cell.unit, cell.places = sites, row_tops, unit, places
    return cell


def feedback_capacitors(fixed=20, trim=(2, 4, 8), paths=PATHS):
    """Capacitors of the feedback sets, each a fixed part and a 1:2:4 trim bank on one top."""
    if isinstance(fixed, bool) or not isinstance(fixed, int) or fixed < 1:
        raise CellError(f"mim_feedback: the fixed part needs a whole number of units of at least "
                        f"1, got {fixed!r}")
    trim = tuple(trim) if isinstance(trim, (tuple, list)) else (trim,)
    whole = all(isinstance(units, int) and not isinstance(units, bool) for units in trim)
    if len(trim) != 3 or not whole or trim[0] < 1 or trim != (trim[0], 2 * trim[0], 4 * trim[0]):
        raise CellError(f"mim_feedback: the trim bank must step 1:2:4 in whole units, got "
                        f"{trim!r}")
    capacitors = []
    for path in paths:
        top = f"TOP_{path}"
        capacitors.append((f"CF_{path}", fixed, top))
        capacitors += [(f"T{bit}_{path}", units, top) for bit, units in enumerate(trim)]
    return capacitors


def mim_feedback(fixed=20, trim=(2, 4, 8), w=2.6, l=2.6, paths=PATHS, name=None, kit=tech.KIT):
    """Feedback capacitors of the baseband amplifiers, one set for each side of I and Q.

    Each set is a fixed part CF and the trim capacitors T0, T1 and T2 of 1:2:4 units, all on one
    top plate, which fill two rows of the grid between them.
    """
    tech.check_kit(kit)
    capacitors = feedback_capacitors(fixed, trim, paths)
    total = fixed + sum(trim)
    if total % 2:
        raise CellError(f"mim_feedback: a set of {total} units does not fill two rows")
    name = name or f"mim_cf_w{w:g}".replace(".", "p")
    return mim_array(capacitors, w, l, total // 2, name, kit)
