# CI budget

The CI run must end within 60 minutes on a machine of 2 cores. Its LO-running transients take most
of that time, so their cost is measured on a transistor-level stand-in of the block, and every
other part keeps the allowance given in the Repository and CI section of the surfbaseband
architecture. At the measured cost the CI run takes 123.2 minutes on 2 cores, so it exceeds the
hour on 2 cores by 63.2 minutes.

This file is generated from src/surfbaseband/sizing/data/standin_cost.json by `python3 -m
surfbaseband.sizing.standin budget`. You rerun the timing with `python3 -m
surfbaseband.sizing.standin time`, whose runs took 5.1 minutes on one core for this record.

## Stand-in

The stand-in is built from the sizes of the sizing code. It holds every device unit of the block as
its own instance: 378 MOSFET units (both switch quads with their dummies, both OTAs with their
CMFB, the bias with its VG and VCM buffers, and the trim switches), 45 res_xhigh_po units and 150
MiM units. Each MOSFET unit carries the drain and source areas that the extraction gives its
fingers. The wiring is estimated as one grounded capacitor on each of the 97 signal nets, from the
extraction of the primitives: 2 fF for each MOSFET terminal, 1 fF for each resistor head and 0.4 fF
for each MiM unit, and 5 fF more on every net that runs between primitives. Coupling between nets
is left out.

Every run uses one ngspice 45 thread at tt and 27 C, with the stimulus of the conv testbench. The
LO is a square wave with 50 ps edges through 2 pF on each pin, the RF tone is 915.2 MHz of 1 mV EMF
through 2 x 50 ohm and 10 pF on each pin, and each output carries 0.5 pF. The CPU time is that of
the ngspice process.

| run | LO | largest step | simulated | time points | wall | CPU | core-s per us |
|---|---|---|---|---|---|---|---|
| set-up | 915 MHz | 40 ps | 0.005 us | 549 | 12.8 s | 12.7 s |  |
| conv | 915 MHz | 40 ps | 0.5 us | 58561 | 258.8 s | 258.8 s | 517.6 |
| start-up short form | 91.5 MHz | 400 ps | 0.5 us | 5819 | 34.8 s | 34.8 s | 69.6 |

The set-up run of 5 ns gives what every run pays once, for reading the kit's models and finding the
operating point (12.7 core-seconds). Beyond it the conv form costs 497.1 core-seconds per simulated
microsecond at 117.1 time points per nanosecond, and the short form 44.5 at 11.6, 11.2 times less.
Each run below is costed as one set-up and its length at its form's rate.

The stand-in drew 368 uA at its operating point, against 531 uA in the sizes, with VCM at 0.445 V,
VG at 1.047 V and the outputs' common mode at 1.198 V at the end of the conv run. The timing was
recorded on 2026-12-22 on a machine of 8 cores under a load average of 1.99.

Note that the outputs sit 754 mV from VCM, so these sizes do not yet bias the stand-in as intended.
The rate should be measured again once they do.

## LO-running transients

Each `_tempco` row has a command bench of its own and adds runs at the corners it names. Each
start-up row runs the short form (5.5 us) and its reference (2 us) at every corner it names.

| bench | form | corners | runs | simulated | core-minutes |
|---|---|---|---|---|---|
| conv (gain, iq_mismatch, iq_phase) | conv | tt, ss_hot, ss_cold, ff_hot, ff_cold | 5 | 12.5 us | 104.6 |
| conv_tempco (gain_tempco) | conv | ss_hot | 1 | 2.5 us | 20.9 |
| iip3 | conv | tt | 1 | 4.2 us | 35.0 |
| startup, short form and reference (startup, startup_short) | short | tt, ss_hot, ss_cold, ff_hot, ff_cold | 10 | 37.5 us | 30.0 |
| startup_tempco, short form and reference | short | ss_cold, ff_cold | 4 | 15 us | 12.0 |
| total | | | | | 202.5 |

## Whole CI run

The transients spread over both cores, because signoff runs the corners of a bench side by side.
The other parts are the allowances of the architecture in minutes on 2 cores, counted here with
both cores busy.

| part | core-minutes | minutes on 2 cores |
|---|---|---|
| LO-running transients | 202.5 | 101.2 |
| build and pytest | 6.0 | 3.0 |
| primitives (signoff/primitives.toml) | 8.0 | 4.0 |
| DRC, LVS and extraction of the block | 12.0 | 6.0 |
| static benches and 40 mismatch samples | 8.0 | 4.0 |
| faults | 10.0 | 5.0 |
| total | 246.5 | 123.2 |

The CI run exceeds the hour on 2 cores by 63.2 minutes. The transients alone take 101.2 minutes,
against the 40 minutes that the architecture allows them.

## Cuts

Each form below shortens the run by the saving shown, taken alone. The last column is the total
after that form and every form above it.

| form | saving on 2 cores | total after it |
|---|---|---|
| conv rows without ff_cold (the plan's first candidate) | 10.5 min | 112.8 min |
| conv rows without ff_hot as well | 10.5 min | 102.3 min |
| iip3 run outside CI by make crosscheck | 17.5 min | 84.8 min |
| conv runs of 2.0 us, fitted from 0.8 us | 12.4 min | 76.5 min |

The forms above do not close the gap together, and 16.5 minutes remain over the hour after all of
them.

The first form holds only where the sizing report shows no conv row at its worst at ff_cold, and
the .ac, noise, idd and start-up benches keep all five corners. Note that the locked rows gain and
iq_mismatch name no corners, and signoff lets a row name fewer corners only where the specification
does, so both conv forms need the specification's consent. The iip3 row is locked too. It is
printed and gates nothing, but signoff fails a row whose bench is missing, so it can leave CI only
as a listed item of signoff/pending. A conv run of 2.0 us keeps the fit window from 0.8 us, and the
fit-against-DFT test must pass at that window first.

## Limits of this estimate

The extracted block holds more nodes than the stand-in, because every finger is its own device and
the nets couple to each other. Its cost per microsecond will therefore lie above the stand-in's.
The time points per nanosecond are set by the LO edges and the OTAs' fast internal nodes. The
stand-in with ideal amplifiers of the Simulation cost section of the surfbaseband architecture took
about 38 per nanosecond, and the transistor-level OTAs raise that to 117. The cost of each time
point grows with the number of MOSFET units, so fewer and larger units lower the rate as well. The
closing note of each issue records the CI time, which replaces this estimate once the block is
extracted.
