# Two-stage amplifier with a PMOS input pair and a differential-difference CMFB

from dataclasses import dataclass, field

from surfbaseband.sizing import card, flicker
from surfbaseband.sizing.devices import Unit, unitize

TOPOLOGY = "two_stage_miller"
PMOS = "pfet_01v8_lvt"
NMOS = "nfet_01v8_lvt"
PAIR_LENGTH = 1.0  # the longest table length: least 1/f noise per area and most gain
SOURCE_LENGTH = 1.0  # every PMOS current source shares the bias mirror's length
NMOS_LENGTH = 0.5

# gm/ID of each role
GM_ID_SOURCE = 14.0  # PMOS sources and the bias mirror: 0.14 V of saturation for the tail
GM_ID_DIODE = 10.0  # diodes and sinks of the CMFB and buffers
GM_ID_LOADS = tuple(8.0 + 2.0 * step for step in range(9))  # first-stage loads, least first
LOAD_SHARE = 0.5  # the loads' 1/f noise at the target takes at most half the white floor
# The second stage's gate sets the first stage's output, which the PMOS pair must stay above,
# and its drain sits at VCM, so it is tried from moderate into weak inversion.
GM_ID_OUTS = (12.0, 15.0, 18.0, 21.0, 24.0)
GM_ID_CMFB = 15.0

CMFB_SHARE = 0.5  # both CMFB pairs together carry half the first-stage tail
SPLITS = tuple(0.15 + 0.075 * step for step in range(7))  # first-stage share of the current

RATIO_TARGET = 0.93  # hand bandwidth over 1/(2 pi Rf Cf); the acceptance allows 0.9
PHASE_TARGET = 60.0  # degrees


class OtaError(ValueError):
    pass


@dataclass
class Ota:
    """Device units and typical currents of one amplifier."""
    tail: Unit
    pair: Unit
    load: Unit
    out: Unit
    source: Unit
    cm_tail: Unit
    cm_pair: Unit
    cm_diode: Unit
    cc_unit_w: float
    cc_units: int
    i_tail: float
    i_out: float
    i_cm: float
    split: float
    reasons: dict = field(default_factory=dict)

    def cc(self, corner=None):
        return self.cc_units * card.mim(self.cc_unit_w, self.cc_unit_w,
                                        corner.cap if corner else None)

    @property
    def current(self):
        """Supply current of one amplifier at tt."""
        return self.i_tail + 2 * self.i_out + self.i_cm

    def entries(self):
        """The stand-in's roles, every device one entry."""
        cc = Unit("cap_mim_m3_1", self.cc_unit_w, self.cc_unit_w, 1, self.cc_units)
        roles = {
            "tail": self.tail, "in_p": self.pair, "in_n": self.pair,
            "load_p": self.load, "load_n": self.load, "out_p": self.out, "out_n": self.out,
            "src_p": self.source, "src_n": self.source, "cc_p": cc, "cc_n": cc,
            "cm_tail_p": self.cm_tail, "cm_tail_n": self.cm_tail,
            "cm_sense_p": self.cm_pair, "cm_sense_n": self.cm_pair,
            "cm_ref_p": self.cm_pair, "cm_ref_n": self.cm_pair,
            "cm_diode_sense": self.cm_diode, "cm_diode_ref": self.cm_diode,
        }
        return {"topology": TOPOLOGY, **{name: unit.entry() for name, unit in roles.items()}}


def width_for(devices, kind, length, current, corner, gm_id, even=True):
    density = devices.density(kind, length, corner, gm_id)
    return unitize(kind, length, current / density, even=even)


def pair_area_for_cap(devices, typical, current, target):
    """Pair area whose gate alone gives target at its own current density."""
    width = 10.0
    for _ in range(40):
        point = devices.at_current(PMOS, PAIR_LENGTH, width, current, typical, 0.3)
        need = target / point.cgg_per_um
        if abs(need - width) < 1e-3 * width:
            break
        width = need
    return width * PAIR_LENGTH


def pair_area_for_flicker(devices, typical, current, white, corner_target, load_noise):
    """Pair area whose 1/f noise, with the loads', meets the white floor at the target.

    white is the white density at the amplifier's input in V2/Hz, and load_noise the loads'
    1/f density referred there at the target frequency, both sides. The pair's two devices add.
    """
    gm_id = devices.at_current(PMOS, PAIR_LENGTH, 100.0, current, typical, 0.3).gm_id
    room = white - load_noise
    if room <= 0:
        raise OtaError("the first-stage loads alone exceed the white floor at the 1/f target")
    per_area = flicker.coefficient(PMOS, gm_id) / corner_target ** card.FLICKER_EXPONENT[PMOS]
    return 2.0 * per_area / room


