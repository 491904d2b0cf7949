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
input common mode, and the CMFB corrects only the remainder. The fixed diode and its loads are
10/4 um and the CMFB's diodes and steered loads 4/1 um, long for their threshold mismatch, which
reaches the output common mode divided by the CMFB's transconductance. In the block the RF pins are
AC-coupled, so the inputs take their common mode from the outputs through Rf. A small PMOS source
into each first-stage output keeps the outputs from resting at VDD, a second stable state in which
the pair, the replica and the fixed loads are all off.

Each first-stage output has a MiM capacitor of CC + CX (125 + 75 fF) to its own output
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
taken through a smooth minimum 5 mV wide. This stand-in's VCM lies within 25 mV of the bias's at
the five locked corners (vcm_v of ota_op and of bias_op), and bias_op on the baseband cell judges
the amplifiers at the bias's own levels.
The loop is broken at each output by Tian's double injection, which keeps the operating point, and
the differential and common-mode loops are driven through the same breaks.

The kit's res_xhigh_po body loses its resistance at tens of volts, so the network has a spurious
operating point with the inputs near 40 V, on which gmin or source stepping can end. Every bench
stops with an error where an input or output lies more than 1.5 V from VCM.

## Figures at every corner and crossing

Written by `make crossings` (commit d364ad1 with changes, 2026-12-24) from `signoff sim` of each bench on the schematic. The five locked corners come first and the crossings follow. A miss is marked in bold. Do not edit these tables by hand.

### ota_op

| figure | limit | tt | ss_hot | ss_cold | ff_hot | ff_cold | sf_cold | sf_hot | fs_cold | fs_hot | ss_cold_low_rc | ff_hot_low_vdd | ff_hot_high_rc |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| vcm_v | printed | 0.422 | 0.3487 | 0.2115 | 0.5837 | 0.4912 | 0.1579 | 0.3722 | 0.2565 | 0.3458 | 0.2115 | 0.4637 | 0.5837 |
| out_cm_error_mv | -20 to 20 mV | -5.026 | -7.274 | -6.66 | -2.602 | -2.867 | -7.938 | -11.3 | 2.078 | 4.03 | -6.66 | -2.339 | -2.602 |
| vds_margin_mv | at least 50 mV | 110.3 | 123.6 | 94.61 | 155.8 | 87.39 | 67.01 | 62.61 | **9.793 miss** | **-76.72 miss** | 94.61 | 144.6 | 155.8 |
| supply_ua | printed (stretch) | 217.2 | 219.2 | 211.9 | 223.5 | 213.6 | 211.2 | 213.9 | 223.1 | 230.8 | 211.9 | 223.4 | 223.5 |

### ota_ac

| figure | limit | tt | ss_hot | ss_cold | ff_hot | ff_cold | sf_cold | sf_hot | fs_cold | fs_hot | ss_cold_low_rc | ff_hot_low_vdd | ff_hot_high_rc |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| trim_code | printed | 2 | 7 | 0 | 6 | 0 | 0 | 7 | 1 | 7 | 7 | 6 | 0 |
| gain_db | printed | 30.6 | 30.41 | 30.48 | 30.6 | 30.68 | 30.34 | 30.56 | 28.72 | 24.33 | 30.44 | 30.44 | 30.65 |
| bw_mhz | printed | 1.026 | 0.9595 | 0.9637 | 1.016 | 0.9572 | 0.9673 | 0.951 | 0.9176 | 1.249 | 0.9674 | 1.023 | 0.9514 |
| bw_ratio | 0.92 to 1.08 at tt; 0.9 to 1.1 (stretch) | 0.9701 | 0.9769 | 0.9835 | 0.9647 | 0.9766 | 0.9872 | 0.9682 | 1.055 | **1.272 miss** | 0.9852 | 0.9719 | 0.9706 |

### ota_loop

| figure | limit | tt | ss_hot | ss_cold | ff_hot | ff_cold | sf_cold | sf_hot | fs_cold | fs_hot | ss_cold_low_rc | ff_hot_low_vdd | ff_hot_high_rc |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| dm_gain_dc | printed | 1310 | 790.2 | 805.4 | 1454 | 1646 | 578.7 | 1196 | 139 | run failed | 806.1 | 864.8 | 1452 |
| dm_gbw_mhz | printed | 418.1 | 428.8 | 409.7 | 441.5 | 426.2 | 378.4 | 425.1 | 314.2 | run failed | 518.3 | 429.4 | 344.9 |
| dm_loop_dc | printed | 32.76 | 19.47 | 21.11 | 34.98 | 41.85 | 15.46 | 29.46 | 3.548 | run failed | 20.81 | 20.99 | 36.08 |
| dm_loop_1mhz | printed | 12.77 | 12.42 | 11.59 | 13.89 | 13.17 | 10.21 | 13.67 | 4.016 | run failed | 14.93 | 12.2 | 10.67 |
| dm_loop_f3db | at least 16 (stretch) | **12.56 miss** | **12.62 miss** | **11.84 miss** | **13.77 miss** | **13.59 miss** | **10.37 miss** | **14.02 miss** | **3.993 miss** | run failed | **15.1 miss** | **12.07 miss** | **11.06 miss** |
| dm_ugf_mhz | printed | 19.15 | 24.34 | 16.6 | 24.3 | 17.27 | 15.68 | 24.76 | 11.74 | run failed | 30.73 | 23.18 | 13.85 |
| dm_pm_deg | at least 60 deg | 71.35 | 63.69 | 77.18 | 62.97 | 75.09 | 79.51 | 61.87 | 93.51 | run failed | 63.47 | 65.87 | 75.18 |
| cm_loop_dc | printed | 582.6 | 480.9 | 408.2 | 607.2 | 638.5 | 271 | 484 | 309.9 | run failed | 400.6 | 523.3 | 629 |
| cm_ugf_mhz | printed | 26.46 | 26.66 | 26.69 | 27.33 | 27.16 | 25.74 | 26.8 | 22 | run failed | 33.2 | 26.6 | 21.83 |
| cm_pm_deg | at least 60 deg | 65.56 | 61.11 | 68.79 | 61.48 | 68.32 | 70.03 | 61.06 | 69.89 | run failed | 62.19 | 61.73 | 67.91 |

