# Start-up precharge: attempts

Written by `make precharge-study` from the start-up decks in /tmp/ci_a/build/signoff/surfbaseband/spec/startup, a `signoff sim signoff/surfbaseband.toml startup --schematic` run of commit 943f10a, each rewritten by surfbaseband.sizing.precharge_study and run against that run's reference. Do not edit by hand. The inputs' offset is inip, 50 ns after PRE falls, less the reference's final output common mode. The limit of the short form is 4.76 us.

## vcm_hold

The block as it was: the amplifier inputs held at VCM, the VCM buffer's tail tied to VDD while PRE is high.

| corner | PRE ends (us) | inputs' offset (mV) | peak supply (uA) | settle (us) | last to settle |
|---|---|---|---|---|---|
| tt | 0.46 | -152.4 | 623 | not settled | out_q |
| ss_hot | 0.45 | -104.0 | 714 | not settled | out_i |
| ss_cold | 0.98 | -67.6 | 601 | 4.80 | out_i |
| ff_hot | 0.36 | -277.0 | 786 | not settled | out_q |
| ff_cold | 0.49 | -181.2 | 591 | 3.30 | out_i |

## drain_inputs

A follower on PC behind a PMOS drain switch, inputs only.

| corner | PRE ends (us) | inputs' offset (mV) | peak supply (uA) | settle (us) | last to settle |
|---|---|---|---|---|---|
| tt | 0.47 | -54.4 | 695 | 1.45 | out_q |
| ss_hot | 0.46 | -51.0 | 737 | not settled | out_i |
| ss_cold | 1.00 | +17.5 | 615 | 1.41 | out_i |
| ff_hot | 0.36 | -147.4 | 881 | not settled | cm_i |
| ff_cold | 0.49 | -34.4 | 710 | 1.00 | out_q |

## drain_mixer

The same with the mixer nodes held on PC too.

| corner | PRE ends (us) | inputs' offset (mV) | peak supply (uA) | settle (us) | last to settle |
|---|---|---|---|---|---|
| tt | 0.47 | -9.3 | 765 | 0.93 | out_i |
| ss_hot | 0.46 | -10.7 | 767 | 1.85 | out_q |
| ss_cold | 1.01 | +39.0 | 615 | 2.68 | cm_q |
| ff_hot | 0.36 | -82.7 | 966 | not settled | cm_i |
| ff_cold | 0.49 | +10.7 | 815 | 1.03 | out_i |

## drain_no_sink

The drain-switched follower without its sink, inputs only.

| corner | PRE ends (us) | inputs' offset (mV) | peak supply (uA) | settle (us) | last to settle |
|---|---|---|---|---|---|
| tt | 0.46 | -44.6 | 670 | 1.16 | out_q |
| ss_hot | 0.45 | -41.4 | 718 | not settled | out_i |
| ss_cold | 0.98 | +30.2 | 598 | 1.38 | out_i |
| ff_hot | 0.36 | -137.6 | 849 | not settled | cm_i |
| ff_cold | 0.49 | -25.7 | 682 | 0.97 | out_q |

## source_mixer

An NMOS switch on the follower's source in place of the PMOS drain switch, which leaked into VCM at ff_hot.

| corner | PRE ends (us) | inputs' offset (mV) | peak supply (uA) | settle (us) | last to settle |
|---|---|---|---|---|---|
| tt | 0.47 | -48.3 | 696 | 1.16 | out_q |
| ss_hot | 0.46 | -49.7 | 737 | not settled | out_i |
| ss_cold | 1.01 | +16.5 | 616 | 1.44 | out_i |
| ff_hot | 0.36 | -131.8 | 885 | 4.49 | out_q |
| ff_cold | 0.49 | -27.5 | 767 | 0.97 | out_q |

## source_half

The source-switched follower at half the width.

| corner | PRE ends (us) | inputs' offset (mV) | peak supply (uA) | settle (us) | last to settle |
|---|---|---|---|---|---|
| tt | 0.47 | -98.4 | 667 | 3.93 | out_q |
| ss_hot | 0.46 | -96.4 | 722 | not settled | out_i |
| ss_cold | 1.00 | -17.2 | 610 | 1.54 | out_i |
| ff_hot | 0.36 | -197.6 | 838 | not settled | out_q |
| ff_cold | 0.49 | -70.8 | 687 | 1.12 | out_q |

