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

## Native device current

The native cell holds one nfet_03v3_nvt of a single finger in a ptap ring to VSS. It is the
start-up injector of the bias block, which conducts at VGS = 0 before the reference runs. The cell
name gives the width and the length (mos_native_w2_l0p5), and the library draws it at W = 2 um and
W = 5 um with L = 0.5 um.

| port | net |
|---|---|
| D | drain |
| G | gate |
| S | source |
| VSS | ptap ring that ties the substrate and the body |

Three marks over the nsdm diffusion and its gate make the device. The thick-oxide mark (HVI, 75/20)
and the 3.3 V native mark (LVID, 81/60, areaid.le in the LVS rules) cover the whole diffusion with
0.18 um to spare (diff/tap.22), and LVTN covers the gate by 0.18 um (lvtn.4b) as on the LVT
devices. Without LVID the extraction finds an nfet_05v0_nvt, and without HVI an nfet_01v8_lvt. DRC
passes in both cases and only LVS fails. A mark that covers part of the diffusion splits it into
thin and thick pieces, which Magic's full rules refuse (diff/tap.3 and diff/tap.22 + diff/tap.23).
The ring stays outside the mark as an ordinary tap, at least 0.18 um from it (diff/tap.23), so that
the bias block can merge it with the rings of its LVT devices. A ring inside the mark, which makes
it a 3.3 V tap, was also DRC and LVS clean.

mos() draws nfet_03v3_nvt at L from 0.5 um to 0.905 um and at least 0.42 um per finger, which is
the span of the card's bins (the last length bin ends at 0.908 um) and the transistor width of
diff/tap.2. It stops on any other size. Note that ngspice picks the card's bin by the total width
of an instance, so a device of several fingers can fall into another bin than the single fingers
that the extraction writes (W = 6 um in two fingers takes the bin from 4 um, each 3 um finger the
bin below it).

The native_current testbench holds the gate, the source and the ring at 0 V and the drain at 0.6
V, and prints the drain current per um of drawn width of both cells.

The hand estimate uses the card's bins at L = 0.5 to 0.6 um, with W = 1 to 4 um for the 2 um
device and 4 to 101 um for the 5 um device. Leff is 0.40 um and Weff is W - 0.02 um at tt, and
polycd and activecd move them at ss and ff. The threshold is the binned vth0 with the
subcircuit's delvto (-0.036 V at tt, about 0.03 V higher at ss and lower at ff) and the card's
kt1 of -0.40 V per unit of T/Tnom - 1, where Tnom is 30 C. It lies 0.15 to 0.22 V below zero at
every corner. The card's smoothing gives the effective overdrive Vgsteff from a subthreshold factor
n of about 1.5 (nfactor with Xdep = 80 nm), and with minv = 0 only half of -VT enters the
exponent. Cox is 2.98 mF/m2 for the 11.6 nm oxide. The mobility is the binned u0 scaled by
(T/Tnom)^-1.87, raised by 13 to 20 % through ua, because mobmod 0 takes the field from Vgsteff + 2
VT, which is negative for a native device. The saturation current at Vdsat includes velocity
saturation. The card's DIBL term (pdiblc1 = 0.87, drout = 0.27) gives an Early voltage of only
0.34 to 0.67 V, so the current at 0.6 V is 1.6 to 2.5 times the current at Vdsat. The whole
derivation stands beside the rows in the sign-off configuration.

| corner | VT | Vgsteff | mobility | hand, 2 um | current_w2 | hand, 5 um | current_w5 |
|---|---|---|---|---|---|---|---|
| tt | -0.187 V | 0.122 V | 0.099 m2/Vs | 12.1 uA/um | 12.95 uA/um | 12.1 uA/um | 12.82 uA/um |
| ss_hot | -0.214 V | 0.146 V | 0.073 m2/Vs | 10.9 uA/um | 11.71 uA/um | 11.3 uA/um | 12.11 uA/um |
| ff_cold | -0.146 V | 0.084 V | 0.154 m2/Vs | 12.5 uA/um | 13.35 uA/um | 11.6 uA/um | 12.48 uA/um |
| limit | | | | | 8.7 to 15.0 uA/um | | 9.0 to 14.5 uA/um |

