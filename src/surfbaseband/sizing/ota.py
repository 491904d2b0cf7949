# Two-stage amplifier with a PMOS input pair and a differential-difference CMFB

from dataclasses import dataclass, field

from surfbaseband.sizing import card
from surfbaseband.sizing.devices import Unit, unitize

TOPOLOGY = "two_stage_split_load"
PMOS = "pfet_01v8_lvt"
NMOS = "nfet_01v8_lvt"
MIM = "cap_mim_m3_1"
PAIR_LENGTH = 1.0
SOURCE_LENGTH = 1.0
NMOS_LENGTH = 0.5
LOAD_LENGTH = 1.0

# gm/ID of the bias block's own devices
GM_ID_SOURCE = 14.0
GM_ID_DIODE = 10.0
GM_ID_CMFB = 15.0

# Every PMOS current source runs at the IBIAS diode's density, 0.5 uA/um at L = 1 um, because the
# tail's drain sits only about 0.2 V below VDD and the sources' saturation voltage must stay near
# 0.14 V. The diode is one 20 um finger at the unit current; the tail and the second stage's sources
# are 40 um fingers, which keeps the finger count, and so the extracted device count, low.
SOURCE_FINGER = 20.0
WIDE_FINGER = 40.0
UNIT_CURRENT = 10e-6
TAIL_FINGERS = 3
OUT_FINGERS = 3

# Input pair of 180 um a side at L = 1 um, about 0.15 uA/um. The tail's drain sits at the input
# common mode plus the pair's VSG, and at ss_cold, where VCM is the pair replica's level, the tail
# keeps only the room of T: the lower VSG of the wide pair gives it more, which the restart after
# a disturbed reference needs while the held inputs drift back through Rf. The area holds the
# pair's 1/f noise below the white floor at the flicker row's corner. Four fingers a side keep the
# ABBA order.
PAIR_FINGER = 45.0
PAIR_FINGERS = 4

# The fixed part of each first-stage load is two fingers of the NMOS diode's unit, biased from a
# PMOS source whose drain is held at the tail's voltage by a replica of the pair, so that the fixed
# part follows the tail current at every corner and the CMFB corrects only what remains. The
# replica's two halves take their gates from INP and INN, so its source also follows the input
# common mode as the tail does; with the gates on VCM, a move of the input common mode moved the
# output common mode by 0.77 of it in the same sense, a positive loop once the block's AC-coupled
# inputs take their common mode from the outputs. Each replica half is a sixth of a pair side's
# width.
LOAD_FINGER = 10.0
FIXED_LOAD_FINGERS = 2
REPLICA_FINGERS = 1
REPLICA_FINGER = PAIR_FINGER * PAIR_FINGERS / 6  # a side, 30 um
# The CMFB's threshold mismatch reaches the output common mode divided by its small
# transconductance, and under mismatch at the slow corners that common-mode error took one output
# of a path towards its device's triode edge. Inputs of 16/1 um and diodes and steered loads of
# 8/1 um have twice and four times the area of 8/1 and 4/0.5 um before them; the wide diode's
# low VGS leaves the sense inputs their drain-source room at ss_hot.
CMFB_PAIR = (16.0, 1.0)  # w and l of each CMFB input
CMFB_DIODE = (8.0, 1.0)  # the CMFB's diodes and the steered loads

# The fixed part of the load carries 3 % more than the ratio of the currents gives. Its fingers
# sit at VDS = VGS of the second stage, below their diode's VGS (0.48 against 0.54 V at ss_hot),
# and the PMOS sources each sit at a VDS of their own, so at the plain ratio the CMFB steered
# about 0.7 uA more than its share and the output common mode settled 9.7 to 16.0 mV below VCM
# over the five corners (ota_op). Against the CMFB's G of about 54 uS each 1 % of the fixed
# current (0.22 uA) moves it by about 4 mV; with 3 % ota_op gave -2.8 to +2.1 mV.
FIXED_CENTRING = 1.03

# A small PMOS source into each first-stage output. With the inputs pulled to VDD the pair, the
# replica and so the fixed loads are all off, and without it the first-stage outputs float low,
# which holds the outputs at VDD through Rf: a second stable state that AC-coupled inputs allow.
LIFT_SHARE = 0.1
LIFT_UNIT = (4.0, 2.0)  # w and l; at 2 um wide and L = 1 um it carried 1.4 times its share

