# Sizing of iq_mixer_tia

This report is written by `python3 -m surfbaseband.sizing.report` (`make sizing`) from the gm/ID tables, the card figures in surfbaseband.sizing.card and the limits in signoff/surfbaseband.limits.toml and signoff/surfbaseband.toml. Do not edit it by hand. Every figure is a hand figure: the tables give the devices, and small models of the loop and of the switched mixer give the rest. Resistors carry the card's temperature coefficient f(T) at each corner's own sheet resistance unless a row says otherwise.

The block has two switch quads on the shared RF node, two two-stage amplifiers with a PMOS input pair and a differential-difference CMFB, and a self-biased reference on one res_xhigh_po unit. Rf/R_in is 31.6, the block draws 518 uA at tt, and VCM is 0.431 V.

## Misses

The hand budget misses these rows. No limit has been eased.

| figure | limit | corners and figures |
|---|---|---|
| VG buffer output | at least 0 V | tt -0.004 V, ss_hot -0.014 V, ff_hot -0.041 V, fs_hot -0.024 V, ff_hot_low_vdd -0.028 V, ff_hot_high_rc -0.033 V |
| phase margin | at least 60 deg | ss_hot 58.7 deg, ff_hot 58.7 deg, sf_hot 57.3 deg, ss_cold_low_rc 57.9 deg |
| pair tail | at least 0 V | sf_hot -0.028 V |
| CMFB tail | at least 0 V | sf_hot -0.035 V |
| gain | at least 24 dB | fs_cold 23.445 dB, fs_hot 21.169 dB |
| bandwidth over 1/(2 pi Rf Cf) | 0.9 to 1.1  | fs_hot 1.147 |
| pair drain | at least 0 V | fs_hot -0.101 V |

### Why the headroom misses

VCM follows the pair: it is the lower of VDD - VSG(pair) - 0.2 V and the VG follower's level, so the pair's tail keeps its room at every corner. The PMOS pair's VSG runs from 0.293 V at ff_hot_high_rc to 0.738 V at sf_cold, while the first stage's output sits at the second stage's VGS, 0.430 to 0.580 V. Where the follower's level is the lower one and the pair's VSG is small, the pair's drain loses its room. The misses fall at ff_hot, ff_hot_high_rc, ff_hot_low_vdd, fs_hot, sf_hot, ss_hot, tt.

## Sizes

| part | size | from |
|---|---|---|
| switch | W = 20 um, L = 0.15 um, 2 fingers per unit, two units | worst Ron 1.1% of R_in (at most 2%) |
| VG replica | W = 5 um, L = 0.15 um, 10.59 uA | one switch finger where vgs = vth at tt |
| R_in | 2 units of W = 5.73 um, L = 14.35 um, 10.18 kohm | the load rule |
| Rf | 8 units of W = 1.41 um, L = 27.19 um, 321.7 kohm | Rf/R_in = 31.60 from the gain row |
| Cf | 16 units of 3.29 um, 379 fF fixed | RC spread 1.94:1 at 27 C |
| trim | 2 : 4 : 8 units, least step 47.3 fF | binary, even counts |
| C_m | one unit of 5.33 um, 60.1 fF | costs 0.5 dB of conversion gain |
| C_in | pair gate plus 10 MiM units of 20 um (8.12 pF) | the crossover, through Cf/(Cf + C_in) above the pole |
| Miller capacitor | 1 unit of 11.03 um, 140 fF | phase margin of both loops at least 60 deg in the loop bench |
| R_b | 1 unit of W = 0.69 um, L = 11.41 um, 35.8 kohm | R_b (2 pF + gate) at most 100 ns at every corner |
| reference resistor | the R_b unit | one unit cell for both |
| VCM, VG at tt | 0.431 V, 1.071 V | VCM follows the pair |
| current at tt | 518 uA, reference 17.02 uA, each amplifier 220 uA | 5% under 800 uA over the worst ratio |
| res_xhigh_po units | 45 | about 41 to 45 |

### Amplifier devices

Each amplifier holds these devices. w is the width of one instance of nf fingers, and count instances are placed, each its own instance.

