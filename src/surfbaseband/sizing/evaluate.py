# Hand figures of a draft design at one corner

import math
from dataclasses import dataclass

import numpy as np

from surfbaseband.sizing import card, flicker, network, switch, tia
from surfbaseband.sizing.ota import (LOAD_LENGTH, NMOS, NMOS_LENGTH, PAIR_LENGTH, PMOS,
                                     SOURCE_LENGTH)

WIRING = 20e-15  # routed wiring on each amplifier node, a first estimate before layout
SOURCE_PATH = 2 * switch.SOURCE_HALF  # each path sees its source half through both paths' share
THERMAL_FACTOR = 2.0 / 3.0
NOISE_GRID = np.logspace(3, 6, 61)  # the noise bench's fit range, 20 points per decade
WHITE_POINT = 500e3
IF = 200e3
EMF = 1e-3  # conv bench amplitude

# VCM follows the pair: the lower of VDD - VSG(pair) - TAIL_ROOM and the VG follower's level
TAIL_ROOM = 0.2  # the tail's saturation voltage and 0.06 V of margin
FOLLOWER_ROOM = 0.15
FOLLOWER_MARGIN = 0.03


class EvaluateError(ValueError):
    pass


def current_ratio(draft, devices, corner, tempco_applied=True):
    """Bias current at a corner over the typical current with the card's f(T) applied."""
    cache = draft.cache.setdefault("reference", {})
    key = (corner, tempco_applied)
    if key not in cache:
        typical = (draft.typical, True)
        if typical not in cache:
            cache[typical] = draft.reference.current(devices, draft.typical, True)
        if key not in cache:
            cache[key] = draft.reference.current(devices, corner, tempco_applied)
    return cache[key] / cache[(draft.typical, True)]


@dataclass
class State:
    corner: object
    tempco_applied: bool
    ratio: float
    r_in: float
    rf: float
    ron: float
    vgs_on: float
    vth_switch: float
    vgs_replica: float
    points: dict
    draft: object
    devices: object
    vcm: float = 0.0

    def cf(self, code):
        return self.draft.feedback.cf(code, self.corner)

    @property
    def vg(self):
        return self.vcm + self.vgs_replica + card.body_shift(self.vcm)

    @property
    def r_total(self):
        return self.r_in + self.ron + SOURCE_PATH

    def ends(self, w, l, units):
        """Substrate capacitance at each end of a resistor of units in series."""
        return card.xhigh_po_substrate(w, l, self.corner.cap) * units / 2

    def c_in(self):
        draft = self.draft
        pair = self.points["pair"]
        extra = draft.cin_extra_units * card.mim(draft.cin_unit_w, draft.cin_unit_w,
                                                 self.corner.cap)
        return (pair.cgg - card.overlap_cap(PMOS, pair.width) + extra + WIRING
                + self.ends(draft.resistors.rf_w, draft.resistors.rf_l, tia.RF_UNITS)
                + self.ends(draft.resistors.r_in_w, draft.resistors.r_in_l, tia.R_IN_UNITS))

    def c_mix(self):
        """Capacitance of one mixer node to ground: two switch drains and R_in's end."""
        draft = self.draft
        drains = 2 * (card.drain_cap(switch.KIND, draft.switch_w)
                      + card.overlap_cap(switch.KIND, draft.switch_w))
        return drains + self.ends(draft.resistors.r_in_w, draft.resistors.r_in_l,
                                  tia.R_IN_UNITS)

    def cm(self):
        return self.draft.cm_f * card.mim(1, 1, self.corner.cap) / card.mim(1, 1)

    def loop(self, code):
        p = self.points
        draft = self.draft
        rf_end = self.ends(draft.resistors.rf_w, draft.resistors.rf_l, tia.RF_UNITS)
        return network.Loop(
            r_src=SOURCE_PATH + self.ron,
            c_mix=self.c_mix() + 2 * self.cm(),
            r_in=self.r_in,
            c_in=self.c_in(),
            c_xa=card.overlap_cap(PMOS, p["pair"].width),
            rf=self.rf,
            cf=self.cf(code),
            gm1=p["pair"].gm,
            g1=p["pair"].gds + p["load"].gds,
            c1=p["out"].cgg + p["pair"].drain_cap + p["load"].drain_cap + WIRING,
            cc=draft.amplifier.cc(self.corner),
            gm2=p["out"].gm,
            g2=p["out"].gds + p["source"].gds,
            c2=(tia.PIN_LOAD + p["out"].drain_cap + p["source"].drain_cap + p["cm_pair"].cgg
                + rf_end + WIRING),
        )

    def mixer(self):
        return network.Mixer(r_in=self.r_in, ron=self.ron,
                             c_mix=self.cm() + self.c_mix() / 2)


