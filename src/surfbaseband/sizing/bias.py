# Bias reference, current budget and start-up charge

import math
from dataclasses import dataclass

from surfbaseband.sizing import card

REFERENCE_KIND = "nfet_01v8_lvt"
REFERENCE_LENGTH = 0.5
CONSTANT_GM_RATIO = 4  # degenerated device against the diode
WIDTH_STEPS = (5.0, 10.0, 20.0, 50.0, 100.0, 200.0, 400.0)
WIDTH_GAIN = 0.02  # a doubling of width that lowers the worst ratio by less is not taken

# Keep 5 % of the supply row for what the ratio leaves out: mirror error away from matched VDS
# and the spread of the mirrors' own thresholds.
SUPPLY_MARGIN = 0.05

# start-up
BOOST = 50e-6  # follower boost on VG and VCM at EN rising, for at most 1 us
BOOST_TIME = 1e-6
SETTLE = math.log(100.0)  # time constants to 1 %


class BiasError(ValueError):
    pass


@dataclass(frozen=True)
class Reference:
    """A self-biased reference on one res_xhigh_po unit, solved with the tables at each corner."""
    topology: str
    width: float
    r_w: float
    r_l: float

    def resistor(self, corner, tempco_applied=True):
        return card.xhigh_po(self.r_w, self.r_l, corner.res, corner.temp, tempco_applied)

    def current(self, devices, corner, tempco_applied=True):
        """The current at which the loop closes, by bisection on a log scale."""
        resistance = self.resistor(corner, tempco_applied)
        table = devices.table(REFERENCE_KIND, REFERENCE_LENGTH)
        floor = table.point(corner.process, corner.temp, 0.6, 0.0)["id_per_um"]
        widest = self.width * (CONSTANT_GM_RATIO if self.topology == "constant_gm" else 1)
        low, high = max(1e-9, 1.05 * floor * widest), 1e-3
        if self.excess(devices, corner, low, resistance) <= 0:
            raise BiasError(f"{self.topology} reference does not start at {corner.name}")
        for _ in range(80):
            middle = math.sqrt(low * high)
            if self.excess(devices, corner, middle, resistance) > 0:
                low = middle
            else:
                high = middle
        return math.sqrt(low * high)

    def excess(self, devices, corner, current, resistance):
        """Gate drive beyond the drop on the resistor; positive below the operating point."""
        drop = current * resistance
        first = devices.at_current(REFERENCE_KIND, REFERENCE_LENGTH, self.width, current, corner)
        if self.topology == "vgs_over_r":
            return first.vgs - drop
        if self.topology == "constant_gm":
            second = devices.at_current(REFERENCE_KIND, REFERENCE_LENGTH,
                                        CONSTANT_GM_RATIO * self.width, current, corner)
            return first.vgs - second.vgs - card.body_shift(drop) - drop
        raise BiasError(f"unknown reference {self.topology!r}")

    def ratios(self, devices, corners, tempco_applied=True):
        """Current at each corner over the current at tt, with the card's f(T) applied."""
        typical = self.current(devices, corners[0], tempco_applied)
        return {corner.name: self.current(devices, corner, tempco_applied) / typical
                for corner in corners}


def choose_reference(devices, corners, r_w, r_l):
    """The reference type and width whose greatest current ratio over the corners is least.

    Each type is tried at growing widths until a doubling gains less than WIDTH_GAIN, so the
    width stays at the knee rather than at the end of the list.
    """
    if corners[0].name != "tt":
        raise BiasError("the first corner must be tt")
    studied = {}
    for topology in ("vgs_over_r", "constant_gm"):
        best = None
        for width in WIDTH_STEPS:
            reference = Reference(topology, width, r_w, r_l)
            ratios = reference.ratios(devices, corners)
            worst = max(ratios.values())
            if best is not None:
                gain = 1.0 - worst / best[1]
                if gain < WIDTH_GAIN * math.log2(width / best[0].width):
                    break
            best = (reference, worst, ratios)
        studied[topology] = best
    chosen = min(studied.values(), key=lambda entry: entry[1])
    return chosen[0], chosen[2], studied


def total_current(limit, ratios):
    """The typical total that keeps the worst corner under the supply row, less the margin."""
    worst = max(ratios.values())
    if worst <= 0:
        raise BiasError("the current ratios must be positive")
    return limit * (1.0 - SUPPLY_MARGIN) / worst


@dataclass(frozen=True)
class Charge:
    node: str
    capacitance: float
    step: float
    current: float
    resistance: float = 0.0

    @property
    def charge(self):
        return self.capacitance * self.step

    @property
    def time(self):
        """Slewing at the current, then SETTLE time constants of any series resistance."""
        slew = self.charge / self.current if self.current > 0 else math.inf
        return slew + SETTLE * self.resistance * self.capacitance


def startup_table(nodes):
    """Every node that must move at EN rising, checked for sense."""
    for node in nodes:
        if node.capacitance < 0 or node.step < 0 or node.current <= 0 or node.resistance < 0:
            raise BiasError(f"start-up node {node.node} is out of form: {node}")
    return list(nodes)
