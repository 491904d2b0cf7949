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

Each first-stage output has a MiM capacitor of CC + CX (140 + 90 fF) to its own output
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

Written by `make crossings` (commit e9f2a03, 2026-12-24) from `signoff sim` of each bench on the schematic. The five locked corners come first and the crossings follow. A miss is marked in bold. Do not edit these tables by hand.

### ota_op

| figure | limit | tt | ss_hot | ss_cold | ff_hot | ff_cold | sf_cold | sf_hot | fs_cold | fs_hot | ss_cold_low_rc | ff_hot_low_vdd | ff_hot_high_rc |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| vcm_v | printed | 0.422 | 0.3487 | 0.2115 | 0.5837 | 0.4912 | 0.1579 | 0.3722 | 0.2565 | 0.3458 | 0.2115 | 0.4637 | 0.5837 |
| out_cm_error_mv | -20 to 20 mV | -6.887 | -9.319 | -7.85 | -4.972 | -4.511 | -9.158 | -14.08 | 0.5383 | -1.546 | -7.85 | -4.675 | -4.972 |
| vds_margin_mv | at least 50 mV | 118.8 | 132.2 | 100.2 | 167.2 | 95.09 | 83.64 | 69.44 | **32.17 miss** | **-51.22 miss** | 100.2 | 164.5 | 167.2 |
| supply_ua | printed (stretch) | 218.1 | 220.1 | 212.9 | 224.2 | 214.6 | 212.2 | 215.4 | 223.7 | 231.5 | 212.9 | 224.1 | 224.2 |

### ota_ac

| figure | limit | tt | ss_hot | ss_cold | ff_hot | ff_cold | sf_cold | sf_hot | fs_cold | fs_hot | ss_cold_low_rc | ff_hot_low_vdd | ff_hot_high_rc |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| trim_code | printed | 2 | 7 | 0 | 6 | 0 | 0 | 7 | 0 | 7 | 7 | 7 | 0 |
| gain_db | printed | 29.78 | 29.66 | 29.7 | 29.77 | 29.84 | 29.59 | 29.74 | 28.76 | 25.28 | 29.66 | 29.68 | 29.82 |
| bw_mhz | printed | 1.031 | 0.958 | 0.965 | 1.02 | 0.9617 | 0.9665 | 0.9536 | 0.9896 | 1.151 | 0.966 | 0.9569 | 0.9571 |
| bw_ratio | 0.92 to 1.08 at tt; 0.9 to 1.1 (stretch) | 0.9744 | 0.9757 | 0.9852 | 0.9686 | 0.9816 | 0.9867 | 0.9712 | 1.01 | **1.173 miss** | 0.9841 | 0.9746 | 0.9767 |

### ota_loop

| figure | limit | tt | ss_hot | ss_cold | ff_hot | ff_cold | sf_cold | sf_hot | fs_cold | fs_hot | ss_cold_low_rc | ff_hot_low_vdd | ff_hot_high_rc |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| dm_gain_dc | printed | 1203 | 881.4 | 827 | 1306 | 1382 | 627.6 | 1108 | 219.1 | 54.62 | 827.7 | 933.5 | 1304 |
| dm_gbw_mhz | printed | 389.1 | 401.7 | 383.4 | 410.2 | 398.2 | 355.4 | 395.4 | 339.6 | 196.8 | 479.8 | 402.9 | 324.2 |
| dm_loop_dc | printed | 33.23 | 23.95 | 23.8 | 34.83 | 38.85 | 18.33 | 30.11 | 6.205 | 1.385 | 23.45 | 25.09 | 35.85 |
| dm_loop_1mhz | printed | 12.76 | 13.26 | 11.77 | 13.96 | 12.96 | 10.57 | 13.77 | 5.867 | 1.673 | 15.43 | 13.33 | 10.63 |
| dm_loop_f3db | at least 16 (stretch) | **12.51 miss** | **13.53 miss** | **12.04 miss** | **13.8 miss** | **13.34 miss** | **10.78 miss** | **14.12 miss** | **5.877 miss** | **1.72 miss** | **15.64 miss** | **13.62 miss** | **11 miss** |
| dm_ugf_mhz | printed | 17.77 | 23.07 | 15.47 | 22.59 | 16.01 | 14.59 | 23.08 | 12.19 | 7.185 | 28.61 | 23.05 | 12.92 |
| dm_pm_deg | at least 60 deg | 72.46 | 63.85 | 77.79 | 64.22 | 76.09 | 79.9 | 63.2 | 88.21 | 113.5 | 64.82 | 64.07 | 75.79 |
| cm_loop_dc | printed | 343.6 | 306.5 | 266.9 | 342.8 | 363.3 | 192.7 | 301.7 | 249.6 | 145.5 | 262 | 314.2 | 354.3 |
| cm_ugf_mhz | printed | 22.91 | 23.46 | 23.14 | 23.67 | 23.42 | 22.33 | 23.56 | 21.4 | 14.98 | 28.95 | 23.29 | 18.85 |
| cm_pm_deg | at least 60 deg | 66.93 | 62.45 | 69.9 | 62.8 | 69.41 | 71.01 | 62.34 | 70.27 | 66.21 | 63.31 | 62.59 | 69.28 |

