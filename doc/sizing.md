# Sizing of iq_mixer_tia

This report is written by `python3 -m surfbaseband.sizing.report` (`make sizing`) from the gm/ID tables, the card figures in surfbaseband.sizing.card and the limits in signoff/surfbaseband.limits.toml and signoff/surfbaseband.toml. Do not edit it by hand. Every figure is a hand figure: the tables give the devices, and small models of the loop and of the switched mixer give the rest. Resistors carry the card's temperature coefficient f(T) at each corner's own sheet resistance unless a row says otherwise.

The block has two switch quads on the shared RF node, two two-stage amplifiers with a PMOS input pair and a differential-difference CMFB, and a self-biased reference on one res_xhigh_po unit. Rf/R_in is 43.9, the block draws 531 uA at tt, and VCM is 0.450 V.

## Misses

The hand budget misses these rows. No limit has been eased.

| figure | limit | corners and figures |
|---|---|---|
| phase margin | at least 60 deg | tt 53.1 deg, ss_hot 51.3 deg, ss_cold 54.8 deg, ff_cold 57.2 deg, sf_cold 56.5 deg, sf_hot 45.5 deg, fs_cold 58.3 deg, ss_cold_low_rc 39.5 deg |
| VG buffer output | at least 0 V | tt -0.025 V, ss_hot -0.134 V, ss_cold -0.140 V, sf_cold -0.030 V, sf_hot -0.021 V, fs_cold -0.158 V, fs_hot -0.159 V, ss_cold_low_rc -0.159 V, ff_hot_low_vdd -0.039 V |
| pair tail | at least 0 V | ss_cold -0.046 V, sf_cold -0.087 V, ss_cold_low_rc -0.075 V |
| CMFB tail | at least 0 V | ss_cold -0.106 V, sf_cold -0.152 V, sf_hot -0.002 V, ss_cold_low_rc -0.132 V |
| VG buffer input | at least 0 V | ss_cold -0.108 V, sf_cold -0.110 V, ss_cold_low_rc -0.141 V |
| VCM buffer tail | at least 0 V | ss_cold -0.106 V, sf_cold -0.152 V, sf_hot -0.002 V, ss_cold_low_rc -0.132 V |
| bandwidth over 1/(2 pi Rf Cf) | 0.9 to 1.1  | ff_hot 1.184, fs_hot 1.215, ff_hot_low_vdd 1.184 |
| pair drain | at least 0 V | ff_hot -0.029 V, fs_hot -0.158 V, ff_hot_low_vdd -0.029 V, ff_hot_high_rc -0.019 V |

### Why the headroom misses

The PMOS pair's VSG runs from 0.182 V at fs_hot to 0.662 V at sf_cold at its own current, while the first stage's output sits at the second stage's VGS, 0.555 to 0.675 V, and VG runs from 1.005 to 1.186 V. The pair-drain inequality wants VCM of at least 0.608 V where the pair's VSG is least, and the pair-tail and VG inequalities want at most 0.291 V where it is greatest. No fixed VCM holds both, so VCM sits at the centre and the misses are shared. A VCM source that follows the pair's VSG, or a first stage whose output does not sit at the second stage's VGS, would widen the window. Both belong to the bias and amplifier steps that draw these circuits.

## Sizes

| part | size | from |
|---|---|---|
| switch | W = 16 um, L = 0.15 um, 4 fingers per unit, two units | worst Ron 1.9% of R_in (at most 2%) |
| VG replica | W = 2.5 um, L = 0.15 um, 5.30 uA | one switch finger where vgs = vth at tt |
| R_in | 2 units of W = 5.73 um, L = 10.29 um, 7.32 kohm | the load rule |
| Rf | 8 units of W = 1.41 um, L = 27.19 um, 321.7 kohm | Rf/R_in = 43.95 from the gain row |
| Cf | 16 units of 3.29 um, 379 fF fixed | RC spread 1.94:1 at 27 C |
| trim | 2 : 4 : 8 units, least step 47.3 fF | binary, even counts |
| C_m | one unit of 5.37 um, 60.9 fF | costs 0.5 dB of conversion gain |
| C_in | pair gate plus 1 MiM units (24 fF) | 2 Cf = 1041 fF |
| Miller capacitor | 5 units of 3.29 um, 118 fF | largest that keeps the hand pole within 0.93 |
| R_b | 1 unit of W = 0.69 um, L = 11.46 um, 36.0 kohm | R_b (2 pF + gate) at most 100 ns at every corner |
| reference resistor | the R_b unit | one unit cell for both |
| VCM, VG at tt | 0.450 V, 1.092 V | headroom inequalities |
| current at tt | 531 uA, reference 16.94 uA, each amplifier 229 uA | 5% under 800 uA over the worst ratio |
| res_xhigh_po units | 45 | about 41 to 45 |

