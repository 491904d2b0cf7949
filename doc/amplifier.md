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

Written by `make crossings` (commit 94fa1d7 with changes, 2026-12-22) from `signoff sim` of each bench on the schematic. The five locked corners come first and the crossings follow. A miss is marked in bold. Do not edit these tables by hand.

### ota_op

| figure | limit | tt | ss_hot | ss_cold | ff_hot | ff_cold | sf_cold | sf_hot | fs_cold | fs_hot | ss_cold_low_rc | ff_hot_low_vdd | ff_hot_high_rc |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| vcm_v | printed | 0.422 | 0.3487 | 0.2113 | 0.5837 | 0.4926 | 0.1578 | 0.372 | 0.2565 | 0.3458 | 0.2113 | 0.4637 | 0.5837 |
| out_cm_error_mv | -20 to 20 mV | -7.698 | -15.71 | -10.88 | -1.029 | -1.02 | -11.46 | **-23.53 miss** | 12.37 | 17.7 | -10.88 | -1.02 | -1.029 |
| vds_margin_mv | at least 50 mV | 97.52 | 72.44 | 82.64 | 143.4 | 76.13 | 63.34 | **44.97 miss** | **-67.04 miss** | **-184.2 miss** | 82.64 | 50.47 | 143.4 |
| supply_ua | printed (stretch) | 208.4 | 209.7 | 202.6 | 215 | 205.6 | 201.7 | 204.4 | 214.8 | 221.9 | 202.6 | 214.9 | 215 |

### ota_ac

| figure | limit | tt | ss_hot | ss_cold | ff_hot | ff_cold | sf_cold | sf_hot | fs_cold | fs_hot | ss_cold_low_rc | ff_hot_low_vdd | ff_hot_high_rc |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| trim_code | printed | 3 | 7 | 0 | 7 | 0 | 0 | 7 | 1 | 7 | 7 | 7 | 0 |
| gain_db | printed | 30.52 | 30.33 | 30.38 | 30.52 | 30.6 | 30.18 | 30.46 | 28.62 | 24.13 | 30.33 | 30.36 | 30.57 |
| bw_mhz | printed | 0.9452 | 0.9735 | 0.9733 | 0.9633 | 0.9654 | 0.9798 | 0.9654 | 0.9289 | 1.288 | 0.981 | 0.9712 | 0.9613 |
| bw_ratio | 0.92 to 1.08 at tt; 0.9 to 1.1 (stretch) | 0.984 | 0.9915 | 0.9936 | 0.981 | 0.9854 | 1 | 0.9832 | 1.069 | **1.312 miss** | 0.9994 | 0.9891 | 0.981 |

### ota_loop

| figure | limit | tt | ss_hot | ss_cold | ff_hot | ff_cold | sf_cold | sf_hot | fs_cold | fs_hot | ss_cold_low_rc | ff_hot_low_vdd | ff_hot_high_rc |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| dm_gain_dc | printed | 1098 | 709.2 | 683.6 | 1204 | 1335 | 469.5 | 985.9 | 133.8 | run failed | 684.3 | 770.2 | 1202 |
| dm_gbw_mhz | printed | 562.2 | 581.2 | 541.4 | 600.9 | 565.8 | 496.8 | 572.1 | 400 | run failed | 691.3 | 586 | 462.6 |
| dm_loop_dc | printed | 27.56 | 17.56 | 18 | 29.07 | 34.08 | 12.6 | 24.42 | 3.42 | run failed | 17.75 | 18.76 | 29.98 |
| dm_loop_1mhz | printed | 16.17 | 14.39 | 13.24 | 17.43 | 16.13 | 10.91 | 16.27 | 4.044 | run failed | 16.43 | 14.69 | 13.19 |
| dm_loop_f3db | at least 16 (stretch) | 16.61 | **14.49 miss** | **13.38 miss** | 17.7 | 16.49 | **10.97 miss** | 16.48 | **4.004 miss** | run failed | 16.47 | **14.81 miss** | **13.53 miss** |
| dm_ugf_mhz | printed | 27.68 | 33 | 21.77 | 34.86 | 22.75 | 20.55 | 33.62 | 14.6 | run failed | 41.46 | 32.99 | 18.3 |
| dm_pm_deg | at least 60 deg | 73.41 | 67 | 81.2 | 64.75 | 79.55 | 83.24 | 65.46 | 95.77 | run failed | 66.96 | 67.57 | 79.57 |
| cm_loop_dc | printed | 124.9 | 99.22 | 86.8 | 127.6 | 137.4 | 57.86 | 107.4 | 57.01 | run failed | 85.2 | 104.4 | 132.2 |
| cm_ugf_mhz | printed | 25.3 | 23.62 | 24.99 | 25.72 | 26.69 | 24.18 | 25 | 16.17 | run failed | 29.72 | 23.23 | 21.44 |
| cm_pm_deg | at least 60 deg | 69.79 | 67.16 | 74.16 | 65.68 | 72.81 | 75.68 | 66.48 | 78.28 | run failed | 67.92 | 67.62 | 72.57 |

Runs that gave no figures: fs_hot: the post of bench ota_loop exited with 1: ota loop: build/signoff/surfbaseband.sim.ota_loop/spec/ota_loop/fs_hot/loop_dm_v.txt and loop_dm_i.txt: loop gain is below unity at 1000 Hz; see build/signoff/surfbaseband.sim.ota_loop/spec/ota_loop/fs_hot/post.log

## Misses

- ota_op.out_cm_error_mv at sf_hot: -23.53
- ota_op.vds_margin_mv at sf_hot: 44.97
- ota_op.vds_margin_mv at fs_cold: -67.04
- ota_op.vds_margin_mv at fs_hot: -184.2
- ota_ac.bw_ratio at fs_hot: 1.312 (stretch)
- ota_loop.dm_loop_f3db at ss_hot: 14.49 (stretch)
- ota_loop.dm_loop_f3db at ss_cold: 13.38 (stretch)
- ota_loop.dm_loop_f3db at sf_cold: 10.97 (stretch)
- ota_loop.dm_loop_f3db at fs_cold: 4.004 (stretch)
- ota_loop.dm_loop_f3db at fs_hot: run failed
- ota_loop.dm_loop_f3db at ff_hot_low_vdd: 14.81 (stretch)
- ota_loop.dm_loop_f3db at ff_hot_high_rc: 13.53 (stretch)
- ota_loop.dm_pm_deg at fs_hot: run failed
- ota_loop.cm_pm_deg at fs_hot: run failed