## gate_double

A gate-switched follower at twice the width.

| corner | PRE ends (us) | inputs' offset (mV) | peak supply (uA) | settle (us) | last to settle |
|---|---|---|---|---|---|
| tt | 0.47 | +20.5 | 869 | 0.94 | out_i |
| ss_hot | 0.47 | +18.9 | 781 | 3.80 | out_q |
| ss_cold | 1.03 | +58.4 | 620 | 5.16 | cm_q |
| ff_hot | 0.36 | -30.5 | 1239 | 0.96 | out_i |
| ff_cold | 0.49 | +33.2 | 1089 | 1.13 | out_i |

## gate_double_long

The same with the one shot's MiM at 21 um a side.

| corner | PRE ends (us) | inputs' offset (mV) | peak supply (uA) | settle (us) | last to settle |
|---|---|---|---|---|---|
| tt | 0.53 | +35.6 | 869 | 0.91 | out_i |
| ss_hot | 0.51 | +38.3 | 781 | not settled | out_i |
| ss_cold | 1.10 | +63.6 | 620 | not settled | cm_i |
| ff_hot | 0.40 | -6.4 | 1239 | 0.91 | out_i |
| ff_cold | 0.57 | +43.4 | 1089 | 1.12 | out_i |

## gate_outputs

A gate-switched follower, with the mixer nodes and the amplifier outputs held on PC (the design taken).

| corner | PRE ends (us) | inputs' offset (mV) | peak supply (uA) | settle (us) | last to settle |
|---|---|---|---|---|---|
| tt | 0.47 | +1.2 | 851 | 0.93 | out_i |
| ss_hot | 0.46 | -3.4 | 824 | 1.03 | out_i |
| ss_cold | 1.01 | +29.5 | 631 | 1.45 | out_i |
| ff_hot | 0.36 | -48.6 | 1247 | 1.04 | out_q |
| ff_cold | 0.49 | +15.0 | 1114 | 1.04 | out_i |

## gate_outputs_no_mixer

The design taken without the mixer nodes.

| corner | PRE ends (us) | inputs' offset (mV) | peak supply (uA) | settle (us) | last to settle |
|---|---|---|---|---|---|
| tt | 0.47 | -47.5 | 830 | 1.21 | out_q |
| ss_hot | 0.46 | -49.7 | 806 | not settled | out_i |
| ss_cold | 1.01 | +10.9 | 641 | 1.45 | out_i |
| ff_hot | 0.36 | -131.0 | 1023 | 4.53 | out_q |
| ff_cold | 0.49 | -28.2 | 936 | 1.01 | out_q |

## gate_outputs_no_sink

The design taken without the sink.

| corner | PRE ends (us) | inputs' offset (mV) | peak supply (uA) | settle (us) | last to settle |
|---|---|---|---|---|---|
| tt | 0.47 | +9.0 | 833 | 0.93 | out_i |
| ss_hot | 0.46 | +3.5 | 810 | 0.91 | out_i |
| ss_cold | 0.99 | +37.4 | 625 | 2.41 | cm_q |
| ff_hot | 0.36 | -41.7 | 1196 | 0.96 | out_i |
| ff_cold | 0.49 | +22.4 | 1088 | 1.08 | out_i |

## gate_double_outputs

The design taken at twice the follower's width.

| corner | PRE ends (us) | inputs' offset (mV) | peak supply (uA) | settle (us) | last to settle |
|---|---|---|---|---|---|
| tt | 0.47 | +13.8 | 938 | 0.95 | out_i |
| ss_hot | 0.47 | +10.9 | 891 | 1.93 | out_q |
| ss_cold | 1.03 | +41.9 | 660 | 3.14 | cm_q |
| ff_hot | 0.36 | -34.4 | 1356 | 0.96 | out_i |
| ff_cold | 0.49 | +25.2 | 1175 | 1.11 | out_i |
