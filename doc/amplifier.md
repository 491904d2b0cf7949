# Baseband amplifier

Each path of iq_mixer_tia has one fully differential two-stage amplifier (`ota`, written to
build/spice/ota.spice by `make` from surfbaseband.sizing.ota). A PMOS input pair drives NMOS loads,
and an NMOS common-source stage with PMOS current sources drives each output. Every PMOS current
source runs at the density of the IBIAS diode. The first-stage load of each side has a fixed part
and a part that the common-mode feedback (CMFB) steers. The CMFB is a differential-difference pair
that compares each output with VCM and feeds its diode, which the steered loads copy.

| port | use |
|---|---|
| VDD, VSS | supply |
| VCM | common-mode reference of the CMFB |
| IBIAS | unit bias current, drawn out of the amplifier's PMOS diode |
| INP, INN | inputs; OUTP - OUTN has the sign of INP - INN |
| OUTP, OUTN | outputs |
| SENSEP, SENSEN | CMFB inputs, joined to OUTP and OUTN in the block |

The fixed part of each load copies a diode fed from a PMOS source whose drain sits at the tail's
voltage, because a replica of the pair lies between them. The replica's two halves take their
gates from INP and INN, so the fixed part follows the tail current over the corners and with the
input common mode, and the CMFB corrects only the remainder. In the block the RF pins are
AC-coupled, so the inputs take their common mode from the outputs through Rf. A small PMOS source
into each first-stage output keeps the outputs from resting at VDD, a second stable state in which
the pair, the replica and the fixed loads are all off.

The fixed part carries 3 % more than the ratio of the currents gives, because its fingers sit at
the second stage's VGS, below their diode's (0.48 against 0.54 V at ss_hot), and each PMOS source
at a VDS of its own; at the plain ratio the output common mode settled 9.7 to 16.0 mV below VCM,
and with the 3 % it lies within 2.8 mV of VCM at the five corners. The second stage is one finger
of 144 um at L = 0.5 um a side. Its low VGS leaves the pair its drain-source room, and its low
saturation voltage the outputs theirs, where mismatch takes an output well below VCM at ss_hot
(doc/iq_mixer_tia.md).

Each first-stage output has a MiM capacitor of CC + CX (140 + 110 fF) to its own output
and one of CX to the other output. The differential loop sees CC, and the common-mode loop sees
CC + 2 CX, so the CMFB steers about a quarter of the load and still crosses over below the output
pole. The loop gain at 1 MHz is set by R_in and Rf and needs a GBW near 500 MHz, while the crossover
is set by the feedback factor above the pole, Cf/(Cf + C_in). C_in is therefore 8 pF of MiM
at each input. In the sizing runs of this amplifier (scratch decks with an ideal-element network,
not kept), C_in near twice Cf needed a Miller capacitor of 250 fF for 60 degrees, which left a
bandwidth of 0.88 of 1/(2 pi Rf Cf), outside the acceptance.

The benches put the amplifier inside one path's network (tia_network) with 1 F coupling and the
source and switch resistance on each side, 0.5 pF on each output, and the trim code found at 27 C.
The testbench stands in for the bias block: IBIAS draws the unit current at every corner, and VCM is
the lower of VDD - VSG of a pair replica - 0.2 V and VDD - 0.15 V - VGS of a switch replica - 30 mV,
taken through a smooth minimum 5 mV wide.
The loop is broken at each output by Tian's double injection, which keeps the operating point, and
the differential and common-mode loops are driven through the same breaks.

The kit's res_xhigh_po body loses its resistance at tens of volts, so the network has a spurious
operating point with the inputs near 40 V, on which gmin or source stepping can end. Every bench
stops with an error where an input or output lies more than 1.5 V from VCM.

## Figures at every corner and crossing

Written by `make crossings` (commit f0a69e0 with changes, 2026-12-24) from `signoff sim` of each bench on the schematic. The five locked corners come first and the crossings follow. A miss is marked in bold. Do not edit these tables by hand.

### ota_op