| role | kind | w (um) | l (um) | nf | count |
|---|---|---|---|---|---|
| bias | pfet_01v8_lvt | 20.00 | 1.00 | 1 | 1 |
| tail | pfet_01v8_lvt | 40.00 | 1.00 | 1 | 3 |
| src_p | pfet_01v8_lvt | 40.00 | 1.00 | 1 | 3 |
| src_n | pfet_01v8_lvt | 40.00 | 1.00 | 1 | 3 |
| cm_tail_p | pfet_01v8_lvt | 16.00 | 1.00 | 1 | 1 |
| cm_tail_n | pfet_01v8_lvt | 16.00 | 1.00 | 1 | 1 |
| fixed_source | pfet_01v8_lvt | 23.69 | 1.00 | 1 | 1 |
| in_p | pfet_01v8_lvt | 45.00 | 1.00 | 1 | 4 |
| in_n | pfet_01v8_lvt | 45.00 | 1.00 | 1 | 4 |
| fixed_replica_p | pfet_01v8_lvt | 30.00 | 1.00 | 1 | 1 |
| fixed_replica_n | pfet_01v8_lvt | 30.00 | 1.00 | 1 | 1 |
| cm_sense_p | pfet_01v8_lvt | 16.00 | 1.00 | 1 | 1 |
| cm_sense_n | pfet_01v8_lvt | 16.00 | 1.00 | 1 | 1 |
| cm_ref_p | pfet_01v8_lvt | 16.00 | 1.00 | 1 | 1 |
| cm_ref_n | pfet_01v8_lvt | 16.00 | 1.00 | 1 | 1 |
| load_cm_p | nfet_01v8_lvt | 8.00 | 1.00 | 1 | 1 |
| load_cm_n | nfet_01v8_lvt | 8.00 | 1.00 | 1 | 1 |
| cm_diode_sense | nfet_01v8_lvt | 8.00 | 1.00 | 1 | 1 |
| cm_diode_ref | nfet_01v8_lvt | 8.00 | 1.00 | 1 | 1 |
| load_fixed_p | nfet_01v8_lvt | 10.00 | 1.00 | 1 | 2 |
| load_fixed_n | nfet_01v8_lvt | 10.00 | 1.00 | 1 | 2 |
| fixed_diode | nfet_01v8_lvt | 10.00 | 1.00 | 1 | 1 |
| lift_p | pfet_01v8_lvt | 4.00 | 2.00 | 1 | 1 |
| lift_n | pfet_01v8_lvt | 4.00 | 2.00 | 1 | 1 |
| out_p | nfet_01v8_lvt | 144.00 | 0.50 | 1 | 1 |
| out_n | nfet_01v8_lvt | 144.00 | 0.50 | 1 | 1 |
| cc_p | cap_mim_m3_1 | 11.03 | 11.03 | 1 | 1 |
| cc_n | cap_mim_m3_1 | 11.03 | 11.03 | 1 | 1 |
| cx_p | cap_mim_m3_1 | 7.27 | 7.27 | 1 | 1 |
| cx_n | cap_mim_m3_1 | 7.27 | 7.27 | 1 | 1 |

### Bias devices

