# Figures of the kit's model card

import math

from surfbaseband.sizing import tempco
from surfbaseband.tech import sky130 as tech

BOLTZMANN = 1.380649e-23
KELVIN = 273.15
EPSILON_OX = 3.9 * 8.854e-12

# res_xhigh_po (sky130_fd_pr__res_xhigh_po of the combined models), w and l in um
XHIGH_PO_WIDTH_LOSS = 0.056  # weff = w - 0.056
XHIGH_PO_CROWDING = 0.0672  # narrow-body term below 0.69 um
XHIGH_PO_CROWDING_WIDTH = 0.69
XHIGH_PO_LENGTH_LOSS = 0.0592  # leff = l - 0.0592
HEAD = 188.2  # rhead0 = 188.2 / (weff + 1.41), each of two heads
HEAD_WIDTH = 1.41
HEAD_CORNER = {"low": 0.875, "typical": 1.0, "high": 1.125}  # sw_poly_head_res
HEAD_TC1 = -4.3e-4  # model reshead, tnom = 25
HEAD_TC2 = -1.3e-5
XHIGH_PO_MISMATCH = 0.0464  # sw_mm_sky130_fd_pr__res_xhigh_po, over sqrt(w l)
HEAD_MISMATCH = 0.063  # sw_mm_sky130_fd_pr__res_generic_po_head, both heads, over sqrt(w)
POLY_SUBSTRATE = 1.06e-16  # crpf_precision, F per um2 of body and heads
POLY_SUBSTRATE_CORNER = {"low": 0.81, "typical": 1.0, "high": 1.19}  # sw_fox_poly_cap
HEAD_EXTENSION = 2.08  # cap_p2ps length beyond l

# cap_mim_m3_1: C = ca (w + dw) (l + dw), w and l in um
MIM_AREA = {"low": 1.78e-15, "typical": 2.00e-15, "high": 2.23e-15}  # sw_cap_mim_ca, F/um2
MIM_EDGE = {"low": 0.055, "typical": 0.15, "high": 0.245}  # sw_cap_mim_dw, um
MIM_MISMATCH = 0.0047  # sw_mm_cmim, over sqrt(wc lc)

# MOS capacitances of the LVT devices, per um of width
OXIDE = {"nfet_01v8_lvt": 4.148e-9, "pfet_01v8_lvt": 4.23e-9}  # toxe
JUNCTION_AREA = {"nfet_01v8_lvt": 1.21e-3, "pfet_01v8_lvt": 7.682e-4}  # cjs, F/m2
JUNCTION_GATE_EDGE = {"nfet_01v8_lvt": 1.795e-10, "pfet_01v8_lvt": 2.392e-10}  # cjswgs, F/m
OVERLAP = {"nfet_01v8_lvt": 2.393e-10, "pfet_01v8_lvt": 2e-11}  # cgdo, F/m
DIFFUSION_LENGTH = 2 * tech.LICON_GATE_SPACING + tech.LICON_SIZE  # source or drain between gates

# threshold mismatch, V um over sqrt(w l) (sw_mm_vth0 of models_global)
VTH_MISMATCH = {"nfet_01v8_lvt": 5.456e-3, "pfet_01v8_lvt": 1.089e-2}

# flicker noise: S = K / (w l f^ef) in V2/Hz with w and l in um (ef of the card, K from flicker.py)
FLICKER_EXPONENT = {"nfet_01v8_lvt": 1.2, "pfet_01v8_lvt": 0.88}

# Body effect of nfet_01v8_lvt at L = 0.15 um, fitted as gamma (sqrt(phi + vsb) - sqrt(phi)).
# ngspice gives 23 to 31 mV at vsb = 0.25 V over tt, ss, ff, sf and fs (2 uA in W = 1 um), and
# the factor is the largest of those.
BODY_PHI = 0.82  # 2 phi_F of ndep = 1.7e17 cm-3
BODY_FACTOR = 0.24


def thermal(temp):
    """4kT at a temperature in C."""
    return 4.0 * BOLTZMANN * (temp + KELVIN)