def size_ota(devices, typical, current, c_in_target, white, corner_target, check, cc_unit_w,
             keep=None):
    """Sizes of one amplifier of typical supply current `current`.

    check(ota) returns, over the corners, the least hand bandwidth ratio and the least phase
    margin of the closed loop. Each split of the current between the stages and each gm/ID of
    the second stage is tried with the largest Miller capacitor that meets RATIO_TARGET, and the
    one with the best least phase margin is kept. keep gives the split and gm/ID to use alone.
    """
    best = None
    choices = [keep] if keep else [(split, gm_id) for split in SPLITS for gm_id in GM_ID_OUTS]
    for split, gm_id_out in choices:
        i_tail = split * current / (1.0 + CMFB_SHARE)
        i_cm = CMFB_SHARE * i_tail
        i_out = 0.5 * (current - i_tail - i_cm)
        if i_out <= 0:
            continue
        ota = devices_for(devices, typical, i_tail, i_out, i_cm, c_in_target, white,
                          corner_target, split, gm_id_out, cc_unit_w)
        ota = miller(ota, check)
        ratio, phase = check(ota)
        score = (min(ratio / RATIO_TARGET, 1.0), min(phase / PHASE_TARGET, 1.0), phase)
        if best is None or score > best[0]:
            best = (score, ota)
    if best is None:
        raise OtaError("no split of the current closes the loop")
    return best[1]


def devices_for(devices, typical, i_tail, i_out, i_cm, c_in_target, white, corner_target,
                split, gm_id_out, cc_unit_w):
    half = 0.5 * i_tail
    gm_id_load, load_noise = load_gm_id(devices, typical, half, corner_target, white)
    by_cap = pair_area_for_cap(devices, typical, half, c_in_target)
    by_noise = pair_area_for_flicker(devices, typical, half, white, corner_target, load_noise)
    area = max(by_cap, by_noise)
    pair = unitize(PMOS, PAIR_LENGTH, area / PAIR_LENGTH, even=True)
    reasons = {"pair": "C_in" if by_cap >= by_noise else "flicker",
               "pair_area_cap": by_cap, "pair_area_flicker": by_noise, "load_noise": load_noise,
               "load_gm_id": gm_id_load, "out_gm_id": gm_id_out}
    return Ota(
        tail=width_for(devices, PMOS, SOURCE_LENGTH, i_tail, typical, GM_ID_SOURCE),
        pair=pair,
        load=width_for(devices, NMOS, NMOS_LENGTH, half, typical, gm_id_load),
        out=width_for(devices, NMOS, NMOS_LENGTH, i_out, typical, gm_id_out),
        source=width_for(devices, PMOS, SOURCE_LENGTH, i_out, typical, GM_ID_SOURCE),
        cm_tail=width_for(devices, PMOS, SOURCE_LENGTH, 0.5 * i_cm, typical, GM_ID_SOURCE),
        cm_pair=width_for(devices, PMOS, PAIR_LENGTH, 0.25 * i_cm, typical, GM_ID_CMFB),
        cm_diode=width_for(devices, NMOS, NMOS_LENGTH, 0.5 * i_cm, typical, GM_ID_DIODE),
        cc_unit_w=cc_unit_w, cc_units=1, i_tail=i_tail, i_out=i_out, i_cm=i_cm, split=split,
        reasons=reasons)


def load_flicker(devices, typical, current, frequency, gm_id):
    """The loads' 1/f density at the amplifier's input, both sides, for a pair near 100 um2."""
    load = width_for(devices, NMOS, NMOS_LENGTH, current, typical, gm_id)
    pair = devices.at_current(PMOS, PAIR_LENGTH, 100.0, current, typical, 0.3)
    gm_ratio = gm_id / pair.gm_id
    return 2.0 * flicker.density(NMOS, load.width, NMOS_LENGTH, gm_id, frequency) * \
        gm_ratio ** 2


def load_gm_id(devices, typical, current, frequency, white):
    """The least load gm/ID whose 1/f noise at the target stays within LOAD_SHARE of white."""
    for gm_id in GM_ID_LOADS:
        noise = load_flicker(devices, typical, current, frequency, gm_id)
        if noise <= LOAD_SHARE * white:
            return gm_id, noise
    return gm_id, noise


def miller(ota, check, greatest=64):
    """The most Miller units that still give RATIO_TARGET at every corner, or one unit if even
    that misses."""
    low, high = 1, greatest
    ota.cc_units = low
    if check(ota)[0] < RATIO_TARGET:
        return ota
    ota.cc_units = high
    if check(ota)[0] >= RATIO_TARGET:
        return ota
    while high - low > 1:
        middle = (low + high) // 2
        ota.cc_units = middle
        if check(ota)[0] >= RATIO_TARGET:
            low = middle
        else:
            high = middle
    ota.cc_units = low
    return ota
