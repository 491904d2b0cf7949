# Sizing of iq_mixer_tia

import math
from dataclasses import dataclass, field

from surfbaseband.sizing import bias, biasnet, card, corners as corner_list, evaluate, network, ota
from surfbaseband.sizing import switch, tia
from surfbaseband.sizing.devices import Devices, Unit, unitize

GAIN_MARGIN = 0.5  # dB above the gain row, for the hand model's error
GAIN_START = 40.0  # first Rf/R_in, inside the plan's 35 to 45
GAIN_TOLERANCE = 0.02  # dB
PASSES = 8
VCM_STEP = 0.005
SUPPLY_ROW = "supply_current"


class SizingError(ValueError):
    pass


@dataclass
class Draft:
    """Every size while the sizing converges, and the figures it needs to evaluate them."""
    typical: object
    gain_ratio: float = GAIN_START
    vcm: float = 0.25
    gain_estimate: float = 27.0
    switch_w: float = 0.0
    switch_l: float = switch.LENGTH
    replica: object = None
    resistors: object = None
    feedback: object = None
    cm_f: float = 0.0
    cm_w: float = 0.0
    cin_extra_units: int = 0
    cin_unit_w: float = 0.0
    amplifier: object = None
    reference: object = None
    ratios: dict = field(default_factory=dict)
    rb: tuple = (0.0, 0.0)
    i_total_tt: float = 0.0
    i_ref: float = 0.0
    i_amplifier: float = 0.0
    buffers: dict = field(default_factory=dict)
    codes: dict = field(default_factory=dict)
    notes: dict = field(default_factory=dict)
    cache: dict = field(default_factory=dict)


@dataclass(frozen=True)
class Design:
    """Every size of the block, in um, F, V and A."""
    switch_w: float
    switch_l: float
    switch_nf: int
    r_in_w: float
    r_in_l: float
    r_in_units: int
    rf_w: float
    rf_l: float
    rf_units: int
    cf_unit_w: float
    cf_fixed_units: int
    cf_trim_units: tuple
    cm_f: float
    cin_extra_f: float
    rb_w: float
    rb_l: float
    rb_units: int
    vcm: float
    vg: float
    ota: dict
    bias: dict
    i_total_tt: float
    cm_w: float = 0.0
    cin_extra_units: int = 0
    cin_unit_w: float = 0.0
    replica_w: float = 0.0
    i_ref_tt: float = 0.0
    gain_ratio: float = 0.0
    standin_bias: dict = field(default_factory=dict)
    reference_l: float = 0.0


@dataclass
class Study:
    design: Design
    draft: Draft
    devices: Devices
    corners: list
    limits: dict
    states: dict = field(default_factory=dict)
    figures: dict = field(default_factory=dict)
    history: list = field(default_factory=list)


def size(load=None):
    """The block's sizes from the tables and the specification's limits."""
    return study(load).design


