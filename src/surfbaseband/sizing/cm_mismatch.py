# The amplifier's output common mode under mismatch, by hand: dI / G
#
# A current error dI at both first-stage outputs must be taken up by the steered load, so the
# output common mode moves until the CMFB has changed the steered current by dI: dV = dI / G, with
# G the transconductance from the output common mode into the steered load of one side. Each
# device's threshold error has the kit's sigma, sw_mm_vth0 / sqrt(w l), and gives a current error
# gm sigma; the coefficient of each role says how much of it reaches the common part of the two
# outputs. The CMFB pair's own offsets add in volts. Every gm comes from the sizing's gm/ID tables
# at the sizing's currents, at tt and 27 C.

import math
from dataclasses import dataclass

from surfbaseband.sizing import card, corners, ota as sizing
from surfbaseband.sizing.devices import Devices

# drain-source voltages at which the tables are read: the tails' drains sit near 0.3 V below VDD,
# every other device is read at the tables' top
TAIL_VDS = 0.3
OTHER_VDS = 0.6

# The lift sources are drawn at L = 2 um, which the tables do not hold; their gm is read at L = 1 um
# and their share is below 0.1 % of the total.
TABLE_LENGTHS = {"pfet_01v8_lvt": (0.35, 0.5, 1.0), "nfet_01v8_lvt": (0.15, 0.5, 1.0)}


class HandError(ValueError):
    pass


@dataclass(frozen=True)
class Part:
    role: str
    sigma_vth: float  # V, one device
    gm: float  # S, one device
    coefficient: float  # share of gm sigma that reaches the common part of the outputs
    volts: bool = False  # an offset in volts at the CMFB's input, not a current

    @property
    def current(self):
        """Common-mode current error at each first-stage output, A (sigma)."""
        return 0.0 if self.volts else self.coefficient * self.gm * self.sigma_vth

    def volts_at(self, g):
        return self.coefficient * self.sigma_vth if self.volts else self.current / g


@dataclass(frozen=True)
class Hand:
    parts: tuple
    g: float  # S
    sense_gm: float  # S, one CMFB input device
    ratio: float  # steered load over the CMFB diode

    @property
    def current_sigma(self):
        return math.sqrt(sum(part.current ** 2 for part in self.parts))

    @property
    def offset_sigma(self):
        return math.sqrt(sum(part.volts_at(self.g) ** 2 for part in self.parts if part.volts))

    @property
    def sigma(self):
        """Sigma of the output common mode, V."""
        return math.hypot(self.current_sigma / self.g, self.offset_sigma)

    def shift(self, planted):
        """Output common-mode shift for a current drawn out of one first-stage output, V."""
        return planted / (2.0 * self.g)


def sigma_vth(unit):
    """The kit's threshold sigma of one device, V."""
    area = unit.w * unit.l
    if area <= 0:
        raise HandError(f"{unit.kind}: no area at w={unit.w} l={unit.l}")
    return card.VTH_MISMATCH[unit.kind] / math.sqrt(area)


def table_length(unit):
    lengths = TABLE_LENGTHS[unit.kind]
    if unit.l in lengths:
        return unit.l
    return min(lengths, key=lambda length: abs(length - unit.l))


def gm_of(devices, unit, current, corner, vds=OTHER_VDS):
    if not current > 0:
        raise HandError(f"{unit.kind}: current must be positive, got {current}")
    length = table_length(unit)
    width = unit.w * length / unit.l  # the same W/L at the table's length
    return devices.at_current(unit.kind, length, width, current, corner, vds).gm


