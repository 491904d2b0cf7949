# iq_mixer_tia

iq_mixer_tia is the quadrature passive mixer with transimpedance baseband of a duty-cycled 902 to
928 MHz direct-conversion receiver, after *A 900 MHz CMOS RF Direct Conversion Receiver Front-end
with 3-dB NF and 30-KHz 1/f Noise Corner* (section III.B for the mixer, section III.C for the
baseband amplifier). The RF input feeds two double-balanced switch quads, one on the I phase of
the LO and one on the Q phase. Each quad drives its own fully differential amplifier with Rf and
Cf in feedback, which sets a pole near 1 MHz. A bias block with an enable input supplies every
current and the levels VCM and VG. The block is not drawn yet. Its schematic netlist (build/spice/iq_mixer_tia.spice, written by `make`
from the sizing) carries the static benches below; this guide states what the block must do, and
the primitives it will be built from are signed off in the primitive library.

## Pins

| pin | direction | description |
|---|---|---|
| VDD | supply | 1.2 V (1.14 V to 1.26 V) |
| VSS | supply | ground, which also ties the substrate |
| EN | input | high for on; low turns every current path off |
| RFP, RFN | input | RF input, AC-coupled by the driving stage, DC level VCM set through the switches |
| LOIP, LOIN, LOQP, LOQN | input | LO square wave, 0 to VDD, 50 % duty, I leading Q by 90 degrees, AC-coupled by the driver, DC level VG set inside |
| TRIM0, TRIM1, TRIM2 | input | static bandwidth trim code, chosen once per die at 27 C |
| BBIP, BBIN, BBQP, BBQN | output | baseband outputs, common mode VCM, 0.5 pF load per pin |

BBIP - BBIN has the sign of RFP - RFN while LOIP is high, and BBQP - BBQN has it while LOQP is
high. With I leading Q on the LO, a tone above the LO (915.2 MHz against 915 MHz) gives a Q output
that leads I by 90 degrees, and a tone below the LO gives one that lags. The conv testbench holds
the block to this with the project row iq_phase (85 to 95 degrees at every corner), because a
swapped LO or output pair inverts the spectrum and leaves every magnitude row unchanged.

## Trim

The trim code belongs to the die. At test you choose the code whose bandwidth lies nearest
0.99 MHz at 27 C, and the die keeps that code at every temperature. The chosen code must give
0.83 to 1.22 MHz at 27 C, so that the card's temperature coefficient of res_xhigh_po (the resistor
is 1.188 times its 27 C value at -40 C with high R, and 0.875 times at 85 C with low R) keeps the
bandwidth inside 0.7 to 1.4 MHz. Every testbench that needs a code searches it at 27 C with the
corner's process, R and C, and then measures at the corner's temperature with that code.

A trim switch must hold the bottom plate of an unselected trim capacitor at a fixed level rather
than leave it floating. In the Cf array the bottom plates of one set couple to each other by up to
13 fF through their met1 tracks (see the MiM capacitor arrays of the primitive characterisation),
so a floating plate would carry part of the selected plates' signal.

## Temperature coefficient of the resistors

ngspice 45 does not apply the card's temperature coefficient to the res_xhigh_po body: one unit of
L = 20 um measures 147.29 kohm at -40, 27 and 85 C (pytest test_kit_hazards). The coefficient
moves every res_xhigh_po in the block, the bias reference and R_in as well as Rf, and with them
the figures of every row. The rows bandwidth_tempco, supply_current_tempco, startup_tempco,
gain_tempco and iq_mismatch_3sigma_tempco are judged on the extracted netlist with every
res_xhigh_po length scaled by the card's f(T), and the bias current is sized with the coefficient
applied. The other rows, flicker_corner and the other mismatch rows among them, are judged
without the coefficient, although it moves their figures as well. At ss_hot, for example, the I/Q
gain mismatch over 40 samples has a sigma of 0.037 dB without it and 0.045 dB with it (rows
iq_mismatch_3sigma_slow and iq_mismatch_3sigma_tempco, the signoff run of commit 0397c15).

## Start-up

Start-up is timed from EN rising to both baseband outputs within 1 % of their final values. The
final values come from a reference run with the same stimuli and trim code in which EN is high
from the start. They are never taken from the tail of the start-up run itself, because a slow
tail would then hide inside its own final value.

While the bias's one shot (PRE) runs, the amplifiers' inputs, the mixer-side nodes and the
outputs are held on a precharge line that a follower drives to a copy of VCM (doc/bias.md). Each
input node then starts at its final common mode, which it could otherwise reach only through Rf
into C_in and the RF coupling, a time constant of about 5 us. Under mismatch a sample's output
common mode settles away from VCM by the CMFB's error, and the rest still comes that way: of
samples 1 to 15 at ss_cold, nine settle in 1.38 to 3.04 us, three are still more than 1 % away at
5.5 us and three stop on the kit's resistor-body overflow (`signoff sim` of startup with 15
samples at commit 64f8bdf; case precharge_mismatch in signoff/pending).

## Static figures on the schematic

From the signoff run of commit 0397c15 on this machine (`signoff run signoff/surfbaseband.toml`),
at the five locked corners (the mismatch rows on 40 fixed-seed samples). The layout does not
exist yet, so signoff holds each row on the schematic only (ROW/schematic) and every row stays in
signoff/pending until the block is drawn.

