# CI budget

The LO-running transients of the CI run must fit 66 core-minutes, which is 33 minutes on the 2
cores of the CI machine. Their cost is measured on a transistor-level stand-in of the block. At the
measured rate they take 84.0 core-minutes (42.0 minutes on 2 cores), so they exceed it by 18.0
core-minutes.

Every measured figure here comes from one timing run, `python3 -m surfbaseband.sizing.standin time`
at commit e081b19 on 2026-12-22, whose runs took 4.0 minutes on one core. This file is generated
from its record, src/surfbaseband/sizing/data/standin_cost.json, by `python3 -m
surfbaseband.sizing.standin budget`. You rerun both with `make standin`.

## Stand-in

The stand-in is built from the sizes of surfbaseband.sizing.design.size(). The amplifier and the
feedback network of each path are written by the block's own generators (surfbaseband.block.ota and
surfbaseband.block.network) and placed flat, so the stand-in's amplifiers are the block's. The
switch quads with their dummies, R_b, the trim switches and their inverters, and the bias with its
VG and VCM buffers are the stand-in's own. Every MOSFET finger is a device of its own, as Magic
extraction will give it, and every matched row of the amplifier has a single-finger dummy at each
end.

| device | count |
|---|---|
| nfet_01v8_lvt fingers | 132 |
| pfet_01v8_lvt fingers | 216 |
| nfet_03v3_nvt fingers | 2 |
| res_xhigh_po units | 45 |
| cap_mim_m3_1 units | 170 |
| ideal current sinks (IBIAS) | 2 |
| wiring capacitors | 103 |
| MOSFET fingers in all | 350 |

The device budget counts 347 of these fingers and 45 res_xhigh_po units
(surfbaseband.sizing.fingers). The remaining 3 fingers are the diode stack that stands in for the
VCM reference, which the sizing does not give yet.

The bias that the stand-in keeps has no branch for the amplifiers' unit current, so each
amplifier's IBIAS is drawn by an ideal sink of 10 uA. VCM and VG come from the bias's own buffers.
The stand-in is a timing model only and is never signed off.

Each finger carries its share of the drain and source areas that the extraction gives its unit. The
wiring is estimated as one grounded capacitor on each of the 103 signal nets, from the extraction
of the primitives: 2 fF for each MOSFET unit's terminal, 1 fF for each resistor head and 0.4 fF for
each MiM unit, and 5 fF more on every net that runs between primitives. Coupling between nets is
left out.

## Timing

Every run uses one ngspice 45 thread at tt and 27 C, with the stimulus of the conv testbench. Each
LO pin is driven through 2 pF by the smooth LO, VDD/2 (1 + tanh(7.65 sin(2 pi f (t - t0)))), the RF
tone is 915.2 MHz of 1 mV EMF through 2 x 50 ohm and 10 pF on each pin, and each output carries 0.5
pF. The trim code is 3. The short form has the same stimulus with the LO at 91.5 MHz. The CPU time
is that of the ngspice process.

| run | LO | largest step | solver | simulated | time points | wall | CPU | core-s per us |
|---|---|---|---|---|---|---|---|---|
| set-up | 915 MHz | 20 ps | KLU | 0.005 us | 261 | 5.5 s | 5.5 s |  |
| conv | 915 MHz | 20 ps | KLU | 0.5 us | 25042 | 109.1 s | 109.1 s | 218.3 |
| start-up short form | 91.5 MHz | 200 ps | KLU | 0.5 us | 2513 | 14.0 s | 14.0 s | 28.0 |
| set-up | 915 MHz | 20 ps | Sparse | 0.005 us | 261 | 5.2 s | 5.1 s |  |
| conv | 915 MHz | 20 ps | Sparse | 0.5 us | 25042 | 107.7 s | 107.7 s | 215.3 |

The set-up run of 5 ns gives what every run pays once, for reading the kit's models and finding the
operating point (5.5 core-seconds). Beyond it the conv form costs 209.4 core-seconds per simulated
microsecond at 50.1 time points per nanosecond, and the short form 17.2 at 5.0. Without `.options
klu` the conv form costs 207.1 core-seconds per microsecond, 1 % less than with it, from one run of
each on a shared machine. Each run below is costed as one set-up and its length at its form's rate
with KLU.

At its operating point the stand-in drew 482 uA, against 518 uA in the sizes, with VCM at 0.478 V
and VG at 1.071 V. The outputs' common mode sat 18 mV below VCM in the I path and 18 mV below it in
the Q path. Every run stops where either is more than 50 mV from VCM or VG is not below VDD. The
timing was recorded on a shared machine of 8 cores under a load average of 1.04.

