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

| corner | hand estimate, 10 um | ron_w10 | ron_w16 | ron_w24 | ron_w40 |
|---|---|---|---|---|---|
| tt | 151 ohm | 136.5 ohm | 81.8 ohm | 56.6 ohm | 34.1 ohm |
| ss_hot | 204 ohm | 198.0 ohm | 118.3 ohm | 81.6 ohm | 49.5 ohm |
| ff_cold | 100 ohm | 90.4 ohm | 54.1 ohm | 37.6 ohm | 22.6 ohm |
| limit | | 240 ohm | 150 ohm | 100 ohm | 60 ohm |

The ss_hot estimate takes the mobility 0.76 times lower at 85 C (ute = -1.66) and the threshold
0.06 V lower (kt1), with 1.12 V of gate drive. The ff_cold estimate takes the mobility 1.55 times
higher and the threshold 0.08 V higher, with 1.18 V of gate drive. The limits are the worst hand
figure with 20 % margin, scaled by 10/W for the other widths. A switch that loses one of its two
units reads about twice its Ron and fails at every corner.

The simulated figures come from `signoff sim signoff/primitives.toml ron --corner CORNER` on the
extracted netlists of the routed quads, run on 2026-12-22 at the commit that added the 16 um and
40 um rows.

## Mirror ratio error

Each mirror is one row of equal units between two dummies, in its own guard ring. The reference
is one unit, or two where the ratio is odd, and the output holds N times as many units, split
evenly on both sides of the reference (B B A B B for 1:4). The cell name gives the ratio, the
reference width and the length (mirror_n_1to4_w2_l1).

| port | NMOS mirror | PMOS mirror |
|---|---|---|
| IN | reference drain and every gate | reference drain and every gate |
| OUT | output drain | output drain |
| S | every source | every source |
| ring | VSS, ptap ring that ties the substrate | VDD, ntap ring that is the well |

The mirror_ratio testbench forces a reference current into IN (10 uA for the NMOS mirrors and 5
uA for the PMOS mirrors) and holds OUT at V(IN) with an ideal unity-gain follower, so that the
reference and output devices see the same drain voltage. S and the ring sit at ground for NMOS
and at VDD for PMOS. The figure is 100 (I(OUT) / (N I(IN)) - 1) in percent, printed for each of
the eight mirrors.

The hand estimate is 0 %. Every reference and output unit is the same cell with a unit or a
dummy on both sides, and the extraction adds capacitance only, so no wiring drop enters. At any
other OUT voltage, channel-length modulation adds an error that belongs to the operating point of
the circuit that uses the mirror, not to the drawing.

| mirror | tt | ss_hot | ff_cold | limit |
|---|---|---|---|---|
| mirror_n_1to1_w2_l0p5 | -4.1e-12 % | -4.1e-12 % | -4.1e-12 % | -0.1 to 0.1 % |
| mirror_n_1to4_w2_l1 | -4.7e-11 % | -2.1e-11 % | 1.3e-11 % | -0.1 to 0.1 % |
| mirror_n_1to3_w4_l2 | -2.7e-11 % | 1.9e-11 % | 7.5e-12 % | -0.1 to 0.1 % |
| mirror_n_1to8_w4_l2 | 1.2e-10 % | 4.4e-11 % | 1.7e-10 % | -0.1 to 0.1 % |
| mirror_p_1to1_w2_l0p5 | -4.1e-12 % | -4.1e-12 % | -1.3e-11 % | -0.1 to 0.1 % |
| mirror_p_1to4_w2_l1 | 8.9e-12 % | 4.6e-12 % | 8.9e-12 % | -0.1 to 0.1 % |
| mirror_p_1to3_w4_l2 | 1.7e-12 % | 1.3e-11 % | 2.5e-11 % | -0.1 to 0.1 % |
| mirror_p_1to8_w4_l2 | 2.0e-11 % | 3.5e-12 % | 2.2e-11 % | -0.1 to 0.1 % |

The limit is the relative tolerance of the ngspice operating point (reltol = 1e-3). It is ten
times tighter than the 1 % within which LVS accepts device sizes, so a drawing that moves the
ratio by more than 0.1 % fails here even where LVS passes. One grid step on a 2 um reference unit
moves it by 0.25 %, and a missing output unit of the 1:8 mirror by -12.5 %.

The simulated figures come from `signoff sim` of the mirror_ratio testbench at each corner on the
extracted netlists of these cells (signoff 1.6c), run on 2026-12-22.

## Pair input offset

Each pair is one row of four units, A B B A, between two dummies, in its own guard ring.
Transistor A is drawn by the two outer units and transistor B by the two inner ones, each unit
of width W/2, so the two centroids coincide. The cell name gives the width of each transistor and
the length (diff_pair_p_w400_l1).

