# Bias

The bias block sets every current of both amplifiers and the two levels VCM and VG. It is
generated from the sizing (surfbaseband.sizing.biasnet) by `make` into build/spice/bias.spice, and
the cell `baseband` (build/spice/baseband.spice) holds it with both amplifiers and their feedback
networks at the held trim code, so that the benches see the bias with its real load.

## Ports

| port | description |
|---|---|
| VDD, VSS | supply |
| EN | high for on; low turns every current path off and clamps each line to its off rail |
| VCM | common-mode level, the lower of the two replica levels |
| VG | switch gate level, VCM plus the VGS of a switch replica |
| IBI, IBQ | bias of the I and Q amplifiers, 10 uA sunk from each amplifier's IBIAS diode at tt |
| PIP, PIN, PQP, PQN | the amplifiers' inputs, held on the precharge line during the start-up one shot and at VSS while EN is low |
| MIP, MIN, MQP, MQN | the mixer-side nodes of both networks, held on the precharge line during the one shot |
| OIP, OIN, OQP, OQN | the amplifiers' outputs (BBIP, BBIN, BBQP, BBQN), held on the precharge line during the one shot |
| PRE | the start-up one shot, high for 0.16 to 0.80 us after EN rises |

## Reference

The reference holds the VGS of a sense device (nfet_01v8_lvt, 2.5/1 um) across one res_xhigh_po
unit of 0.69 um width, which sets about 5 uA at tt. The sense device's drain D1 drives an
inverting device whose drain is the diode of the PMOS line PG, and PG feeds the resistor, so the
loop closes with one PMOS diode and one VGS in each branch. A follower in place of the inverting
device would stack the PMOS diode, the follower and the sense VGS, which needs about 1.4 V at ss
and -40 C.

D1 is the loop's dominant pole, with one 36 um MiM unit (2.6 pF). The node S at the resistor and
the line PG give the next poles, so the sense device is narrow and the PG devices are short
(5/0.5 um). With the loop broken at the inverting device's gate, the phase margin is 64 to 73
degrees at the five corners and the four skewed crossings, crossing over near 20 MHz. With a
10/1 um sense device and 10/1 um PG devices the same break gave 19 to 30 degrees, and the
reference rang after a small kick. D1 is also the NMOS line that sinks each amplifier's IBIAS and
every branch of the levels and buffers. A second PMOS line PB at 0.25 uA/um feeds the levels and
buffers, which keeps their gate load off the reference's loop.

## VCM and VG

A common level T lies about 0.2 V below VDD, set by a PMOS diode at 1 uA/um less a PMOS
follower at 0.06 uA/um. Below T sit two replicas: one input device of the amplifier's pair at
its 0.25 uA/um with its body on its source, and a switch replica (2.5/0.15 um at 2 uA/um) as a
follower with its body at VSS. VCM is the lower of the two levels, taken by a buffer whose PMOS
pair has both levels on its positive side. VG is a second switch replica on VCM, copied onto the
VG line by an NMOS-input follower whose PMOS output device keeps VDD - VG at the room of T.

Where the pair's level is the lower one (ss_cold, sf_cold), the tail keeps the room of T. Where
the switch's level is lower, VG ends about 0.2 V below VDD whatever the pair needs, which is the
conflict of the fs crossings: there the pair's drain cannot be held in saturation. Near the
point where the two levels meet, the buffer sits up to about 25 mV below both, because each of
its two positive inputs then carries half the current.

## Enable and start-up

EN low turns the PG and PB lines, both amplifiers' IBIAS and the follower's mirror to VDD, D1, VG
and VCM to VSS, and the amplifiers' inputs to VSS. When EN rises, a one shot (PRE) starts: a
MiM of 18 um is charged from PB and an inverter supplied from EN reads it. While PRE is high:

- a native nfet_03v3_nvt (1/0.5 um), gated by PRE, drives D1 from VDD through an LVT switch on
  EN, so the reference starts within about 50 ns;
- the VG follower's tail is opened wide and two more output devices join VG (at least 108 uA
  into 100 pF at the five corners, `make crossings` at commit d7d9d73);
- the precharge line PC is driven by an NMOS follower whose gate copies VGR, the top of the
  switch replica that sits on VCM. The follower has eight times the replica's width (20/0.15 um)
  and a sink of eight times its current (40 uA at tt by the sizing), so PC settles near VCM. It
  sources 153 to 742 uA while the held nodes charge (bias_boost, the same run);