VT, Vgsteff and the mobility are the hand figures of the 2 um device. The simulation reads 6 to
8 % above the hand estimate at every corner and size. The estimate leaves out the card's
channel-length modulation, which can only raise the current.

The current hardly moves over the three corners. At 85 C the threshold falls by 0.07 V, which
makes up for the mobility that falls to 0.73 times, and at -40 C it rises by 0.09 V against 1.6
times the mobility. The process moves the threshold by only 0.03 V. Other crossings of process
and temperature are wider, and the bias block's crossing runs must cover them. A plain ngspice
operating point of the 2 um device alone, with the kit's combined models, gave 3.76 uA/um at ss and
-40 C and 25.0 uA/um at ff and 85 C.

Each row's band runs from the lowest hand figure less 20 % to the highest plus 20 %. The minimum
keeps the start-up current present at ss_hot, and the maximum bounds it at ff_cold. Half or twice
the tt current falls outside the band.

The simulated figures come from `signoff sim` of the native_current testbench at each corner on
the extracted netlists of these cells (signoff 1.6c), run on 2026-12-22.

## Resistor arrays

Each array holds N equal res_xhigh_po resistors of S series units each. The units stand in one row
between a dummy unit at each end, inside a ptap ring to VSS. Every unit is its own instance of one
unit cell, which holds the kit's model of its width (sky130_fd_pr__res_xhigh_po_0p35, _0p69,
_1p41, _2p85 or _5p73) and writes only l, because each model fixes its w. The unit's l is the
length of the poly.res mark, which runs 0.08 um into each contact head, and it is the l that
Magic extracts. The row repeats the order 1 2 ... N N ... 2 1 once for every two series steps
(ABCD DCBA for the Rf array), so every resistor's centroid lies on the centre of the row, and
each unit carries its resistor's name as its unit property. S must therefore be even.

Series units are joined on met2 tracks, one for each net, with odd junctions on the tracks below
the row and even ones on the tracks above it. Both ends of every resistor then come out on the
top tracks, the A ends run out to the left side of the row and the B ends to the right side. Each
track spans only its own vias, and tracks that do not overlap share a row, which keeps the two
ends of a resistor apart. Magic extracts 65 fF of wiring capacitance in all for the Rf array,
and none directly from one end of a resistor to the other. The dummies have both heads tied to the ring on met1. The
cell name gives N x S, the width and l (res_array_4x8_w0p69_l15p85).

| port | description |
|---|---|
| R1A, ..., RNA | one end of each resistor, labelled on met2 at the left end of its track |
| R1B, ..., RNB | the other end, labelled on met2 at the right end of its track |
| VSS | the ring, which ties the substrate under the bodies and both heads of each dummy |

| cell | use | unit | resistor at tt |
|---|---|---|---|
| res_array_4x8_w0p69_l15p85 | Rf, four resistors of eight units | W = 0.69 um, L = 15.85 um | 400.0 kohm |
| res_array_4x2_w5p73_l14 | R_in, four resistors of two units | W = 5.73 um, L = 14 um | 9.93 kohm |
| res_array_2x4_w0p69_l5 | small array | W = 0.69 um, L = 5 um | 63.1 kohm |
| res_array_2x4_w0p35_l4 | least width | W = 0.35 um, L = 4 um | 117.2 kohm |
| res_array_3x2_w1p41_l8 | odd number of resistors | W = 1.41 um, L = 8 um | 23.7 kohm |
| res_array_2x2_w2p85_l6 | | W = 2.85 um, L = 6 um | 8.68 kohm |

The Rf length gives 400 kohm per resistor at 2000 ohm/sq. It is a first choice, and the sizing
step will revisit it. R_in is drawn as two series units of 14 um rather than one unit of 28 um,
because four single units in a row cannot share one centroid. The two halves keep the area of
160 um2 that the mismatch budget asks for, and they add two heads of 27 ohm to each resistor.