# Second stage, one finger a side at L = 0.5 um. Its VGS is the first-stage outputs' level, which
# sets the input pair's drain-source room at ss_hot, where VCM is the switch replica's level, and
# its saturation voltage is the room that the outputs keep below VCM. Under mismatch at ss_hot
# with the resistor coefficient an output sits near 0.18 V, where a 48 um device's gds nearly
# doubles and the pair is left about 0.18 V of VSD; the loop gain then differs between the
# paths. At 144 um both the VGS and the saturation voltage are lower, at the cost of a lower
# GBW from the larger gate at the first-stage outputs.
OUT_FINGER = 144.0
OUT_UNITS = 1

# Each CMFB pair's tail carries 0.8 of a unit, so the CMFB steers about a quarter of the load.
CM_SHARE = 0.8

# Miller compensation: CC + CX from each first-stage output to its own output and CX to the other
# output. The differential loop sees CC, the common-mode loop CC + 2 CX, so the CMFB can steer
# more of the load, which its accuracy under mismatch needs, and still cross over below the
# output pole. C_in at each input comes from large MiM units. The loop crosses over where |T| = 1
# with the feedback factor Cf/(Cf + C_in), so the large C_in sets the crossover near 30 MHz while
# the loop gain at 1 MHz, set by R_in and Rf, is kept. The wider CMFB inputs raise the
# common-mode loop's gain and the wider second stage loads the first-stage outputs. With the fixed
# load centred the outputs sit higher and the common-mode loop's gain rises: CX of 90 fF left
# 59.7 degrees at ss_hot and 110 fF gives 62.8, with the differential margin at 62.2 (ota_loop).
CC = 140e-15
CX = 110e-15
CIN = 8e-12
CIN_UNIT_SIDE = 20.0

PHASE_TARGET = 60.0  # degrees


class OtaError(ValueError):
    pass


@dataclass
class Ota:
    """Device units and typical currents of one amplifier."""
    bias: Unit
    tail: Unit
    pair: Unit
    source: Unit
    out: Unit
    cm_tail: Unit
    cm_pair: Unit
    cm_diode: Unit
    load_cm: Unit
    load_fixed: Unit
    fixed_source: Unit
    fixed_replica: Unit
    fixed_diode: Unit
    lift: Unit
    cc_unit_w: float
    cc_units: int
    cx_unit_w: float
    i_bias: float
    i_tail: float
    i_out: float
    i_cm: float
    i_fixed: float
    i_lift: float = 0.0
    reasons: dict = field(default_factory=dict)

    def cc(self, corner=None):
        """The Miller capacitance that the differential loop sees, own side less the cross one."""
        cap = corner.cap if corner else None
        return (self.cc_units * card.mim(self.cc_unit_w, self.cc_unit_w, cap)
                - card.mim(self.cx_unit_w, self.cx_unit_w, cap))

    @property
    def current(self):
        """Supply current of one amplifier at tt."""
        return (self.i_bias + self.i_tail + 2 * self.i_out + 2 * self.i_cm + self.i_fixed
                + 2 * self.i_lift)

    @property
    def load(self):
        """The first-stage load of one side as one device, for the hand model."""
        return Unit(NMOS, self.load_fixed.w * self.load_fixed.count + self.load_cm.w,
                    LOAD_LENGTH, 1, 1)

    def entries(self):
        """Every role of the netlist generator, with the matched row it is drawn in."""
        cc = Unit(MIM, self.cc_unit_w, self.cc_unit_w, 1, self.cc_units)
        cx = Unit(MIM, self.cx_unit_w, self.cx_unit_w, 1, 1)
        roles = {
            "bias": (self.bias, "sources"), "tail": (self.tail, "sources"),
            "src_p": (self.source, "sources"), "src_n": (self.source, "sources"),
            "cm_tail_p": (self.cm_tail, "sources"), "cm_tail_n": (self.cm_tail, "sources"),
            "fixed_source": (self.fixed_source, "sources"),
            "in_p": (self.pair, "pair"), "in_n": (self.pair, "pair"),
            "fixed_replica_p": (self.fixed_replica, None),
            "fixed_replica_n": (self.fixed_replica, None),
            "cm_sense_p": (self.cm_pair, "cmfb"), "cm_sense_n": (self.cm_pair, "cmfb"),
            "cm_ref_p": (self.cm_pair, "cmfb"), "cm_ref_n": (self.cm_pair, "cmfb"),
            "load_cm_p": (self.load_cm, "loads"), "load_cm_n": (self.load_cm, "loads"),
            "cm_diode_sense": (self.cm_diode, "loads"), "cm_diode_ref": (self.cm_diode, "loads"),
            "load_fixed_p": (self.load_fixed, "loads"), "load_fixed_n": (self.load_fixed, "loads"),
            "fixed_diode": (self.fixed_diode, "loads"),
            "lift_p": (self.lift, "sources"), "lift_n": (self.lift, "sources"),
            "out_p": (self.out, "out"), "out_n": (self.out, "out"),
            "cc_p": (cc, None), "cc_n": (cc, None), "cx_p": (cx, None), "cx_n": (cx, None),
        }
        entries = {"topology": TOPOLOGY}
        for name, (unit, row) in roles.items():
            entry = unit.entry()
            if row:
                entry["row"] = row
            entries[name] = entry
        return entries


