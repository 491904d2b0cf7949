# Baseband amplifier

Each path of iq_mixer_tia has one fully differential two-stage amplifier (`ota`, written to
build/spice/ota.spice by `make` from surfbaseband.sizing.ota). A PMOS input pair drives NMOS loads,
and an NMOS common-source stage with PMOS current sources drives each output, with one MiM Miller
capacitor of 95 fF a side. Every PMOS current source is a copy of the IBIAS diode's 20 um
finger. The first-stage load of each side has a fixed part and a part that the common-mode
feedback (CMFB) steers. The CMFB is a differential-difference pair that compares each output with
VCM and feeds its diode, which the steered loads copy.

| port | use |
|---|---|
| VDD, VSS | supply |
| VCM | common-mode reference, also the gate of the fixed part's replica |
| IBIAS | unit bias current, drawn out of the amplifier's PMOS diode |
| INP, INN | inputs; OUTP - OUTN has the sign of INP - INN |
| OUTP, OUTN | outputs |
| SENSEP, SENSEN | CMFB inputs, joined to OUTP and OUTN in the block |

The fixed part of each load copies a diode fed from a PMOS source whose drain sits at the tail's
voltage, because a replica of the pair at VCM sits between them. The fixed part therefore follows
the tail current, which at L = 1 um moves by several percent with the tail's drain voltage, and the
CMFB corrects only the remainder. In the sizing runs of this amplifier (scratch decks with an
ideal-element network, not kept), a fixed part fed from a plain PMOS source left the output common
mode up to 70 mV from VCM at the locked corners.

The loop gain at 1 MHz is set by R_in and Rf and needs a GBW near 500 MHz, while the crossover is
set by the feedback factor above the pole, Cf/(Cf + C_in). C_in is therefore 8 pF of MiM at
each input. In the same sizing runs, C_in near twice Cf needed a Miller capacitor of 250 fF for 60
degrees, which left a bandwidth of 0.88 of 1/(2 pi Rf Cf), outside the acceptance. The CMFB loop is not helped by C_in, so its pair runs at
0.2 of a unit a device and steers only 0.13 of the load, which keeps its phase margin above 60
degrees.

The benches put the amplifier inside one path's network (tia_network) with the source and switch
resistance, 0.5 pF on each output, and the trim code found at 27 C. The testbench stands in for
the bias block: IBIAS draws the unit current at every corner, and VCM is the lower of VDD - VSG of
a pair replica - 0.2 V and VDD - 0.15 V - VGS of a switch replica - 30 mV. The loop is broken at each
output by Tian's double injection, which keeps the operating point, and the differential and
common-mode loops are driven through the same breaks.

## Figures at every corner and crossing

Written by `make crossings` (commit 54024b9, 2026-12-22) from `signoff sim` of each bench on the schematic. The five locked corners come first and the crossings follow. A miss is marked in bold. Do not edit these tables by hand.

### ota_op

| figure | limit | tt | ss_hot | ss_cold | ff_hot | ff_cold | sf_cold | sf_hot | fs_cold | fs_hot | ss_cold_low_rc | ff_hot_low_vdd | ff_hot_high_rc |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| vcm_v | printed | 0.422 | 0.3487 | 0.2113 | 0.5837 | 0.4926 | 0.1578 | 0.372 | 0.2565 | 0.3458 | 0.2113 | 0.4637 | 0.5837 |
| out_cm_error_mv | -20 to 20 mV | -6.338 | -12.69 | -8.146 | -1.105 | -0.9832 | -8.389 | **-20.92 miss** | 11.73 | 16.72 | -8.145 | -1.104 | -1.105 |
| vds_margin_mv | at least 50 mV | 97.14 | 75.89 | 81.95 | 143.4 | 76.06 | 66.34 | **44.19 miss** | **-66.97 miss** | **-184.2 miss** | 81.95 | 50.37 | 143.4 |
| supply_ua | printed (stretch) | 209 | 210.8 | 204 | 215 | 205.6 | 203.3 | 205.6 | 214.8 | 221.8 | 204 | 214.9 | 215 |

### ota_ac

