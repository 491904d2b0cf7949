# Cell list of the library

from surfbaseband.primitives.guard_ring import guard_ring
from surfbaseband.primitives.switch_quad import switch_quad

CELLS = {
    "guard_ring_ptap_w1": lambda: guard_ring(1.0, kind="ptap"),
    "switch_quad_w10": lambda: switch_quad(10.0),
    "switch_quad_w24": lambda: switch_quad(24.0, nf=4),
}