### Amplifier devices

Each amplifier holds these devices. w is the width of one instance of nf fingers, and count instances are placed, each its own instance.

| role | kind | w (um) | l (um) | nf | count |
|---|---|---|---|---|---|
| tail | pfet_01v8_lvt | 16.48 | 1.00 | 4 | 10 |
| in_p | pfet_01v8_lvt | 18.44 | 1.00 | 4 | 24 |
| in_n | pfet_01v8_lvt | 18.44 | 1.00 | 4 | 24 |
| load_p | nfet_01v8_lvt | 10.41 | 0.50 | 3 | 4 |
| load_n | nfet_01v8_lvt | 10.41 | 0.50 | 3 | 4 |
| out_p | nfet_01v8_lvt | 13.20 | 0.50 | 3 | 2 |
| out_n | nfet_01v8_lvt | 13.20 | 0.50 | 3 | 2 |
| src_p | pfet_01v8_lvt | 19.32 | 1.00 | 4 | 22 |
| src_n | pfet_01v8_lvt | 19.32 | 1.00 | 4 | 22 |
| cc_p | cap_mim_m3_1 | 3.29 | 3.29 | 1 | 5 |
| cc_n | cap_mim_m3_1 | 3.29 | 3.29 | 1 | 5 |
| cm_tail_p | pfet_01v8_lvt | 10.29 | 1.00 | 3 | 4 |
| cm_tail_n | pfet_01v8_lvt | 10.29 | 1.00 | 3 | 4 |
| cm_sense_p | pfet_01v8_lvt | 15.00 | 1.00 | 4 | 2 |
| cm_sense_n | pfet_01v8_lvt | 15.00 | 1.00 | 4 | 2 |
| cm_ref_p | pfet_01v8_lvt | 15.00 | 1.00 | 4 | 2 |
| cm_ref_n | pfet_01v8_lvt | 15.00 | 1.00 | 4 | 2 |
| cm_diode_sense | nfet_01v8_lvt | 0.45 | 0.50 | 1 | 2 |
| cm_diode_ref | nfet_01v8_lvt | 0.45 | 0.50 | 1 | 2 |

### Bias devices

| role | kind | w (um) | l (um) | nf | count |
|---|---|---|---|---|---|
| ref_pmos_diode | pfet_01v8_lvt | 16.24 | 1.00 | 4 | 5 |
| ref_pmos_mirror | pfet_01v8_lvt | 16.24 | 1.00 | 4 | 5 |
| ref_resistor | res_xhigh_po | 0.69 | 11.46 | 1 | 1 |
| start_native | nfet_03v3_nvt | 6.72 | 0.50 | 2 | 1 |
| vg_replica | nfet_01v8_lvt | 2.50 | 0.15 | 1 | 1 |
| vg_replica_source | pfet_01v8_lvt | 12.69 | 1.00 | 3 | 2 |
| nmos_line_diode | nfet_01v8_lvt | 1.80 | 0.50 | 1 | 1 |
| nmos_line_source | pfet_01v8_lvt | 16.24 | 1.00 | 4 | 5 |
| start_enable | nfet_01v8_lvt | 6.72 | 0.15 | 2 | 1 |
| ref_nmos_sense | nfet_01v8_lvt | 5.00 | 0.50 | 1 | 1 |
| ref_nmos_follower | nfet_01v8_lvt | 1.80 | 0.50 | 1 | 1 |
| vg_in | nfet_01v8_lvt | 1.26 | 0.50 | 1 | 2 |
| vg_load | pfet_01v8_lvt | 14.82 | 1.00 | 3 | 4 |
| vg_tail | nfet_01v8_lvt | 1.80 | 0.50 | 1 | 1 |
| vcm_in | pfet_01v8_lvt | 14.82 | 1.00 | 3 | 4 |
| vcm_load | nfet_01v8_lvt | 0.45 | 0.50 | 1 | 2 |
| vcm_tail | pfet_01v8_lvt | 16.24 | 1.00 | 4 | 5 |

