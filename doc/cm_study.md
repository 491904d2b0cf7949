# Common-mode feedback under mismatch: attempts

Written by `make cm-study` (commit 15045ab with changes, 2026-12-23) from `signoff sim` of each attempt's amplifier in a folder of its own under build/cm_study. Do not edit by hand. The netlists come from surfbaseband.sizing.cm_study; the block still carries the amplifier of surfbaseband.sizing.ota, whose figures are in doc/amplifier.md. ota_op's vds_margin_mv takes the least over every device, and so includes the triode lag device and the precharge switch of the attempts that have one, which sit at VDS = 0 and carry no current; the least over the other devices is not printed here.

## lag_long_mirrors

k = 0.75, mirrors and loads at L = 4 um, CMFB inputs 40/1 um, lag of an NMOS triode 0.42/20 um.

ota_op over 40 samples at tt: output common mode from -4.184 to 6.798 mV, sigma 2.22 mV; least VDS - VDSAT -87.31 mV.

| figure | tt | ss_hot | ss_cold | ff_hot | ff_cold |
|---|---|---|---|---|---|
| ota_op.out_cm_error_mv | 1.204 | -331.8 | 3.373 | 2.241 | 0.2305 |
| ota_op.vds_margin_mv | -79.71 | -358.4 | -31.74 | -210.8 | -88.73 |

| figure | tt | ss_hot | ss_cold | ff_hot | ff_cold |
|---|---|---|---|---|---|
| ota_loop.dm_pm_deg | run failed | run failed | run failed | 60.42 | 131.5 |
| ota_loop.cm_ugf_mhz | run failed | run failed | run failed | 12.46 | 11.68 |
| ota_loop.cm_pm_deg | run failed | run failed | run failed | 18.18 | 35.77 |

Runs that gave no figures: tt: the post of bench ota_loop exited with 1: ota loop: build/cm_study/lag_long_mirrors/build/signoff/surfbaseband.sim.ota_loop/spec/ota_loop/tt/loop_dm_v.txt and loop_dm_i.txt: loop gain is below unity at 1000 Hz; see build/signoff/surfbaseban; ss_hot: the measure f3 found nothing, and other figures rest on it; see build/signoff/surfbaseband.sim.ota_loop/spec/ota_loop/ss_hot/run.log; ss_cold: the measure f3 found nothing, and other figures rest on it; see build/signoff/surfbaseband.sim.ota_loop/spec/ota_loop/ss_cold/run.log

| figure | tt | ss_hot | ss_cold | ff_hot | ff_cold |
|---|---|---|---|---|---|
| bias_start.settle_us | 7.44 | run failed | run failed | 13.77 | 2.643 |

Runs that gave no figures: ss_hot: the post of bench bias_start exited with 1: bias start: build/cm_study/lag_long_mirrors/build/signoff/surfbaseband.sim.bias_start/spec/bias_start/ss_hot/start_en.txt: case en, cmi ends at 0.0179336, outside 1 % of its reference 0.289563; se; ss_cold: the post of bench bias_start exited with 1: bias start: build/cm_study/lag_long_mirrors/build/signoff/surfbaseband.sim.bias_start/spec/bias_start/ss_cold/start_en.txt: case en, cmi ends at 0.00750569, outside 1 % of its reference 0.0076911;

## lag_short_loads

k = 0.5, cmc diode and loads at L = 1 um, CMFB inputs 20/1 um, the same lag device.

ota_op over 40 samples at tt: output common mode from -11.34 to 7.947 mV, sigma 3.84 mV; least VDS - VDSAT -145.6 mV.

| figure | tt | ss_hot | ss_cold | ff_hot | ff_cold |
|---|---|---|---|---|---|
| ota_op.out_cm_error_mv | 0.2768 | -1.296 | 4.357 | -3.241 | 2.64 |
| ota_op.vds_margin_mv | -142.1 | -122.9 | -35.7 | -296.4 | -145.4 |