| row | bench | figure at its worst corner | limit |
|---|---|---|---|
| bandwidth | ac | 0.955 MHz at ff_cold (0.955 to 1.025 MHz; codes 2, 7, 0, 6, 0) | 0.7 to 1.4 MHz |
| bandwidth_tempco | ac_tempco | 0.810 MHz at ff_cold (0.810 to 1.158 MHz, the 27 C code held) | 0.7 to 1.4 MHz |
| hand_bandwidth | ac | 0.981 at tt (0.966 to 0.998 at the five corners) | 0.9 to 1.1 |
| flicker_corner | noise | 14.2 kHz at ss_hot (11.3 to 14.2 kHz) | at most 100 kHz (30 kHz stretch) |
| input_noise | noise | 24.3 nV/rtHz at tt (21.2 to 26.2) | printed |
| supply_current | idd | 598.6 uA at ss_hot | at most 800 uA |
| supply_current_tempco | idd_tempco | 714.9 uA at ss_hot | at most 800 uA |
| powerdown_current | idd | 1.56 uA at ff_hot, a miss of the stretch row | 1 uA, printed |
| iq_mismatch_3sigma | mismatch | -0.106 to +0.098 dB at tt | -0.3 to 0.3 dB |
| iq_mismatch_tt | mismatch | 0.000 dB | -0.3 to 0.3 dB |
| iq_mismatch_3sigma_slow | mismatch_corners | -0.117 to +0.107 dB at ss_hot, -0.130 to +0.122 dB at ss_cold (40 samples each) | -0.3 to 0.3 dB |
| iq_mismatch_3sigma_tempco | mismatch_tempco | -0.142 to +0.130 dB at ss_hot (40 samples) | -0.3 to 0.3 dB |

Each sample of the two rows of the slow corners takes the code of its own search at 27 C, and the
locked row iq_mismatch_3sigma is called met only with them. Under mismatch an output sits away
from VCM by the CMFB's error and by the offset that the shared RF node passes between the paths
(about 40 mV at ss_hot with the coefficient). With a second stage of 48 um the outputs then sat
near 0.18 V, where that device's gds nearly doubled and the pair kept only about 0.18 V of VSD, so
the loop gain at 200 kHz differed between the paths and the form with the coefficient missed.
The second stage of 144 um has a lower VGS and saturation voltage, and the fixed part of the load
is centred so that the output common mode sits within 3 mV of VCM at the five corners
(doc/amplifier.md).

The static benches hold the switches in one state (the on-gates at v(VG) + VDD/2), couple the
source through 1 F, go straight to gmin stepping with 1 Tohm from every node to ground and the
reference's nodes set, and refuse an operating point with an output beyond a rail or an
amplifier input or output more than 0.5 V from VCM. The kit's res_xhigh_po body turns negative at
about a hundred volts, so the block has spurious solutions in which the nodes between series units
of Rf and R_in sit at 1e9 to 1e10 V; one of them left the outputs inside the rails with an input at
19 V. A refused point is retried from a fixed list of starts, the last of which is source
stepping alone, and every sample of the mismatch rows is decided. The noise bench replaces every
res_xhigh_po instance by a linear resistor of the kit's value at the corner, because the kit's
body has no thermal noise in ngspice.

## Figures with the LO running

From the signoff run of commit 0397c15, at the five locked corners, with the precharge line in
the bias and conv at a 19 ps step.

| row | bench | figure at its worst corner | limit |
|---|---|---|---|
| gain | conv | 24.74 dB at ss_cold (24.74 to 24.96 dB) | at least 24 dB |
| gain_tempco | conv_tempco | 24.75 dB at ss_hot | at least 24 dB |
| iq_mismatch | conv | 0.0079 dB at ss_hot | -0.3 to 0.3 dB |
| iq_phase | conv | 90.03 deg at ss_hot (90.00 to 90.03) | 85 to 95 deg |
| startup, startup_short | startup | 1.51 us at ss_cold (0.86 to 1.51 us) | at most 5 us (4.76 us short form) |
| startup_stretch | startup | 1.51 us at ss_cold | at most 2 us |
| startup_tempco | startup_tempco | 1.69 us at ss_cold (1.20 us at ff_cold) | at most 5 us |

conv drives each LO pin through 2 pF with VDD/2 (1 + tanh(7.65 sin(2 pi f t))), 915 MHz, and the
RF pins through 10 pF with a 915.2 MHz tone of 1 mV EMF from 2 x 50 ohm. A constant, the 200 kHz
cosine and sine and a decaying term are fitted from 0.8 us to 2.5 us. The start-up bench runs the
same LO at 91.5 MHz with the tone exactly at the LO frequency, and compares the period-averaged
outputs with a reference run that has EN high from the start.

Before the precharge line, the inputs were held at VCM, but the one shot ended while VCM was
still pulled down by the 55 pF that it held. The inputs were left 68 to 277 mV below their final
common mode and drifted through Rf, so the start-up bench did not settle within 5.5 us at tt,
ss_hot and ff_hot (doc/precharge_study.md, vcm_hold).
