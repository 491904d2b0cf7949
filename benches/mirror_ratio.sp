mirror ratio error
* Each mirror takes a reference current into IN and holds OUT at V(IN) through an ideal
* follower, so that both devices see the same drain voltage and the figure is the ratio that
* the drawing sets. The error is 100 (I(OUT) / (N I(IN)) - 1) in percent.

.param irefn=10u irefp=5u
vsup vdd 0 {vdd}

* NMOS mirrors, sources and ring at ground
iin_n1 vdd in_n1 {irefn}
eout_n1 out_n1 0 in_n1 0 1
x_n1 in_n1 out_n1 0 0 mirror_n_1to1_w2_l0p5

iin_n4 vdd in_n4 {irefn}
eout_n4 out_n4 0 in_n4 0 1
x_n4 in_n4 out_n4 0 0 mirror_n_1to4_w2_l1

iin_n3 vdd in_n3 {irefn}
eout_n3 out_n3 0 in_n3 0 1
x_n3 in_n3 out_n3 0 0 mirror_n_1to3_w4_l2

iin_n8 vdd in_n8 {irefn}
eout_n8 out_n8 0 in_n8 0 1
x_n8 in_n8 out_n8 0 0 mirror_n_1to8_w4_l2

* PMOS mirrors, sources and ring at VDD
iin_p1 in_p1 0 {irefp}
eout_p1 out_p1 0 in_p1 0 1
x_p1 in_p1 out_p1 vdd vdd mirror_p_1to1_w2_l0p5

iin_p4 in_p4 0 {irefp}
eout_p4 out_p4 0 in_p4 0 1
x_p4 in_p4 out_p4 vdd vdd mirror_p_1to4_w2_l1

iin_p3 in_p3 0 {irefp}
eout_p3 out_p3 0 in_p3 0 1
x_p3 in_p3 out_p3 vdd vdd mirror_p_1to3_w4_l2

iin_p8 in_p8 0 {irefp}
eout_p8 out_p8 0 in_p8 0 1
x_p8 in_p8 out_p8 vdd vdd mirror_p_1to8_w4_l2

.control
op

* an NMOS output sinks current from its follower, a PMOS output sources it
let n1 = 100 * (-i(eout_n1) / (1 * @iin_n1[dc]) - 1)
let n4 = 100 * (-i(eout_n4) / (4 * @iin_n4[dc]) - 1)
let n3 = 100 * (-i(eout_n3) / (3 * @iin_n3[dc]) - 1)
let n8 = 100 * (-i(eout_n8) / (8 * @iin_n8[dc]) - 1)
let p1 = 100 * (i(eout_p1) / (1 * @iin_p1[dc]) - 1)
let p4 = 100 * (i(eout_p4) / (4 * @iin_p4[dc]) - 1)
let p3 = 100 * (i(eout_p3) / (3 * @iin_p3[dc]) - 1)
let p8 = 100 * (i(eout_p8) / (8 * @iin_p8[dc]) - 1)
echo "ratio_n_1to1 = $&n1"
echo "ratio_n_1to4 = $&n4"
echo "ratio_n_1to3 = $&n3"
echo "ratio_n_1to8 = $&n8"
echo "ratio_p_1to1 = $&p1"
echo "ratio_p_1to4 = $&p4"
echo "ratio_p_1to3 = $&p3"
echo "ratio_p_1to8 = $&p8"
.endc
.end