| role | kind | w (um) | l (um) | nf | count |
|---|---|---|---|---|---|
| sw_en_p | pfet_01v8_lvt | 1.00 | 0.35 | 1 | 1 |
| sw_en_n | nfet_01v8_lvt | 0.50 | 0.15 | 1 | 1 |
| ref_resistor | res_xhigh_po | 0.69 | 37.15 | 1 | 1 |
| ref_sense | nfet_01v8_lvt | 2.50 | 1.00 | 1 | 1 |
| ref_invert | nfet_01v8_lvt | 4.00 | 1.00 | 1 | 1 |
| ref_diode | pfet_01v8_lvt | 5.00 | 0.50 | 1 | 1 |
| ref_load | pfet_01v8_lvt | 5.00 | 0.50 | 1 | 1 |
| ref_feed | pfet_01v8_lvt | 5.00 | 0.50 | 1 | 1 |
| ref_comp | cap_mim_m3_1 | 36.00 | 36.00 | 1 | 1 |
| load_sink | nfet_01v8_lvt | 4.00 | 1.00 | 1 | 1 |
| load_diode | pfet_01v8_lvt | 20.00 | 1.00 | 1 | 1 |
| st_native | nfet_03v3_nvt | 1.00 | 0.50 | 1 | 1 |
| sw_start_en | nfet_01v8_lvt | 1.00 | 0.50 | 1 | 1 |
| st_keeper | nfet_03v3_nvt | 4.00 | 0.50 | 1 | 1 |
| sw_keeper_en | nfet_01v8_lvt | 1.00 | 0.50 | 1 | 1 |
| sw_clamp_pg | pfet_01v8_lvt | 1.00 | 0.35 | 1 | 1 |
| sw_clamp_pb | pfet_01v8_lvt | 1.00 | 0.35 | 1 | 1 |
| sw_clamp_d1 | nfet_01v8_lvt | 0.50 | 0.15 | 1 | 1 |
| sw_clamp_ibi | pfet_01v8_lvt | 1.00 | 0.35 | 1 | 1 |
| sw_clamp_ibq | pfet_01v8_lvt | 1.00 | 0.35 | 1 | 1 |
| sw_clamp_ny | pfet_01v8_lvt | 1.00 | 0.35 | 1 | 1 |
| sw_clamp_vg | nfet_01v8_lvt | 0.50 | 0.15 | 1 | 1 |
| sw_clamp_vcm | nfet_01v8_lvt | 0.50 | 0.15 | 1 | 1 |
| sink_i | nfet_01v8_lvt | 4.00 | 1.00 | 1 | 2 |
| sink_q | nfet_01v8_lvt | 4.00 | 1.00 | 1 | 2 |
| room_diode | pfet_01v8_lvt | 2.50 | 1.00 | 1 | 1 |
| room_sink | nfet_01v8_lvt | 2.00 | 1.00 | 1 | 1 |
| room_follower | pfet_01v8_lvt | 20.00 | 1.00 | 1 | 1 |
| room_source | pfet_01v8_lvt | 15.00 | 1.00 | 1 | 1 |
| level_pair | pfet_01v8_lvt | 10.00 | 1.00 | 1 | 1 |
| level_pair_sink | nfet_01v8_lvt | 2.00 | 1.00 | 1 | 1 |
| level_switch | nfet_01v8_lvt | 2.50 | 0.15 | 1 | 1 |
| level_switch_sink | nfet_01v8_lvt | 4.00 | 1.00 | 1 | 1 |
| vcm_tail | pfet_01v8_lvt | 20.00 | 1.00 | 1 | 1 |
| vcm_in_pair | pfet_01v8_lvt | 10.00 | 1.00 | 1 | 1 |
| vcm_in_switch | pfet_01v8_lvt | 10.00 | 1.00 | 1 | 1 |
| vcm_in_out | pfet_01v8_lvt | 10.00 | 1.00 | 1 | 1 |
| vcm_load_diode | nfet_01v8_lvt | 5.00 | 1.00 | 1 | 1 |
| vcm_load_out | nfet_01v8_lvt | 5.00 | 1.00 | 1 | 1 |
| vg_source | pfet_01v8_lvt | 20.00 | 1.00 | 1 | 1 |
| vg_replica | nfet_01v8_lvt | 2.50 | 0.15 | 1 | 1 |
| vg_return | nfet_01v8_lvt | 4.00 | 1.00 | 1 | 1 |
| vg_tail | nfet_01v8_lvt | 4.00 | 1.00 | 1 | 1 |
| vg_in_replica | nfet_01v8_lvt | 1.50 | 1.00 | 1 | 1 |
| vg_in_out | nfet_01v8_lvt | 1.50 | 1.00 | 1 | 1 |
| vg_load_diode | pfet_01v8_lvt | 10.00 | 1.00 | 1 | 1 |
| vg_load_out | pfet_01v8_lvt | 10.00 | 1.00 | 1 | 1 |
| bo_charge | pfet_01v8_lvt | 10.00 | 1.00 | 1 | 1 |
| sw_shot_reset | nfet_01v8_lvt | 0.50 | 0.15 | 1 | 1 |
| shot_cap | cap_mim_m3_1 | 18.00 | 18.00 | 1 | 1 |
| sw_shot_p | pfet_01v8_lvt | 0.50 | 0.35 | 1 | 1 |
| sw_shot_n | nfet_01v8_lvt | 0.50 | 0.15 | 1 | 1 |
| sw_shot_off | nfet_01v8_lvt | 0.50 | 0.15 | 1 | 1 |
| sw_shot_bar_p | pfet_01v8_lvt | 0.50 | 0.35 | 1 | 1 |
| sw_shot_bar_n | nfet_01v8_lvt | 0.50 | 0.15 | 1 | 1 |
| sw_boost_vg | nfet_01v8_lvt | 1.00 | 0.50 | 1 | 1 |
| bo_precharge | nfet_01v8_lvt | 20.00 | 0.15 | 1 | 1 |
| sw_precharge_gate | pfet_01v8_lvt | 1.00 | 0.35 | 1 | 1 |
| sw_precharge_off | nfet_01v8_lvt | 0.50 | 0.15 | 1 | 1 |
| bo_precharge_sink | nfet_01v8_lvt | 32.00 | 1.00 | 2 | 1 |
| sw_precharge_sink | nfet_01v8_lvt | 1.00 | 0.15 | 1 | 1 |
| sw_precharge_idle | nfet_01v8_lvt | 1.00 | 0.15 | 1 | 1 |
| bo_vg_out | pfet_01v8_lvt | 20.00 | 1.00 | 1 | 2 |
| sw_boost_vg_out | pfet_01v8_lvt | 8.00 | 0.35 | 1 | 1 |
| sw_pre_ip | nfet_01v8_lvt | 1.00 | 0.15 | 1 | 1 |
| sw_off_ip | nfet_01v8_lvt | 0.50 | 0.15 | 1 | 1 |
| sw_pre_in | nfet_01v8_lvt | 1.00 | 0.15 | 1 | 1 |
| sw_off_in | nfet_01v8_lvt | 0.50 | 0.15 | 1 | 1 |
| sw_pre_qp | nfet_01v8_lvt | 1.00 | 0.15 | 1 | 1 |
| sw_off_qp | nfet_01v8_lvt | 0.50 | 0.15 | 1 | 1 |
| sw_pre_qn | nfet_01v8_lvt | 1.00 | 0.15 | 1 | 1 |
| sw_off_qn | nfet_01v8_lvt | 0.50 | 0.15 | 1 | 1 |
| sw_pre_mixer_ip | nfet_01v8_lvt | 1.00 | 0.15 | 1 | 1 |
| sw_pre_out_ip | nfet_01v8_lvt | 1.00 | 0.15 | 1 | 1 |
| sw_pre_mixer_in | nfet_01v8_lvt | 1.00 | 0.15 | 1 | 1 |
| sw_pre_out_in | nfet_01v8_lvt | 1.00 | 0.15 | 1 | 1 |
| sw_pre_mixer_qp | nfet_01v8_lvt | 1.00 | 0.15 | 1 | 1 |
| sw_pre_out_qp | nfet_01v8_lvt | 1.00 | 0.15 | 1 | 1 |
| sw_pre_mixer_qn | nfet_01v8_lvt | 1.00 | 0.15 | 1 | 1 |
| sw_pre_out_qn | nfet_01v8_lvt | 1.00 | 0.15 | 1 | 1 |

