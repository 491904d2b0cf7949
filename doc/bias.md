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

## Reference

The reference holds the VGS of a sense device (nfet_01v8_lvt, 10/1 um) across one
res_xhigh_po unit of 0.69 um width, which sets about 5 uA at tt. The sense device's drain drives
an inverting device whose drain is the diode of the PMOS line PG, and PG feeds the resistor, so
the loop closes with one PMOS diode and one VGS in each branch. A follower in place of the
inverting device would stack the PMOS diode, the follower and the sense VGS, which needs about
1.4 V at ss and -40 C. The loop's high-impedance node D1 carries 3.6 pF of MiM, because with
less than about 3 pF the reference rang at ss_hot and sf_hot in transient runs. D1 is also the
NMOS line that sinks each amplifier's IBIAS and every branch of the levels and buffers. A second
PMOS line PB at 0.25 uA/um feeds the levels and buffers, which keeps their gate load off the
reference's loop.

The native nfet_03v3_nvt (4/0.5 um) pulls PG towards VSS while the resistor node is low, so
every PMOS of the reference conducts the instant EN rises. Two LVT switches sit in series with
it, one on EN and one on the boost one-shot, so that no path through it is left when EN is low
and none after the start, where its leakage at ff_hot would otherwise steal a quarter of the
reference current.

## VCM and VG

A common level T lies about 0.2 V below VDD, set by a PMOS diode at 1 uA/um less a PMOS
follower at 0.06 uA/um. Below T sit two replicas: one input device of the amplifier's pair at
its 0.25 uA/um with its body on its source, and a switch replica (2.5/0.15 um at 2 uA/um) as a
follower with its body at VSS. VCM is the lower of the two levels, taken by a buffer whose PMOS
pair has both levels on its positive side. VG is a second switch replica on VCM, copied onto the
VG line by an NMOS-input follower whose PMOS output device keeps VDD - VG at the room of T.

Where the pair's level is the lower one (ss_cold, sf_cold), the tail keeps the room of T. Where
the switch's level is lower, VG ends about 0.2 V below VDD whatever the pair needs, which is the
conflict of the fs crossings: there the pair's drain cannot be held in saturation.

## Enable and start-up

EN low turns the PG and PB lines, both amplifiers' IBIAS and the follower's mirror to VDD, and D1,
VG and VCM to VSS. A one-shot, a 0.52 pF MiM charged from PB, opens the tails of both buffers
(at least 50 uA) once the reference runs and closes them when it reaches the threshold of its
inverter. The bench bias_start starts the baseband cell from EN, and from VCM or VG held at VDD
or VSS until just before EN rises. Every start reaches the same operating point, but the
amplifiers' output common mode takes 2.5 to 11.3 us, because the network's C_in charges through
Rf.

## Benches

| bench | figures |
|---|---|
| bias_op | vcm_v, vg_v, vg_room_v, tail_i_ua, out_cm_error_mv (I and Q), vds_margin_mv with the device's name |
| idd | on_ua, off_ua |
| idd_tempco | on_ua on the netlist filtered for the card's res_xhigh_po coefficient, at ss_hot and ff_hot |
| bias_start | settle_us and settle_CASE_us for the five starting states |

The operating-point margin leaves out the switches, the native start device and the boost's
devices, whose instance names begin with sw, st or bo. The hand figures below come from the gm/ID
tables (surfbaseband.sizing.biasnet.hand). They leave out the buffers' offsets and the mirrors'
VDS errors.

## Figures at every corner and crossing

Written by `make crossings` (commit e5fb2af, 2026-12-23) from `signoff sim` of each bench on the schematic, beside the sizing's hand figures. The five locked corners come first and the crossings follow. A miss is marked in bold. Do not edit these tables by hand.

### bias_op

