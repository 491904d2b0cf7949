# SKY130 layers and rules
#
# Layer numbers come from the PDK's layer map (libs.tech/klayout/tech/sky130A.map). Rule values
# come from the PDK's KLayout deck (libs.tech/klayout/drc/sky130A_mr.drc) and, for the front-end
# rules that deck leaves out, from the Magic tech file (libs.tech/magic/sky130A.tech). Each
# constant carries the PDK's rule name. All lengths are in um.

import os

KIT = "sky130A"
DBU = 0.001
GRID = 0.005  # x.1b

# drawing layers (layer, datatype)
NWELL = (64, 20)
DIFF = (65, 20)
TAP = (65, 44)
POLY = (66, 20)
LICON = (66, 44)
NPC = (95, 20)
NSDM = (93, 44)
PSDM = (94, 20)
LVTN = (125, 44)
HVI = (75, 20)
LI1 = (67, 20)
MCON = (67, 44)
MET1 = (68, 20)
VIA1 = (68, 44)
MET2 = (69, 20)
VIA2 = (69, 44)
MET3 = (70, 20)
VIA3 = (70, 44)
MET4 = (71, 20)

# label and pin purposes of the routing layers
LABEL = {LI1: (67, 5), MET1: (68, 5), MET2: (69, 5), MET3: (70, 5), MET4: (71, 5)}
PIN = {LI1: (67, 16), MET1: (68, 16), MET2: (69, 16), MET3: (70, 16), MET4: (71, 16)}

# diffusion and tap
DIFF_WIDTH = 0.15  # difftap.1
DIFF_SPACING = 0.27  # difftap.3
NDIFF_NWELL_SPACING = 0.34  # diff/tap.9
PTAP_NWELL_SPACING = 0.13  # diff/tap.11
NWELL_NTAP_ENCLOSURE = 0.18  # diff/tap.10
NWELL_PDIFF_ENCLOSURE = 0.18  # diff/tap.8
NWELL_WIDTH = 0.84  # nwell.1
NWELL_SPACING = 1.27  # nwell.2a

# poly
POLY_WIDTH = 0.15  # poly.1a
POLY_SPACING = 0.21  # poly.2
POLY_DIFF_SPACING = 0.075  # poly.4
DIFF_GATE_EXTENSION = 0.25  # poly.7
POLY_GATE_EXTENSION = 0.13  # poly.8
PFET_LVT_MIN_LENGTH = 0.35  # poly.1b

# local interconnect contact
LICON_SIZE = 0.17  # licon.1
LICON_SPACING = 0.17  # licon.2
LICON_NPC_SPACING = 0.09  # licon.4
DIFF_LICON_ENCLOSURE = 0.04  # licon.5a
DIFF_LICON_ENCLOSURE_END = 0.06  # licon.5c
TAP_LICON_ENCLOSURE_END = 0.12  # licon.7
POLY_LICON_ENCLOSURE = 0.05  # licon.8
POLY_LICON_ENCLOSURE_END = 0.08  # licon.8a
LICON_GATE_SPACING = 0.055  # licon.11
POLY_LICON_DIFF_SPACING = 0.19  # licon.14
POLY_LICON_PDIFF_SPACING = 0.235  # licon.9 + psdm.5a, a Magic rule the KLayout deck lacks
NPC_POLY_LICON_ENCLOSURE = 0.1  # licon.6 grown as Magic draws it
NPC_WIDTH = 0.27  # npc.1

# local interconnect
LI_WIDTH = 0.17  # li.1
LI_SPACING = 0.17  # li.3
LI_LICON_ENCLOSURE_END = 0.08  # li.5
LI_AREA = 0.0561  # li.6

# mcon and met1
MCON_SIZE = 0.17  # ct.1
MCON_SPACING = 0.19  # ct.2
MET1_WIDTH = 0.14  # m1.1
MET1_SPACING = 0.14  # m1.2
MET1_MCON_ENCLOSURE = 0.03  # m1.4
MET1_MCON_ENCLOSURE_END = 0.06  # m1.5
MET1_AREA = 0.083  # m1.6

