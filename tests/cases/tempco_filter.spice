* feedback network, resistors and capacitors mixed
.subckt tia_piece MP INP OUTN VSS
Xrinp0 MP rinp1 VSS sky130_fd_pr__res_xhigh_po_5p73 l=12.84
Xrfp0 OUTN rfp1 VSS sky130_fd_pr__res_xhigh_po_1p41 l=27.2
XRFP1 rfp1 INP VSS SKY130_FD_PR__RES_XHIGH_PO_1P41 mult=1 L=27.2 m=1
Xrt0 rfp1 INP VSS sky130_fd_pr__res_xhigh_po_0p35
+ mult=2
+ l = 4.5u
Xrt1 rfp1 INP VSS sky130_fd_pr__res_xhigh_po_2p85 l=1.5e1	mult=1
Xcfp0 INP OUTN sky130_fd_pr__cap_mim_m3_1 w=3.29 l=3.29
Xrh0 MP INP VSS sky130_fd_pr__res_high_po_0p35 l=10
*  Xrc MP INP VSS sky130_fd_pr__res_xhigh_po_0p69 l=99
Rload OUTN VSS 1meg
Xtail INP VSS sky130_fd_pr__cap_mim_m3_1
+ w=2 l=2
.ends tia_piece