### Bias reference

Both self-biased references were solved with the tables at every corner, on the R_b unit with f(T) at the corner's sheet resistance. The ratio is the current over the current at tt. Each type was widened until a doubling of its first device lowered the worst ratio by less than 2 %.

| reference | first device | greatest ratio | least ratio | at | least at |
|---|---|---|---|---|---|
| vgs_over_r | 5 um | 1.432 | 0.706 | fs_hot | sf_cold |
| constant_gm | 5 um | 1.592 | 0.587 | ss_hot | ff_cold |

The vgs_over_r reference has the smaller greatest ratio, so it is used. The tt total is 800 uA less 5%, over that ratio. The current falls to the least ratio at the cold corners, and every loop figure below is taken at the current of its corner.

### Amplifier topology

The noise gain is about 45. One stage of the pair and its loads gives 11 at tt from the tables, a loop gain below 1 at DC, which would lose most of the gain row. A single stage with load compensation is therefore out, and the amplifier has two stages with Miller compensation. The second stage adds 30. The CMFB compares each output with VCM through its own PMOS pair, and the summed currents set the first-stage loads, so no resistor senses the outputs.

## Corners

Each cell is the hand figure at that corner, marked where it misses its limit. The bandwidth rows use the code held from 27 C. The acceptance ratio is taken without f(T), as the ac bench sees the circuit. Gain, noise, mismatch and supply current carry f(T).

### Locked corners

| figure | unit | limit | tt | ss_hot | ss_cold | ff_hot | ff_cold |
|---|---|---|---|---|---|---|---|
| VG | V | printed | 1.092 | 1.122 | 1.172 | 1.024 | 1.073 |
| trim code |  | printed | 3 | 7 | 0 | 7 | 0 |
| bandwidth at 27 C | MHz | 0.831544 to 1.2244 MHz | 0.957 | 0.965 | 0.901 | 1.061 | 0.969 |
| bandwidth, f(T) applied | MHz | 0.7 to 1.4 MHz | 0.957 | 1.218 | 0.772 | 1.346 | 0.770 |
| bandwidth, no f(T) | MHz | 0.7 to 1.4 MHz | 0.952 | 1.047 | 0.912 | 1.153 | 0.911 |
| bandwidth over 1/(2 pi Rf Cf) |  | 0.9 to 1.1  | 1.002 | 1.074 | 0.946 | **1.184 miss** | 0.944 |
| GBW | MHz | printed | 407 | 606 | 316 | 522 | 289 |
| phase margin | deg | at least 60 deg | **53.1 miss** | **51.3 miss** | **54.8 miss** | 64.6 | **57.2 miss** |
| crossover | MHz | printed | 62 | 76 | 55 | 62 | 50 |
| loop gain at 1 MHz |  | printed | 7.0 | 5.0 | 8.5 | 2.7 | 7.7 |
| feedback above the pole |  | printed | 0.320 | 0.332 | 0.307 | 0.324 | 0.303 |
| gain | dB | at least 24 dB | 26.748 | 26.116 | 27.137 | 24.779 | 27.057 |
| Q lead | deg | 85 to 95 deg | 90.0 | 90.0 | 90.0 | 90.0 | 90.0 |
| white noise | nV/rtHz | printed | 20.3 | 19.3 | 20.1 | 20.1 | 20.5 |
| 1/f corner | kHz | at most 100 kHz | 10.6 | 13.6 | 9.3 | 13.4 | 9.2 |
| 3 sigma I/Q gain | dB | -0.3 to 0.3 dB | 0.127 | 0.126 | 0.128 | 0.127 | 0.128 |
| supply current | uA | at most 800 uA | 531 | 747 | 417 | 676 | 382 |
| Ron | ohm | printed | 79 | 104 | 67 | 85 | 56 |
| bias ratio |  | printed | 1.000 | 1.408 | 0.786 | 1.274 | 0.720 |

