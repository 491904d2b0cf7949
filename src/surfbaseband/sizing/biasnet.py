# Bias block sizes and hand operating point

import math
from dataclasses import dataclass

from surfbaseband.sizing import card

TOPOLOGY = "servo_vgs_over_r"
NMOS = "nfet_01v8_lvt"
PMOS = "pfet_01v8_lvt"
NATIVE = "nfet_03v3_nvt"
RESISTOR = "res_xhigh_po"
MIM = "cap_mim_m3_1"

# reference current at tt and the density of each line
UNIT = 5e-6
MIRROR_LENGTH = 1.0
REFERENCE_DENSITY = 1.0   # uA/um of the reference's PMOS line PG, at REFERENCE_LENGTH
REFERENCE_LENGTH = 0.5    # short, to keep the PG pole well above the loop's crossover
LOAD_DENSITY = 0.25       # uA/um of the PMOS line PB that feeds the levels and buffers
NMOS_DENSITY = 1.25       # uA/um of the NMOS line D1, which also sinks IBIAS of each amplifier
SENSE_WIDTH = 2.5         # the device whose VGS sits across the resistor; narrow for a fast S node
REFERENCE_W = 0.69
LENGTH_STEP = 0.01

# replicas, at the densities of the devices they copy
PAIR_DENSITY = 0.25       # uA/um of the amplifier's input pair at L = 1 um
SWITCH_W = 2.5            # switch replica at about 2 uA/um, L = 0.15 um
SWITCH_L = 0.15

# VDD less the common level T of both replicas: a diode at 1 uA/um less a follower at
# 0.06 uA/um, about 0.18 V cold to 0.21 V hot
ROOM_DIODE_W = 2.5
ROOM_FOLLOWER_W = 20.0

# The reference loop's dominant pole. One unit of 24 um (1.2 pF) still rang after a kick at tt,
# fs_hot and ss_cold; 36 um (2.6 pF) leaves about twice that.
COMPENSATION_SIDE = 36.0
COMPENSATION_UNITS = 1
ONE_SHOT_SIDE = 18.0      # boost and precharge time: this MiM charged from PB at 2.5 uA
PRECHARGE_SHARE = 8       # precharge follower and its sink over the VG replica and its source

AMPLIFIER_SINK = 10e-6    # each amplifier's IBIAS


class BiasNetError(ValueError):
    pass


@dataclass(frozen=True)
class Device:
    kind: str
    w: float
    l: float
    nets: tuple
    count: int = 1
    nf: int = 1

    def entry(self):
        return {"kind": self.kind, "w": self.w, "l": self.l, "nf": self.nf, "count": self.count}


def pmos_reference(current):
    return round(current * 1e6 / REFERENCE_DENSITY, 2)


def pmos_load(current):
    return round(current * 1e6 / LOAD_DENSITY, 2)


def nmos_line(current):
    return round(current * 1e6 / NMOS_DENSITY, 2)


def switch(kind, nets, w=None):
    """A logic or clamp device at the least length of its kind."""
    if kind == NMOS:
        return Device(NMOS, w or 0.5, 0.15, nets)
    return Device(PMOS, w or 1.0, 0.35, nets)


def reference_length(devices, corner):
    """The resistor length whose drop at UNIT equals the sense device's VGS at tt."""
    vgs = devices.at_current(NMOS, MIRROR_LENGTH, SENSE_WIDTH, UNIT, corner).vgs
    length = card.xhigh_po_length(REFERENCE_W, vgs / UNIT, corner.res)
    return round(length / LENGTH_STEP) * LENGTH_STEP