| figure | tt | ss_hot | ss_cold | ff_hot | ff_cold | sf_cold | sf_hot | fs_cold | fs_hot | ss_cold_low_rc | ff_hot_low_vdd | ff_hot_high_rc |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| vcm_v | 0.3784 | 0.2864 | 0.2176 | 0.5228 | 0.464 | 0.1969 | 0.3362 | 0.2671 | 0.3146 | 0.1918 | 0.4136 | 0.5519 |
| vg_v | 0.9936 | 0.9181 | 0.9145 | 1.044 | 1.068 | 0.7845 | 0.8558 | 0.9783 | 0.9456 | 0.8984 | 0.9274 | 1.057 |
| vg_room_v | 0.2064 | 0.2219 | 0.2255 | 0.2164 | 0.1918 | 0.3555 | 0.2842 | 0.1617 | 0.1944 | 0.2416 | 0.2125 | 0.2032 |
| tail_i_ua | 55.4 | 66.83 | 52.55 | 60.15 | 47.55 | 45.84 | 56.46 | 56.9 | 71.68 | 73.59 | 60.96 | 42.45 |
| out_cm_error_mv | -7.55 | -11.53 | -12.74 | -4.339 | -4.766 | -16.04 | -18.45 | 1.148 | 3.963 | -14.33 | -4.538 | -4.269 |
| vds_margin_mv | 81.98 | 59.9 | 52.71 | 79.74 | 79.39 | **41.72 miss** | **46.68 miss** | **1.305 miss** | **-141.3 miss** | **39.61 miss** | 74.64 | 81.82 |

### idd

| figure | tt | ss_hot | ss_cold | ff_hot | ff_cold | sf_cold | sf_hot | fs_cold | fs_hot | ss_cold_low_rc | ff_hot_low_vdd | ff_hot_high_rc |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| on_ua | 474.7 | 567.2 | 474.1 | 501.8 | 415.5 | 422.8 | 489.1 | 484.6 | 594.7 | 659.5 | 509 | 354.4 |
| off_ua | 0.005304 | 0.02078 | 0.0003227 | **1.108 miss** | 0.0006838 | 0.0003243 | 0.006891 | 0.004414 | **3.221 miss** | 5.514e-05 | **1.056 miss** | **1.108 miss** |

### Hand figures of the sizing

| figure | tt | ss_hot | ss_cold | ff_hot | ff_cold | sf_cold | sf_hot | fs_cold | fs_hot | ss_cold_low_rc | ff_hot_low_vdd | ff_hot_high_rc |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| i_ref_ua | 5 | 5.853 | 4.918 | 5.252 | 4.498 | 4.417 | 5.139 | 4.998 | 5.965 | 6.825 | 5.252 | 3.717 |
| room_v | 0.2163 | 0.2416 | 0.1779 | 0.2469 | 0.1846 | 0.1703 | 0.2289 | 0.1963 | 0.2641 | 0.192 | 0.2469 | 0.2272 |
| level_pair_v | 0.4685 | 0.3876 | 0.2407 | 0.6802 | 0.53 | 0.2002 | 0.3573 | 0.4495 | 0.5896 | 0.2059 | 0.5602 | 0.7282 |
| level_switch_v | 0.3549 | 0.2616 | 0.2555 | 0.4534 | 0.4465 | 0.3584 | 0.3699 | 0.2283 | 0.2299 | 0.2307 | 0.3452 | 0.4885 |
| vcm_v | 0.3549 | 0.2616 | 0.2407 | 0.4534 | 0.4465 | 0.2002 | 0.3573 | 0.2283 | 0.2299 | 0.2059 | 0.3452 | 0.4885 |
| vg_v | 0.9837 | 0.8984 | 0.9456 | 1.013 | 1.075 | 0.7934 | 0.8972 | 0.9436 | 0.8759 | 0.9202 | 0.8931 | 1.033 |
| on_ua | 485.2 | 568 | 477.3 | 509.7 | 436.6 | 428.7 | 498.7 | 485.1 | 578.9 | 662.4 | 509.7 | 360.8 |