### Crossings

The skewed devices run at 1.14 V, cold with high R and C and hot with low R and C. ss_cold_low_rc is slow and cold against low R and C, ff_hot_low_vdd fast and hot at low supply, and ff_hot_high_rc fast and hot against high R and C.

| figure | unit | limit | sf_cold | sf_hot | fs_cold | fs_hot | ss_cold_low_rc | ff_hot_low_vdd | ff_hot_high_rc |
|---|---|---|---|---|---|---|---|---|---|
| VG | V | printed | 1.065 | 1.014 | 1.184 | 1.134 | 1.186 | 1.024 | 1.005 |
| trim code |  | printed | 0 | 6 | 1 | 7 | 7 | 7 | 0 |
| bandwidth at 27 C | MHz | 0.831544 to 1.2244 MHz | 0.888 | 1.017 | 0.947 | 1.158 | 0.965 | 1.061 | 0.969 |
| bandwidth, f(T) applied | MHz | 0.7 to 1.4 MHz | 0.762 | 1.157 | 0.752 | 1.388 | 0.833 | 1.346 | 1.219 |
| bandwidth, no f(T) | MHz | 0.7 to 1.4 MHz | 0.901 | 1.006 | 0.892 | 1.184 | 0.968 | 1.153 | 1.028 |
| bandwidth over 1/(2 pi Rf Cf) |  | 0.9 to 1.1  | 0.933 | 0.963 | 1.039 | **1.215 miss** | 0.993 | **1.184 miss** | 1.065 |
| GBW | MHz | printed | 284 | 560 | 315 | 563 | 617 | 522 | 283 |
| phase margin | deg | at least 60 deg | **56.5 miss** | **45.5 miss** | **58.3 miss** | 65.7 | **39.5 miss** | 64.6 | 78.2 |
| crossover | MHz | printed | 50 | 73 | 54 | 64 | 91 | 62 | 38 |
| loop gain at 1 MHz |  | printed | 7.8 | 10.0 | 6.4 | 2.5 | 13.4 | 2.7 | 2.8 |
| feedback above the pole |  | printed | 0.311 | 0.326 | 0.320 | 0.315 | 0.371 | 0.324 | 0.269 |
| gain | dB | at least 24 dB | 27.138 | 27.330 | 26.257 | 24.514 | 27.425 | 24.772 | 24.916 |
| Q lead | deg | 85 to 95 deg | 90.0 | 90.0 | 90.0 | 90.0 | 90.0 | 90.0 | 90.0 |
| white noise | nV/rtHz | printed | 20.5 | 19.6 | 20.1 | 19.8 | 17.1 | 20.1 | 23.0 |
| 1/f corner | kHz | at most 100 kHz | 9.1 | 12.3 | 9.6 | 14.9 | 12.4 | 13.4 | 9.7 |
| 3 sigma I/Q gain | dB | -0.3 to 0.3 dB | 0.128 | 0.126 | 0.128 | 0.126 | 0.128 | 0.127 | 0.127 |
| supply current | uA | at most 800 uA | 375 | 663 | 424 | 760 | 591 | 676 | 489 |
| Ron | ohm | printed | 64 | 99 | 64 | 98 | 66 | 93 | 88 |
| bias ratio |  | printed | 0.706 | 1.250 | 0.799 | 1.432 | 1.115 | 1.274 | 0.921 |

### Headroom

