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

Written by `make crossings` (commit 35f68e9, 2026-12-23) from `signoff sim` of each bench on the schematic. The five locked corners come first and the crossings follow. A miss is marked in bold. Do not edit these tables by hand.

### ota_op

| figure | limit | tt | ss_hot | ss_cold | ff_hot | ff_cold | sf_cold | sf_hot | fs_cold | fs_hot | ss_cold_low_rc | ff_hot_low_vdd | ff_hot_high_rc |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| vcm_v | printed | 0.422 | 0.3487 | 0.2115 | 0.5837 | 0.4912 | 0.1579 | 0.3722 | 0.2565 | 0.3458 | 0.2115 | 0.4637 | 0.5837 |
| out_cm_error_mv | -20 to 20 mV | -10.65 | -13.77 | -11.89 | -6.737 | -8.023 | -12.47 | **-23.74 miss** | 1.562 | 1.415 | -11.89 | -6.551 | -6.737 |
| vds_margin_mv | at least 50 mV | 68.84 | 76.31 | 59.78 | 108.2 | 53.57 | 62.31 | **21.24 miss** | **-9.215 miss** | **-105.8 miss** | 59.78 | 104.9 | 108.2 |
| supply_ua | printed (stretch) | 217 | 219 | 211.7 | 223.3 | 213.4 | 211 | 213.9 | 222.9 | 230.6 | 211.7 | 223.2 | 223.3 |

### ota_ac

| figure | limit | tt | ss_hot | ss_cold | ff_hot | ff_cold | sf_cold | sf_hot | fs_cold | fs_hot | ss_cold_low_rc | ff_hot_low_vdd | ff_hot_high_rc |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| trim_code | printed | 2 | 7 | 0 | 7 | 0 | 0 | 7 | 1 | 7 | 7 | 7 | 0 |
| gain_db | printed | 30.51 | 30.29 | 30.36 | 30.51 | 30.59 | 30.16 | 30.45 | 28.62 | 24.08 | 30.31 | 30.34 | 30.56 |
| bw_mhz | printed | 1.032 | 0.9669 | 0.9689 | 0.9557 | 0.9609 | 0.975 | 0.9584 | 0.9218 | 1.266 | 0.9752 | 0.9638 | 0.9558 |
| bw_ratio | 0.92 to 1.08 at tt; 0.9 to 1.1 (stretch) | 0.9761 | 0.9852 | 0.9895 | 0.9736 | 0.9811 | 0.9957 | 0.9765 | 1.061 | **1.29 miss** | 0.9938 | 0.982 | 0.9757 |

### ota_loop

| figure | limit | tt | ss_hot | ss_cold | ff_hot | ff_cold | sf_cold | sf_hot | fs_cold | fs_hot | ss_cold_low_rc | ff_hot_low_vdd | ff_hot_high_rc |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| dm_gain_dc | printed | 1056 | 655.3 | 650.8 | 1161 | 1297 | 447.8 | 936.5 | 133.4 | run failed | 651.5 | 727.3 | 1159 |
| dm_gbw_mhz | printed | 451.6 | 460.7 | 439.4 | 476.7 | 460.8 | 400.4 | 460.4 | 329.8 | run failed | 554 | 462.2 | 372.8 |
| dm_loop_dc | printed | 26.49 | 16.21 | 17.14 | 28.02 | 33.11 | 12.02 | 23.2 | 3.416 | run failed | 16.9 | 17.71 | 28.89 |
| dm_loop_1mhz | printed | 13.07 | 12.22 | 11.47 | 14.6 | 13.65 | 9.6 | 13.8 | 3.927 | run failed | 14.36 | 12.5 | 11.07 |
| dm_loop_f3db | at least 16 (stretch) | **12.84 miss** | **12.34 miss** | **11.64 miss** | **14.91 miss** | **14.01 miss** | **9.681 miss** | **14.05 miss** | **3.898 miss** | run failed | **14.44 miss** | **12.66 miss** | **11.41 miss** |
| dm_ugf_mhz | printed | 20.23 | 25.49 | 17.54 | 26.76 | 18.31 | 16.46 | 26.13 | 12.22 | run failed | 32.26 | 25.46 | 14.65 |
| dm_pm_deg | at least 60 deg | 71.2 | 63.93 | 77.27 | 61.05 | 74.9 | 80.04 | 61.79 | 93.86 | run failed | 63.5 | 64.24 | 75.13 |
| cm_loop_dc | printed | 271 | 223.3 | 194.2 | 269.4 | 298.1 | 125 | 234.8 | 142.3 | run failed | 190.7 | 235.3 | 279.1 |
| cm_ugf_mhz | printed | 24.63 | 24.61 | 24.79 | 25.01 | 25.13 | 24.03 | 26 | 17.84 | run failed | 31.17 | 24.14 | 19.84 |
| cm_pm_deg | at least 60 deg | 72.53 | 68.94 | 75.11 | 69.11 | 74.73 | 76.13 | 68 | 76.94 | run failed | 69.64 | 69.39 | 74.7 |

Runs that gave no figures: fs_hot: the post of bench ota_loop exited with 1: ota loop: build/signoff/surfbaseband.sim.ota_loop/spec/ota_loop/fs_hot/loop_dm_v.txt and loop_dm_i.txt: loop gain is below unity at 1000 Hz; see build/signoff/surfbaseband.sim.ota_loop/spec/ota_loop/fs_hot/post.log

## Mismatch

ota_op on 40 fixed-seed mismatch samples at tt (`signoff sim ... --samples 40`, commit 35f68e9, 2026-12-23).

| figure | least | greatest | sigma |
|---|---|---|---|
| out_cm_error_mv | -92.76 | 68.11 | 29.2 |
| vds_margin_mv | 25.53 | 113 | 19.9 |
| supply_ua | 205.4 | 227.8 | 5.1 |

## Misses

- ota_op.out_cm_error_mv at sf_hot: -23.74
- ota_op.vds_margin_mv at sf_hot: 21.24
- ota_op.vds_margin_mv at fs_cold: -9.215
- ota_op.vds_margin_mv at fs_hot: -105.8
- ota_ac.bw_ratio at fs_hot: 1.29 (stretch)
- ota_loop.dm_loop_f3db at tt: 12.84 (stretch)
- ota_loop.dm_loop_f3db at ss_hot: 12.34 (stretch)
- ota_loop.dm_loop_f3db at ss_cold: 11.64 (stretch)
- ota_loop.dm_loop_f3db at ff_hot: 14.91 (stretch)
- ota_loop.dm_loop_f3db at ff_cold: 14.01 (stretch)
- ota_loop.dm_loop_f3db at sf_cold: 9.681 (stretch)
- ota_loop.dm_loop_f3db at sf_hot: 14.05 (stretch)
- ota_loop.dm_loop_f3db at fs_cold: 3.898 (stretch)
- ota_loop.dm_loop_f3db at fs_hot: run failed
- ota_loop.dm_loop_f3db at ss_cold_low_rc: 14.44 (stretch)
- ota_loop.dm_loop_f3db at ff_hot_low_vdd: 12.66 (stretch)
- ota_loop.dm_loop_f3db at ff_hot_high_rc: 11.41 (stretch)
- ota_loop.dm_pm_deg at fs_hot: run failed
- ota_loop.cm_pm_deg at fs_hot: run failed