The res_unit testbench drives each resistor from its own 0.1 V source at its A end, with its B
end and the ring at ground, and solves an operating point only. The unit resistance is the
resistor's voltage over its current, divided by S, in kohm, and it is printed for every resistor
of the array. The ratio error is 100 (R_N / R_1 - 1) in percent, the last resistor against the
first.

The hand estimate takes the card of sky130_fd_pr__res_xhigh_po with w and l in um as drawn. The
effective width is weff = w - 0.056 - 0.0672 max(0.69 - w, 0), and the effective length is
l - 0.0592. Each head has 188.2 / (weff + 1.41) ohm and the body rs (l - 0.0592) / weff, with rs =
2000 ohm/sq at tt. The low-R corner takes rs = 1700 ohm/sq and 0.875 times the heads, and the
high-R corner 2300 ohm/sq and 1.125 times. The heads keep their own temperature coefficient (tc1 =
-4.3e-4, tc2 = -1.3e-5 from 25 C), which lowers them by 7 % at 85 C and 3 % at -40 C. ngspice
applies no coefficient to the body, because the kit writes it as a behavioural resistor.

| array | hand, tt | tt | hand, ss_hot | ss_hot | hand, ff_cold | ff_cold | limit at tt |
|---|---|---|---|---|---|---|---|
| w0p69_l15p85 | 49.997 kohm | 49.996 kohm | 42.491 kohm | 42.490 kohm | 57.487 kohm | 57.485 kohm | 49.49 to 50.50 kohm |
| w5p73_l14 | 4.9670 kohm | 4.9669 kohm | 4.2200 kohm | 4.2198 kohm | 5.7092 kohm | 5.7090 kohm | 4.917 to 5.017 kohm |
| w0p69_l5 | 15.770 kohm | 15.770 kohm | 13.398 kohm | 13.397 kohm | 18.126 kohm | 18.125 kohm | 15.61 to 15.93 kohm |
| w0p35_l4 | 29.291 kohm | 29.290 kohm | 24.889 kohm | 24.888 kohm | 33.672 kohm | 33.671 kohm | 28.99 to 29.59 kohm |
| w1p41_l8 | 11.865 kohm | 11.865 kohm | 10.081 kohm | 10.080 kohm | 13.638 kohm | 13.637 kohm | 11.74 to 11.99 kohm |
| w2p85_l6 | 4.3420 kohm | 4.3418 kohm | 3.6873 kohm | 3.6872 kohm | 4.9884 kohm | 4.9883 kohm | 4.298 to 4.386 kohm |

The unit rows hold at tt alone, because the hot and cold figures lack the body's temperature
coefficient and are not the resistor's. The block applies that coefficient with its own netlist
filter (see the iq_mixer_tia guide, Temperature coefficient of the resistors). The limits are the
hand figure within 1 %, the size tolerance of LVS. The card's voltage coefficients move a unit by
under 0.01 % at 0.1 V. A resistor that loses one of its S units moves the figure by 1/S (12.5 %
for Rf), and a factor of 2 in the sheet resistance or the width lies far outside.

The ratio error is 0 % by hand at every corner, because both resistors are the same unit cell the
same number of times and the "c" extraction adds no wiring resistance. It measured under 1e-10 %
at all three corners, and its limit is the relative tolerance of the ngspice operating point,
-0.1 to 0.1 %. One Rf unit drawn at 0.35 um instead of 0.69 um moves it by 14 to 17 %.

The card gives the body a mismatch of 4.64 % / sqrt(w l) (sw_mm_sky130_fd_pr__res_xhigh_po =
0.0464, with w and l in um) and both heads of a unit together one of 6.3 % / sqrt(w). A
resistor of S units varies by the unit's sigma over sqrt(S), and the ratio of two by sqrt(2)
times that. The sigma rows run 40 fixed-seed samples at tt.