Runs that gave no figures: fs_hot: the post of bench ota_loop exited with 1: ota loop: build/signoff/surfbaseband.sim.ota_loop/spec/ota_loop/fs_hot/loop_dm_v.txt and loop_dm_i.txt: loop gain is below unity at 1000 Hz; see build/signoff/surfbaseband.sim.ota_loop/spec/ota_loop/fs_hot/post.log

## Mismatch

ota_op on 40 fixed-seed mismatch samples at tt (`signoff sim ... --samples 40`, commit d364ad1 with changes, 2026-12-24).

| figure | least | greatest | sigma |
|---|---|---|---|
| out_cm_error_mv | -51.62 | 30.6 | 15.6 |
| vds_margin_mv | 59.08 | 142.3 | 20.2 |
| supply_ua | 206.4 | 227.3 | 4.74 |

## Output common mode under mismatch, by hand

A current error dI common to both first-stage outputs moves the output common mode by dV = dI / G, where G is the transconductance from the output common mode into the steered load of one side: the gm of one CMFB input times the steered load over the CMFB diode. Each device's threshold has the kit's sigma, sw_mm_vth0 / sqrt(w l), and gives gm sigma; the coefficient of its role says how much reaches the common part of the outputs. The CMFB inputs' own offsets add in volts. gm comes from the sizing's gm/ID tables at the sizing's currents, at tt and 27 C (surfbaseband.sizing.cm_mismatch). A test draws 1 uA out of one first-stage output in a copy of the ota_op bench and checks the shift against dI / 2G within 25 % (tests/test_ota_benches.py::test_planted_current_moves_the_common_mode_by_di_over_2g).

| role | sigma of VTH, mV | gm, uS | common current, nA | output CM, mV |
|---|---|---|---|---|
| tail | 1.72 | 222.3 | 331 | 6.15 |
| fixed_source | 2.27 | 129.9 | 590 | 10.94 |
| fixed_diode | 0.61 | 152.9 | 187 | 3.46 |
| load_fixed | 0.61 | 152.9 | 93 | 1.73 |
| fixed_replica | 2.44 | 2.3 | 8 | 0.15 |
| load_cm | 2.73 | 111.8 | 216 | 4.00 |
| cm_diode | 2.73 | 111.8 | 305 | 5.65 |
| cm_tail | 2.72 | 88.9 | 171 | 3.17 |
| lift | 3.85 | 11.3 | 31 | 0.57 |
| cm_pair | 2.72 | 53.9 |  | 2.72 |

G = 53.9 uS, dI = 819 nA (sigma), CMFB offset 2.72 mV; output common mode sigma 15.4 mV by hand against 15.6 mV over the 40 samples above.

The fixed load's source gives most of it, then the tail and the CMFB diode, and each is divided by a G of only 54 uS. The attempts to raise G or remove the fixed path, and why none of them is in the block, are in doc/cm_study.md and in the rows' out_of_reach records.

## Misses

- ota_op.vds_margin_mv at fs_cold: 9.793
- ota_op.vds_margin_mv at fs_hot: -76.72
- ota_ac.bw_ratio at fs_hot: 1.272 (stretch)
- ota_loop.dm_loop_f3db at tt: 12.56 (stretch)
- ota_loop.dm_loop_f3db at ss_hot: 12.62 (stretch)
- ota_loop.dm_loop_f3db at ss_cold: 11.84 (stretch)
- ota_loop.dm_loop_f3db at ff_hot: 13.77 (stretch)
- ota_loop.dm_loop_f3db at ff_cold: 13.59 (stretch)
- ota_loop.dm_loop_f3db at sf_cold: 10.37 (stretch)
- ota_loop.dm_loop_f3db at sf_hot: 14.02 (stretch)
- ota_loop.dm_loop_f3db at fs_cold: 3.993 (stretch)
- ota_loop.dm_loop_f3db at fs_hot: run failed
- ota_loop.dm_loop_f3db at ss_cold_low_rc: 15.1 (stretch)
- ota_loop.dm_loop_f3db at ff_hot_low_vdd: 12.07 (stretch)
- ota_loop.dm_loop_f3db at ff_hot_high_rc: 11.06 (stretch)
- ota_loop.dm_pm_deg at fs_hot: run failed
- ota_loop.cm_pm_deg at fs_hot: run failed
