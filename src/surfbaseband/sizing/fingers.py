# Device budget of iq_mixer_tia

import functools
import math
from typing import NamedTuple

from surfbaseband.layout.cell import CellError
from surfbaseband.primitives.switch_quad import switch_quad
from surfbaseband.tech import sky130 as tech

# device budget of the Simulation cost section of the surfbaseband architecture
FINGER_LIMIT = 240  # MOSFET fingers, dummies included
RESISTOR_LIMIT = 45  # res_xhigh_po units

# trim switches and their inverters, which the sizing does not give yet
# The select switch is one finger of 2/0.15 um: about 1 kohm by hand with its gate at VDD, in
# series with a bank of at most 0.2 pF, a pole above 500 MHz.
TRIM_SWITCH = {"w": 2.0, "l": 0.15, "nf": 1}
TRIM_HOLD = {"w": 1.0, "l": 0.15, "nf": 1}
INVERTER_N = {"w": 1.0, "l": 0.15, "nf": 1}
INVERTER_P = {"w": 2.0, "l": 0.35, "nf": 1}

MOSFETS = set(tech.MODELS)
RESISTOR = "res_xhigh_po"
KINDS = MOSFETS | {RESISTOR, "cap_mim_m3_1"}

# Each of these bias roles sizes one side of a buffer's pair or mirror, and the block places
# both sides from the one entry, so its fingers count twice.
SIDED = ("vg_in", "vg_load", "vcm_in", "vcm_load")

ROW_DUMMIES = 2  # one single-finger dummy at each end of a matched row
PATHS = 2
SIDES = 2
LO_PINS = 4

GROUPS = ("switch quads", "amplifier I", "amplifier Q", "bias", "trim switches")


class BudgetError(ValueError):
    pass


class Count(NamedTuple):
    fingers: int
    units: int

    def __add__(self, other):
        return Count(self.fingers + other.fingers, self.units + other.units)


def whole(value):
    return isinstance(value, int) and not isinstance(value, bool)


def positive(value):
    return (isinstance(value, (int, float)) and not isinstance(value, bool)
            and math.isfinite(value) and value > 0)


def attribute(design, name, form=whole):
    if not hasattr(design, name):
        raise BudgetError(f"design lacks {name}")
    value = getattr(design, name)
    if form is whole and not (whole(value) and value >= 1):
        raise BudgetError(f"design.{name} must be a whole number of at least 1, got {value!r}")
    if form is positive and not positive(value):
        raise BudgetError(f"design.{name} must be a positive number, got {value!r}")
    return value


def cell_fingers(cell):
    """MOSFET fingers of a cell description, every instance below it expanded."""
    total = 0
    for device in cell.devices:
        if device.kind not in MOSFETS:
            raise BudgetError(f"{cell.name}/{device.name}: {device.kind!r} is not a MOSFET")
        if not whole(device.nf) or device.nf < 1:
            raise BudgetError(f"{cell.name}/{device.name}: nf must be at least 1, "
                              f"got {device.nf!r}")
        total += device.nf
    for instance in cell.instances:
        total += cell_fingers(instance.cell)
    return total


@functools.lru_cache(maxsize=None)
def quad_fingers(w, l, nf):
    """Fingers of one switch_quad cell at these sizes, every unit and dummy included."""
    try:
        cell = switch_quad(w, l, nf)
    except (CellError, tech.TechError) as error:
        raise BudgetError(f"switch quad at w={w:g} l={l:g} nf={nf}: {error}") from None
    return cell_fingers(cell)