def hand(amp=None, devices=None, corner=None):
    """The hand model of the amplifier's output common mode under mismatch."""
    amp = amp or sizing.size_ota()
    devices = devices or Devices()
    corner = corner or next(item for item in corners.locked() if item.name == "tt")
    fixed_fingers = amp.load_fixed.count
    tail_fingers = amp.tail.count
    finger = amp.i_tail / tail_fingers
    sense_current = amp.i_cm / 2.0
    gm = {
        "tail": gm_of(devices, amp.tail, finger, corner, TAIL_VDS),
        "fixed_source": gm_of(devices, amp.fixed_source, amp.i_fixed, corner),
        "fixed_diode": gm_of(devices, amp.fixed_diode, amp.i_fixed, corner),
        "load_fixed": gm_of(devices, amp.load_fixed, amp.i_fixed, corner),
        "load_cm": gm_of(devices, amp.load_cm, amp.i_cm, corner),
        "cm_tail": gm_of(devices, amp.cm_tail, amp.i_cm, corner, TAIL_VDS),
        "lift": gm_of(devices, amp.lift, amp.i_lift, corner),
        "cm_pair": gm_of(devices, amp.cm_pair, sense_current, corner),
    }
    source = devices.at_current(amp.fixed_source.kind, table_length(amp.fixed_source),
                                amp.fixed_source.w, amp.i_fixed, corner, OTHER_VDS)
    half = 0.5
    parts = (
        # each tail finger's error splits between the two sides
        Part("tail", sigma_vth(amp.tail), gm["tail"], half * math.sqrt(tail_fingers)),
        # the fixed source's error reaches every fixed-load finger of both sides
        Part("fixed_source", sigma_vth(amp.fixed_source), gm["fixed_source"], fixed_fingers),
        # the fixed diode's threshold moves the gate of every fixed-load finger
        Part("fixed_diode", sigma_vth(amp.fixed_diode), gm["load_fixed"], fixed_fingers),
        # each fixed-load finger on its own, averaged over the two sides
        Part("load_fixed", sigma_vth(amp.load_fixed), gm["load_fixed"],
             half * math.sqrt(2 * fixed_fingers)),
        # one replica half moves the fixed source's drain by half its threshold error
        Part("fixed_replica", sigma_vth(amp.fixed_replica), source.gds,
             fixed_fingers * half * math.sqrt(2)),
        Part("load_cm", sigma_vth(amp.load_cm), gm["load_cm"], half * math.sqrt(2)),
        # the CMFB diode's threshold moves the gate of both steered loads
        Part("cm_diode", sigma_vth(amp.cm_diode), gm["load_cm"], 1.0),
        # half of each CMFB tail's error flows into the diode that both steered loads copy
        Part("cm_tail", sigma_vth(amp.cm_tail), gm["cm_tail"], half * math.sqrt(2)),
        Part("lift", sigma_vth(amp.lift), gm["lift"], half * math.sqrt(2)),
        # each of the four CMFB inputs moves the sensed level by half its threshold error
        Part("cm_pair", sigma_vth(amp.cm_pair), gm["cm_pair"], half * math.sqrt(4), volts=True),
    )
    ratio = amp.load_cm.w * amp.load_cm.count / (amp.cm_diode.w * amp.cm_diode.count)
    g = gm["cm_pair"] * ratio
    return Hand(parts=parts, g=g, sense_gm=gm["cm_pair"], ratio=ratio)


def table(result):
    """Markdown rows of each part's share, in mV at the output common mode."""
    lines = ["| role | sigma of VTH, mV | gm, uS | common current, nA | output CM, mV |",
             "|---|---|---|---|---|"]
    for part in result.parts:
        current = "" if part.volts else f"{part.current * 1e9:.0f}"
        lines.append(f"| {part.role} | {part.sigma_vth * 1e3:.2f} | {part.gm * 1e6:.1f} | "
                     f"{current} | {part.volts_at(result.g) * 1e3:.2f} |")
    return "\n".join(lines)


if __name__ == "__main__":
    result = hand()
    print(table(result))
    print(f"G = {result.g * 1e6:.1f} uS, dI = {result.current_sigma * 1e9:.0f} nA, "
          f"sigma = {result.sigma * 1e3:.1f} mV")
