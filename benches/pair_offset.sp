differential pair input offset
* Each pair's drains are held at fixed voltages, and a controlled source moves G2 until both
* drain currents are equal. The offset is V(G2) - V(G1) in mV. The loop gain is the source's
* 1e8 V/A times the pair's gm, so the residual is far below a microvolt. The source swings at
* most 0.3 V about the common mode, because the card's current bends back at a gate drive of
* hundreds of volts, where an unbounded source finds a second balance.
* NMOS pairs sit at 0.85 V common mode with the ring at ground. PMOS pairs sit at 0.25 V with
* the well tied to the tail, as in the OTA. The same expression balances both polarities, because
* the drain holders' currents change sign with the polarity.

.param vcmn=0.85 vdn=1.0 vcmp=0.25 vdp=0.2 gain=1e8 swing=0.3
vsup vdd 0 {vdd}
vcmn g1n 0 {vcmn}
vcmp g1p 0 {vcmp}

* NMOS pairs: tail current, drain holders, balancing source
itail_n2 s_n2 0 20u
vd1_n2 d1_n2 0 {vdn}
vd2_n2 d2_n2 0 {vdn}
bg_n2 g2_n2 0 v = {vcmn} + {swing} * tanh({gain} / {swing} * (i(vd2_n2) - i(vd1_n2)))
x_n2 d1_n2 d2_n2 g1n g2_n2 s_n2 0 diff_pair_n_w2_l0p5

itail_n4 s_n4 0 20u
vd1_n4 d1_n4 0 {vdn}
vd2_n4 d2_n4 0 {vdn}
bg_n4 g2_n4 0 v = {vcmn} + {swing} * tanh({gain} / {swing} * (i(vd2_n4) - i(vd1_n4)))
x_n4 d1_n4 d2_n4 g1n g2_n4 s_n4 0 diff_pair_n_w4_l0p5

itail_n10 s_n10 0 40u
vd1_n10 d1_n10 0 {vdn}
vd2_n10 d2_n10 0 {vdn}
bg_n10 g2_n10 0 v = {vcmn} + {swing} * tanh({gain} / {swing} * (i(vd2_n10) - i(vd1_n10)))
x_n10 d1_n10 d2_n10 g1n g2_n10 s_n10 0 diff_pair_n_w10_l1

itail_n40 s_n40 0 100u
vd1_n40 d1_n40 0 {vdn}
vd2_n40 d2_n40 0 {vdn}
bg_n40 g2_n40 0 v = {vcmn} + {swing} * tanh({gain} / {swing} * (i(vd2_n40) - i(vd1_n40)))
x_n40 d1_n40 d2_n40 g1n g2_n40 s_n40 0 diff_pair_n_w40_l1

* PMOS pairs: tail current, drain holders, balancing source
itail_p4 vdd s_p4 20u
vd1_p4 d1_p4 0 {vdp}
vd2_p4 d2_p4 0 {vdp}
bg_p4 g2_p4 0 v = {vcmp} + {swing} * tanh({gain} / {swing} * (i(vd2_p4) - i(vd1_p4)))
x_p4 d1_p4 d2_p4 g1p g2_p4 s_p4 s_p4 diff_pair_p_w4_l0p35

itail_p10 vdd s_p10 20u
vd1_p10 d1_p10 0 {vdp}
vd2_p10 d2_p10 0 {vdp}
bg_p10 g2_p10 0 v = {vcmp} + {swing} * tanh({gain} / {swing} * (i(vd2_p10) - i(vd1_p10)))
x_p10 d1_p10 d2_p10 g1p g2_p10 s_p10 s_p10 diff_pair_p_w10_l0p5

itail_p100 vdd s_p100 100u
vd1_p100 d1_p100 0 {vdp}
vd2_p100 d2_p100 0 {vdp}
bg_p100 g2_p100 0 v = {vcmp} + {swing} * tanh({gain} / {swing} * (i(vd2_p100) - i(vd1_p100)))
x_p100 d1_p100 d2_p100 g1p g2_p100 s_p100 s_p100 diff_pair_p_w100_l0p5

itail_p400 vdd s_p400 200u
vd1_p400 d1_p400 0 {vdp}
vd2_p400 d2_p400 0 {vdp}
bg_p400 g2_p400 0 v = {vcmp} + {swing} * tanh({gain} / {swing} * (i(vd2_p400) - i(vd1_p400)))
x_p400 d1_p400 d2_p400 g1p g2_p400 s_p400 s_p400 diff_pair_p_w400_l1

.control
op
let n2 = 1000 * (v(g2_n2) - v(g1n))
let n4 = 1000 * (v(g2_n4) - v(g1n))
let n10 = 1000 * (v(g2_n10) - v(g1n))
let n40 = 1000 * (v(g2_n40) - v(g1n))
let p4 = 1000 * (v(g2_p4) - v(g1p))
let p10 = 1000 * (v(g2_p10) - v(g1p))
let p100 = 1000 * (v(g2_p100) - v(g1p))
let p400 = 1000 * (v(g2_p400) - v(g1p))
echo "offset_n_w2_l0p5 = $&n2"
echo "offset_n_w4_l0p5 = $&n4"
echo "offset_n_w10_l1 = $&n10"
echo "offset_n_w40_l1 = $&n40"
echo "offset_p_w4_l0p35 = $&p4"
echo "offset_p_w10_l0p5 = $&p10"
echo "offset_p_w100_l0p5 = $&p100"
echo "offset_p_w400_l1 = $&p400"
.endc
.end