- the amplifiers' inputs, the mixer-side nodes and the amplifiers' outputs are held on PC.

The held nodes carry about 55 pF to ground by the sizing's charge table (C_in, the RF coupling
through the switch quads, Cf and the outputs' load), which the VCM buffer alone could not charge
while PRE was high. A hold on VCM therefore left the inputs 68 to 277 mV low at the five corners
when PRE fell (doc/precharge_study.md, vcm_hold), and they drifted to the output common mode
through Rf for about 5 us. The outputs are held too, because an output common mode still
rising when PRE falls couples into the inputs through Cf. When PRE is low, the follower's gate
sits at VSS and PC is tied to VCM, so that the open hold switches see no voltage across them.
doc/precharge_study.md records the attempts that led to this arrangement.

The one shot ends once PB has charged its capacitor, which needs a running reference, so the
native is switched off by the running reference as the plan requires. A second, small native
from PG to the resistor node, gated by VSS and in series with an LVT switch on EN, stays armed
while EN is high. It conducts only while the resistor node sits near VSS, and it restarts the
reference if D1 is pulled to a rail after the one shot has ended (bench bias_restart).

## Benches

| bench | figures |
|---|---|
| bias_op | vcm_v, vg_v, vg_room_v, tail_i_ua, out_cm_error_mv (I and Q), vds_margin_mv with the device's name |
| bias_op_tempco | bias_op on the netlist filtered for the card's res_xhigh_po coefficient, at the four extreme corners |
| idd | on_ua, off_ua |
| idd_tempco | on_ua on the filtered netlist, at ss_hot and ff_hot |
| bias_boost | boost_vg_ua into 100 pF on VG, boost_vcm_ua of the precharge follower, shot_us |
| bias_start | settle_us, the slowest of five starts: plain, and VCM or VG held at VDD or VSS until 0.19 us |
| bias_restart | restart_error_pct after D1 is held at VSS, 0.3 V or VDD for 200 ns with EN high |

bias_op and idd read the enabled state at the end of a 10 us power-up from EN low, not from a
plain .op. From a cold guess the .op can land on a spurious point of the res_xhigh_po bodies (an
amplifier input near 20 V) or overflow the bodies' expression, and which corner or mismatch
sample does so changed with small edits of the netlist. With EN low every line is clamped and the
state is unique, so the power-up always starts from the right point. At tt the output common mode
read this way is -5.9 mV at 10 us and at 40 us, and the .op gave -7.5 mV. bias_start takes its
reference values from a separate 40 us power-up for the same reason: at sf_cold a .op with EN high
gave the zero-current state.

The CMFB's diodes and steered loads of the amplifier are 8/1 um. Their VGS is the sense pair's
drain level, and the wide diode's low VGS keeps the sense pair saturated at ss_hot with the card's
coefficient (row bias_saturation_tempco).

In bias_start, VG carries the block's load (R_b of 33 kohm to each of four gates, whose LO pin the
driver couples through 2 pF). The operating-point margin leaves out the switches, the native start
devices and the boost devices, whose instance names begin with sw, st or bo. The hand figures
below come from the gm/ID tables (surfbaseband.sizing.biasnet.hand). They leave out the buffers'
offsets and the mirrors' VDS errors.

## Figures at every corner and crossing

Written by `make crossings` (commit f0a69e0, 2026-12-24) from `signoff sim` of each bench on the schematic, beside the sizing's hand figures. The five locked corners come first and the crossings follow. A miss is marked in bold. Do not edit these tables by hand.

### bias_op

| figure | tt | ss_hot | ss_cold | ff_hot | ff_cold | sf_cold | sf_hot | fs_cold | fs_hot | ss_cold_low_rc | ff_hot_low_vdd | ff_hot_high_rc |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| vcm_v | 0.3798 | 0.2815 | 0.2127 | 0.53 | 0.4692 | 0.192 | 0.3309 | 0.2687 | 0.3168 | 0.1845 | 0.4176 | 0.5619 |
| vg_v | 0.9945 | 0.9154 | 0.9115 | 1.056 | 1.071 | 0.7816 | 0.8527 | 0.9792 | 0.9633 | 0.8936 | 0.9383 | 1.072 |
| vg_room_v | 0.2055 | 0.2246 | 0.2285 | 0.2037 | 0.189 | 0.3584 | 0.2873 | 0.1608 | 0.1767 | 0.2464 | 0.2017 | 0.1878 |
| tail_i_ua | 54.84 | 70.77 | 56.73 | 55.66 | 44.24 | 49.57 | 59.93 | 55.86 | 69.02 | 81.1 | 58.63 | 37.19 |
| out_cm_worst_mv | 0.8018 | -0.4486 | -2.973 | 3.03 | 1.578 | -6.095 | -5.533 | 6.301 | 8.878 | -2.628 | 3.37 | 1.537 |
| vds_margin_mv | 81.96 | 83.31 | 69.83 | 80.24 | 79.55 | 74.68 | 93.33 | 52.42 | **-68.66 miss** | 68.67 | 74.95 | 83.5 |

