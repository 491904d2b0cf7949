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

Written by `make crossings` (commit a7b6427 with changes, 2026-12-24) from `signoff sim` of each bench on the schematic. The five locked corners come first and the crossings follow. A miss is marked in bold. Do not edit these tables by hand.

### ota_op

| figure | limit | tt | ss_hot | ss_cold | ff_hot | ff_cold | sf_cold | sf_hot | fs_cold | fs_hot | ss_cold_low_rc | ff_hot_low_vdd | ff_hot_high_rc |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| vcm_v | printed | 0.422 | 0.3487 | 0.2115 | 0.5837 | 0.4912 | 0.1579 | 0.3722 | 0.2565 | 0.3458 | 0.2115 | 0.4637 | 0.5837 |
| out_cm_error_mv | -20 to 20 mV | -12.84 | -15.97 | -12.9 | -11.96 | -9.748 | -14.28 | **-20.98 miss** | -5.504 | -15.4 | -12.9 | -11.79 | -11.96 |
| vds_margin_mv | at least 50 mV | 121.7 | 135.5 | 102.7 | 170.6 | 97.67 | 96.06 | 72.92 | **42.03 miss** | **-59.75 miss** | 102.7 | 165 | 170.6 |
| supply_ua | printed (stretch) | 218.5 | 220.4 | 213.2 | 224.5 | 215 | 212.5 | 215.9 | 224 | 232.1 | 213.2 | 224.4 | 224.5 |

### ota_ac

| figure | limit | tt | ss_hot | ss_cold | ff_hot | ff_cold | sf_cold | sf_hot | fs_cold | fs_hot | ss_cold_low_rc | ff_hot_low_vdd | ff_hot_high_rc |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| trim_code | printed | 2 | 6 | 0 | 6 | 0 | 0 | 6 | 0 | 7 | 6 | 6 | 0 |
| gain_db | printed | 29.65 | 29.58 | 29.6 | 29.64 | 29.69 | 29.52 | 29.6 | 29.22 | 27.48 | 29.55 | 29.58 | 29.68 |
| bw_mhz | printed | 1.025 | 1.014 | 0.9601 | 1.012 | 0.9586 | 0.9591 | 1.011 | 0.9707 | 1.04 | 1.023 | 1.014 | 0.9535 |
| bw_ratio | 0.92 to 1.08 at tt; 0.9 to 1.1 (stretch) | 0.9687 | 0.9636 | 0.9801 | 0.961 | 0.9784 | 0.9791 | 0.9608 | 0.9909 | 1.06 | 0.9723 | 0.9629 | 0.973 |

### ota_loop

| figure | limit | tt | ss_hot | ss_cold | ff_hot | ff_cold | sf_cold | sf_hot | fs_cold | fs_hot | ss_cold_low_rc | ff_hot_low_vdd | ff_hot_high_rc |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| dm_gain_dc | printed | 1282 | 1055 | 956.9 | 1350 | 1417 | 760.7 | 1171 | 422.2 | 116.8 | 957.5 | 1093 | 1349 |
| dm_gbw_mhz | printed | 323.9 | 329.1 | 323.1 | 334.2 | 336.7 | 293.8 | 321.5 | 319.9 | 237 | 389.7 | 329.3 | 273.3 |
| dm_loop_dc | printed | 36.43 | 29.49 | 28.14 | 37.18 | 40.94 | 22.62 | 32.72 | 12.31 | 3.182 | 27.77 | 30.29 | 38.15 |
| dm_loop_1mhz | printed | 11.27 | 11.69 | 10.71 | 12.11 | 11.46 | 9.646 | 11.63 | 8.514 | 3.559 | 13.54 | 11.68 | 9.406 |
| dm_loop_f3db | at least 16 (stretch) | **11.08 miss** | **11.59 miss** | **11.03 miss** | **12.03 miss** | **11.84 miss** | **9.93 miss** | **11.55 miss** | **8.633 miss** | **3.57 miss** | **13.38 miss** | **11.59 miss** | **9.77 miss** |
| dm_ugf_mhz | printed | 15.04 | 18.31 | 13.27 | 18.63 | 13.75 | 12.27 | 18.12 | 12.5 | 11.63 | 22.46 | 18.34 | 11.1 |
| dm_pm_deg | at least 60 deg | 71.33 | 63.56 | 76.72 | 63.22 | 75.37 | 79.55 | 64.08 | 80.58 | 89.78 | 65.64 | 64.16 | 74.73 |
| cm_loop_dc | printed | 346.2 | 312.2 | 287.6 | 331.1 | 364.3 | 221.7 | 299.4 | 272.6 | 156.3 | 282.7 | 308.3 | 341 |
| cm_ugf_mhz | printed | 20.76 | 20.95 | 21.07 | 21.11 | 21.45 | 20.08 | 21.01 | 19.5 | 12.87 | 25.75 | 20.79 | 17.23 |
| cm_pm_deg | at least 60 deg | 65.55 | 60.84 | 68.9 | 61.13 | 68.44 | 70.67 | 61.11 | 69.62 | 66.14 | 62.29 | 61.36 | 68.05 |

## Mismatch

ota_op on 40 fixed-seed mismatch samples at tt (`signoff sim ... --samples 40`, commit a7b6427 with changes, 2026-12-24).

| figure | least | greatest | sigma |
|---|---|---|---|
| out_cm_error_mv | -70.77 | 42.65 | 20.8 |
| vds_margin_mv | 80.84 | 153.7 | 18.2 |
| supply_ua | 207.6 | 228.2 | 4.83 |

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

G = 53.9 uS, dI = 1063 nA (sigma), CMFB offset 2.72 mV; output common mode sigma 19.9 mV by hand against 20.8 mV over the 40 samples above.

The fixed load's path (its source, its diode and the fixed-load fingers) gives most of it, and each part is divided by a G of only 54 uS. The attempts to raise G or remove the fixed path, and why none of them is in the block, are in doc/cm_study.md and in the rows' out_of_reach records.

## Misses

- ota_op.out_cm_error_mv at sf_hot: -20.98
- ota_op.vds_margin_mv at fs_cold: 42.03
- ota_op.vds_margin_mv at fs_hot: -59.75
- ota_loop.dm_loop_f3db at tt: 11.08 (stretch)
- ota_loop.dm_loop_f3db at ss_hot: 11.59 (stretch)
- ota_loop.dm_loop_f3db at ss_cold: 11.03 (stretch)
- ota_loop.dm_loop_f3db at ff_hot: 12.03 (stretch)
- ota_loop.dm_loop_f3db at ff_cold: 11.84 (stretch)
- ota_loop.dm_loop_f3db at sf_cold: 9.93 (stretch)
- ota_loop.dm_loop_f3db at sf_hot: 11.55 (stretch)
- ota_loop.dm_loop_f3db at fs_cold: 8.633 (stretch)
- ota_loop.dm_loop_f3db at fs_hot: 3.57 (stretch)
- ota_loop.dm_loop_f3db at ss_cold_low_rc: 13.38 (stretch)
- ota_loop.dm_loop_f3db at ff_hot_low_vdd: 11.59 (stretch)
- ota_loop.dm_loop_f3db at ff_hot_high_rc: 9.77 (stretch)