### Bias reference

Both self-biased references were solved with the tables at every corner, on the R_b unit with f(T) at the corner's sheet resistance. The ratio is the current over the current at tt. Each type was widened until a doubling of its first device lowered the worst ratio by less than 2 %.

| reference | first device | greatest ratio | least ratio | at | least at |
|---|---|---|---|---|---|
| vgs_over_r | 5 um | 1.432 | 0.706 | fs_hot | sf_cold |
| constant_gm | 5 um | 1.593 | 0.587 | fs_hot | ff_cold |

The vgs_over_r reference has the smaller greatest ratio, so it is used. The tt total is 800 uA less 5%, over that ratio. The current falls to the least ratio at the cold corners, and every loop figure below is taken at the current of its corner.

### Amplifier topology

The noise gain is about 33. One stage of the pair and its loads gives 25 at tt from the tables, a loop gain below 1 at DC, which would lose most of the gain row. A single stage with load compensation is therefore out, and the amplifier has two stages with Miller compensation. The second stage adds 41. The CMFB compares each output with VCM through its own PMOS pair, and the summed currents steer a small part of the first-stage loads. The loads' fixed part follows the tail current through a replica of the pair. doc/amplifier.md gives the circuit and its simulated figures.

## Device budget

Magic extracts every MOSFET finger as a device of its own, dummies included, and each res_xhigh_po unit costs as much per transient point as six or seven fingers. The block is therefore held to the limits below, counted by surfbaseband.sizing.fingers from these sizes with every finger expanded. The switch quads are counted from the switch_quad cell at the switch's sizes, dummies included, and each matched row of the other groups adds a dummy at each end. Each amplifier holds R_in and Rf of its own path, and the switch quads hold the four R_b. The VCM reference, whose sizes the sizing does not give yet, is not counted.

