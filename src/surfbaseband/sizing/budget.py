# Hand budget of every corner

import math
from dataclasses import dataclass, replace

from surfbaseband.sizing import bias, card, evaluate, network, ota, switch, tia
from surfbaseband.sizing.corners import Limit

ACCEPTANCE = 0.10  # the hand pole must agree with .ac within 10 %
LOOP_POINT = 1e6


@dataclass(frozen=True)
class Figure:
    name: str
    value: float
    unit: str
    limit: Limit | None = None

    @property
    def met(self):
        return self.limit is None or self.limit.met(self.value)

    @property
    def mark(self):
        if self.limit is None or (self.limit.low is None and self.limit.high is None):
            return "printed"
        return "meets" if self.met else "misses"


def own(name, low=None, high=None, unit=""):
    return Limit(name, name, low, high, unit, False)


def guarded(function, loop, count=1):
    """A loop figure, or NaN where the hand loop has none (a corner where the amplifier fails),
    which every limit then marks as a miss."""
    try:
        return function(loop)
    except network.NetworkError:
        return (math.nan,) * count if count > 1 else math.nan


def corner_figures(study, corner):
    """Every figure of the report at one corner, each against its row's limit."""
    draft, devices, limits = study.draft, study.devices, study.limits
    now = evaluate.state(draft, devices, corner, True)
    plain = evaluate.state(draft, devices, corner, False)
    code, band_27 = evaluate.held_code(draft, devices, corner)
    loop = now.loop(code)
    plain_loop = plain.loop(code)
    crossing, phase = guarded(network.crossover, loop, count=2)
    gain_i, gain_q, lead = evaluate.conversion_gain(now, code)
    noise = evaluate.noise(now, code)
    spread, _ = evaluate.mismatch(now, code)
    band = tia.band_at_27(limits["bandwidth"].low, limits["bandwidth"].high)
    bandwidth = guarded(network.bandwidth, loop)
    plain_bandwidth = guarded(network.bandwidth, plain_loop)
    figures = [
        Figure("VCM", now.vcm, "V"),
        Figure("VG", now.vg, "V"),
        Figure("trim code", code, ""),
        Figure("bandwidth at 27 C", band_27 / 1e6, "MHz", own("held band", *band, "MHz")),
        Figure("bandwidth, f(T) applied", bandwidth / 1e6, "MHz", limits["bandwidth_tempco"]),
        Figure("bandwidth, no f(T)", plain_bandwidth / 1e6, "MHz", limits["bandwidth"]),
        Figure("bandwidth over 1/(2 pi Rf Cf)", plain_bandwidth / plain_loop.pole(), "",
               own("acceptance", 1 - ACCEPTANCE, 1 + ACCEPTANCE)),
        Figure("GBW", loop.gbw() / 1e6, "MHz"),
        Figure("phase margin", phase, "deg", own("phase target", ota.PHASE_TARGET, None, "deg")),
        Figure("crossover", crossing / 1e6, "MHz"),
        Figure("loop gain at 1 MHz", abs(loop.loop_gain(LOOP_POINT)), ""),
        Figure("feedback above the pole", loop.feedback_above_pole(), ""),
        Figure("gain", min(gain_i, gain_q), "dB", limits["gain"]),
        Figure("Q lead", lead, "deg", limits["iq_phase"]),
        Figure("white noise", noise["white"] * 1e9, "nV/rtHz", limits["input_noise"]),
        Figure("1/f corner", noise["corner"] / 1e3, "kHz", limits["flicker_corner"]),
        Figure("3 sigma I/Q gain", spread, "dB", own("iq 3 sigma", -limits[
            "iq_mismatch_3sigma"].high, limits["iq_mismatch_3sigma"].high, "dB")),
        Figure("supply current", evaluate.supply(draft, now) * 1e6, "uA",
               limits["supply_current_tempco"]),
        Figure("Ron", now.ron, "ohm"),
        Figure("bias ratio", now.ratio, ""),
    ]
    margins = evaluate.headroom(now)
    headroom = [Figure(name, value, "V", own(name, 0.0, None, "V"))
                for name, value in margins.items()]
    return {"figures": figures, "headroom": headroom, "state": now, "code": code,
            "noise": noise, "stretch": limits["flicker_corner_stretch"]}


