# Ratioed current mirror

from surfbaseband.layout.cell import Cell, CellError
from surfbaseband.primitives.diff_pair import polarity, unit_row
from surfbaseband.primitives.mos import mos
from surfbaseband.tech import sky130 as tech

# ring kind and net for each device polarity
RINGS = {"nfet": ("ptap", "VSS"), "pfet": ("ntap", "VDD")}


def mirror_order(ratio):
    """Devices of the row, left to right, with the output units split evenly about the reference.

    An odd ratio takes two reference units, so that both halves hold a whole number of
    output units.
    """
    whole = isinstance(ratio, (int, float)) and not isinstance(ratio, bool)
    if not whole or ratio != int(ratio) or ratio < 1:
        raise CellError(f"mirror: ratio must be a whole number of at least 1, got {ratio!r}")
    ratio = int(ratio)
    references = 1 if ratio % 2 == 0 else 2
    side = ["out"] * (ratio * references // 2)
    return side + ["ref"] * references + side


def mirror(ratio=4, w=2.0, l=1.0, kind="nfet_01v8_lvt", nf=1, name=None, kit=tech.KIT):
    """A 1:ratio mirror whose reference device has width w, built of equal units.

    The reference is one unit, or two where the ratio is odd. The output holds ratio times as
    many units, split on both sides of the reference, with a dummy at each row end. An NMOS
    mirror sits in a ptap ring to VSS, a PMOS mirror in an ntap ring to VDD.
    """
    tech.check_kit(kit)
    letter = polarity(kind)
    ring_kind, ring_net = RINGS[kind[:4]]
    order = mirror_order(ratio)
    ratio = int(ratio)
    if not w > 0:
        raise CellError(f"mirror: reference width must be positive, got {w}")
    references = order.count("ref")
    name = name or f"mirror_{letter}_1to{ratio}_w{w:g}_l{l:g}".replace(".", "p")
    unit = mos(kind, round(w / references, 6), l, nf, name=f"{name}_unit")
    dummy = unit if nf == 1 else mos(kind, round(w / references / nf, 6), l, 1,
                                     name=f"{name}_dummy")
    cell = Cell(name, ["IN", "OUT", "S", ring_net])

    # number the reference and output units along the row
    slots = []
    count = {"ref": 0, "out": 0}
    for device in order:
        drain = "IN" if device == "ref" else "OUT"
        slots.append((f"{device}{count[device]}", device, {"D": drain, "G": "IN", "S": "S"}))
        count[device] += 1
    unit_row(cell, unit, dummy, slots, ["IN", "OUT", "S"], ["IN"], ring_kind, ring_net)
    return cell
