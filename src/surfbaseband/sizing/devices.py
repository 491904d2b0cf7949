# Device operating points from the gm/ID tables

import math
from dataclasses import dataclass

from surfbaseband.sizing import card

# drain-source range of the tables; a saturated device above it is read at its top
VDS_LEAST = 0.1
VDS_GREATEST = 0.6


@dataclass(frozen=True)
class Point:
    kind: str
    length: float
    width: float
    current: float
    vgs: float
    vds: float
    gm_id: float
    gds_id: float
    cgg_per_um: float
    vth: float

    @property
    def gm(self):
        return self.gm_id * self.current

    @property
    def gds(self):
        return self.gds_id * self.current

    @property
    def cgg(self):
        return self.cgg_per_um * self.width

    @property
    def vdsat(self):
        """Saturation voltage as 2 / (gm/ID), which holds from weak to strong inversion."""
        return 2.0 / self.gm_id

    @property
    def drain_cap(self):
        return card.drain_cap(self.kind, self.width) + card.overlap_cap(self.kind, self.width)


class Devices:
    """The tables of every device and length, loaded once through the tables' loader."""

    def __init__(self, load=None):
        if load is None:
            from surfbaseband.sizing.tables import load
        self.load = load
        self.tables = {}

    def table(self, kind, length):
        key = (kind, length)
        if key not in self.tables:
            self.tables[key] = self.load(kind, length)
        return self.tables[key]

    def at_current(self, kind, length, width, current, corner, vds=VDS_GREATEST):
        """The point of a device of width um carrying current A."""
        table = self.table(kind, length)
        vds = clamp(vds)
        vgs = table.vgs_at(corner.process, corner.temp, vds, id_per_um=current / width)
        return self.point(kind, length, width, corner, vds, vgs)

    def at_vgs(self, kind, length, width, vgs, corner, vds=VDS_GREATEST):
        return self.point(kind, length, width, corner, clamp(vds), vgs)

    def density(self, kind, length, corner, gm_id, vds=VDS_GREATEST):
        """Current per um of width at a gm/ID."""
        table = self.table(kind, length)
        vgs = table.vgs_at(corner.process, corner.temp, clamp(vds), gm_id=gm_id)
        return table.point(corner.process, corner.temp, clamp(vds), vgs)["id_per_um"]

    def point(self, kind, length, width, corner, vds, vgs):
        row = self.table(kind, length).point(corner.process, corner.temp, vds, vgs)
        return Point(kind, length, width, row["id_per_um"] * width, vgs, vds, row["gm_id"],
                     row["gds_id"], row["cgg_per_um"], row["vth"])


def clamp(vds):
    return min(max(vds, VDS_LEAST), VDS_GREATEST)


# drawn units: every unit is its own instance, fingers of at most this width
FINGER_GREATEST = {"nfet_01v8_lvt": 5.0, "pfet_01v8_lvt": 5.0, "nfet_03v3_nvt": 5.0}
UNIT_GREATEST = 20.0
WIDTH_STEP = 0.01


@dataclass(frozen=True)
class Unit:
    """A device drawn as count equal instances of width w with nf fingers each."""
    kind: str
    w: float
    l: float
    nf: int
    count: int

    @property
    def width(self):
        return self.w * self.count

    def entry(self):
        return {"kind": self.kind, "w": self.w, "l": self.l, "nf": self.nf, "count": self.count}


def unitize(kind, length, width, even=False, least=0.42):
    """Units for a total width, rounded so every finger lies on the grid.

    even keeps the count even, for the common-centroid pairs and mirrors.
    """
    if not width > 0:
        raise ValueError(f"{kind}: width must be positive, got {width}")
    count = max(1, math.ceil(width / UNIT_GREATEST - 1e-9))
    if even and count % 2:
        count += 1
    each = max(width / count, least)
    nf = max(1, math.ceil(each / FINGER_GREATEST[kind] - 1e-9))
    step = WIDTH_STEP * nf
    each = max(round(each / step) * step, math.ceil(least / WIDTH_STEP - 1e-9) * WIDTH_STEP * nf)
    return Unit(kind, round(each, 6), length, nf, count)