| array | w l | unit sigma | hand ratio sigma | sigma of 40 samples | limit |
|---|---|---|---|---|---|
| w0p69_l15p85 | 10.94 um2 | 1.398 % | 0.699 % | 0.804 % | 0.91 % |
| w5p73_l14 | 80.22 um2 | 0.513 % | 0.513 % | 0.499 % | 0.67 % |
| w0p69_l5 | 3.45 um2 | 2.471 % | 1.747 % | 1.844 % | 2.28 % |
| w0p35_l4 | 1.40 um2 | 3.892 % | 2.752 % | 2.732 % | 3.58 % |
| w1p41_l8 | 11.28 um2 | 1.367 % | 1.367 % | 1.207 % | 1.78 % |
| w2p85_l6 | 17.10 um2 | 1.102 % | 1.102 % | 1.065 % | 1.44 % |

The limits are the hand sigma plus 30 %, rounded up. A sigma taken from 40 samples scatters by
about 11 % (one standard deviation), so the limit lies 2.7 of them above the hand figure. A run
of 300 samples gave 0.728, 0.483, 1.85, 2.87, 1.34 and 1.05 %, within 6 % of the hand figures.
One R_in unit of 28 um would give 0.516 %, so the split into two halves costs no matching.

The simulated figures come from `signoff sim` of the res_unit testbench at each corner and with
`--samples 40` (and once with `--samples 300`) on the extracted netlists of these cells (signoff
1.6c), run on 2026-12-22.

## MiM capacitor arrays

Each array holds several capacitors of equal cap_mim_m3_1 units in a common-centroid grid, with
one ring of dummy units around it. Every unit is its own instance of one unit cell, which writes
the kit's device with its top plate first and the drawn w and l, and each unit carries its
capacitor's name as its unit property. The unit is a capm of w by l on its own met3 plate. The
plate encloses the capm by 0.14 um (capm.3) and reaches 0.405 um further at both ends as a tab.
The lower tab carries two via2 cuts down to met2 and, in a dummy, the via3 that shorts its plates.
The upper tab is bare, so the unit's extent is centred on the capm. A cluster of 2 x 2 via3 cuts
at the capm's lower edge joins the top plate to a met4 pad. Plates stand 1.2 um apart (capm.2b),
which also keeps the 1.34 um from capm to other met3 that Magic's capm.11 asks for.

You give mim_array() each capacitor as its name, its unit count and its top plate, with the unit
size and the number of columns. mim_feedback() builds the block's set from the fixed part and a
trim bank, which must step 1:2:4. Capacitors that share a top plate fill whole rows, and every row
carries one top plate. Every unit has its mate at the point reflection through the centre of the
grid, so every capacitor's centroid lies on the centre, and a capacitor with an odd count takes the
centre site, which exists only where the rows and the columns are both odd. Within its rows, each
capacitor's units are spread evenly along the row. The upper half of the grid is flipped about its
horizontal axis.

The top plates of a row join a met4 strip in the channel beyond the row's lower tabs, and a met3
spine at the left joins the strips of each top plate, with a VSS shield spine beside it. Each
bottom plate drops through via2 to a met2 stub and a met1 track under its own row, where the
plates shield the tracks from the top plates, and the tracks of each capacitor join on a met2
spine at the right. Because the upper half is flipped, the channel between the two middle rows
carries no strip, and no top plate's strip faces its own bottom plates in the next row. The
dummies have both plates shorted through their tab and tied to VSS: the top and bottom dummy rows
through their own strips, and the side dummies through met4 ties out to a met3 VSS spine on each
side.

| port | description |
|---|---|
| TOP, TOP_A, TOP_IP, ... | top plates of the capacitors that share them, labelled on met3 at the top end of their spine |
| A, B, CF_IP, T0_IP, ... | bottom plates of each capacitor, labelled on met2 at the top end of its spine |
| VSS | every dummy, both plates, and the shield spines, labelled on met3 at the outermost spine |