### idd_baseband

| figure | tt | ss_hot | ss_cold | ff_hot | ff_cold | sf_cold | sf_hot | fs_cold | fs_hot | ss_cold_low_rc | ff_hot_low_vdd | ff_hot_high_rc |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| on_ua | 468.3 | 599.8 | 509.3 | 464.9 | 387.6 | 454.6 | 517.2 | 475 | 569.3 | 720.9 | 489.8 | 311.1 |
| off_ua | 0.003998 | 0.02086 | 6.12e-05 | **1.054 miss** | 0.0002174 | 6.476e-05 | 0.01278 | 0.001136 | **3.286 miss** | 6.12e-05 | **1.007 miss** | **1.054 miss** |

### bias_boost

| figure | tt | ss_hot | ss_cold | ff_hot | ff_cold | sf_cold | sf_hot | fs_cold | fs_hot | ss_cold_low_rc | ff_hot_low_vdd | ff_hot_high_rc |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| boost_vg_ua | 173.8 | 114.4 | 116.6 | 192.3 | 263.5 | 107.2 | 116.6 | 164.7 | 107.6 | 115.3 | 142.5 | 191.2 |
| boost_vcm_ua | 443.1 | 281.2 | 159.9 | 613.2 | 660.3 | 456.5 | 456.1 | 147.6 | 218.4 | 166 | 450.8 | 614.3 |
| shot_us | 0.266 | 0.2586 | 0.8077 | 0.1578 | 0.2873 | 0.3539 | 0.1714 | 0.8422 | 0.2783 | 0.5948 | 0.1883 | 0.2487 |

### bias_start

| figure | tt | ss_hot | ss_cold | ff_hot | ff_cold | sf_cold | sf_hot | fs_cold | fs_hot | ss_cold_low_rc | ff_hot_low_vdd | ff_hot_high_rc |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| settle_us | 0.8236 | 1.06 | 1.359 | 1.065 | 0.8191 | 1.033 | 1.171 | 1.357 | 0.9174 | 1.133 | 1.024 | 0.9828 |

### Hand figures of the sizing

| figure | tt | ss_hot | ss_cold | ff_hot | ff_cold | sf_cold | sf_hot | fs_cold | fs_hot | ss_cold_low_rc | ff_hot_low_vdd | ff_hot_high_rc |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| i_ref_ua | 5 | 6.018 | 4.738 | 5.471 | 4.366 | 4.298 | 5.376 | 4.806 | 6.111 | 6.627 | 5.471 | 3.843 |
| room_v | 0.2163 | 0.2434 | 0.1766 | 0.2497 | 0.1834 | 0.1695 | 0.2312 | 0.1942 | 0.2658 | 0.1904 | 0.2497 | 0.2289 |
| level_pair_v | 0.4685 | 0.3835 | 0.2442 | 0.674 | 0.533 | 0.2027 | 0.3513 | 0.4542 | 0.5856 | 0.2093 | 0.554 | 0.7239 |
| level_switch_v | 0.3549 | 0.2585 | 0.258 | 0.4488 | 0.4487 | 0.3602 | 0.3653 | 0.2316 | 0.2271 | 0.2333 | 0.3406 | 0.4853 |
| vcm_v | 0.3549 | 0.2585 | 0.2442 | 0.4488 | 0.4487 | 0.2027 | 0.3513 | 0.2316 | 0.2271 | 0.2093 | 0.3406 | 0.4853 |
| vg_v | 0.9837 | 0.8966 | 0.9481 | 1.01 | 1.077 | 0.795 | 0.8932 | 0.9458 | 0.8742 | 0.9227 | 0.8903 | 1.031 |
| on_ua | 485.9 | 584.9 | 460.5 | 531.7 | 424.3 | 417.7 | 522.5 | 467 | 593.9 | 644.1 | 531.7 | 373.4 |