def study(load=None, log=None):
    devices = Devices(load)
    corners = corner_list.every()
    limits = corner_list.limits()
    typical = corners[0]
    if typical.name != "tt":
        raise SizingError("the specification's first corner must be tt")
    draft = Draft(typical=typical)
    draft.replica = switch.replica(devices, typical)
    draft.ratios = {corner.name: 1.0 for corner in corners}
    gain_target = limits["gain"].low + GAIN_MARGIN
    band = tia.band_at_27(limits["bandwidth"].low, limits["bandwidth"].high)
    sigma = tia.sigma_budget(limits["iq_mismatch_3sigma"].high)
    history = []
    other = 0.0

    for index in range(PASSES):
        draft.cache = {}
        each = math.sqrt(max(sigma ** 2 - other ** 2, 0.0) / 2.0)
        draft.resistors = tia.size_resistors(draft.gain_ratio, each)

        # switches, gate resistors and the reference on the gate resistor's unit
        r_in_at = lambda corner: draft.resistors.r_in(corner)  # noqa: E731
        draft.switch_w, worst_share = switch.size_switch(devices, corners, r_in_at,
                                                         draft.replica, draft.ratios)
        gates = {}
        for corner in corners:
            vgs = switch.replica_vgs(devices, draft.replica, corner, draft.ratios[corner.name])
            gates[corner.name] = switch.swing_share(devices, corner, draft.switch_w, vgs)[1]
        draft.rb = switch.size_gate_resistor(corners, gates)
        draft.reference, draft.ratios, studied = bias.choose_reference(devices, corners,
                                                                       *draft.rb)
        draft.i_total_tt = bias.total_current(limits[SUPPLY_ROW].high * 1e-6, draft.ratios)
        draft.i_ref = draft.reference.current(devices, typical)
        draft.cache = {}

        # feedback capacitors and C_m
        draft.feedback, spread = tia.size_feedback(draft.resistors, corners, band)
        draft.codes = ideal_codes(draft, corners)
        now = evaluate.state(draft, devices, typical)
        parasitic = now.c_mix() / 2

        def gain_at(value, now=now):
            mixer = network.Mixer(r_in=now.r_in, ron=now.ron, c_mix=parasitic + value)
            return 20 * math.log10(abs(mixer.baseband()[0]) * now.rf / now.r_in)

        cm, _ = tia.size_cm(gain_at)
        draft.cm_w = card.mim_side(cm)
        draft.cm_f = card.mim(draft.cm_w, draft.cm_w)

        # current budget and the amplifier
        draft.buffers = buffer_units(devices, typical, draft.i_ref)
        fixed = 4 * draft.i_ref + draft.replica.current
        draft.i_amplifier = 0.5 * (draft.i_total_tt - fixed)
        if draft.i_amplifier <= 0:
            raise SizingError("the bias alone takes the whole current budget")
        c_in_target = ota.CIN
        white = amplifier_white(draft, now)
        flicker_target = limits["flicker_corner_stretch"].high * 1e3
        draft.amplifier = ota.size_ota()
        if draft.amplifier.current > draft.i_amplifier:
            raise SizingError(f"each amplifier draws {draft.amplifier.current * 1e6:.0f} uA at tt "
                              f"against {draft.i_amplifier * 1e6:.0f} uA that the budget leaves")
        draft.i_total_tt = fixed + 2 * draft.amplifier.current
        draft.cin_unit_w = card.mim_side(card.mim(ota.CIN_UNIT_SIDE, ota.CIN_UNIT_SIDE))
        draft.cin_extra_units = ota.cin_units(card.mim(draft.cin_unit_w, draft.cin_unit_w))

        # common mode, held codes and gain
        draft.vcm = evaluate.state(draft, devices, typical).vcm
        draft.codes = {corner.name: evaluate.held_code(draft, devices, corner)[0]
                       for corner in corners}
        # converge on the locked corners; the crossings' misses are listed, not chased
        gains = {corner.name: min(evaluate.conversion_gain(
            evaluate.state(draft, devices, corner), draft.codes[corner.name])[:2])
            for corner in corners if corner.locked}
        least = min(gains.values())
        draft.gain_estimate = gains[typical.name]
        other = mismatch_rest(draft, devices, typical)
        history.append({"pass": index + 1, "gain_ratio": draft.gain_ratio, "least_gain": least,
                        "switch_w": draft.switch_w, "i_total_tt": draft.i_total_tt,
                        "vcm": draft.vcm})
        if log:
            log(f"pass {index + 1}: Rf/R_in {draft.gain_ratio:.2f}, least gain {least:.2f} dB, "
                f"switch {draft.switch_w:g} um, VCM {draft.vcm:.3f} V")
        shortfall = gain_target - least
        if abs(shortfall) < GAIN_TOLERANCE:
            break
        draft.gain_ratio *= 10 ** (shortfall / 20.0)
    else:
        raise SizingError(f"the gain did not converge in {PASSES} passes")

    draft.notes.update(spread=spread, worst_ron_share=worst_share, studied=studied, cm=cm,
                       c_in_target=c_in_target, white=white, flicker_target=flicker_target,
                       gain_target=gain_target, band=band, sigma=sigma)
    result = Study(finish(draft, devices, corners), draft, devices, corners, limits,
                   history=history)
    return result


def ideal_codes(draft, corners):
    """Codes nearest the target at 27 C for an ideal amplifier, a start for the loop sizing."""
    codes = {}
    for corner in corners:
        warm = corner.at(27.0)
        rf = draft.resistors.rf(warm)
        codes[corner.name] = min(
            draft.feedback.codes,
            key=lambda code: abs(1 / (2 * math.pi * rf * draft.feedback.cf(code, warm))
                                 - tia.POLE_TARGET))
    return codes


def amplifier_white(draft, now):
    """White density of the resistors and source, referred to the amplifier's input."""
    kt4 = card.thermal(now.corner.temp)
    r_total = now.r_total
    resistors = kt4 * (evaluate.SOURCE_PATH + 2 * (now.r_in + now.ron)
                       + 2 * r_total ** 2 / now.rf)
    return resistors / ((r_total + now.rf) / now.rf) ** 2


def buffer_units(devices, typical, current):
    """The VG buffer (NMOS pair) and VCM buffer (PMOS pair), each of tail current `current`."""
    half = 0.5 * current
    return {
        "vg_in": ota.width_for(devices, ota.NMOS, ota.NMOS_LENGTH, half, typical,
                               ota.GM_ID_CMFB),
        "vg_load": ota.width_for(devices, ota.PMOS, ota.SOURCE_LENGTH, half, typical,
                                 ota.GM_ID_CMFB),
        "vg_tail": ota.width_for(devices, ota.NMOS, ota.NMOS_LENGTH, current, typical,
                                 ota.GM_ID_DIODE, even=False),
        "vcm_in": ota.width_for(devices, ota.PMOS, ota.PAIR_LENGTH, half, typical,
                                ota.GM_ID_CMFB),
        "vcm_load": ota.width_for(devices, ota.NMOS, ota.NMOS_LENGTH, half, typical,
                                  ota.GM_ID_DIODE),
        "vcm_tail": ota.width_for(devices, ota.PMOS, ota.SOURCE_LENGTH, current, typical,
                                  ota.GM_ID_SOURCE, even=False),
    }