| figure | limit | tt | ss_hot | ss_cold | ff_hot | ff_cold | sf_cold | sf_hot | fs_cold | fs_hot | ss_cold_low_rc | ff_hot_low_vdd | ff_hot_high_rc |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| vcm_v | printed | 0.422 | 0.3487 | 0.2115 | 0.5837 | 0.4912 | 0.1579 | 0.3722 | 0.2565 | 0.3458 | 0.2115 | 0.4637 | 0.5837 |
| out_cm_error_mv | -20 to 20 mV | -0.5282 | -2.317 | -2.848 | 2.143 | 0.5982 | -4.327 | -8.076 | 6.525 | 7.557 | -2.848 | 2.442 | 2.143 |
| vds_margin_mv | at least 50 mV | 115.7 | 128.8 | 97.71 | 163.7 | 92.65 | 104 | 66.52 | 52.9 | **-41.08 miss** | 97.71 | 161.1 | 163.7 |
| supply_ua | printed (stretch) | 218.2 | 220.1 | 212.9 | 224.3 | 214.6 | 212.2 | 215.4 | 223.8 | 231.8 | 212.9 | 224.2 | 224.3 |

### ota_ac

| figure | limit | tt | ss_hot | ss_cold | ff_hot | ff_cold | sf_cold | sf_hot | fs_cold | fs_hot | ss_cold_low_rc | ff_hot_low_vdd | ff_hot_high_rc |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| trim_code | printed | 2 | 6 | 0 | 6 | 0 | 0 | 6 | 0 | 7 | 6 | 6 | 0 |
| gain_db | printed | 29.65 | 29.59 | 29.61 | 29.64 | 29.69 | 29.55 | 29.61 | 29.32 | 28.22 | 29.57 | 29.59 | 29.68 |
| bw_mhz | printed | 1.024 | 1.013 | 0.9599 | 1.011 | 0.9585 | 0.959 | 1.011 | 0.9683 | 1.007 | 1.022 | 1.013 | 0.9534 |
| bw_ratio | 0.92 to 1.08 at tt; 0.9 to 1.1 (stretch) | 0.9684 | 0.9629 | 0.9799 | 0.9606 | 0.9783 | 0.979 | 0.9603 | 0.9884 | 1.026 | 0.9717 | 0.9623 | 0.9729 |

### ota_loop

| figure | limit | tt | ss_hot | ss_cold | ff_hot | ff_cold | sf_cold | sf_hot | fs_cold | fs_hot | ss_cold_low_rc | ff_hot_low_vdd | ff_hot_high_rc |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| dm_gain_dc | printed | 1302 | 1097 | 992.7 | 1366 | 1426 | 811.4 | 1192 | 497.7 | 175.1 | 993.3 | 1131 | 1365 |
| dm_gbw_mhz | printed | 320.2 | 326.1 | 321.1 | 330.6 | 332.6 | 296.2 | 317.4 | 322 | 263.1 | 387.9 | 326.1 | 270.1 |
| dm_loop_dc | printed | 36.97 | 30.62 | 29.15 | 37.6 | 41.18 | 24.07 | 33.25 | 14.5 | 4.805 | 28.76 | 31.33 | 38.58 |
| dm_loop_1mhz | printed | 11.19 | 11.67 | 10.71 | 12.02 | 11.35 | 9.803 | 11.53 | 9.091 | 4.989 | 13.57 | 11.65 | 9.335 |
| dm_loop_f3db | at least 16 (stretch) | **10.99 miss** | **11.57 miss** | **11.04 miss** | **11.94 miss** | **11.73 miss** | **10.1 miss** | **11.45 miss** | **9.249 miss** | **4.988 miss** | **13.41 miss** | **11.56 miss** | **9.697 miss** |
| dm_ugf_mhz | printed | 14.78 | 17.98 | 13.14 | 18.26 | 13.53 | 12.31 | 17.74 | 12.65 | 13.62 | 22.12 | 18.01 | 10.95 |
| dm_pm_deg | at least 60 deg | 70.29 | 62.44 | 75.6 | 62.2 | 74.39 | 78.16 | 63.09 | 78.6 | 81.11 | 64.42 | 63.04 | 73.68 |
| cm_loop_dc | printed | 349.2 | 318.1 | 296.2 | 332.6 | 365.5 | 236 | 303.7 | 285.3 | 190.2 | 291 | 311.4 | 342.7 |
| cm_ugf_mhz | printed | 18.87 | 19.22 | 19.23 | 19.26 | 19.41 | 18.55 | 19.27 | 18.01 | 13.32 | 23.67 | 19.01 | 15.62 |
| cm_pm_deg | at least 60 deg | 67.24 | 62.76 | 70.15 | 63.18 | 69.96 | 71.48 | 62.96 | 70.96 | 67.36 | 63.96 | 63.37 | 69.58 |