def head(w, res="typical", temp=None):
    """One contact head of a res_xhigh_po unit, with its own coefficient when temp is given."""
    weff = xhigh_po_weff(w)
    value = HEAD / (weff + HEAD_WIDTH) * HEAD_CORNER[res or "typical"]
    if temp is not None:
        step = temp - tempco.TNOM
        value *= 1.0 + HEAD_TC1 * step + HEAD_TC2 * step * step
    return value


def xhigh_po_weff(w):
    return w - XHIGH_PO_WIDTH_LOSS - XHIGH_PO_CROWDING * max(XHIGH_PO_CROWDING_WIDTH - w, 0.0)


def body(w, l, sheet):
    """The body of one unit as ngspice writes it, without any temperature coefficient."""
    return sheet * (l - XHIGH_PO_LENGTH_LOSS) / xhigh_po_weff(w)


def xhigh_po(w, l, res=None, temp=None, tempco_applied=True):
    """One unit at a resistor corner ('low', 'high' or None) and temperature.

    ngspice applies the heads' coefficient but not the body's. With tempco_applied the body takes
    the card's f(T) at the corner's sheet resistance, as the project's netlist filter does.
    """
    sheet = tempco.corner_sheet(res)
    value = body(w, l, sheet)
    if temp is not None and tempco_applied:
        value *= tempco.factor(temp, sheet)
    return value + 2.0 * head(w, res, temp)


def xhigh_po_length(w, value, res=None):
    """The l of one unit of value ohm at 27 C in ngspice's view, which has no body coefficient."""
    sheet = tempco.corner_sheet(res)
    heads = 2.0 * head(w, res, 27.0)
    if value <= heads:
        raise ValueError(f"{value:.0f} ohm is below the two heads of a {w} um unit")
    return (value - heads) * xhigh_po_weff(w) / sheet + XHIGH_PO_LENGTH_LOSS


def xhigh_po_sigma(w, l):
    """Relative sigma of one unit: the body over sqrt(w l) and both heads over sqrt(w)."""
    total = xhigh_po(w, l, temp=27.0, tempco_applied=False)
    heads = 2.0 * head(w, None, 27.0)
    body_part = (total - heads) / total * XHIGH_PO_MISMATCH / math.sqrt(w * l)
    head_part = heads / total * HEAD_MISMATCH / math.sqrt(w)
    return math.hypot(body_part, head_part)


def xhigh_po_substrate(w, l, cap=None):
    """Capacitance of one unit to the substrate, body and heads, half at each end."""
    return POLY_SUBSTRATE * POLY_SUBSTRATE_CORNER[cap or "typical"] * xhigh_po_weff(w) * (
        l + HEAD_EXTENSION)


def mim(w, l, cap=None):
    key = cap or "typical"
    edge = MIM_EDGE[key]
    return MIM_AREA[key] * (w + edge) * (l + edge)


def mim_side(value):
    """Side of a square unit of value F at the typical corner, on the manufacturing grid."""
    side = math.sqrt(value / MIM_AREA["typical"]) - MIM_EDGE["typical"]
    step = 2 * tech.GRID
    return max(tech.CAPM_WIDTH, round(side / step) * step)


def mim_sigma(w, l, units):
    edge = MIM_EDGE["typical"]
    return MIM_MISMATCH / math.sqrt(units * (w + edge) * (l + edge))


def oxide_cap(kind):
    """Gate oxide capacitance in F per um2."""
    return EPSILON_OX / OXIDE[kind] * 1e-12


def drain_cap(kind, w):
    """Junction of one inner source or drain column of width w um, with its gate edge."""
    return (JUNCTION_AREA[kind] * DIFFUSION_LENGTH * 1e-6 + JUNCTION_GATE_EDGE[kind]) * w * 1e-6


def overlap_cap(kind, w):
    return OVERLAP[kind] * w * 1e-6


def body_shift(vsb):
    """Threshold rise of the switch-length nfet_01v8_lvt with its source vsb above the body."""
    return BODY_FACTOR * (math.sqrt(BODY_PHI + vsb) - math.sqrt(BODY_PHI))