def width_for(devices, kind, length, current, corner, gm_id, even=True):
    density = devices.density(kind, length, corner, gm_id)
    return unitize(kind, length, current / density, even=even)


def source_unit(current, fingers=None):
    """A PMOS current source of the IBIAS finger's density, as single-finger units."""
    width = SOURCE_FINGER * current / UNIT_CURRENT
    count = fingers or max(1, round(width / SOURCE_FINGER))
    return Unit(PMOS, round(width / count, 2), SOURCE_LENGTH, 1, count)


def size_ota(unit_current=UNIT_CURRENT):
    """The amplifier's units, every current a ratio of the IBIAS pin's unit current."""
    if not unit_current > 0:
        raise OtaError(f"the unit current must be positive, got {unit_current}")
    scale = unit_current / UNIT_CURRENT
    wide = WIDE_FINGER / SOURCE_FINGER
    i_tail = TAIL_FINGERS * wide * unit_current
    i_out = OUT_FINGERS * wide * unit_current
    i_cm = CM_SHARE * unit_current
    i_lift = LIFT_SHARE * unit_current
    half = 0.5 * i_tail

    # fixed part of the load: the half current and the lift less what the CMFB steers at balance,
    # centred for the fixed fingers' lower VDS
    i_load_fixed = (half + i_lift - i_cm) * FIXED_CENTRING
    i_fixed = i_load_fixed / FIXED_LOAD_FINGERS
    cc_side = card.mim_side(CC + CX)
    cx_side = card.mim_side(CX)
    return Ota(
        bias=source_unit(unit_current, 1),
        tail=source_unit(i_tail, TAIL_FINGERS),
        pair=Unit(PMOS, PAIR_FINGER, PAIR_LENGTH, 1, PAIR_FINGERS),
        source=source_unit(i_out, OUT_FINGERS),
        out=Unit(NMOS, OUT_FINGER * scale, NMOS_LENGTH, 1, OUT_UNITS),
        cm_tail=source_unit(i_cm, 1),
        cm_pair=Unit(PMOS, CMFB_PAIR[0] * scale, CMFB_PAIR[1], 1, 1),
        cm_diode=Unit(NMOS, CMFB_DIODE[0] * scale, CMFB_DIODE[1], 1, 1),
        load_cm=Unit(NMOS, CMFB_DIODE[0] * scale, CMFB_DIODE[1], 1, 1),
        load_fixed=Unit(NMOS, LOAD_FINGER * scale, LOAD_LENGTH, 1, FIXED_LOAD_FINGERS),
        fixed_source=source_unit(i_fixed, 1),
        fixed_replica=Unit(PMOS, REPLICA_FINGER, PAIR_LENGTH, 1, REPLICA_FINGERS),
        fixed_diode=Unit(NMOS, LOAD_FINGER * scale, LOAD_LENGTH, 1, 1),
        lift=Unit(PMOS, LIFT_UNIT[0], LIFT_UNIT[1], 1, 1),
        cc_unit_w=cc_side, cc_units=1, cx_unit_w=cx_side,
        i_bias=unit_current, i_tail=i_tail, i_out=i_out, i_cm=i_cm, i_fixed=i_fixed,
        i_lift=i_lift,
        reasons={"pair_area": PAIR_FINGER * PAIR_FINGERS * PAIR_LENGTH,
                 "cin": CIN, "cc": CC},
    )


def cin_units(unit_cap):
    """MiM units of C_in at each amplifier input."""
    return max(1, round(CIN / unit_cap))