## Mismatch

ota_op on 40 fixed-seed mismatch samples at tt (`signoff sim ... --samples 40`, commit f0a69e0 with changes, 2026-12-24).

| figure | least | greatest | sigma |
|---|---|---|---|
| out_cm_error_mv | -56.11 | 55.37 | 20.6 |
| vds_margin_mv | 72.14 | 144.8 | 18 |
| supply_ua | 207.3 | 227.9 | 4.83 |

## Output common mode under mismatch, by hand

A current error dI common to both first-stage outputs moves the output common mode by dV = dI / G, where G is the transconductance from the output common mode into the steered load of one side: the gm of one CMFB input times the steered load over the CMFB diode. Each device's threshold has the kit's sigma, sw_mm_vth0 / sqrt(w l), and gives gm sigma; the coefficient of its role says how much reaches the common part of the outputs. The CMFB inputs' own offsets add in volts. gm comes from the sizing's gm/ID tables at the sizing's currents, at tt and 27 C (surfbaseband.sizing.cm_mismatch). A test draws 1 uA out of one first-stage output in a copy of the ota_op bench and checks the shift against dI / 2G within 25 % (tests/test_ota_benches.py::test_planted_current_moves_the_common_mode_by_di_over_2g).

| role | sigma of VTH, mV | gm, uS | common current, nA | output CM, mV |
|---|---|---|---|---|
| tail | 1.72 | 222.3 | 331 | 6.15 |
| fixed_source | 2.24 | 133.8 | 599 | 11.10 |
| fixed_diode | 1.73 | 194.2 | 670 | 12.43 |
| load_fixed | 1.73 | 194.2 | 335 | 6.21 |
| fixed_replica | 1.99 | 2.4 | 7 | 0.12 |
| load_cm | 1.93 | 137.1 | 187 | 3.47 |
| cm_diode | 1.93 | 137.1 | 264 | 4.90 |
| cm_tail | 2.72 | 88.9 | 171 | 3.17 |
| lift | 3.85 | 11.3 | 31 | 0.57 |
| cm_pair | 2.72 | 53.9 |  | 2.72 |

G = 53.9 uS, dI = 1079 nA (sigma), CMFB offset 2.72 mV; output common mode sigma 20.2 mV by hand against 20.6 mV over the 40 samples above.

The fixed load's path (its source, its diode and the fixed-load fingers) gives most of it, and each part is divided by a G of only 54 uS. The attempts to raise G or remove the fixed path, and why none of them is in the block, are in doc/cm_study.md and in the rows' out_of_reach records.

## Misses

- ota_op.vds_margin_mv at fs_hot: -41.08
- ota_loop.dm_loop_f3db at tt: 10.99 (stretch)
- ota_loop.dm_loop_f3db at ss_hot: 11.57 (stretch)
- ota_loop.dm_loop_f3db at ss_cold: 11.04 (stretch)
- ota_loop.dm_loop_f3db at ff_hot: 11.94 (stretch)
- ota_loop.dm_loop_f3db at ff_cold: 11.73 (stretch)
- ota_loop.dm_loop_f3db at sf_cold: 10.1 (stretch)
- ota_loop.dm_loop_f3db at sf_hot: 11.45 (stretch)
- ota_loop.dm_loop_f3db at fs_cold: 9.249 (stretch)
- ota_loop.dm_loop_f3db at fs_hot: 4.988 (stretch)
- ota_loop.dm_loop_f3db at ss_cold_low_rc: 13.41 (stretch)
- ota_loop.dm_loop_f3db at ff_hot_low_vdd: 11.56 (stretch)
- ota_loop.dm_loop_f3db at ff_hot_high_rc: 9.697 (stretch)
