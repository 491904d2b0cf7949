# Primitive characterisation

Every primitive is signed off on its own by `signoff run signoff/primitives.toml`, which runs the
kit's KLayout deck and Magic's full rules, LVS with pins and sizes, extraction, and the rows below
on the extracted netlists at the three locked corners (tt; ss_hot at 1.14 V and 85 C with low R
and C; ff_cold at 1.26 V and -40 C with high R and C).

## Switch on-resistance

The ron testbench holds each switch of the quad in the state that turns it on, with its gate at
VG + VDD/2 (VG = VCM + 0.55 V, VCM = 0.3 V), which is the on-gate level of the static benches. The
RF side sits 5 mV above VCM and the baseband side 5 mV below, and Ron is the 10 mV drop over the
RF source's current. Each of the four switches is printed, and each is judged.

The hand estimate uses the tt card of nfet_01v8_lvt in the bin of L = 0.15 to 0.18 um and finger
widths of 1.65 to 3 um. With Leff = 0.126 um and Weff = 2.448 um per finger, the binned u0 is
0.0135 m2/Vs. The mobility degradation (ua = -2.38e-9 m/V, ub = 2.59e-18 m2/V2 at an effective
field of 6.2e7 V/m) raises it to 0.0157 m2/Vs, and Cox is 8.32 mF/m2 for a 4.148 nm oxide. The
threshold is taken as 0.45 V with the body 0.3 V below the source, so the overdrive is 0.70 V. The
channel of a 10 um switch then has 141 ohm, and rdsw adds 11 ohm.

| corner | hand estimate, 10 um | ron_w10 | ron_w24 | limit, 10 um / 24 um |
|---|---|---|---|---|
| tt | 151 ohm | 136.5 ohm | 56.6 ohm | 240 / 100 ohm |
| ss_hot | 204 ohm | 198.0 ohm | 81.6 ohm | 240 / 100 ohm |
| ff_cold | 100 ohm | 90.4 ohm | 37.6 ohm | 240 / 100 ohm |

The ss_hot estimate takes the mobility 0.76 times lower at 85 C (ute = -1.66) and the threshold
0.06 V lower (kt1), with 1.12 V of gate drive. The ff_cold estimate takes the mobility 1.55 times
higher and the threshold 0.08 V higher, with 1.18 V of gate drive. The limits are the worst hand
figure with 20 % margin, scaled by width for the 24 um quad. A switch that loses one of its two
units reads about twice its Ron and fails at every corner.

The simulated figures come from `signoff sim signoff/primitives.toml ron --corner CORNER` on the
extracted netlists, run on 2026-12-22 at the commit that added this table.