| group | MOSFET fingers | res_xhigh_po units |
|---|---|---|
| switch quads | 48 | 4 |
| amplifier I | 50 | 20 |
| amplifier Q | 50 | 20 |
| bias | 81 | 1 |
| trim switches | 30 | 0 |
| total | **259 miss** | 45 |
| limit | 240 | 45 |

The block misses the budget with 259 MOSFET fingers against at most 240.

## Corners

Each cell is the hand figure at that corner, marked where it misses its limit. The bandwidth rows use the code held from 27 C. The acceptance ratio is taken without f(T), as the ac bench sees the circuit. Gain, noise, mismatch and supply current carry f(T).

### Locked corners

| figure | unit | limit | tt | ss_hot | ss_cold | ff_hot | ff_cold |
|---|---|---|---|---|---|---|---|
| VG | V | printed | 1.071 | 1.001 | 0.948 | 1.145 | 1.139 |
| trim code |  | printed | 2 | 7 | 0 | 7 | 0 |
| bandwidth at 27 C | MHz | 0.831544 to 1.2244 MHz | 1.031 | 0.968 | 0.954 | 0.962 | 0.949 |
| bandwidth, f(T) applied | MHz | 0.7 to 1.4 MHz | 1.031 | 1.105 | 0.810 | 1.097 | 0.804 |
| bandwidth, no f(T) | MHz | 0.7 to 1.4 MHz | 1.026 | 0.962 | 0.956 | 0.955 | 0.950 |
| bandwidth over 1/(2 pi Rf Cf) |  | 0.9 to 1.1  | 0.981 | 0.987 | 0.991 | 0.980 | 0.984 |
| GBW | MHz | printed | 500 | 690 | 438 | 611 | 388 |
| phase margin | deg | at least 60 deg | 68.7 | **58.7 miss** | 74.3 | **58.7 miss** | 73.4 |
| crossover | MHz | printed | 19 | 31 | 15 | 28 | 13 |
| loop gain at 1 MHz |  | printed | 13.8 | 16.9 | 11.6 | 16.4 | 11.4 |
| feedback above the pole |  | printed | 0.052 | 0.071 | 0.044 | 0.071 | 0.044 |
| gain | dB | at least 24 dB | 24.805 | 24.826 | 24.503 | 24.890 | 24.626 |
| Q lead | deg | 85 to 95 deg | 90.0 | 90.0 | 90.0 | 90.0 | 90.0 |
| white noise | nV/rtHz | printed | 21.5 | 20.4 | 21.5 | 20.8 | 21.8 |
| 1/f corner | kHz | at most 100 kHz | 12.2 | 16.3 | 9.6 | 15.6 | 9.8 |
| 3 sigma I/Q gain | dB | -0.3 to 0.3 dB | 0.115 | 0.114 | 0.115 | 0.114 | 0.115 |
| supply current | uA | at most 800 uA | 518 | 730 | 408 | 661 | 373 |
| Ron | ohm | printed | 63 | 84 | 54 | 69 | 45 |
| bias ratio |  | printed | 1.000 | 1.408 | 0.786 | 1.274 | 0.720 |

### Crossings

The skewed devices run at 1.14 V, cold with high R and C and hot with low R and C. ss_cold_low_rc is slow and cold against low R and C, ff_hot_low_vdd fast and hot at low supply, and ff_hot_high_rc fast and hot against high R and C.