def devices_of(length):
    """Every device of the bias by role, with its terminals (drain, gate, source, body)."""
    ref = pmos_reference(UNIT)
    load = pmos_load(UNIT)
    line = nmos_line(UNIT)
    roles = {
        # enable
        "sw_en_p": switch(PMOS, ("enb", "EN", "VDD", "VDD")),
        "sw_en_n": switch(NMOS, ("enb", "EN", "VSS", "VSS")),

        # reference: VGS of the sense device across the resistor, closed through M3 and PG
        "ref_resistor": Device(RESISTOR, REFERENCE_W, length, ("s", "VSS", "VSS")),
        "ref_sense": Device(NMOS, SENSE_WIDTH, MIRROR_LENGTH, ("d1", "s", "VSS", "VSS")),
        "ref_invert": Device(NMOS, line, MIRROR_LENGTH, ("pg", "d1", "VSS", "VSS")),
        "ref_diode": Device(PMOS, ref, REFERENCE_LENGTH, ("pg", "pg", "VDD", "VDD")),
        "ref_load": Device(PMOS, ref, REFERENCE_LENGTH, ("d1", "pg", "VDD", "VDD")),
        "ref_feed": Device(PMOS, ref, REFERENCE_LENGTH, ("s", "pg", "VDD", "VDD")),
        "ref_comp": Device(MIM, COMPENSATION_SIDE, COMPENSATION_SIDE, ("d1", "VSS"),
                           count=COMPENSATION_UNITS),

        # load line PB
        "load_sink": Device(NMOS, line, MIRROR_LENGTH, ("pb", "d1", "VSS", "VSS")),
        "load_diode": Device(PMOS, load, MIRROR_LENGTH, ("pb", "pb", "VDD", "VDD")),

        # native start into D1 while the one shot runs, which the running reference ends,
        # and a keeper native that pulls PG whenever the resistor node sits low with EN high
        "st_native": Device(NATIVE, 1.0, 0.5, ("VDD", "PRE", "sx", "VSS")),
        "sw_start_en": Device(NMOS, 1.0, 0.5, ("sx", "EN", "d1", "VSS")),
        "st_keeper": Device(NATIVE, 4.0, 0.5, ("pg", "VSS", "kx", "VSS")),
        "sw_keeper_en": Device(NMOS, 1.0, 0.5, ("kx", "EN", "s", "VSS")),

        # clamps to the off rails
        "sw_clamp_pg": switch(PMOS, ("pg", "EN", "VDD", "VDD")),
        "sw_clamp_pb": switch(PMOS, ("pb", "EN", "VDD", "VDD")),
        "sw_clamp_d1": switch(NMOS, ("d1", "enb", "VSS", "VSS")),
        "sw_clamp_ibi": switch(PMOS, ("IBI", "EN", "VDD", "VDD")),
        "sw_clamp_ibq": switch(PMOS, ("IBQ", "EN", "VDD", "VDD")),
        "sw_clamp_ny": switch(PMOS, ("ny", "EN", "VDD", "VDD")),
        "sw_clamp_vg": switch(NMOS, ("VG", "enb", "VSS", "VSS")),
        "sw_clamp_vcm": switch(NMOS, ("VCM", "enb", "VSS", "VSS")),

        # amplifier bias, two line units each
        "sink_i": Device(NMOS, line, MIRROR_LENGTH, ("IBI", "d1", "VSS", "VSS"), count=2),
        "sink_q": Device(NMOS, line, MIRROR_LENGTH, ("IBQ", "d1", "VSS", "VSS"), count=2),

        # common level T, VDD less the room of the tail and the VG follower
        "room_diode": Device(PMOS, ROOM_DIODE_W, MIRROR_LENGTH, ("mt", "mt", "VDD", "VDD")),
        "room_sink": Device(NMOS, nmos_line(0.5 * UNIT), MIRROR_LENGTH,
                            ("mt", "d1", "VSS", "VSS")),
        "room_follower": Device(PMOS, ROOM_FOLLOWER_W, MIRROR_LENGTH, ("VSS", "mt", "t", "t")),
        "room_source": Device(PMOS, pmos_load(0.75 * UNIT), MIRROR_LENGTH,
                              ("t", "pb", "VDD", "VDD")),

        # the two levels below T
        "level_pair": Device(PMOS, round(0.5 * UNIT * 1e6 / PAIR_DENSITY, 2), MIRROR_LENGTH,
                             ("a", "a", "t", "t")),
        "level_pair_sink": Device(NMOS, nmos_line(0.5 * UNIT), MIRROR_LENGTH,
                                  ("a", "d1", "VSS", "VSS")),
        "level_switch": Device(NMOS, SWITCH_W, SWITCH_L, ("VDD", "t", "b", "VSS")),
        "level_switch_sink": Device(NMOS, line, MIRROR_LENGTH, ("b", "d1", "VSS", "VSS")),

        # VCM buffer, the lower of the two levels
        "vcm_tail": Device(PMOS, load, MIRROR_LENGTH, ("vt", "pb", "VDD", "VDD")),
        "vcm_in_pair": Device(PMOS, 10.0, MIRROR_LENGTH, ("nx", "a", "vt", "vt")),
        "vcm_in_switch": Device(PMOS, 10.0, MIRROR_LENGTH, ("nx", "b", "vt", "vt")),
        "vcm_in_out": Device(PMOS, 10.0, MIRROR_LENGTH, ("VCM", "VCM", "vt", "vt")),
        "vcm_load_diode": Device(NMOS, 5.0, MIRROR_LENGTH, ("nx", "nx", "VSS", "VSS")),
        "vcm_load_out": Device(NMOS, 5.0, MIRROR_LENGTH, ("VCM", "nx", "VSS", "VSS")),

        # VG replica on VCM, its current returned to VSS
        "vg_source": Device(PMOS, load, MIRROR_LENGTH, ("vgr", "pb", "VDD", "VDD")),
        "vg_replica": Device(NMOS, SWITCH_W, SWITCH_L, ("vgr", "vgr", "VCM", "VSS")),
        "vg_return": Device(NMOS, line, MIRROR_LENGTH, ("VCM", "d1", "VSS", "VSS")),

        # VG follower
        "vg_tail": Device(NMOS, line, MIRROR_LENGTH, ("vft", "d1", "VSS", "VSS")),
        "vg_in_replica": Device(NMOS, 1.5, MIRROR_LENGTH, ("ny", "vgr", "vft", "VSS")),
        "vg_in_out": Device(NMOS, 1.5, MIRROR_LENGTH, ("VG", "VG", "vft", "VSS")),
        "vg_load_diode": Device(PMOS, 10.0, MIRROR_LENGTH, ("ny", "ny", "VDD", "VDD")),
        "vg_load_out": Device(PMOS, 10.0, MIRROR_LENGTH, ("VG", "ny", "VDD", "VDD")),

        # start-up boost: a one shot from EN opens the VG follower wide
        "bo_charge": Device(PMOS, pmos_load(0.5 * UNIT), MIRROR_LENGTH,
                            ("dl", "pb", "VDD", "VDD")),
        "sw_shot_reset": switch(NMOS, ("dl", "enb", "VSS", "VSS")),
        "shot_cap": Device(MIM, ONE_SHOT_SIDE, ONE_SHOT_SIDE, ("dl", "VSS")),
        "sw_shot_p": switch(PMOS, ("PRE", "dl", "EN", "VDD"), 0.5),
        "sw_shot_n": switch(NMOS, ("PRE", "dl", "VSS", "VSS"), 0.5),
        "sw_shot_off": switch(NMOS, ("PRE", "enb", "VSS", "VSS")),
        "sw_shot_bar_p": switch(PMOS, ("preb", "PRE", "VDD", "VDD"), 0.5),
        "sw_shot_bar_n": switch(NMOS, ("preb", "PRE", "VSS", "VSS"), 0.5),
        "sw_boost_vg": Device(NMOS, 1.0, 0.5, ("vft", "PRE", "VSS", "VSS")),

        # precharge line PC while the one shot runs: a follower whose gate copies VGR, at
        # PRECHARGE_SHARE times the VG replica's width and current, so that PC settles at VCM,
        # with its matched sink; PC sits on VCM otherwise
        "bo_precharge": Device(NMOS, PRECHARGE_SHARE * SWITCH_W, SWITCH_L,
                               ("VDD", "pcg", "pc", "VSS")),
        "sw_precharge_gate": switch(PMOS, ("vgr", "preb", "pcg", "VDD")),
        "sw_precharge_off": switch(NMOS, ("pcg", "preb", "VSS", "VSS")),
        "bo_precharge_sink": Device(NMOS, PRECHARGE_SHARE * line, MIRROR_LENGTH,
                                    ("pc", "d1", "pck", "VSS"), nf=2),
        "sw_precharge_sink": switch(NMOS, ("pck", "PRE", "VSS", "VSS"), 1.0),
        "sw_precharge_idle": switch(NMOS, ("pc", "preb", "VCM", "VSS"), 1.0),
        "bo_vg_out": Device(PMOS, 20.0, MIRROR_LENGTH, ("bv", "ny", "VDD", "VDD"), count=2),
        "sw_boost_vg_out": switch(PMOS, ("VG", "preb", "bv", "VDD"), 8.0),
    }

    # amplifier inputs held at PC while the one shot runs, and at VSS while EN is low, so that
    # the precharge only ever sources
    for side in ("ip", "in", "qp", "qn"):
        pin = "P" + side.upper()
        roles[f"sw_pre_{side}"] = switch(NMOS, (pin, "PRE", "pc", "VSS"), 1.0)
        roles[f"sw_off_{side}"] = switch(NMOS, (pin, "enb", "VSS", "VSS"))

    # mixer nodes and amplifier outputs held at PC too, so that no common-mode step reaches the
    # inputs through Cf when the one shot ends
    for side in ("ip", "in", "qp", "qn"):
        roles[f"sw_pre_mixer_{side}"] = switch(NMOS, ("M" + side.upper(), "PRE", "pc", "VSS"), 1.0)
        roles[f"sw_pre_out_{side}"] = switch(NMOS, ("O" + side.upper(), "PRE", "pc", "VSS"), 1.0)
    return roles


