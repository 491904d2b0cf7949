# Feedback network: R_in, Rf, Cf with its trim, C_m and C_in

import math
from dataclasses import dataclass

from surfbaseband.sizing import card, tempco
from surfbaseband.tech import sky130 as tech

RF_UNITS = 8
R_IN_UNITS = 2  # one wide resistor, drawn as two series units by the primitive library
R_IN_WIDTH = max(tech.XHIGH_PO_MODELS)
TRIM_BITS = 3
LSB_UNITS = 2  # every trim capacitor needs an even count for a common centroid in its rows
POLE_TARGET = 0.99e6  # the trim code is the one nearest this at 27 C
PIN_LOAD = 0.5e-12  # per baseband pin

# The 3 sigma I/Q gain difference is held to two thirds of its limit, which leaves the rest for
# the systematic difference and the scatter of 40 samples.
IQ_SHARE = 2.0 / 3.0

# Cf no larger than the pin load, so the feedback network loads the amplifier no more than the pin
CF_LOAD_SHARE = 1.0

CIN_RATIO = 2.0  # C_in about twice Cf puts the crossover near a third of the GBW

# C_m takes at most this much conversion gain, against the mixer nodes' own parasitics
CM_GAIN_COST = 0.5  # dB

DB_PER_RELATIVE = 20.0 / math.log(10.0)


class TiaError(ValueError):
    pass


def snap(length, up=True):
    step = 2 * tech.GRID
    count = math.ceil(length / step - 1e-9) if up else math.floor(length / step + 1e-9)
    return round(count * step, 6)


def band_at_27(low, high):
    """The 27 C band of the held code that keeps the pole inside low to high at any temperature.

    A die trimmed at 27 C sees its resistors scaled by against_27 at -40 C with high R and at 85 C
    with low R, and the pole by the inverse.
    """
    return (low * tempco.against_27(-40.0, tempco.SHEET["high"]),
            high * tempco.against_27(85.0, tempco.SHEET["low"]))


def sigma_budget(limit_db):
    """Relative sigma of one side's gain that the 3 sigma target allows."""
    return IQ_SHARE * limit_db / 3.0 / DB_PER_RELATIVE


def r_in_from_mismatch(sigma):
    """R_in whose body alone has sigma at W = 5.73 um, two units in series."""
    area = (card.XHIGH_PO_MISMATCH / sigma) ** 2
    unit = snap(area / R_IN_WIDTH / R_IN_UNITS)
    return R_IN_UNITS * card.xhigh_po(R_IN_WIDTH, unit, temp=27.0, tempco_applied=False)


def r_in_from_load(ratio):
    """R_in whose Rf puts the pole at the target with Cf no larger than the pin load."""
    rf = 1.0 / (2 * math.pi * POLE_TARGET * CF_LOAD_SHARE * PIN_LOAD)
    return rf / ratio


@dataclass(frozen=True)
class Resistors:
    r_in_w: float
    r_in_l: float
    rf_w: float
    rf_l: float
    reason: str

    def r_in(self, corner=None, tempco_applied=True):
        return R_IN_UNITS * unit_value(self.r_in_w, self.r_in_l, corner, tempco_applied)

    def rf(self, corner=None, tempco_applied=True):
        return RF_UNITS * unit_value(self.rf_w, self.rf_l, corner, tempco_applied)

    def sigma_r_in(self):
        return card.xhigh_po_sigma(self.r_in_w, self.r_in_l) / math.sqrt(R_IN_UNITS)

    def sigma_rf(self):
        return card.xhigh_po_sigma(self.rf_w, self.rf_l) / math.sqrt(RF_UNITS)


def unit_value(w, l, corner, tempco_applied):
    if corner is None:
        return card.xhigh_po(w, l, temp=27.0, tempco_applied=False)
    return card.xhigh_po(w, l, corner.res, corner.temp, tempco_applied)