| figure | unit | limit | sf_cold | sf_hot | fs_cold | fs_hot | ss_cold_low_rc | ff_hot_low_vdd | ff_hot_high_rc |
|---|---|---|---|---|---|---|---|---|---|
| VG | V | printed | 0.785 | 0.954 | 0.994 | 1.000 | 0.940 | 1.012 | 1.146 |
| trim code |  | printed | 0 | 7 | 0 | 7 | 7 | 7 | 0 |
| bandwidth at 27 C | MHz | 0.831544 to 1.2244 MHz | 0.951 | 0.965 | 0.994 | 1.086 | 0.968 | 0.965 | 0.949 |
| bandwidth, f(T) applied | MHz | 0.7 to 1.4 MHz | 0.810 | 1.098 | 0.832 | 1.298 | 0.840 | 1.101 | 1.103 |
| bandwidth, no f(T) | MHz | 0.7 to 1.4 MHz | 0.957 | 0.957 | 0.987 | 1.118 | 0.976 | 0.959 | 0.941 |
| bandwidth over 1/(2 pi Rf Cf) |  | 0.9 to 1.1  | 0.991 | 0.982 | 1.022 | **1.147 miss** | 1.002 | 0.984 | 0.975 |
| GBW | MHz | printed | 403 | 642 | 393 | 506 | 752 | 609 | 370 |
| phase margin | deg | at least 60 deg | 75.5 | **57.3 miss** | 88.2 | 106.0 | **57.9 miss** | 60.1 | 74.7 |
| crossover | MHz | printed | 13 | 29 | 11 | 11 | 33 | 27 | 13 |
| loop gain at 1 MHz |  | printed | 10.2 | 17.1 | 5.3 | 2.0 | 18.3 | 15.1 | 10.1 |
| feedback above the pole |  | printed | 0.044 | 0.072 | 0.044 | 0.070 | 0.072 | 0.071 | 0.044 |
| gain | dB | at least 24 dB | 24.420 | 24.888 | **23.445 miss** | **21.169 miss** | 24.753 | 24.812 | 24.647 |
| Q lead | deg | 85 to 95 deg | 90.0 | 90.0 | 90.0 | 90.0 | 90.0 | 90.0 | 90.0 |
| white noise | nV/rtHz | printed | 21.7 | 20.6 | 21.8 | 21.8 | 18.4 | 20.8 | 23.9 |
| 1/f corner | kHz | at most 100 kHz | 9.2 | 14.4 | 10.5 | 23.9 | 13.7 | 15.6 | 11.1 |
| 3 sigma I/Q gain | dB | -0.3 to 0.3 dB | 0.115 | 0.114 | 0.115 | 0.114 | 0.115 | 0.114 | 0.115 |
| supply current | uA | at most 800 uA | 366 | 648 | 414 | 742 | 578 | 661 | 477 |
| Ron | ohm | printed | 51 | 80 | 51 | 79 | 53 | 75 | 70 |
| bias ratio |  | printed | 0.706 | 1.250 | 0.799 | 1.432 | 1.114 | 1.274 | 0.921 |

### Headroom

Each margin is in V and is positive where its inequality holds, with VCM following the pair at each corner (the VCM row of the corner tables).

| margin | inequality |
|---|---|
| pair tail | VDD - VCM - VSG(pair) - Vdsat(tail) |
| pair drain | VCM + VSG(pair) - Vdsat(pair) - VGS(second stage) |
| CMFB tail | VDD - VCM - VSG(CMFB pair) - Vdsat(CMFB tail) |
| output low | VCM - swing - Vdsat(second stage) |
| output high | VDD - VCM - swing - Vdsat(second-stage source) |
| switch off | VTH(switch) - (VGS(replica) - VDD/2) |
| VG buffer tail | VG - VGS(buffer input) - Vdsat(buffer tail) |
| VG buffer input | VDD - VSG(buffer load) - (VG - VTH(buffer input)) |
| VG buffer output | VDD - VG - Vdsat(buffer load) |
| VCM buffer tail | VDD - VCM - VSG(buffer input) - Vdsat(buffer tail) |

Vdsat is 2/(gm/ID), and swing is the conv bench's output amplitude on each side. VG is VCM plus the replica's VGS and the body effect of its source at VCM.

| figure | unit | limit | tt | ss_hot | ss_cold | ff_hot | ff_cold |
|---|---|---|---|---|---|---|---|
| pair tail | V | at least 0 V | 0.095 | 0.081 | 0.056 | 0.158 | 0.090 |
| pair drain | V | at least 0 V | 0.285 | 0.176 | 0.264 | 0.270 | 0.399 |
| CMFB tail | V | at least 0 V | 0.067 | 0.047 | 0.041 | 0.118 | 0.069 |
| output low | V | at least 0 V | 0.332 | 0.226 | 0.164 | 0.445 | 0.426 |
| output high | V | at least 0 V | 0.583 | 0.578 | 0.748 | 0.474 | 0.600 |
| switch off | V | at least 0 V | 0.627 | 0.542 | 0.611 | 0.644 | 0.703 |
| VG buffer tail | V | at least 0 V | 0.251 | 0.067 | 0.132 | 0.301 | 0.389 |
| VG buffer input | V | at least 0 V | 0.171 | 0.148 | 0.116 | 0.256 | 0.174 |
| VG buffer output | V | at least 0 V | **-0.004 miss** | **-0.014 miss** | 0.084 | **-0.041 miss** | 0.010 |
| VCM buffer tail | V | at least 0 V | 0.143 | 0.144 | 0.096 | 0.219 | 0.128 |