def entries(group, name):
    """Role and entry of every device in the ota or bias dict, checked for form."""
    if not isinstance(group, dict):
        raise BudgetError(f"design.{name} must be a dict, got {type(group).__name__}")
    devices = group.get("devices",
                        {role: entry for role, entry in group.items() if role != "topology"})
    if not isinstance(devices, dict) or not devices:
        raise BudgetError(f"design.{name} holds no devices")
    for role, entry in devices.items():
        keys = ("kind", "w", "l", "nf", "count")
        if not isinstance(entry, dict) or any(key not in entry for key in keys):
            raise BudgetError(f"design.{name}.{role} needs {', '.join(keys)}, got {entry!r}")
        if entry["kind"] not in KINDS:
            raise BudgetError(f"design.{name}.{role}: unknown kind {entry['kind']!r}")
        for key in ("nf", "count"):
            if not whole(entry[key]) or entry[key] < 1:
                raise BudgetError(f"design.{name}.{role}: {key} must be a whole number of at "
                                  f"least 1, got {entry[key]!r}")
        for key in ("w", "l"):
            if not positive(entry[key]):
                raise BudgetError(f"design.{name}.{role}: {key} must be a positive number, "
                                  f"got {entry[key]!r}")
        row = entry.get("row")
        if row is not None:
            if not isinstance(row, str) or not row.strip():
                raise BudgetError(f"design.{name}.{role}: row must be a name, got {row!r}")
            if entry["kind"] not in MOSFETS:
                raise BudgetError(f"design.{name}.{role}: a {entry['kind']} cannot sit in a "
                                  "matched row of MOSFETs")
    return devices


def group_count(group, name, sided=()):
    """Fingers and res_xhigh_po units of one group, with the end dummies of its rows."""
    fingers = units = 0
    rows = set()
    for role, entry in entries(group, name).items():
        copies = 2 if role in sided else 1
        if entry["kind"] in MOSFETS:
            fingers += copies * entry["count"] * entry["nf"]
        elif entry["kind"] == RESISTOR:
            units += copies * entry["count"]
        if "row" in entry:
            rows.add(entry["row"])
    return Count(fingers + ROW_DUMMIES * len(rows), units)


def count(design):
    """Fingers and res_xhigh_po units of every group, with the total last."""
    switch_w = attribute(design, "switch_w", positive)
    switch_l = attribute(design, "switch_l", positive)
    switch_nf = attribute(design, "switch_nf")
    r_in_units = attribute(design, "r_in_units")
    rf_units = attribute(design, "rf_units")
    rb_units = attribute(design, "rb_units")
    trim = attribute(design, "cf_trim_units", None)
    if not isinstance(trim, (tuple, list)) or not trim:
        raise BudgetError(f"design.cf_trim_units must list the trim bits, got {trim!r}")
    bits = len(trim)

    # count both quads, with R_b on every LO pin
    quads = Count(PATHS * quad_fingers(switch_w, switch_l, switch_nf),
                  LO_PINS * rb_units)

    # count each amplifier with R_in and Rf of its own path
    resistors = Count(0, SIDES * (r_in_units + rf_units))
    amplifier = group_count(attribute(design, "ota", None), "ota") + resistors

    # count the bias
    bias = group_count(attribute(design, "bias", None), "bias", SIDED)

    # count bank and hold switches on every side, and the shared inverters
    switches = PATHS * SIDES * bits * (TRIM_SWITCH["nf"] + TRIM_HOLD["nf"])
    trim_switches = Count(switches + bits * (INVERTER_N["nf"] + INVERTER_P["nf"]), 0)

    found = dict(zip(GROUPS, (quads, amplifier, amplifier, bias, trim_switches)))
    found["total"] = sum(found.values(), Count(0, 0))
    return found


def over(total):
    """The limits that a total exceeds, as text."""
    missed = []
    if total.fingers > FINGER_LIMIT:
        missed.append(f"{total.fingers} MOSFET fingers against at most {FINGER_LIMIT}")
    if total.units > RESISTOR_LIMIT:
        missed.append(f"{total.units} res_xhigh_po units against at most {RESISTOR_LIMIT}")
    return missed


def check(design):
    """The counts of a design within the budget, or a BudgetError naming every group."""
    found = count(design)
    missed = over(found["total"])
    if missed:
        groups = ", ".join(f"{name} {value.fingers} fingers and {value.units} units"
                           for name, value in found.items() if name != "total")
        raise BudgetError(f"device budget exceeded: {' and '.join(missed)} ({groups})")
    return found