| cell | capacitors | unit | card value at tt | size |
|---|---|---|---|---|
| mim_cf_w2p6 | CF of 20 units and T0, T1, T2 of 2, 4 and 8 units for each of IP, QP, QN and IN, each set on its own top plate | w = l = 2.6 um, 15.125 fF | CF 302.5 fF, T0 30.25 fF | 90.0 x 46.3 um |
| mim_2x4_w1 | A and B of 4 units, on TOP_A and TOP_B | w = l = 1 um, 2.645 fF | 10.58 fF each | 14.0 x 18.3 um |
| mim_1to4_w5 | A of 1 unit and B of 4 units, on one TOP | w = l = 5 um, 53.045 fF | 53.0 and 212.2 fF | 48.1 x 21.2 um |

mim_cf_w2p6 holds the whole block's set: the four feedback capacitors of I and Q, each with its
three trim capacitors. The fixed part of 302.5 fF and the least trim step of 30.25 fF (10 %) are a
first choice, and the sizing step will revisit them. Each set fills one pair of rows, from the
outside in IP, QP, QN and IN, and shares its top plate, which belongs at the OTA input because
the capm side carries the least parasitic capacitance. The bottom plates go to the output and to
the trim switches. Note that the tracks under the rows couple the bottom plates of one set by up
to 13 fF (CF to T2), so the trim switches must hold an unselected trim capacitor's bottom plate at
a driven level rather than leave it floating. The top plates of I and Q couple by 3.1 fF at most
in the extraction.

Magic keeps the capm on a plane of its own above metal5, so it counts every met4 over the capm as
coupling to the bottom plate, which the top plate shields in silicon. The pad is therefore kept to
the small via3 cluster. A pad over the whole capm of a 2.6 um unit added 0.70 fF to the unit in
the extraction, against 0.19 fF for the cluster.

### Unit capacitance and ratio

The mim_unit testbench drives every top plate in turn with 1 V of AC at 1 MHz, while every other
plate sits at AC ground through its own source. A capacitor is the imaginary part of its bottom
plate's current over 2 pi f, so wiring from the driven plate to VSS does not count, and wiring
between the capacitor's own plates does. The testbench prints each capacitor over its unit count
(cunit_w1, cunit_w2p6 and cunit_w5, every capacitor judged), and four ratio errors in percent:
B / A of the 1 um pair, B / (4 A) of the 5 um pair, CF_QP / CF_IP, and 10 T0_IP / CF_IP, the
least trim step against the fixed part.

The hand estimate uses the combined card that signoff simulates, C = ca (w + dw) (l + dw). At tt,
ca = 2.00 fF/um2 (sw_cap_mim_ca) and dw = 0.15 um (sw_cap_mim_dw), which is an area term of 2.00
fF/um2 and a perimeter term of ca dw / 2 = 0.15 fF/um. The low cap corner has 1.78 fF/um2 and
0.055 um, and the high one 2.23 fF/um2 and 0.245 um. The older card of the ngspice library
(camimc = 2.00 fF/um2, cpmimc = 0.19 fF/um) gives 2.4 % more for the 2.6 um unit, and it is not
the one simulated.

The extraction adds the wiring of each unit to its own plate, which Magic's coefficients bound.
The met4 pad and stub lie over 0.725 um2 of plate at 84.03 aF/um2 (0.061 fF), their edges add
3.48 um at 70.52 aF/um (0.245 fF), and the met4 strip runs beside the tab for w + 0.28 um at
70.52 + 42.64 aF/um. The bound is 0.451 fF for the 1 um unit, 0.632 fF for the 2.6 um unit and
0.904 fF for the 5 um unit.

| corner | card, 1 um | cunit_w1 | card, 2.6 um | cunit_w2p6 | card, 5 um | cunit_w5 |
|---|---|---|---|---|---|---|
| tt | 2.645 fF | 2.846 to 2.850 fF | 15.125 fF | 15.510 to 15.526 fF | 53.045 fF | 53.569 to 53.592 fF |
| ss_hot | 1.981 fF | 2.182 to 2.186 fF | 12.547 fF | 12.932 to 12.948 fF | 45.485 fF | 46.008 to 46.031 fF |
| ff_cold | 3.457 fF | 3.657 to 3.661 fF | 18.050 fF | 18.435 to 18.451 fF | 61.348 fF | 61.871 to 61.894 fF |
| limit at tt | | 2.61 to 3.10 fF | | 14.97 to 15.76 fF | | 52.51 to 53.95 fF |