| figure | unit | limit | sf_cold | sf_hot | fs_cold | fs_hot | ss_cold_low_rc | ff_hot_low_vdd | ff_hot_high_rc |
|---|---|---|---|---|---|---|---|---|---|
| pair tail | V | at least 0 V | 0.067 | **-0.028 miss** | 0.237 | 0.265 | 0.036 | 0.155 | 0.189 |
| pair drain | V | at least 0 V | 0.328 | 0.347 | 0.050 | **-0.101 miss** | 0.244 | 0.151 | 0.291 |
| CMFB tail | V | at least 0 V | 0.050 | **-0.035 miss** | 0.221 | 0.254 | 0.025 | 0.118 | 0.152 |
| output low | V | at least 0 V | 0.115 | 0.281 | 0.195 | 0.213 | 0.141 | 0.325 | 0.466 |
| output high | V | at least 0 V | 0.804 | 0.538 | 0.700 | 0.567 | 0.753 | 0.474 | 0.476 |
| switch off | V | at least 0 V | 0.627 | 0.563 | 0.625 | 0.560 | 0.597 | 0.584 | 0.662 |
| VG buffer tail | V | at least 0 V | 0.045 | 0.119 | 0.169 | 0.057 | 0.076 | 0.168 | 0.370 |
| VG buffer input | V | at least 0 V | 0.169 | 0.091 | 0.312 | 0.389 | 0.105 | 0.268 | 0.278 |
| VG buffer output | V | at least 0 V | 0.249 | 0.040 | 0.031 | **-0.024 miss** | 0.087 | **-0.028 miss** | **-0.033 miss** |
| VCM buffer tail | V | at least 0 V | 0.099 | 0.053 | 0.286 | 0.367 | 0.089 | 0.219 | 0.238 |

## Hand against simulation

The amplifier benches hold IBIAS at the unit current at every corner, so the hand figures here are taken at the bias ratio of 1, unlike the corner tables above. The simulated figures come from `make crossings` (commit f0a69e0 with changes, 2026-12-24) on the schematic. The error is the hand figure over the simulated one, less 1. For each figure the table gives tt and the locked corner where the hand model is worst.

| figure | unit | corner | hand | simulated | error |
|---|---|---|---|---|---|
| GBW | MHz | tt | 499.674 | 320.170 | +56% |
| phase margin | deg | tt | 68.676 | 70.293 | -2% |
| phase margin | deg | ff_hot | 58.488 | 62.199 | -6% |
| loop gain at 1 MHz |  | tt | 13.768 | 11.185 | +23% |
| loop gain at 1 MHz |  | ss_cold | 12.965 | 10.709 | +21% |
| least saturation margin | V | tt | 0.067 | 0.116 | -42% |
| least saturation margin | V | ss_cold | 0.031 | 0.098 | -69% |
| amplifier current | uA | tt | 219.845 | 218.150 | +1% |

The hand loop takes each stage as one pole with the tables' gm and gds, and the CMFB, the split load and the replica are outside it. Its saturation margin is the least of the headroom inequalities, which take Vdsat as 2/(gm/ID), while the bench reads VDS - VDSAT of every device from the card.

## Held trim

The held code is the one nearest 0.99 MHz at 27 C with the corner's process, supply, R and C, and the die keeps it at the corner's temperature. At 27 C it must give 0.83 to 1.22 MHz.

| corner | code | 27 C (MHz) | no f(T) (MHz) | f(T) applied (MHz) |
|---|---|---|---|---|
| tt | 2 | 1.031 | 1.026 | 1.031 |
| ss_hot | 7 | 0.968 | 0.962 | 1.105 |
| ss_cold | 0 | 0.954 | 0.956 | 0.810 |
| ff_hot | 7 | 0.962 | 0.955 | 1.097 |
| ff_cold | 0 | 0.949 | 0.950 | 0.804 |
| sf_cold | 0 | 0.951 | 0.957 | 0.810 |
| sf_hot | 7 | 0.965 | 0.957 | 1.098 |
| fs_cold | 0 | 0.994 | 0.987 | 0.832 |
| fs_hot | 7 | 1.086 | 1.118 | 1.298 |
| ss_cold_low_rc | 7 | 0.968 | 0.976 | 0.840 |
| ff_hot_low_vdd | 7 | 0.965 | 0.959 | 1.101 |
| ff_hot_high_rc | 0 | 0.949 | 0.941 | 1.103 |