def state(draft, devices, corner, tempco_applied=True):
    """Every device, resistor and switch of the draft at a corner."""
    ratio = current_ratio(draft, devices, corner, tempco_applied)
    vgs_replica = switch.replica_vgs(devices, draft.replica, corner, ratio)
    ron, vgs_on, vth = switch.ron(devices, corner, draft.switch_w, vgs_replica)
    vcm = tracking_vcm(draft, devices, corner, ratio, vgs_replica)
    points = amplifier_points(draft, devices, corner, ratio, vcm) if draft.amplifier else {}
    return State(corner, tempco_applied, ratio, draft.resistors.r_in(corner, tempco_applied),
                 draft.resistors.rf(corner, tempco_applied), ron, vgs_on, vth, vgs_replica,
                 points, draft, devices, vcm)


def tracking_vcm(draft, devices, corner, ratio, vgs_replica):
    """VCM at a corner: the lower of the pair's level and the VG follower's level."""
    follower = corner.vdd - FOLLOWER_ROOM - vgs_replica - FOLLOWER_MARGIN
    if not draft.amplifier:
        return min(draft.vcm, follower)
    ota = draft.amplifier
    pair = devices.at_current(PMOS, PAIR_LENGTH, ota.pair.width, 0.5 * ota.i_tail * ratio,
                              corner, 0.3)
    return min(corner.vdd - pair.vgs - TAIL_ROOM, follower)


def amplifier_points(draft, devices, corner, ratio, vcm):
    """Operating points of one amplifier with every current scaled by the bias ratio."""
    ota = draft.amplifier
    half = 0.5 * ota.i_tail * ratio
    out = devices.at_current(NMOS, NMOS_LENGTH, ota.out.width, ota.i_out * ratio, corner, vcm)
    pair = devices.at_current(PMOS, PAIR_LENGTH, ota.pair.width, half, corner, 0.3)
    pair = devices.at_current(PMOS, PAIR_LENGTH, ota.pair.width, half, corner,
                              vcm + pair.vgs - out.vgs)
    tail_vds = corner.vdd - vcm - pair.vgs
    return {
        "pair": pair,
        "load": devices.at_current(NMOS, LOAD_LENGTH, ota.load.width, half, corner, out.vgs),
        "out": out,
        "source": devices.at_current(PMOS, SOURCE_LENGTH, ota.source.width, ota.i_out * ratio,
                                     corner, corner.vdd - vcm),
        "tail": devices.at_current(PMOS, SOURCE_LENGTH, ota.tail.width, ota.i_tail * ratio,
                                   corner, tail_vds),
        "cm_pair": devices.at_current(PMOS, ota.cm_pair.l, ota.cm_pair.width,
                                      0.5 * ota.i_cm * ratio, corner, 0.3),
        "cm_tail": devices.at_current(PMOS, SOURCE_LENGTH, ota.cm_tail.width,
                                      ota.i_cm * ratio, corner, 0.3),
    }


def pole_ratio(state, code):
    loop = state.loop(code)
    return network.bandwidth(loop) / loop.pole()


def held_code(draft, devices, corner, target=tia.POLE_TARGET):
    """The code nearest the target at 27 C with the corner's process, supply, R and C."""
    warm = state(draft, devices, corner.at(27.0), True)
    bands = {code: network.bandwidth(warm.loop(code)) for code in draft.feedback.codes}
    code = min(bands, key=lambda key: abs(bands[key] - target))
    return code, bands[code]


def conversion_gain(now, code):
    loop = now.loop(code)
    return network.conversion(now.mixer(), loop)


def noise(now, code):
    """Input-referred density on the noise bench's grid, the fitted corner and the white floor.

    The bench fits S = B + A/f from 1 kHz to 1 MHz, and the fit here weighs each point by 1/S.
    """
    kt4 = card.thermal(now.corner.temp)
    p = now.points
    gm1, gm_load = p["pair"].gm, p["load"].gm
    r_total = now.r_total
    ota_white = 2 * kt4 * THERMAL_FACTOR / gm1 * (1 + gm_load / gm1)
    ota_flicker = 2 * (flicker.density(PMOS, p["pair"].width, PAIR_LENGTH, p["pair"].gm_id,
                                       NOISE_GRID)
                       + flicker.density(NMOS, p["load"].width, LOAD_LENGTH, p["load"].gm_id,
                                         NOISE_GRID) * (gm_load / gm1) ** 2)
    referred = ((r_total + now.rf) / now.rf) ** 2
    resistors = kt4 * (SOURCE_PATH + 2 * (now.r_in + now.ron) + 2 * r_total ** 2 / now.rf)
    density = resistors + (ota_white + ota_flicker) * referred
    weights = 1.0 / density
    basis = np.vstack([np.ones_like(NOISE_GRID), 1.0 / NOISE_GRID]).T * weights[:, None]
    (white, slope), *_ = np.linalg.lstsq(basis, density * weights, rcond=None)
    if white <= 0:
        raise EvaluateError(f"noise fit at {now.corner.name} has no white floor")
    floor = math.sqrt(white + slope / WHITE_POINT)
    return {"corner": slope / white, "white": floor, "density": density,
            "ota_white": ota_white * referred, "resistors": resistors}


