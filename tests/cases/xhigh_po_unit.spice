* one res_xhigh_po unit
.subckt xhigh_unit a b sub
Xr0 a b sub sky130_fd_pr__res_xhigh_po_0p69 l=20
.ends xhigh_unit