The held code keeps 0.7 to 1.4 MHz at every corner.

## Conv rows at ff_cold

The least hand conversion gain of the locked corners is 24.50 dB at ss_cold. ff_cold gives 24.63 dB, place 2 of 5 from the least. The systematic I/Q difference is zero by hand at every corner, because both paths are the same circuit, and Q leads I by the figure in the corner table, so ff_cold is at its worst in no conv row.

## Start-up charge

Each node that must move at EN rising, with its capacitance, voltage step, current and time. The time is the charge over the current plus 4.6 time constants of any series resistance (the four R_b in parallel for the VG line). The bias line comes up first on the native injector. The VG line, the VCM line, the outputs and the Miller nodes then move together, and the baseband pole settles last.

### tt

| node | C (pF) | step (V) | current (uA) | R (kohm) | time (ns) |
|---|---|---|---|---|---|
| bias line (PMOS mirror gates) | 2.948 | 0.581 | 12.8 |  | 134 |
| VG line through R_b | 8.183 | 1.071 | 50.0 | 9.0 | 513 |
| precharge line and RF inputs | 55.383 | 0.431 | 50.0 |  | 477 |
| amplifier outputs | 3.016 | 0.431 | 120.0 |  | 11 |
| Miller nodes | 2.600 | 0.500 | 120.0 |  | 11 |
| baseband pole | 0.473 | 0.000 |  | 320.1 | 698 |

The path sums to 1.34 us against 4.76 us for the short form and 5 us for the row.

### ss_cold

| node | C (pF) | step (V) | current (uA) | R (kohm) | time (ns) |
|---|---|---|---|---|---|
| bias line (PMOS mirror gates) | 2.508 | 0.767 | 3.8 |  | 502 |
| VG line through R_b | 8.180 | 0.948 | 50.0 | 12.2 | 615 |
| precharge line and RF inputs | 59.347 | 0.248 | 50.0 |  | 295 |
| amplifier outputs | 2.997 | 0.248 | 94.3 |  | 8 |
| Miller nodes | 2.724 | 0.566 | 94.3 |  | 16 |
| baseband pole | 0.446 | 0.000 |  | 436.9 | 897 |

The path sums to 2.01 us against 4.76 us for the short form and 5 us for the row.

## Noise

The input-referred density is the source's 100 ohm, R_in, Ron and Rf of both sides and the amplifier's own noise times ((R_in + Ron + 100 ohm + Rf)/Rf)^2. The amplifier's 1/f noise is the pair's and the loads' (the loads' times (gm_load/gm_pair)^2), with K from surfbaseband.sizing.flicker. The corner is A/B of S = B + A/f fitted from 1 kHz to 1 MHz with 1/S weights, as on the noise bench. At tt the white floor is 21.5 nV/rtHz, of which the resistors give 18.7 nV/rtHz. The pair has 180 um2 a side, and the loads run at gm/ID = 17.

## Hand models

The loop is the half circuit of one amplifier: the source and Ron, the mixer node, R_in, the input node with C_in, Rf and Cf, and two stages with their gm, output conductance and node capacitance from the tables, Cc between them, 0.5 pF and 20 fF of wiring on each node. It gives 0.874 MHz for the plan's single-pole 200 MHz amplifier with R_in = 5 kohm, Rf = 150 kohm and Cf = 1.06 pF, where the plan measured 0.875 MHz.

The conversion gain comes from a model of both quads on the shared RF node with ideal switches of resistance Ron, 10 pF coupling and 2 x 50 ohm, solved period by period over one IF period with C_m and the mixer nodes' parasitics. With ideal amplifiers, R_in = 5 kohm and Rf/R_in = 30 it gives 23.6 dB at C_m = 0.2 pF and 22.4 dB at 2 pF, where the plan measured 23.76 and 22.50 dB. The loop's own error at 200 kHz is applied on top. The gain row is sized 0.5 dB above its limit for the model's error.

Known gaps: the tables stop at vds = 0.6 V and vgs = 1.26 V, so a saturated device above 0.6 V is read there and the on-switch above 1.26 V is read at 1.26 V (a higher Ron). The CMFB loop and the second stage's noise are not modelled. The flicker coefficients come from 10 single-device runs at tt and 27 C and move by about 25 % over the corners.