def entries(length):
    """The bias in the device budget's form."""
    return {"topology": TOPOLOGY,
            **{role: device.entry() for role, device in devices_of(length).items()}}


# hand operating point

def reference_current(devices, length, corner, tempco_applied=False):
    """I with I R = VGS(sense), by bisection on a log scale."""
    resistance = card.xhigh_po(REFERENCE_W, length, corner.res, corner.temp, tempco_applied)
    low, high = 1e-7, 1e-4
    for _ in range(60):
        middle = math.sqrt(low * high)
        vgs = devices.at_current(NMOS, MIRROR_LENGTH, SENSE_WIDTH, middle, corner).vgs
        if vgs > middle * resistance:
            low = middle
        else:
            high = middle
    return math.sqrt(low * high)


def switch_vgs(devices, current, corner, source):
    """VGS of the switch replica with its source at source above the body."""
    vgs = devices.at_current(NMOS, SWITCH_L, SWITCH_W, current, corner).vgs
    return vgs + card.body_shift(max(source, 0.0))


def hand(devices, length, corner, amplifier_current, typical_current, tempco_applied=False):
    """VCM, VG and the supply current at a corner from the tables."""
    current = reference_current(devices, length, corner, tempco_applied)
    ratio = current / typical_current
    room = (devices.at_current(PMOS, MIRROR_LENGTH, ROOM_DIODE_W, 0.5 * current, corner).vgs
            - devices.at_current(PMOS, MIRROR_LENGTH, ROOM_FOLLOWER_W, 0.25 * current,
                                 corner).vgs)
    level_t = corner.vdd - room
    pair = level_t - devices.at_current(PMOS, MIRROR_LENGTH, 0.5 * UNIT * 1e6 / PAIR_DENSITY,
                                        0.5 * current, corner).vgs
    level_switch = level_t - switch_vgs(devices, current, corner, level_t - 0.6)
    for _ in range(4):
        level_switch = level_t - switch_vgs(devices, current, corner, level_switch)
    vcm = min(pair, level_switch)
    vg = vcm + switch_vgs(devices, current, corner, vcm)
    own = bias_current(current)
    return {"i_ref_ua": 1e6 * current, "ratio": ratio, "room_v": room, "level_pair_v": pair,
            "level_switch_v": level_switch, "vcm_v": vcm, "vg_v": vg, "vg_room_v": corner.vdd - vg,
            "on_ua": 1e6 * (own + 2 * amplifier_current * ratio)}


def bias_current(current):
    """Every branch of the bias from VDD, in units of the reference current."""
    branches = (3.0,     # reference: diode, load, feed
                1.0,     # load line
                0.5,     # room diode
                0.75,    # room source, which feeds the pair level too
                1.0,     # switch level
                1.0,     # VCM buffer tail
                1.0,     # VG replica
                1.0)     # VG follower tail
    return current * sum(branches)