## LO-running transients

Each `_tempco` row has a command bench of its own and adds runs at the corners it names. Each
start-up row runs the short form (5.5 us) and its reference (2 us) at every corner it names.

| bench | form | corners | runs | simulated | core-minutes |
|---|---|---|---|---|---|
| conv (gain, iq_mismatch, iq_phase) | conv | tt, ss_hot, ss_cold, ff_hot, ff_cold | 5 | 12.5 us | 44.1 |
| conv_tempco (gain_tempco) | conv | ss_hot | 1 | 2.5 us | 8.8 |
| iip3 | conv | tt | 1 | 4.2 us | 14.8 |
| startup, short form and reference (startup, startup_short) | short | tt, ss_hot, ss_cold, ff_hot, ff_cold | 10 | 37.5 us | 11.7 |
| startup_tempco, short form and reference | short | ss_cold, ff_cold | 4 | 15 us | 4.7 |
| total | | | | | 84.0 |

## Cuts

The architecture tries two cuts in order while the transients are over their limit, and drops no
corner of a locked row. The first is a conv record of 2.0 us fitted from 0.8 us, which needs the
fit-against-DFT test to pass at that window first. It brings the transients to 73.5 core-minutes.

The second is fewer fingers. For the transients to fit after the first cut, the cost of every time
point must fall to 89 % of the measured one, which puts the conv form at 187.4 core-seconds per
microsecond or less. The rate at a lower finger count must be measured on a stand-in at that count.

## Whole CI run

The CI run must end within 60 minutes on 2 cores. The transients spread over both cores, because
signoff runs the corners of a bench side by side. The other parts keep the allowances of the
architecture.

| part | minutes on 2 cores |
|---|---|
| LO-running transients | 42.0 |
| build and pytest | 3.0 |
| primitives (signoff/primitives.toml) | 4.0 |
| DRC, LVS and extraction of the block | 6.0 |
| static benches and 40 mismatch samples | 4.0 |
| faults | 5.0 |
| total | 64.0 |

At the measured rate the CI run takes 64.0 minutes on 2 cores, 4.0 minutes over the hour.

## Limits of this estimate

The extracted block adds the real wiring and the coupling between nets to what the stand-in holds,
and its bias block will replace the ideal IBIAS sinks and the diode stack by devices of its own.
Its cost per microsecond will therefore lie somewhat above the stand-in's. The CPU time of a run on
a shared machine also grows with the load beside it. The closing note of each issue records the CI
time, which replaces this estimate once the block is extracted.

## The block's measured cost

Measured on the schematic of iq_mixer_tia itself in the CI run of commit d7d9d73 on a clean clone,
2 cores (taskset 0,1), 2005 s in all: each corner's run of each LO-running bench, its transient
time read from ngspice's rusage. The rate is the mean over the corners. `make cost` reruns the
benches with `signoff sim` and rewrites the record, src/surfbaseband/sizing/data/block_cost.json.

| bench | corners measured | mean core-s per run | core-s per simulated us | corners in CI | core-min in CI |
|---|---|---|---|---|---|
| conv | 5 | 360.7 | 144.3 | 5 | 30.1 |
| conv_tempco | 1 | 373.3 | 149.3 | 1 | 6.2 |
| startup | 5 | 104.9 | 14.0 | 5 | 8.7 |
| startup_tempco | 2 | 99.2 | 13.2 | 2 | 3.3 |
| total | | | | | 48.3 |

The LO-running benches take 48.3 core-minutes against 66, 24.2 minutes on 2 cores, so no cut is
needed.

### Convergence run

conv at tt at the bench's largest step beside the same run at 10 ps, each attempt held to 0.01 dB
and 0.2 degrees.

| steps (ps) | gain I (dB) | gain Q (dB) | Q lead (deg) | gain difference (dB) | phase difference (deg) | result | run |
|---|---|---|---|---|---|---|---|
| 20 and 10 | 25.7776 and 25.7856 | 25.7735 and 25.7845 | 90.006 and 89.999 | 0.0110 | 0.007 | does not hold | benches/conv.sp and the netlist of commit 119f6d0 at tt, straight in ngspice with code 2, the two runs side by side |
| 19 and 10 | 25.7798 and 25.7856 | 25.7794 and 25.7845 | 89.981 and 89.999 | 0.0059 | 0.018 | holds | benches/conv.sp and the netlist of commit 943f10a at tt, straight in ngspice with code 2, the 19 ps and 10 ps runs side by side |

The bench runs at the 19 ps step of the last attempt, which holds.