def startup(study, corner):
    """Charge table at a corner, with the card's f(T) applied."""
    draft, devices = study.draft, study.devices
    now = evaluate.state(draft, devices, corner, True)
    code = evaluate.held_code(draft, devices, corner)[0]
    loop = now.loop(code)
    gate = switch.swing_share(devices, corner, draft.switch_w, now.vgs_replica)[1]
    rb = card.xhigh_po(draft.rb[0], draft.rb[1], corner.res, corner.temp)
    p = now.points
    pmos_gates = 2 * (p["tail"].cgg + 2 * p["source"].cgg + 2 * p["cm_tail"].cgg)
    native = study.design.bias["st_native"]
    table = devices.table("nfet_03v3_nvt", 0.5)
    inject = table.point(corner.process, corner.temp, 0.6, 0.0)["id_per_um"] * \
        native["w"] * native["count"]
    mirror = p["tail"].vgs
    rf_coupling = 10e-12
    nodes = [
        bias.Charge("bias line (PMOS mirror gates)", pmos_gates, mirror, inject),
        bias.Charge("VG line through R_b", 4 * (switch.LO_COUPLING + gate), now.vg, bias.BOOST,
                    rb / 4),
        bias.Charge("precharge line and RF inputs", 2 * rf_coupling + 4 * (2 * now.cm() + now.c_mix())
                    + 4 * now.c_in(), now.vcm, bias.BOOST),
        bias.Charge("amplifier outputs", 4 * loop.c2, now.vcm,
                    2 * draft.amplifier.i_out * now.ratio),
        bias.Charge("Miller nodes", 4 * (loop.cc + loop.c1), p["out"].vgs,
                    2 * draft.amplifier.i_tail * now.ratio),
        bias.Charge("baseband pole", loop.cf, 0.0, 1.0, loop.rf),
    ]
    table_rows = bias.startup_table(nodes)
    path = (table_rows[0].time + max(node.time for node in table_rows[1:5])
            + table_rows[5].time)
    return table_rows, path


class BudgetFigureError(ValueError):
    pass


# hand figures beside the amplifier benches: name, bench figure, unit, worst by hand
BENCH_FIGURES = (
    ("GBW", "ota_loop.dm_gbw_mhz", "MHz", min),
    ("phase margin", "ota_loop.dm_pm_deg", "deg", min),
    ("loop gain at 1 MHz", "ota_loop.dm_loop_1mhz", "", min),
    ("least saturation margin", "ota_op.vds_margin_mv", "V", min),
    ("amplifier current", "ota_op.supply_ua", "uA", max),
)
BENCH_SCALE = {"ota_op.vds_margin_mv": 1e-3}


def bench_figures(study, corner):
    """Hand figures of one amplifier at the bench's unit current, ratio 1, code held from 27 C."""
    draft, devices = study.draft, study.devices
    now = evaluate.state(draft, devices, corner, False)
    vcm = evaluate.tracking_vcm(draft, devices, corner, 1.0, now.vgs_replica)
    points = evaluate.amplifier_points(draft, devices, corner, 1.0, vcm)
    now = replace(now, ratio=1.0, vcm=vcm, points=points)
    code = evaluate.held_code(draft, devices, corner)[0]
    loop = now.loop(code)
    _, phase = guarded(network.crossover, loop, count=2)
    margins = evaluate.headroom(now)
    return {
        "GBW": loop.gbw() / 1e6,
        "phase margin": phase,
        "loop gain at 1 MHz": abs(loop.loop_gain(LOOP_POINT)),
        "least saturation margin": min(margins[name] for name in AMPLIFIER_MARGINS),
        "amplifier current": draft.amplifier.current * 1e6,
    }


AMPLIFIER_MARGINS = ("pair tail", "pair drain", "CMFB tail", "output low", "output high")


def worst(rows, name, key=min):
    values = [(row["figures"], corner) for corner, row in rows.items()]
    picked = key(values, key=lambda item: next(f.value for f in item[0] if f.name == name))
    return picked[1]


def misses(rows):
    """Every figure that misses its limit, by corner."""
    found = []
    for corner, row in rows.items():
        for figure in row["figures"] + row["headroom"]:
            if figure.limit is not None and not figure.met:
                found.append((corner, figure))
    return found


def value(row, name):
    return next(f.value for f in row["figures"] if f.name == name)