| port | NMOS pair | PMOS pair |
|---|---|---|
| D1, G1 | drain and gate of A | drain and gate of A |
| D2, G2 | drain and gate of B | drain and gate of B |
| S | both sources | both sources |
| ring | VSS, ptap ring that ties the substrate | B, ntap ring that is the pair's own well |

The PMOS pair brings its well out as B, so that the OTA can tie it to the tail.

The pair_offset testbench holds both drains of each pair at a fixed voltage and ties G1 to the
common-mode level. A controlled source drives G2 until the two drain currents are equal, and the
offset is V(G2) - V(G1) in mV. The source's gain of 1e8 V/A leaves a residual far below a
microvolt. Its output is limited by a tanh to 0.3 V about the common mode, because an unbounded
source also balanced a PMOS pair with G2 near -1000 V, where the card's mobility term bends the
current back (three of 100 samples before the limit went in).

| pairs | common mode | drains | ring | tail current |
|---|---|---|---|---|
| NMOS | 0.85 V | 1.0 V | ground | 20, 20, 40 and 100 uA (W = 2, 4, 10, 40 um) |
| PMOS | 0.25 V | 0.2 V | tied to the tail | 20, 20, 100 and 200 uA (W = 4, 10, 100, 400 um) |

Each row runs 100 fixed-seed mismatch samples at tt and judges the mean plus and minus 3 sigma.

The hand estimate is Pelgrom's law with the vth0 slope of the ngspice card. The card's mismatch
term is vth0_slope / sqrt(l w mult), with l and w in um as written on the instance (the card
runs under scale = 1u), so the slope reads directly as A_VT in V um: 5.456 mV um for
nfet_01v8_lvt and 13.89 mV um for pfet_01v8_lvt. Every extracted finger draws its own sample,
and the two units of a side add up to W L of gate, so sigma(offset) = sqrt(2) A_VT / sqrt(W L).

| pair | W L | hand sigma | hand 3 sigma | limit | mean | sigma | mean - 3 sigma | mean + 3 sigma |
|---|---|---|---|---|---|---|---|---|
| diff_pair_n_w2_l0p5 | 1 um2 | 7.72 mV | 23.2 mV | -29 to 29 mV | -0.96 mV | 8.76 mV | -27.2 mV | 25.3 mV |
| diff_pair_n_w4_l0p5 | 2 um2 | 5.46 mV | 16.4 mV | -20.5 to 20.5 mV | -0.45 mV | 5.68 mV | -17.5 mV | 16.6 mV |
| diff_pair_n_w10_l1 | 10 um2 | 2.44 mV | 7.32 mV | -9.2 to 9.2 mV | 0.33 mV | 2.27 mV | -6.49 mV | 7.14 mV |
| diff_pair_n_w40_l1 | 40 um2 | 1.22 mV | 3.66 mV | -4.6 to 4.6 mV | -0.28 mV | 1.24 mV | -4.00 mV | 3.43 mV |
| diff_pair_p_w4_l0p35 | 1.4 um2 | 16.6 mV | 49.8 mV | -62.3 to 62.3 mV | 0.14 mV | 11.2 mV | -33.3 mV | 33.6 mV |
| diff_pair_p_w10_l0p5 | 5 um2 | 8.78 mV | 26.4 mV | -33 to 33 mV | 0.40 mV | 5.91 mV | -17.3 mV | 18.1 mV |
| diff_pair_p_w100_l0p5 | 50 um2 | 2.78 mV | 8.33 mV | -10.5 to 10.5 mV | 0.29 mV | 1.99 mV | -5.69 mV | 6.27 mV |
| diff_pair_p_w400_l1 | 400 um2 | 0.982 mV | 2.95 mV | -3.7 to 3.7 mV | -0.13 mV | 0.680 mV | -2.17 mV | 1.91 mV |

The limits are the hand 3 sigma plus 25 %, rounded up. A 3-sigma figure taken from 100 samples
scatters by about 7 % (one standard deviation), and the NMOS sigmas lie between 0.93 and 1.14
times the hand figure.

The PMOS sigmas lie 28 to 33 % under the hand figure, for two reasons. The combined models that
signoff simulates give pfet_01v8_lvt a matching constant of 10.89 mV um rather than the card's
13.89 mV um. The PMOS card's mobility also rises with the magnitude of the threshold (its ua is
negative), which takes back about a fifth of each threshold step in strong inversion. In one tt
run of 300 diode-connected single devices (W = 5 um, L = 0.5 um, 10 uA), sigma(VSG) of
pfet_01v8_lvt was 5.48 mV against 6.89 mV from 10.89 mV um, and sigma(VGS) of nfet_01v8_lvt was
3.28 mV against 3.45 mV. The limits keep the card's figure, so the PMOS rows have more room than
the NMOS rows.

The simulated figures come from `signoff sim` of the pair_offset testbench with `--samples 100`
on the extracted netlists of these cells (signoff 1.6c), run on 2026-12-22.