Each margin is in V and is positive where its inequality holds, with VCM = 0.450 V at every corner. VCM was put at the centre of the window that the inequalities leave over every corner, from 0.608 V up to 0.291 V. A window whose lower end lies above its upper end holds at no VCM.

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
| pair tail | V | at least 0 V | 0.200 | 0.116 | **-0.046 miss** | 0.406 | 0.254 |
| pair drain | V | at least 0 V | 0.133 | 0.087 | 0.312 | **-0.029 miss** | 0.192 |
| CMFB tail | V | at least 0 V | 0.124 | 0.035 | **-0.106 miss** | 0.328 | 0.188 |
| output low | V | at least 0 V | 0.305 | 0.269 | 0.330 | 0.279 | 0.335 |
| output high | V | at least 0 V | 0.596 | 0.513 | 0.566 | 0.629 | 0.682 |
| switch off | V | at least 0 V | 0.627 | 0.542 | 0.611 | 0.644 | 0.703 |
| VG buffer tail | V | at least 0 V | 0.272 | 0.188 | 0.356 | 0.180 | 0.323 |
| VG buffer input | V | at least 0 V | 0.150 | 0.028 | **-0.108 miss** | 0.377 | 0.240 |
| VG buffer output | V | at least 0 V | **-0.025 miss** | **-0.134 miss** | **-0.140 miss** | 0.081 | 0.077 |
| VCM buffer tail | V | at least 0 V | 0.125 | 0.035 | **-0.106 miss** | 0.328 | 0.188 |

| figure | unit | limit | sf_cold | sf_hot | fs_cold | fs_hot | ss_cold_low_rc | ff_hot_low_vdd | ff_hot_high_rc |
|---|---|---|---|---|---|---|---|---|---|
| pair tail | V | at least 0 V | **-0.087 miss** | 0.079 | 0.177 | 0.326 | **-0.075 miss** | 0.285 | 0.439 |
| pair drain | V | at least 0 V | 0.425 | 0.205 | 0.076 | **-0.158 miss** | 0.307 | **-0.029 miss** | **-0.019 miss** |
| CMFB tail | V | at least 0 V | **-0.152 miss** | **-0.002 miss** | 0.116 | 0.246 | **-0.132 miss** | 0.208 | 0.366 |
| output low | V | at least 0 V | 0.334 | 0.278 | 0.331 | 0.270 | 0.318 | 0.279 | 0.295 |
| output high | V | at least 0 V | 0.569 | 0.521 | 0.557 | 0.499 | 0.559 | 0.509 | 0.641 |
| switch off | V | at least 0 V | 0.627 | 0.563 | 0.625 | 0.560 | 0.597 | 0.584 | 0.662 |
| VG buffer tail | V | at least 0 V | 0.325 | 0.180 | 0.358 | 0.192 | 0.322 | 0.180 | 0.229 |
| VG buffer input | V | at least 0 V | **-0.110 miss** | 0.031 | 0.123 | 0.255 | **-0.141 miss** | 0.257 | 0.419 |
| VG buffer output | V | at least 0 V | **-0.030 miss** | **-0.021 miss** | **-0.158 miss** | **-0.159 miss** | **-0.159 miss** | **-0.039 miss** | 0.108 |
| VCM buffer tail | V | at least 0 V | **-0.152 miss** | **-0.002 miss** | 0.116 | 0.246 | **-0.132 miss** | 0.208 | 0.366 |

## Held trim

The held code is the one nearest 0.99 MHz at 27 C with the corner's process, supply, R and C, and the die keeps it at the corner's temperature. At 27 C it must give 0.83 to 1.22 MHz.

| corner | code | 27 C (MHz) | no f(T) (MHz) | f(T) applied (MHz) |
|---|---|---|---|---|
| tt | 3 | 0.957 | 0.952 | 0.957 |
| ss_hot | 7 | 0.965 | 1.047 | 1.218 |
| ss_cold | 0 | 0.901 | 0.912 | 0.772 |
| ff_hot | 7 | 1.061 | 1.153 | 1.346 |
| ff_cold | 0 | 0.969 | 0.911 | 0.770 |
| sf_cold | 0 | 0.888 | 0.901 | 0.762 |
| sf_hot | 6 | 1.017 | 1.006 | 1.157 |
| fs_cold | 1 | 0.947 | 0.892 | 0.752 |
| fs_hot | 7 | 1.158 | 1.184 | 1.388 |
| ss_cold_low_rc | 7 | 0.965 | 0.968 | 0.833 |
| ff_hot_low_vdd | 7 | 1.061 | 1.153 | 1.346 |
| ff_hot_high_rc | 0 | 0.969 | 1.028 | 1.219 |

The held code keeps 0.7 to 1.4 MHz at every corner.

## Conv rows at ff_cold