def size_resistors(ratio, sigma):
    """R_in from the larger of its mismatch share and the load rule, then Rf = ratio R_in.

    sigma is the relative sigma that each of R_in and the Rf string may take. Rf takes the
    narrowest kit width whose eight-unit string meets it.
    """
    by_mismatch = r_in_from_mismatch(sigma)
    by_load = r_in_from_load(ratio)
    r_in = max(by_mismatch, by_load)
    reason = "mismatch" if by_mismatch >= by_load else "load"
    r_in_l = snap(card.xhigh_po_length(R_IN_WIDTH, r_in / R_IN_UNITS))
    r_in = R_IN_UNITS * card.xhigh_po(R_IN_WIDTH, r_in_l, temp=27.0, tempco_applied=False)
    rf = ratio * r_in
    for width in sorted(tech.XHIGH_PO_MODELS):
        try:
            length = snap(card.xhigh_po_length(width, rf / RF_UNITS))
        except ValueError:
            continue
        if length < tech.XHIGH_PO_LEAST_LENGTH:
            continue
        if card.xhigh_po_sigma(width, length) / math.sqrt(RF_UNITS) <= sigma:
            return Resistors(R_IN_WIDTH, r_in_l, width, length, reason)
    raise TiaError(f"no res_xhigh_po width gives Rf = {rf:.0f} ohm within sigma {sigma:.3%}")


@dataclass(frozen=True)
class Feedback:
    """Cf of fixed units and a binary trim bank of the same unit."""
    unit_w: float
    fixed_units: int
    trim_units: tuple

    def units(self, code):
        if not 0 <= code < 2 ** len(self.trim_units):
            raise TiaError(f"trim code {code} is outside 0 to {2 ** len(self.trim_units) - 1}")
        chosen = sum(units for bit, units in enumerate(self.trim_units) if code >> bit & 1)
        return self.fixed_units + chosen

    def cf(self, code, corner=None):
        return self.units(code) * card.mim(self.unit_w, self.unit_w, corner.cap if corner else None)

    def unit_cap(self, corner=None):
        return card.mim(self.unit_w, self.unit_w, corner.cap if corner else None)

    @property
    def codes(self):
        return range(2 ** len(self.trim_units))


def size_feedback(resistors, corners, band):
    """Fixed units and trim step from the RC spread over the R and C corners at 27 C.

    With spread S between the largest and least RC, n fixed steps and seven trim steps cover it
    to within half a step when (n + 7.5) / (n - 0.5) >= S. The typical corner is put at the
    geometric centre of the reach, and the unit follows from Cf at tt.
    """
    typical_rf = resistors.rf()
    spreads = []
    for corner in corners:
        warm = corner.at(27.0)
        r = resistors.rf(warm) / typical_rf
        c = card.mim(2.6, 2.6, corner.cap) / card.mim(2.6, 2.6)
        spreads.append(1.0 / (r * c))
    spread = max(spreads) / min(spreads)
    steps = 2 ** TRIM_BITS - 1
    fixed = math.floor((steps + 0.5 + 0.5 * spread) / (spread - 1.0))
    if fixed < 1:
        raise TiaError(f"an RC spread of {spread:.2f} needs more than {TRIM_BITS} trim bits")
    centre = math.sqrt((fixed - 0.5) * (fixed + steps + 0.5) / (max(spreads) * min(spreads)))
    cf = 1.0 / (2 * math.pi * typical_rf * POLE_TARGET)
    unit = card.mim_side(cf / centre / LSB_UNITS)
    trim = tuple(LSB_UNITS * 2 ** bit for bit in range(TRIM_BITS))
    return Feedback(unit, fixed * LSB_UNITS, trim), spread


def size_cm(gain_at, low=0.0, high=2e-12):
    """The largest C_m whose conversion gain stays within CM_GAIN_COST of C_m = 0.

    gain_at(c) gives the modelled conversion gain in dB with c across the mixer nodes.
    """
    reference = gain_at(low)
    if gain_at(high) >= reference - CM_GAIN_COST:
        raise TiaError("C_m costs too little gain to bound it below 2 pF")
    for _ in range(30):
        middle = 0.5 * (low + high)
        if gain_at(middle) >= reference - CM_GAIN_COST:
            low = middle
        else:
            high = middle
    return low, reference
