# Cell list of the library

from surfbaseband.primitives.diff_pair import diff_pair
from surfbaseband.primitives.guard_ring import guard_ring
from surfbaseband.primitives.mim_array import mim_array, mim_feedback
from surfbaseband.primitives.mirror import mirror
from surfbaseband.primitives.native import native
from surfbaseband.primitives.res_array import res_array
from surfbaseband.primitives.router_pair import router_pair
from surfbaseband.primitives.switch_quad import switch_quad

NMOS, PMOS = "nfet_01v8_lvt", "pfet_01v8_lvt"

CELLS = {
    "guard_ring_ptap_w1": lambda: guard_ring(1.0, kind="ptap"),
    "guard_ring_ptap_w2": lambda: guard_ring(2.0, kind="ptap"),
    "guard_ring_ptap_w5": lambda: guard_ring(5.0, kind="ptap"),
    "guard_ring_ptap_w10": lambda: guard_ring(10.0, kind="ptap"),
    "switch_quad_w10": lambda: switch_quad(10.0),
    "switch_quad_w16": lambda: switch_quad(16.0, nf=2),
    "switch_quad_w24": lambda: switch_quad(24.0, nf=4),
    "switch_quad_w40": lambda: switch_quad(40.0, nf=8),
    "router_pair": router_pair,
    "guard_ring_ntap_w1": lambda: guard_ring(1.0, kind="ntap"),
    "guard_ring_ntap_w2": lambda: guard_ring(2.0, kind="ntap"),
    "guard_ring_ntap_w5": lambda: guard_ring(5.0, kind="ntap"),
    "guard_ring_ntap_w10": lambda: guard_ring(10.0, kind="ntap"),
    "diff_pair_n_w2_l0p5": lambda: diff_pair(2.0, 0.5, NMOS),
    "diff_pair_n_w4_l0p5": lambda: diff_pair(4.0, 0.5, NMOS),
    "diff_pair_n_w10_l1": lambda: diff_pair(10.0, 1.0, NMOS),
    "diff_pair_n_w40_l1": lambda: diff_pair(40.0, 1.0, NMOS, nf=4),
    "diff_pair_p_w4_l0p35": lambda: diff_pair(4.0, 0.35, PMOS),
    "diff_pair_p_w10_l0p5": lambda: diff_pair(10.0, 0.5, PMOS),
    "diff_pair_p_w100_l0p5": lambda: diff_pair(100.0, 0.5, PMOS, nf=10),
    "diff_pair_p_w400_l1": lambda: diff_pair(400.0, 1.0, PMOS, nf=20),
    "mirror_n_1to1_w2_l0p5": lambda: mirror(1, 2.0, 0.5, NMOS),
    "mirror_n_1to4_w2_l1": lambda: mirror(4, 2.0, 1.0, NMOS),
    "mirror_n_1to3_w4_l2": lambda: mirror(3, 4.0, 2.0, NMOS),
    "mirror_n_1to8_w4_l2": lambda: mirror(8, 4.0, 2.0, NMOS, nf=2),
    "mirror_p_1to1_w2_l0p5": lambda: mirror(1, 2.0, 0.5, PMOS),
    "mirror_p_1to4_w2_l1": lambda: mirror(4, 2.0, 1.0, PMOS),
    "mirror_p_1to3_w4_l2": lambda: mirror(3, 4.0, 2.0, PMOS),
    "mirror_p_1to8_w4_l2": lambda: mirror(8, 4.0, 2.0, PMOS, nf=2),
    # resistor arrays
    "res_array_4x8_w0p69_l15p85": lambda: res_array(4, 8, 0.69, 15.85),
    "res_array_4x2_w5p73_l14": lambda: res_array(4, 2, 5.73, 14.0),
    "res_array_2x4_w0p69_l5": lambda: res_array(2, 4, 0.69, 5.0),
    "res_array_2x4_w0p35_l4": lambda: res_array(2, 4, 0.35, 4.0),
    "res_array_3x2_w1p41_l8": lambda: res_array(3, 2, 1.41, 8.0),
    "res_array_2x2_w2p85_l6": lambda: res_array(2, 2, 2.85, 6.0),
    # capacitor arrays
    "mim_cf_w2p6": lambda: mim_feedback(),
    "mim_2x4_w1": lambda: mim_array(
        [("A", 4, "TOP_A"), ("B", 4, "TOP_B")], 1.0, 1.0, 2, "mim_2x4_w1"),
    "mim_1to4_w5": lambda: mim_array(
        [("A", 1, "TOP"), ("B", 4, "TOP")], 5.0, 5.0, 5, "mim_1to4_w5"),
    # native devices
    "mos_native_w2_l0p5": lambda: native(2.0, 0.5),
    "mos_native_w5_l0p5": lambda: native(5.0, 0.5),
}
