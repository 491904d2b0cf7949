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

Each first-stage output has a MiM capacitor of CC + CX (115 + 70 fF) to its own output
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

Written by `make crossings` (commit dbced85 with changes, 2026-12-23) from `signoff sim` of each bench on the schematic. The five locked corners come first and the crossings follow. A miss is marked in bold. Do not edit these tables by hand.

### ota_op

| figure | limit | tt | ss_hot | ss_cold | ff_hot | ff_cold | sf_cold | sf_hot | fs_cold | fs_hot | ss_cold_low_rc | ff_hot_low_vdd | ff_hot_high_rc |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| vcm_v | printed | 0.422 | 0.3487 | 0.2115 | 0.5837 | 0.4912 | 0.1579 | 0.3722 | 0.2565 | 0.3458 | 0.2115 | 0.4637 | 0.5837 |
| out_cm_error_mv | -20 to 20 mV | -8.842 | -11.4 | -10.25 | -4.738 | -6.571 | -10.97 | **-21.59 miss** | 3.325 | 5.306 | -10.25 | -4.34 | -4.738 |
| vds_margin_mv | at least 50 mV | 68.88 | 76.83 | 59.89 | 108.3 | 53.48 | 63.87 | **21.07 miss** | **10.99 miss** | **-74.58 miss** | 59.89 | 105.6 | 108.3 |
| supply_ua | printed (stretch) | 216.9 | 218.9 | 211.6 | 223.2 | 213.3 | 210.9 | 213.8 | 222.9 | 230.6 | 211.6 | 223.1 | 223.2 |

### ota_ac

| figure | limit | tt | ss_hot | ss_cold | ff_hot | ff_cold | sf_cold | sf_hot | fs_cold | fs_hot | ss_cold_low_rc | ff_hot_low_vdd | ff_hot_high_rc |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| trim_code | printed | 2 | 7 | 0 | 7 | 0 | 0 | 7 | 1 | 7 | 7 | 7 | 0 |
| gain_db | printed | 30.51 | 30.3 | 30.36 | 30.51 | 30.59 | 30.16 | 30.44 | 28.68 | 24.36 | 30.31 | 30.34 | 30.56 |
| bw_mhz | printed | 1.033 | 0.9672 | 0.9694 | 0.9563 | 0.9614 | 0.9755 | 0.959 | 0.92 | 1.254 | 0.9758 | 0.9642 | 0.9562 |
| bw_ratio | 0.92 to 1.08 at tt; 0.9 to 1.1 (stretch) | 0.9763 | 0.9851 | 0.9897 | 0.9738 | 0.9813 | 0.9958 | 0.9767 | 1.058 | **1.277 miss** | 0.9941 | 0.982 | 0.9758 |

### ota_loop

| figure | limit | tt | ss_hot | ss_cold | ff_hot | ff_cold | sf_cold | sf_hot | fs_cold | fs_hot | ss_cold_low_rc | ff_hot_low_vdd | ff_hot_high_rc |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| dm_gain_dc | printed | 1036 | 656.1 | 644.4 | 1140 | 1263 | 446.1 | 921.5 | 137.9 | run failed | 645 | 726.3 | 1138 |
| dm_gbw_mhz | printed | 451.1 | 460.7 | 439.3 | 476.2 | 460.1 | 401.4 | 459.7 | 333.9 | run failed | 553.9 | 462.1 | 372.4 |
| dm_loop_dc | printed | 25.97 | 16.21 | 16.95 | 27.49 | 32.23 | 11.96 | 22.8 | 3.531 | run failed | 16.72 | 17.68 | 28.35 |
| dm_loop_1mhz | printed | 13 | 12.21 | 11.41 | 14.51 | 13.56 | 9.583 | 13.71 | 4.044 | run failed | 14.28 | 12.48 | 11.02 |
| dm_loop_f3db | at least 16 (stretch) | **12.76 miss** | **12.33 miss** | **11.58 miss** | **14.82 miss** | **13.92 miss** | **9.662 miss** | **13.96 miss** | **4.015 miss** | run failed | **14.35 miss** | **12.64 miss** | **11.36 miss** |
| dm_ugf_mhz | printed | 20.18 | 25.47 | 17.51 | 26.69 | 18.26 | 16.47 | 26.06 | 12.41 | run failed | 32.21 | 25.44 | 14.61 |
| dm_pm_deg | at least 60 deg | 71.29 | 63.92 | 77.31 | 61.15 | 75 | 80.01 | 61.89 | 93.28 | run failed | 63.55 | 64.23 | 75.2 |
| cm_loop_dc | printed | 259.1 | 218.7 | 186.8 | 259.1 | 283.2 | 121 | 226 | 163.1 | run failed | 183.4 | 230.9 | 268.4 |
| cm_ugf_mhz | printed | 24.88 | 25.27 | 25.12 | 25.27 | 25.29 | 24.29 | 26.22 | 21.23 | run failed | 31.55 | 24.78 | 20.07 |
| cm_pm_deg | at least 60 deg | 71.48 | 67.55 | 74.12 | 67.93 | 73.8 | 75.18 | 66.77 | 74.64 | run failed | 68.39 | 68.01 | 73.77 |