| figure | tt | ss_hot | ss_cold | ff_hot | ff_cold |
|---|---|---|---|---|---|
| ota_loop.dm_pm_deg | 70.97 | 63.13 | 76.69 | 60.79 | 74.83 |
| ota_loop.cm_ugf_mhz | 11.9 | 10.73 | 10.71 | 14.65 | 14.26 |
| ota_loop.cm_pm_deg | 47.08 | 58.52 | 78.22 | 28.88 | 35.43 |

| figure | tt | ss_hot | ss_cold | ff_hot | ff_cold |
|---|---|---|---|---|---|
| bias_start.settle_us | 1.169 | 2.62 | run failed | 8.777 | 1.004 |

Runs that gave no figures: ss_cold: the post of bench bias_start exited with 1: bias start: build/cm_study/lag_short_loads/build/signoff/surfbaseband.sim.bias_start/spec/bias_start/ss_cold/start_en.txt: case en, cmi ends at 0.0199785, outside 1 % of its reference 0.217598; se

## no_lag_miller

k = 0.25, no lag, the common-mode Miller raised by CX = 300 fF.

ota_op over 40 samples at tt: output common mode from -13.98 to 7.998 mV, sigma 5.03 mV; least VDS - VDSAT 88.94 mV.

| figure | tt | ss_hot | ss_cold | ff_hot | ff_cold |
|---|---|---|---|---|---|
| ota_op.out_cm_error_mv | -1.12 | -1.484 | 0.9307 | -3.253 | -0.2841 |
| ota_op.vds_margin_mv | 115.2 | 127.1 | 93.75 | 167 | 92.41 |

| figure | tt | ss_hot | ss_cold | ff_hot | ff_cold |
|---|---|---|---|---|---|
| ota_loop.dm_pm_deg | 54.76 | 49.37 | 61.7 | 47.89 | 57.77 |
| ota_loop.cm_ugf_mhz | 42.54 | 41.91 | 43.53 | 42.97 | 44.43 |
| ota_loop.cm_pm_deg | 6.938 | 0.7025 | 11.33 | 1.399 | 11.31 |

| figure | tt | ss_hot | ss_cold | ff_hot | ff_cold |
|---|---|---|---|---|---|
| bias_start.settle_us | run failed | run failed | run failed | run failed | run failed |

Runs that gave no figures: tt: the post of bench bias_start exited with 1: bias start: build/cm_study/no_lag_miller/build/signoff/surfbaseband.sim.bias_start/spec/bias_start/tt/start_en.txt: case en, vcm ends at 0.450139, outside 1 % of its reference 0.409887; see build/; ss_hot: the post of bench bias_start exited with 1: bias start: build/cm_study/no_lag_miller/build/signoff/surfbaseband.sim.bias_start/spec/bias_start/ss_hot/start_en.txt: case en, vcm ends at 0.286251, outside 1 % of its reference 0.205636; see bu; ss_cold: the post of bench bias_start exited with 1: bias start: build/cm_study/no_lag_miller/build/signoff/surfbaseband.sim.bias_start/spec/bias_start/ss_cold/start_en.txt: case en, vcm ends at 0.255792, outside 1 % of its reference 0.175342; see b; ff_hot: the post of bench bias_start exited with 1: bias start: build/cm_study/no_lag_miller/build/signoff/surfbaseband.sim.bias_start/spec/bias_start/ff_hot/start_en.txt: case en, cmi ends at 0.255115, outside 1 % of its reference 0.493648; see bu; ff_cold: the post of bench bias_start exited with 1: bias start: build/cm_study/no_lag_miller/build/signoff/surfbaseband.sim.bias_start/spec/bias_start/ff_cold/start_en.txt: case en, cmi ends at 0.442543, outside 1 % of its reference 0.419602; see b

## lag_ideal_precharge