# via1 and met2
VIA1_SIZE = 0.15  # via.1a
VIA1_SPACING = 0.17  # via.2
MET1_VIA1_ENCLOSURE = 0.055  # via.4a
MET1_VIA1_ENCLOSURE_END = 0.085  # via.5a
MET2_WIDTH = 0.14  # m2.1
MET2_SPACING = 0.14  # m2.2
MET2_VIA1_ENCLOSURE = 0.055  # m2.4
MET2_VIA1_ENCLOSURE_END = 0.085  # m2.5
MET2_AREA = 0.0676  # m2.6

# via2 and met3
VIA2_SIZE = 0.2  # via2.1a
VIA2_SPACING = 0.2  # via2.2
MET2_VIA2_ENCLOSURE = 0.04  # via2.4
MET2_VIA2_ENCLOSURE_END = 0.085  # via2.5
MET3_WIDTH = 0.3  # m3.1
MET3_SPACING = 0.3  # m3.2
MET3_VIA2_ENCLOSURE = 0.065  # m3.4
MET3_AREA = 0.24  # m3.6

# via3 and met4
VIA3_SIZE = 0.2  # via3.1
VIA3_SPACING = 0.2  # via3.2
MET3_VIA3_ENCLOSURE = 0.06  # via3.4
MET3_VIA3_ENCLOSURE_END = 0.09  # via3.5
MET4_WIDTH = 0.3  # m4.1
MET4_SPACING = 0.3  # m4.2
MET4_VIA3_ENCLOSURE = 0.065  # m4.3
MET4_AREA = 0.24  # m4.4a

# implants
NSDM_WIDTH = 0.38  # nsdm.2
NSDM_SPACING = 0.38  # nsdm.1
PSDM_WIDTH = 0.38  # psdm.2
PSDM_SPACING = 0.38  # psdm.1
SDM_DIFF_ENCLOSURE = 0.125  # nsd.5a, psd.5a
LVTN_WIDTH = 0.38  # lvtn.1a
LVTN_SPACING = 0.38  # lvtn.2
LVTN_GATE_ENCLOSURE = 0.18  # lvtn.4b
LVTN_OTHER_FET_SPACING = 0.36  # lvtn.3a

# routing layers in order, with their cut to the next layer up
METALS = [MET1, MET2, MET3, MET4]
METAL_WIDTH = {MET1: MET1_WIDTH, MET2: MET2_WIDTH, MET3: MET3_WIDTH, MET4: MET4_WIDTH}
METAL_SPACING = {MET1: MET1_SPACING, MET2: MET2_SPACING, MET3: MET3_SPACING, MET4: MET4_SPACING}
METAL_AREA = {MET1: MET1_AREA, MET2: MET2_AREA, MET3: MET3_AREA, MET4: MET4_AREA}

# devices: model name, least width, least length
MODELS = {
    "nfet_01v8_lvt": ("sky130_fd_pr__nfet_01v8_lvt", 0.42, 0.15),
    "pfet_01v8_lvt": ("sky130_fd_pr__pfet_01v8_lvt", 0.42, PFET_LVT_MIN_LENGTH),
    "nfet_03v3_nvt": ("sky130_fd_pr__nfet_03v3_nvt", 0.42, 0.5),
}


class TechError(ValueError):
    pass


def pdk_root():
    root = os.environ.get("PDK_ROOT", "")
    if not root:
        raise TechError("PDK_ROOT is not set")
    return root


def check_kit(name):
    """Stop on a kit that is not this module's, or one missing under PDK_ROOT."""
    if name != KIT:
        raise TechError(f"unknown PDK '{name}': this library draws only {KIT}")
    path = os.path.join(pdk_root(), name)
    if not os.path.isdir(path):
        raise TechError(f"PDK '{name}' not found under PDK_ROOT ({path})")
    return path


def model(kind):
    if kind not in MODELS:
        raise TechError(f"unknown device '{kind}'")
    return MODELS[kind]


# Source and drain strips as surfbaseband.primitives.mos draws them: an end strip holds the
# contact and its end enclosure, an inner strip a contact with the gate spacing on both sides.
DIFFUSION_END = max(DIFF_LICON_ENCLOSURE_END + LICON_SIZE + LICON_GATE_SPACING,
                    DIFF_GATE_EXTENSION)
DIFFUSION_INNER = LICON_SIZE + 2 * LICON_GATE_SPACING


