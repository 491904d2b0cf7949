# Mixer switches, VG replica and gate resistors

import math
from dataclasses import dataclass

from surfbaseband.sizing import card
from surfbaseband.sizing.devices import VDS_LEAST
from surfbaseband.tech import sky130 as tech

KIND = "nfet_01v8_lvt"
LENGTH = 0.15
FINGER = 5.0  # finger width of the switch units; half the finger count, and so the extracted devices, of 2.5 um
# Two fingers more in each of the two units at a step, because the router finds the quad's LO pins
# on its tracks only for an even finger count (15 um at nf = 3 does not route).
WIDTH_STEP = 4 * FINGER

# The switch takes at most 2 % of R_in, which keeps its share of the gain under 0.2 dB.
RON_SHARE = 0.02

# bench coupling and the limits the capacitance of the switches must keep
LO_COUPLING = 2e-12  # per LO pin
LO_SWING_LEAST = 0.97  # the gate keeps this share of the LO swing across the coupling divider
RF_LOSS_GREATEST = 0.1  # dB lost at the RF node to the switches' capacitance against 50 ohm
SOURCE_HALF = 50.0
LO_FREQUENCY = 915e6
GATE_TIME = 100e-9  # R_b times the LO coupling, so the gate levels settle inside 0.8 us

# the gate resistors take the least width free of the card's crowding term
RB_WIDTH = card.XHIGH_PO_CROWDING_WIDTH


class SwitchError(ValueError):
    pass


@dataclass(frozen=True)
class Replica:
    """The diode that sets VG - VCM: one switch finger held at its threshold density."""
    w: float
    density: float

    @property
    def current(self):
        return self.w * self.density


def replica(devices, typical):
    """A switch finger at the current density where vgs equals the table's vth at tt.

    VG then sits a threshold above VCM, as in the reference receiver's VG = VCM + VTH.
    """
    table = devices.table(KIND, LENGTH)
    vgs = 0.5
    for _ in range(20):
        row = table.point(typical.process, typical.temp, 0.6, vgs)
        if abs(row["vth"] - vgs) < 1e-5:
            break
        vgs = row["vth"]
    return Replica(FINGER, row["id_per_um"])


def replica_vgs(devices, rep, corner, current_ratio):
    """Replica gate voltage at a corner, at the same source and body as the switches."""
    point = devices.at_current(KIND, LENGTH, rep.w, rep.current * current_ratio, corner, 0.6)
    return point.vgs


def gate_cap_per_um(devices, corner, vgs_on):
    """Gate capacitance of a switch, the mean of its on and off states."""
    table = devices.table(KIND, LENGTH)
    top = table.vgs[-1] if hasattr(table, "vgs") else 1.26
    on = table.point(corner.process, corner.temp, VDS_LEAST, min(vgs_on, top))["cgg_per_um"]
    off = table.point(corner.process, corner.temp, VDS_LEAST, 0.0)["cgg_per_um"]
    return 0.5 * (on + off)


def swing_share(devices, corner, width, vgs_rep):
    """The share of the LO swing left at the gate: 2 switches per LO pin behind 2 pF."""
    vgs_on = vgs_rep + 0.5 * corner.vdd
    gate = 2 * width * gate_cap_per_um(devices, corner, vgs_on)
    return LO_COUPLING / (LO_COUPLING + gate), gate


def ron(devices, corner, width, vgs_rep):
    """On-resistance of one switch at vds -> 0 from the table at vds = 0.1 V.

    In the triode region I = b (Vov V - V^2/2), so the conductance at zero drain voltage is
    2 I/V - gds. The on-gate sits half the LO swing above VG, and the source and body of the
    switch see the same body effect as the replica, so both are read at the table's vsb = 0.
    """
    share, _ = swing_share(devices, corner, width, vgs_rep)
    table = devices.table(KIND, LENGTH)
    top = table.vgs[-1] if hasattr(table, "vgs") else 1.26
    vgs_on = min(vgs_rep + 0.5 * corner.vdd * share, top)
    row = table.point(corner.process, corner.temp, VDS_LEAST, vgs_on)
    per_um = 2 * row["id_per_um"] / VDS_LEAST - row["gds_id"] * row["id_per_um"]
    if per_um <= 0:
        raise SwitchError(f"switch does not conduct at {corner.name}")
    return 1.0 / (per_um * width), vgs_on, row["vth"]


def rf_cap(devices, corner, width, vgs_rep):
    """Capacitance of one RF pin: four switch drains, and half the channel of the two on."""
    oxide = card.oxide_cap(KIND) * width * LENGTH
    return 4 * (card.drain_cap(KIND, width) + card.overlap_cap(KIND, width)) + oxide


def rf_loss(capacitance):
    return 10 * math.log10(1 + (2 * math.pi * LO_FREQUENCY * SOURCE_HALF * capacitance) ** 2)


def units(width):
    """Fingers per unit of the quad, which draws each switch as two units."""
    return max(2, 2 * math.ceil(width / 4 / FINGER - 1e-9))


def size_switch(devices, corners, r_in_at, rep, ratios, greatest=200.0):
    """The least width whose worst Ron over the corners is within RON_SHARE of R_in there.

    r_in_at(corner) gives R_in at a corner, and ratios the bias current ratio of each corner.
    """
    width = WIDTH_STEP
    while width <= greatest + 1e-9:
        worst = 0.0
        for corner in corners:
            vgs_rep = replica_vgs(devices, rep, corner, ratios[corner.name])
            resistance, _, _ = ron(devices, corner, width, vgs_rep)
            worst = max(worst, resistance / r_in_at(corner))
        if worst <= RON_SHARE:
            return round(width, 6), worst
        width += WIDTH_STEP
    raise SwitchError(f"no switch up to {greatest} um keeps Ron within {RON_SHARE:.0%} of R_in")


def size_gate_resistor(corners, gate_caps, least_l=tech.XHIGH_PO_LEAST_LENGTH):
    """R_b: the longest unit whose R_b (2 pF + gate) stays within GATE_TIME at every corner."""
    typical = card.xhigh_po(RB_WIDTH, 10.0, None, 27.0, False)
    allowed = math.inf
    for corner in corners:
        scale = card.xhigh_po(RB_WIDTH, 10.0, corner.res, corner.temp) / typical
        allowed = min(allowed, GATE_TIME / (LO_COUPLING + gate_caps[corner.name]) / scale)
    length = card.xhigh_po_length(RB_WIDTH, allowed)
    length = math.floor(length / (2 * tech.GRID)) * 2 * tech.GRID
    if length < least_l:
        raise SwitchError(f"R_b of {allowed:.0f} ohm is shorter than a unit")
    return RB_WIDTH, round(length, 6)