def mismatch(now, code):
    """3 sigma of iq_gain_db from the card's coefficients, in dB."""
    draft = now.draft
    r_total = now.r_total
    switch_area = draft.switch_w * draft.switch_l
    vov = max(now.vgs_on - now.vth_switch, 0.05)
    sigma_ron = card.VTH_MISMATCH[switch.KIND] / math.sqrt(switch_area) / vov
    cf = now.cf(code)
    turn = (2 * math.pi * IF * now.rf * cf) ** 2
    units = draft.feedback.units(code)
    sigma_cf = card.mim_sigma(draft.feedback.unit_w, draft.feedback.unit_w, units)
    parts = {
        "rf": draft.resistors.sigma_rf(),
        "r_in": draft.resistors.sigma_r_in() * now.r_in / r_total,
        "switch": sigma_ron * now.ron / r_total / math.sqrt(2),
        "cf": sigma_cf * turn / (1 + turn),
    }
    total = math.sqrt(sum(value ** 2 for value in parts.values()))
    return 3 * total * tia.DB_PER_RELATIVE, parts


def buffer_points(now):
    """The VG buffer (NMOS input) and VCM buffer (PMOS input), each tail a copy of I_ref."""
    draft, corner, devices = now.draft, now.corner, now.devices
    current = draft.i_ref * now.ratio
    units = draft.buffers
    vg = now.vg
    return {
        "vg_in": devices.at_current(NMOS, NMOS_LENGTH, units["vg_in"].width, current / 2, corner,
                                    0.3),
        "vg_load": devices.at_current(PMOS, SOURCE_LENGTH, units["vg_load"].width, current / 2,
                                      corner, 0.6),
        "vg_tail": devices.at_current(NMOS, NMOS_LENGTH, units["vg_tail"].width, current, corner,
                                      0.3),
        "vcm_in": devices.at_current(PMOS, PAIR_LENGTH, units["vcm_in"].width, current / 2,
                                     corner, 0.3),
        "vcm_load": devices.at_current(NMOS, NMOS_LENGTH, units["vcm_load"].width, current / 2,
                                       corner, 0.6),
        "vcm_tail": devices.at_current(PMOS, SOURCE_LENGTH, units["vcm_tail"].width, current,
                                       corner, 0.3),
        "vg": vg,
    }


def headroom(now):
    """Margin of every headroom inequality in V, positive where it holds.

    The output swing allowance is the conv bench's output amplitude on each side.
    """
    draft = now.draft
    p = now.points
    vdd, vcm = now.corner.vdd, now.vcm
    swing = 0.5 * EMF * 10 ** (draft.gain_estimate / 20.0)
    vg = now.vg
    buffer = buffer_points(now)
    return {
        "pair tail": vdd - vcm - p["pair"].vgs - p["tail"].vdsat,
        "pair drain": vcm + p["pair"].vgs - p["pair"].vdsat - p["out"].vgs,
        "CMFB tail": vdd - vcm - p["cm_pair"].vgs - p["cm_tail"].vdsat,
        "output low": vcm - swing - p["out"].vdsat,
        "output high": vdd - vcm - swing - p["source"].vdsat,
        "switch off": now.vth_switch - (now.vgs_replica - 0.5 * vdd),
        "VG buffer tail": vg - buffer["vg_in"].vgs - buffer["vg_tail"].vdsat,
        "VG buffer input": vdd - buffer["vg_load"].vgs - (vg - buffer["vg_in"].vth),
        "VG buffer output": vdd - vg - buffer["vg_load"].vdsat,
        "VCM buffer tail": vdd - vcm - buffer["vcm_in"].vgs - buffer["vcm_tail"].vdsat,
    }


def supply(draft, now):
    return draft.i_total_tt * now.ratio