study only: k = 0.5 as in lag_short_loads with an ideal 10 Mohm lag, shorted by an NMOS switch while PRE is high.

ota_op over 40 samples at tt: output common mode from -11.33 to 7.953 mV, sigma 3.84 mV; least VDS - VDSAT -46.7 mV.

| figure | tt | ss_hot | ss_cold | ff_hot | ff_cold |
|---|---|---|---|---|---|
| ota_op.out_cm_error_mv | 0.2824 | -1.292 | 4.384 | -3.24 | 2.649 |
| ota_op.vds_margin_mv | -46.65 | -57.39 | -36.88 | -54.6 | -34.92 |

| figure | tt | ss_hot | ss_cold | ff_hot | ff_cold |
|---|---|---|---|---|---|
| ota_loop.dm_pm_deg | 70.97 | 63.13 | 76.69 | 60.79 | 74.83 |
| ota_loop.cm_ugf_mhz | 16.55 | 16.46 | 16.19 | 17.37 | 17.18 |
| ota_loop.cm_pm_deg | 69.94 | 67.43 | 72.36 | 67.23 | 71.65 |

| figure | tt | ss_hot | ss_cold | ff_hot | ff_cold |
|---|---|---|---|---|---|
| bias_start.settle_us | 2.588 | 2.137 | 5.66 | 3.032 | 3.754 |

## lag_ideal_3meg_precharge

study only: the same with an ideal 3 Mohm lag.

ota_op over 40 samples at tt: output common mode from -11.33 to 7.957 mV, sigma 3.84 mV; least VDS - VDSAT -46.7 mV.

| figure | tt | ss_hot | ss_cold | ff_hot | ff_cold |
|---|---|---|---|---|---|
| ota_op.out_cm_error_mv | 0.2858 | -1.288 | 4.387 | -3.236 | 2.653 |
| ota_op.vds_margin_mv | -46.66 | -57.39 | -36.89 | -54.6 | -34.92 |

| figure | tt | ss_hot | ss_cold | ff_hot | ff_cold |
|---|---|---|---|---|---|
| ota_loop.dm_pm_deg | 70.97 | 63.13 | 76.69 | 60.79 | 74.83 |
| ota_loop.cm_ugf_mhz | 16.66 | 16.58 | 16.33 | 17.46 | 17.28 |
| ota_loop.cm_pm_deg | 64.31 | 61.58 | 66.25 | 62.09 | 66.35 |

| figure | tt | ss_hot | ss_cold | ff_hot | ff_cold |
|---|---|---|---|---|---|
| bias_start.settle_us | 0.9985 | 1.117 | 2.184 | 1.328 | 1.324 |

## lag_ideal_1meg_precharge

study only: the same with an ideal 1 Mohm lag.

ota_op over 40 samples at tt: output common mode from -11.32 to 7.957 mV, sigma 3.84 mV; least VDS - VDSAT -46.7 mV.

| figure | tt | ss_hot | ss_cold | ff_hot | ff_cold |
|---|---|---|---|---|---|
| ota_op.out_cm_error_mv | 0.2868 | -1.287 | 4.388 | -3.235 | 2.654 |
| ota_op.vds_margin_mv | -46.66 | -57.39 | -36.89 | -54.6 | -34.92 |

| figure | tt | ss_hot | ss_cold | ff_hot | ff_cold |
|---|---|---|---|---|---|
| ota_loop.dm_pm_deg | 70.97 | 63.13 | 76.69 | 60.79 | 74.83 |
| ota_loop.cm_ugf_mhz | 17.67 | 17.63 | 17.48 | 18.33 | 18.23 |
| ota_loop.cm_pm_deg | 49.81 | 46.52 | 50.89 | 48.48 | 52.59 |

| figure | tt | ss_hot | ss_cold | ff_hot | ff_cold |
|---|---|---|---|---|---|
| bias_start.settle_us | 1.033 | 1.125 | 1.236 | 1.343 | 0.8427 |