The extraction adds 0.20 fF, 0.39 fF and 0.52 to 0.55 fF to the three units at every corner,
within the bound. Each limit runs from 1 % under the card to the card plus the bound. A unit that
loses its perimeter term reads 24, 11 and 6 % low, and a unit of twice the area lies far above the
limit. The rows are judged at tt alone, because the cap corners move the area term by -11 and
+11.5 % and dw from 0.055 to 0.245 um, so one limit over all corners could not catch a lost
perimeter term.

The card's mismatch is sw_mm_cmim / sqrt(wc lc mult) = 0.47 % / sqrt(area in um2) for each unit,
with wc = w + dw and lc = l + dw. A capacitor of n units therefore has 0.47 % / sqrt(n wc lc), and
a ratio adds both capacitors in quadrature. The systematic ratio error is 0 %, because every unit
is the same cell and every centroid lies on the centre. Each ratio row runs 40 fixed-seed samples
at tt and judges the mean plus and minus 3 sigma, and a second row judges the sigma alone.

| ratio | units | hand sigma | tt | ss_hot | ff_cold | mean | sigma | mean - 3 sigma | mean + 3 sigma |
|---|---|---|---|---|---|---|---|---|---|
| ratio_2x4_w1 | 4 : 4 of 1.3225 um2 | 0.289 % | 0.145 % | 0.189 % | 0.113 % | 0.155 % | 0.269 % | -0.654 % | 0.963 % |
| ratio_1to4_w5 | 1 : 4 of 26.52 um2 | 0.102 % | -0.043 % | -0.050 % | -0.037 % | -0.026 % | 0.095 % | -0.311 % | 0.259 % |
| ratio_cf_iq | 20 : 20 of 7.5625 um2 | 0.054 % | 0 % | 0 % | 0 % | -0.004 % | 0.051 % | -0.158 % | 0.150 % |
| ratio_cf_t0 | 2 : 20 of 7.5625 um2 | 0.127 % | -0.012 % | -0.015 % | -0.010 % | -0.020 % | 0.127 % | -0.401 % | 0.360 % |

| ratio | limit, mean and 3 sigma | limit, sigma |
|---|---|---|
| ratio_2x4_w1 | -1.17 to 1.17 % | 0.18 to 0.39 % |
| ratio_1to4_w5 | -0.41 to 0.41 % | 0.066 to 0.138 % |
| ratio_cf_iq | -0.22 to 0.22 % | 0.035 to 0.073 % |
| ratio_cf_t0 | -0.51 to 0.51 % | 0.082 to 0.171 % |

The limit of the mean and 3 sigma is the hand 3 sigma plus 35 %, which covers the scatter of a
3-sigma figure taken from 40 samples (about 11 % for one standard deviation). The sigma limit runs
from 0.65 to 1.35 times the hand sigma, three standard deviations of a sigma from 40 samples, and
on the low side it also covers the wiring, which adds up to 7.6 % of capacitance that does not
vary. The sample sigmas lie 0.93 to 1.0 times the hand figure, lowest where the wiring is the
largest part of the unit. A lost mismatch term reads 0, a unit of another size moves the sigma by
the square root of the area ratio (2.4 times between the 1 um and 2.6 um units), and a unit lost
from a 4-unit capacitor moves the ratio by 25 %.

The small systematic errors come from the extracted wiring. A unit picks up a little coupling from
the top-plate wiring of a neighbour on its own top plate, which Magic counts within its side halo
of 8 um, and a unit beside a dummy or another top plate does not. B of the 1 um pair faces its own
kind across the middle channel, where A faces the dummy rows, and two of the four B units of the
1:4 pair stand beside the dummy ring. The fixed parts of the feedback sets all have the same
surroundings and read equal, and the IN set, which meets itself across the middle channel, reads
0.05 % above the others.

The figures come from `signoff sim` of the mim_unit testbench at each corner, and with `--samples
40` at tt, on the extracted netlists of these cells (signoff 1.6c).