The least hand conversion gain of the locked corners is 24.78 dB at ff_hot. ff_cold gives 27.06 dB, place 4 of 5 from the least. The systematic I/Q difference is zero by hand at every corner, because both paths are the same circuit, and Q leads I by the figure in the corner table, so ff_cold is at its worst in no conv row.

## Start-up charge

Each node that must move at EN rising, with its capacitance, voltage step, current and time. The time is the charge over the current plus 4.6 time constants of any series resistance (the four R_b in parallel for the VG line). The bias line comes up first on the native injector. The VG line, the VCM line, the outputs and the Miller nodes then move together, and the baseband pole settles last.

### tt

| node | C (pF) | step (V) | current (uA) | R (kohm) | time (ns) |
|---|---|---|---|---|---|
| bias line (PMOS mirror gates) | 6.615 | 0.508 | 86.1 |  | 39 |
| VG line through R_b | 8.146 | 1.092 | 50.0 | 9.0 | 515 |
| VCM line and RF inputs | 25.046 | 0.450 | 50.0 |  | 225 |
| amplifier outputs | 3.374 | 0.450 | 177.3 |  | 9 |
| Miller nodes | 1.832 | 0.611 | 68.6 |  | 16 |
| baseband pole | 0.521 | 0.000 |  | 320.1 | 768 |

The path sums to 1.32 us against 4.76 us for the short form and 5 us for the row.

### ss_cold

| node | C (pF) | step (V) | current (uA) | R (kohm) | time (ns) |
|---|---|---|---|---|---|
| bias line (PMOS mirror gates) | 5.689 | 0.718 | 25.7 |  | 159 |
| VG line through R_b | 8.144 | 1.172 | 50.0 | 12.3 | 651 |
| VCM line and RF inputs | 24.793 | 0.450 | 50.0 |  | 223 |
| amplifier outputs | 3.340 | 0.450 | 139.4 |  | 11 |
| Miller nodes | 1.919 | 0.655 | 54.0 |  | 23 |
| baseband pole | 0.446 | 0.000 |  | 436.9 | 897 |

The path sums to 1.71 us against 4.76 us for the short form and 5 us for the row.

## Noise

The input-referred density is the source's 100 ohm, R_in, Ron and Rf of both sides and the amplifier's own noise times ((R_in + Ron + 100 ohm + Rf)/Rf)^2. The amplifier's 1/f noise is the pair's and the loads' (the loads' times (gm_load/gm_pair)^2), with K from surfbaseband.sizing.flicker. The corner is A/B of S = B + A/f fitted from 1 kHz to 1 MHz with 1/S weights, as on the noise bench. At tt the white floor is 20.3 nV/rtHz, of which the resistors give 15.9 nV/rtHz. The pair was sized by its C_in rule: 442 um2 for C_in against 82 um2 for a 30 kHz corner, and the loads run at gm/ID = 22.

## Hand models

The loop is the half circuit of one amplifier: the source and Ron, the mixer node, R_in, the input node with C_in, Rf and Cf, and two stages with their gm, output conductance and node capacitance from the tables, Cc between them, 0.5 pF and 20 fF of wiring on each node. It gives 0.874 MHz for the plan's single-pole 200 MHz amplifier with R_in = 5 kohm, Rf = 150 kohm and Cf = 1.06 pF, where the plan measured 0.875 MHz.

The conversion gain comes from a model of both quads on the shared RF node with ideal switches of resistance Ron, 10 pF coupling and 2 x 50 ohm, solved period by period over one IF period with C_m and the mixer nodes' parasitics. With ideal amplifiers, R_in = 5 kohm and Rf/R_in = 30 it gives 23.6 dB at C_m = 0.2 pF and 22.4 dB at 2 pF, where the plan measured 23.76 and 22.50 dB. The loop's own error at 200 kHz is applied on top. The gain row is sized 0.5 dB above its limit for the model's error.

Known gaps: the tables stop at vds = 0.6 V and vgs = 1.26 V, so a saturated device above 0.6 V is read there and the on-switch above 1.26 V is read at 1.26 V (a higher Ron). The CMFB loop and the second stage's noise are not modelled. The flicker coefficients come from 10 single-device runs at tt and 27 C and move by about 25 % over the corners.