## Mismatch

ota_op on 40 fixed-seed mismatch samples at tt (`signoff sim ... --samples 40`, commit e9f2a03, 2026-12-24).

| figure | least | greatest | sigma |
|---|---|---|---|
| out_cm_error_mv | -63.32 | 48.67 | 20.6 |
| vds_margin_mv | 78.56 | 148.8 | 18 |
| supply_ua | 207.2 | 227.9 | 4.83 |

## Output common mode under mismatch, by hand

A current error dI common to both first-stage outputs moves the output common mode by dV = dI / G, where G is the transconductance from the output common mode into the steered load of one side: the gm of one CMFB input times the steered load over the CMFB diode. Each device's threshold has the kit's sigma, sw_mm_vth0 / sqrt(w l), and gives gm sigma; the coefficient of its role says how much reaches the common part of the outputs. The CMFB inputs' own offsets add in volts. gm comes from the sizing's gm/ID tables at the sizing's currents, at tt and 27 C (surfbaseband.sizing.cm_mismatch). A test draws 1 uA out of one first-stage output in a copy of the ota_op bench and checks the shift against dI / 2G within 25 % (tests/test_ota_benches.py::test_planted_current_moves_the_common_mode_by_di_over_2g).

| role | sigma of VTH, mV | gm, uS | common current, nA | output CM, mV |
|---|---|---|---|---|
| tail | 1.72 | 222.3 | 331 | 6.15 |
| fixed_source | 2.27 | 129.9 | 590 | 10.94 |
| fixed_diode | 1.73 | 190.0 | 656 | 12.16 |
| load_fixed | 1.73 | 190.0 | 328 | 6.08 |
| fixed_replica | 1.99 | 2.3 | 6 | 0.12 |
| load_cm | 1.93 | 137.1 | 187 | 3.47 |
| cm_diode | 1.93 | 137.1 | 264 | 4.90 |
| cm_tail | 2.72 | 88.9 | 171 | 3.17 |
| lift | 3.85 | 11.3 | 31 | 0.57 |
| cm_pair | 2.72 | 53.9 |  | 2.72 |

G = 53.9 uS, dI = 1063 nA (sigma), CMFB offset 2.72 mV; output common mode sigma 19.9 mV by hand against 20.6 mV over the 40 samples above.

The fixed load's path (its source, its diode and the fixed-load fingers) gives most of it, and each part is divided by a G of only 54 uS. The attempts to raise G or remove the fixed path, and why none of them is in the block, are in doc/cm_study.md and in the rows' out_of_reach records.

## Misses

- ota_op.vds_margin_mv at fs_cold: 32.17
- ota_op.vds_margin_mv at fs_hot: -51.22
- ota_ac.bw_ratio at fs_hot: 1.173 (stretch)
- ota_loop.dm_loop_f3db at tt: 12.51 (stretch)
- ota_loop.dm_loop_f3db at ss_hot: 13.53 (stretch)
- ota_loop.dm_loop_f3db at ss_cold: 12.04 (stretch)
- ota_loop.dm_loop_f3db at ff_hot: 13.8 (stretch)
- ota_loop.dm_loop_f3db at ff_cold: 13.34 (stretch)
- ota_loop.dm_loop_f3db at sf_cold: 10.78 (stretch)
- ota_loop.dm_loop_f3db at sf_hot: 14.12 (stretch)
- ota_loop.dm_loop_f3db at fs_cold: 5.877 (stretch)
- ota_loop.dm_loop_f3db at fs_hot: 1.72 (stretch)
- ota_loop.dm_loop_f3db at ss_cold_low_rc: 15.64 (stretch)
- ota_loop.dm_loop_f3db at ff_hot_low_vdd: 13.62 (stretch)
- ota_loop.dm_loop_f3db at ff_hot_high_rc: 11 (stretch)