| figure | limit | tt | ss_hot | ss_cold | ff_hot | ff_cold | sf_cold | sf_hot | fs_cold | fs_hot | ss_cold_low_rc | ff_hot_low_vdd | ff_hot_high_rc |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| trim_code | printed | 3 | 7 | 0 | 7 | 0 | 0 | 7 | 1 | 7 | 7 | 7 | 0 |
| gain_db | printed | 30.52 | 30.33 | 30.39 | 30.52 | 30.6 | 30.21 | 30.46 | 28.64 | 24.17 | 30.34 | 30.36 | 30.57 |
| bw_mhz | printed | 0.9453 | 0.9735 | 0.9733 | 0.9633 | 0.9654 | 0.9793 | 0.9655 | 0.9282 | 1.286 | 0.9809 | 0.9712 | 0.9612 |
| bw_ratio | 0.92 to 1.08 at tt; 0.9 to 1.1 (stretch) | 0.9841 | 0.9915 | 0.9936 | 0.981 | 0.9854 | 0.9997 | 0.9833 | 1.068 | **1.31 miss** | 0.9992 | 0.9891 | 0.9809 |

### ota_loop

| figure | limit | tt | ss_hot | ss_cold | ff_hot | ff_cold | sf_cold | sf_hot | fs_cold | fs_hot | ss_cold_low_rc | ff_hot_low_vdd | ff_hot_high_rc |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| dm_gain_dc | printed | 1101 | 714.7 | 693.9 | 1204 | 1336 | 486.6 | 990.2 | 135.2 | run failed | 694.6 | 770.2 | 1202 |
| dm_gbw_mhz | printed | 563.6 | 584.4 | 546.1 | 600.6 | 565.7 | 504.2 | 575.1 | 401.7 | run failed | 697.5 | 585.8 | 462.5 |
| dm_loop_dc | printed | 27.61 | 17.69 | 18.26 | 29.07 | 34.09 | 13.05 | 24.53 | 3.457 | run failed | 18.01 | 18.76 | 29.98 |
| dm_loop_1mhz | printed | 16.21 | 14.49 | 13.38 | 17.42 | 16.13 | 11.18 | 16.35 | 4.084 | run failed | 16.62 | 14.69 | 13.19 |
| dm_loop_f3db | at least 16 (stretch) | 16.65 | **14.58 miss** | **13.53 miss** | 17.7 | 16.49 | **11.24 miss** | 16.56 | **4.044 miss** | run failed | 16.66 | **14.81 miss** | **13.53 miss** |
| dm_ugf_mhz | printed | 27.75 | 33.18 | 21.95 | 34.84 | 22.74 | 20.82 | 33.79 | 14.69 | run failed | 41.79 | 32.98 | 18.29 |
| dm_pm_deg | at least 60 deg | 73.39 | 66.94 | 81.12 | 64.75 | 79.55 | 83.01 | 65.41 | 95.6 | run failed | 66.84 | 67.57 | 79.56 |
| cm_loop_dc | printed | 124.8 | 99.76 | 87.58 | 127.6 | 137.4 | 59.56 | 107.5 | 56.91 | run failed | 85.96 | 104.3 | 132.2 |
| cm_ugf_mhz | printed | 25.31 | 23.71 | 25.07 | 25.71 | 26.69 | 24.35 | 25.04 | 16.13 | run failed | 29.82 | 23.22 | 21.44 |
| cm_pm_deg | at least 60 deg | 69.79 | 67.11 | 74.12 | 65.67 | 72.8 | 75.52 | 66.47 | 78.33 | run failed | 67.87 | 67.61 | 72.57 |

Runs that gave no figures: fs_hot: the post of bench ota_loop exited with 1: ota loop: build/signoff/surfbaseband.sim.ota_loop/spec/ota_loop/fs_hot/loop_dm_v.txt and loop_dm_i.txt: loop gain is below unity at 1000 Hz; see build/signoff/surfbaseband.sim.ota_loop/spec/ota_loop/fs_hot/post.log

## Misses

- ota_op.out_cm_error_mv at sf_hot: -20.92
- ota_op.vds_margin_mv at sf_hot: 44.19
- ota_op.vds_margin_mv at fs_cold: -66.97
- ota_op.vds_margin_mv at fs_hot: -184.2
- ota_ac.bw_ratio at fs_hot: 1.31 (stretch)
- ota_loop.dm_loop_f3db at ss_hot: 14.58 (stretch)
- ota_loop.dm_loop_f3db at ss_cold: 13.53 (stretch)
- ota_loop.dm_loop_f3db at sf_cold: 11.24 (stretch)
- ota_loop.dm_loop_f3db at fs_cold: 4.044 (stretch)
- ota_loop.dm_loop_f3db at fs_hot: run failed
- ota_loop.dm_loop_f3db at ff_hot_low_vdd: 14.81 (stretch)
- ota_loop.dm_loop_f3db at ff_hot_high_rc: 13.53 (stretch)
- ota_loop.dm_pm_deg at fs_hot: run failed
- ota_loop.cm_pm_deg at fs_hot: run failed