def diffusion(w, nf):
    """Drain and source (area, perimeter) of one drawn unit of nf fingers, strips S D S ...

    The kit's MOSFET cards default to zero areas, which leaves a device without its junctions:
    no capacitance and no diode to the body."""
    if nf < 1 or not w > 0:
        raise TechError(f"no diffusion for w = {w} um and nf = {nf}")
    finger = w / nf
    drain = [0.0, 0.0]
    source = [0.0, 0.0]
    for strip in range(nf + 1):
        length = DIFFUSION_END if strip in (0, nf) else DIFFUSION_INNER
        side = source if strip % 2 == 0 else drain
        side[0] += finger * length
        side[1] += 2 * (finger + length)
    return tuple(drain), tuple(source)


def junctions(w, nf):
    """The instance parameters ad, as, pd and ps of one drawn unit, in um^2 and um."""
    (ad, pd), (as_, ps) = diffusion(w, nf)
    return f"ad={ad:.6g} as={as_:.6g} pd={pd:.6g} ps={ps:.6g}"


def nm(value):
    """Convert um to integer nm, stopping on a value off the manufacturing grid."""
    count = round(value / DBU)
    if abs(count * DBU - value) > 1e-9 or count % round(GRID / DBU):
        raise TechError(f"{value} um is off the {GRID} um grid")
    return count


def snap(value_nm, up=True):
    """Round an nm value to the grid, away from zero by default."""
    step = round(GRID / DBU)
    return -((-value_nm) // step) * step if up else (value_nm // step) * step


# 3.3 V native device
LVID = (81, 60)  # areaid.le, which makes a thick-oxide native gate the 3.3 V device
HVI_DIFF_ENCLOSURE = 0.18  # diff/tap.22
HVI_LV_DIFF_SPACING = 0.18  # diff/tap.23
NATIVE_GREATEST_LENGTH = 0.905  # the card's last length bin ends at 0.908 um

# precision poly resistor
# The rpm and resistor licon rules are named as in the PDK's full KLayout deck, because the
# manufacturing deck that signoff runs checks only the rpm width and spacing.
POLYRES = (66, 13)
URPM = (79, 20)
XHIGH_PO_MODELS = {
    0.35: "sky130_fd_pr__res_xhigh_po_0p35",
    0.69: "sky130_fd_pr__res_xhigh_po_0p69",
    1.41: "sky130_fd_pr__res_xhigh_po_1p41",
    2.85: "sky130_fd_pr__res_xhigh_po_2p85",
    5.73: "sky130_fd_pr__res_xhigh_po_5p73",
}
XHIGH_PO_LEAST_LENGTH = 0.51  # P+ poly.1a, a 0.35 um body between the heads' 0.08 um overlaps
RES_POLY_SPACING = 0.48  # poly.9
RES_HEAD_LENGTH = 2.16  # licon.1c + 2 * li.5, contact head beyond the body
RES_POLYRES_HEAD_OVERLAP = 0.08  # li.5, poly.res reaches the edge of the contact slot
RES_LICON_WIDTH = 0.19  # licon.1b
RES_LICON_LENGTH = 2.0  # licon.1c
RES_LICON_SPACING = 0.51  # licon.2c
RES_POLY_LICON_ENCLOSURE = 0.08  # li.5 in Magic's head width, licon.1b + 2 * li.5
URPM_WIDTH = 1.27  # urpm.1a
URPM_SPACING = 0.84  # urpm.2
URPM_RES_ENCLOSURE = 0.2  # rpm.3
PSDM_RES_ENCLOSURE = 0.11  # rpm.4
NPC_RES_ENCLOSURE = 0.095  # rpm.5

# MiM capacitor
CAPM = (89, 44)
MIM_MODEL = "sky130_fd_pr__cap_mim_m3_1"
CAPM_WIDTH = 1.0  # capm.1
CAPM_PLATE_SPACING = 1.2  # capm.2b, which with capm.3 also keeps Magic's 1.34 um of capm.11
MET3_CAPM_ENCLOSURE = 0.14  # capm.3
CAPM_VIA3_ENCLOSURE = 0.14  # capm.4
CAPM_VIA3_SPACING = 0.14  # capm.5
CAPM_VIA2_SPACING = 0.14  # capm.8, Magic's 0.1 um from via2 with its 0.04 um border