def mismatch_rest(draft, devices, typical):
    """Sigma of the switch and Cf parts, which the resistors' share leaves room for."""
    now = evaluate.state(draft, devices, typical)
    _, parts = evaluate.mismatch(now, draft.codes[typical.name])
    return math.hypot(parts["switch"], parts["cf"])


def start_units(devices, corners, current):
    """The native injector wide enough to give the reference current at its weakest corner."""
    table = devices.table("nfet_03v3_nvt", 0.5)
    least = min(table.point(corner.process, corner.temp, 0.6, 0.0)["id_per_um"]
                for corner in corners)
    return unitize("nfet_03v3_nvt", 0.5, current / least, least=0.42)


def bias_entries(draft, devices, corners):
    """The bias devices in the stand-in's form, every device one entry."""
    typical = draft.typical
    reference = draft.reference
    i_ref = draft.i_ref
    source = lambda current: ota.width_for(devices, ota.PMOS, ota.SOURCE_LENGTH, current,  # noqa
                                           typical, ota.GM_ID_SOURCE, even=False)
    rb_w, rb_l = draft.rb
    units = {
        "ref_pmos_diode": source(i_ref),
        "ref_pmos_mirror": source(i_ref),
        "ref_resistor": Unit("res_xhigh_po", rb_w, rb_l, 1, 1),
        "start_native": start_units(devices, corners, i_ref),
        "vg_replica": Unit(switch.KIND, draft.replica.w, switch.LENGTH, 1, 1),
        "vg_replica_source": source(draft.replica.current),
        "nmos_line_diode": ota.width_for(devices, ota.NMOS, ota.NMOS_LENGTH, i_ref, typical,
                                         ota.GM_ID_DIODE, even=False),
        "nmos_line_source": source(i_ref),
    }
    units["start_enable"] = unitize(switch.KIND, switch.LENGTH, units["start_native"].width)
    first = unitize(bias.REFERENCE_KIND, bias.REFERENCE_LENGTH, reference.width)
    if reference.topology == "vgs_over_r":
        units["ref_nmos_sense"] = first
        units["ref_nmos_follower"] = ota.width_for(devices, ota.NMOS, ota.NMOS_LENGTH, i_ref,
                                                   typical, ota.GM_ID_DIODE, even=False)
    else:
        units["ref_nmos_diode"] = first
        units["ref_nmos_degenerated"] = unitize(bias.REFERENCE_KIND, bias.REFERENCE_LENGTH,
                                                bias.CONSTANT_GM_RATIO * reference.width)
    for name, unit in draft.buffers.items():
        units[f"{name}"] = unit
    return {"topology": reference.topology, **{name: unit.entry() for name, unit in units.items()}}


def finish(draft, devices, corners):
    typical_state = evaluate.state(draft, devices, draft.typical)
    reference_l = biasnet.reference_length(devices, draft.typical)
    feedback = draft.feedback
    return Design(
        switch_w=draft.switch_w, switch_l=draft.switch_l, switch_nf=switch.units(draft.switch_w),
        r_in_w=draft.resistors.r_in_w, r_in_l=draft.resistors.r_in_l, r_in_units=tia.R_IN_UNITS,
        rf_w=draft.resistors.rf_w, rf_l=draft.resistors.rf_l, rf_units=tia.RF_UNITS,
        cf_unit_w=feedback.unit_w, cf_fixed_units=feedback.fixed_units,
        cf_trim_units=tuple(feedback.trim_units), cm_f=draft.cm_f,
        cin_extra_f=draft.cin_extra_units * card.mim(draft.cin_unit_w, draft.cin_unit_w),
        rb_w=draft.rb[0], rb_l=draft.rb[1], rb_units=1,
        vcm=draft.vcm, vg=round(typical_state.vg, 4),
        ota=draft.amplifier.entries(), bias=biasnet.entries(reference_l),
        standin_bias=bias_entries(draft, devices, corners), reference_l=reference_l,
        i_total_tt=draft.i_total_tt, cm_w=draft.cm_w, cin_extra_units=draft.cin_extra_units,
        cin_unit_w=draft.cin_unit_w,
        replica_w=draft.replica.w, i_ref_tt=draft.i_ref, gain_ratio=draft.gain_ratio,
    )