Runs that gave no figures: fs_hot: the post of bench ota_loop exited with 1: ota loop: build/signoff/surfbaseband.sim.ota_loop/spec/ota_loop/fs_hot/loop_dm_v.txt and loop_dm_i.txt: loop gain is below unity at 1000 Hz; see build/signoff/surfbaseband.sim.ota_loop/spec/ota_loop/fs_hot/post.log

## Mismatch

ota_op on 40 fixed-seed mismatch samples at tt (`signoff sim ... --samples 40`, commit dbced85 with changes, 2026-12-23).

| figure | least | greatest | sigma |
|---|---|---|---|
| out_cm_error_mv | -86.23 | 65.2 | 27.4 |
| vds_margin_mv | 26.38 | 110.1 | 19.2 |
| supply_ua | 205.5 | 227.5 | 5.04 |

## Output common mode under mismatch, by hand

A current error dI common to both first-stage outputs moves the output common mode by dV = dI / G, where G is the transconductance from the output common mode into the steered load of one side: the gm of one CMFB input times the steered load over the CMFB diode. Each device's threshold has the kit's sigma, sw_mm_vth0 / sqrt(w l), and gives gm sigma; the coefficient of its role says how much reaches the common part of the outputs. The CMFB inputs' own offsets add in volts. gm comes from the sizing's gm/ID tables at the sizing's currents, at tt and 27 C (surfbaseband.sizing.cm_mismatch). A test draws 1 uA out of one first-stage output in a copy of the ota_op bench and checks the shift against dI / 2G within 25 % (tests/test_ota_benches.py::test_planted_current_moves_the_common_mode_by_di_over_2g).

| role | sigma of VTH, mV | gm, uS | common current, nA | output CM, mV |
|---|---|---|---|---|
| tail | 1.72 | 222.3 | 331 | 7.34 |
| fixed_source | 2.27 | 129.9 | 590 | 13.06 |
| fixed_diode | 1.73 | 190.0 | 656 | 14.51 |
| load_fixed | 1.73 | 190.0 | 328 | 7.26 |
| fixed_replica | 2.44 | 2.3 | 8 | 0.17 |
| load_cm | 3.86 | 138.4 | 377 | 8.35 |
| cm_diode | 3.86 | 138.4 | 534 | 11.81 |
| cm_tail | 2.72 | 88.9 | 171 | 3.79 |
| lift | 3.85 | 11.3 | 31 | 0.68 |
| cm_pair | 3.85 | 45.2 |  | 3.85 |

G = 45.2 uS, dI = 1205 nA (sigma), CMFB offset 3.85 mV; output common mode sigma 27.0 mV by hand against 27.4 mV over the 40 samples above.

The fixed load's path (its source, its diode and the fixed-load fingers) and the CMFB diode give most of it, and each is divided by a G of only about 45 uS. The attempts to raise G or remove the fixed path, and why none of them is in the block, are in doc/cm_study.md and in the rows' out_of_reach records.

## Misses

- ota_op.out_cm_error_mv at sf_hot: -21.59
- ota_op.vds_margin_mv at sf_hot: 21.07
- ota_op.vds_margin_mv at fs_cold: 10.99
- ota_op.vds_margin_mv at fs_hot: -74.58
- ota_ac.bw_ratio at fs_hot: 1.277 (stretch)
- ota_loop.dm_loop_f3db at tt: 12.76 (stretch)
- ota_loop.dm_loop_f3db at ss_hot: 12.33 (stretch)
- ota_loop.dm_loop_f3db at ss_cold: 11.58 (stretch)
- ota_loop.dm_loop_f3db at ff_hot: 14.82 (stretch)
- ota_loop.dm_loop_f3db at ff_cold: 13.92 (stretch)
- ota_loop.dm_loop_f3db at sf_cold: 9.662 (stretch)
- ota_loop.dm_loop_f3db at sf_hot: 13.96 (stretch)
- ota_loop.dm_loop_f3db at fs_cold: 4.015 (stretch)
- ota_loop.dm_loop_f3db at fs_hot: run failed
- ota_loop.dm_loop_f3db at ss_cold_low_rc: 14.35 (stretch)
- ota_loop.dm_loop_f3db at ff_hot_low_vdd: 12.64 (stretch)
- ota_loop.dm_loop_f3db at ff_hot_high_rc: 11.36 (stretch)
- ota_loop.dm_pm_deg at fs_hot: run failed
- ota_loop.cm_pm_deg at fs_hot: run failed
