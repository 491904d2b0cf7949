Design review findings
======================

The block iq_mixer_tia is a quadrature passive mixer with a transimpedance baseband amplifier,
built on the SKY130 low-threshold devices at 1.2 V. The design review of the first plan found
seven ways in which that plan would fail, and the architecture carries the fix for each. The
table below keeps every finding with its fix and with what covers it in the project.

The primitive library is built and signed off: guard_ring, switch_quad (wired by the project's
router), diff_pair and mirror in NMOS and PMOS, the interleaved res_xhigh_po arrays, the MiM arrays
with the Cf trim set and the native device pass DRC, LVS and their characterisation rows in
signoff. The baseband amplifier and one path's feedback network exist at schematic level, written
from the sizing, and their benches judge the amplifier at the five corners on the schematic.
The bias, the block netlist, the block's testbenches (ac, conv, noise, idd, startup, iip3) and the
temperature filter do not exist yet. Each row names what covers it today or the step of the
architecture's Order of work in which its cover is planned, and signoff/pending lists every part
that is still missing.

Findings
--------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The card gives res_xhigh_po about -2.5e-3/K, and together with the R and MiM tolerances
       the Rf Cf product spans 2.3:1 over -40 to 85 C. The bandwidth window of 0.7 to 1.4 MHz is
       only 2:1. ngspice 45 drops that coefficient, so simulation shows only 1.71:1.
     - high
     - A binary Cf trim on TRIM0 to TRIM2, with the code found per die at test and kept over
       temperature. The sizing code centres the pole over the R and C corners. A study outside
       CI scales Rf by the card's coefficient and reports the band silicon would show.
     - Covered on the schematic; the extracted netlist follows in step 11. The ac bench finds
       the code at 27 C and gives 0.956 to 1.034 MHz at the five corners (row bandwidth), and
       ac_tempco, on the netlist filtered by the card's coefficient with the 27 C code held, 0.813
       MHz at ff_cold to 1.193 MHz at ss_hot against 0.7 to 1.4 MHz (row bandwidth_tempco), from
       ``signoff sim ... ac`` and ``ac_tempco`` and in CI.
   * - 2
     - With Rf = 10 kohm straight on the mixer the noise gain is about 83. Holding a 1 MHz pole
       within 10 % then needs about 0.6 GHz of GBW into 16 pF, and at 300 uA the pole lands at
       0.2 to 0.55 MHz.
     - high
     - The OTA load is kept light with a large Rf, a small Cf and a series R_in. The sizing code
       keeps the loop gain at the pole at 3 or more at every corner and Rf/R_in near 45. The
       noise of R_in is printed in the input_noise row.
     - Partly covered on the schematic. The amplifier's ac bench (ota_ac) gives a closed-loop
       bandwidth of 0.981 to 0.994 of 1/(2 pi Rf Cf) at the five corners with Rf/R_in = 35
       (rows ota_bandwidth_ratio and ota_bandwidth_ratio_corners, ``make crossings``, commit
       54024b9). The acceptance of the block's hand bandwidth (step 7) and the input_noise row
       (step 7) are still to come.
   * - 3
     - A constant-gm reference on xhigh_po draws 1.6 to 2.6 times its tt current at the hot,
       low-R corners. Two OTAs of 300 uA at tt would then draw 0.96 to 1.56 mA against the
       800 uA limit.
     - high
     - The sizing code computes the reference's corner ratio first and sets the tt total to
       800 uA divided by it (about 450 uA). The bias type is chosen for the smallest ratio.
     - Covered on the schematic. The reference is VGS over one res_xhigh_po unit (hand ratio
       0.74 to 1.37 over the corners and crossings, doc/bias.md). The idd bench on
       iq_mixer_tia gives 386 to 597 uA at the five corners (row supply_current, 596.7 uA at
       ss_hot), and idd_tempco, with the card's coefficient applied by the netlist filter,
       709.9 uA at ss_hot and 559.0 uA at ff_hot (row supply_current_tempco), from ``signoff
       sim ... idd`` and ``idd_tempco`` on the schematic; the baseband cell's idd_baseband gives
       595.1 uA at ss_hot. The layout's rows wait for step 10.
   * - 4
     - At 1.14 V and -40 C an NMOS input pair needs VCM of at least 0.62 V, which puts
       VG = VCM + VTH above VDD. A PMOS pair needs VCM of at most 0.32 V.
     - medium
     - A PMOS input pair with VCM between 0.2 and 0.3 V and VG near 0.85 V. The sizing code
       derives VCM from the headroom inequalities at ss_cold and at the skewed crossings.
     - Covered at the five corners. The bias sets VCM from 0.213 V (ss_cold) to 0.530 V
       (ff_hot) and VG from 0.91 to 1.07 V, and every device of the bias and both amplifiers
       keeps at least 50.3 mV of VDS - VDSAT (bench bias_op, rows bias_saturation and
       bias_vg_room). The crossings sf_cold, sf_hot, fs_cold, fs_hot and ss_cold_low_rc miss
       the margin (``make crossings``, doc/bias.md), listed as
       ``unbuilt:case:headroom_window``.
   * - 5
     - At EN rising, VG must recharge four 10 pF LO coupling caps (38 pC) from a replica of a few
       microamps, which takes 7 to 16 us. The 2 x 100 pF RF coupling settles through Rf in 2 to
       4 us, so the 5 us startup row fails.
     - high
     - The testbenches couple 2 pF on each LO pin and 10 pF on each RF pin. VG and VCM are driven
       by followers with a start-up boost of at least 50 uA for at most 1 us, or held by a
       sub-uA keeper in power-down. The mixer and TIA inputs are precharged to VCM. The sizing
       code keeps a start-up charge table for every node that must move.
     - Covered for the baseband cell. A one shot after EN rises starts the reference through a
       native device, opens the tails of the VG and VCM buffers (at least 70 uA at the five
       corners, row bias_boost_vg and bias_boost_vcm, for at most 0.78 us, row
       bias_boost_time) and holds the amplifiers' inputs at VCM. With VG loaded by four 33 kohm
       and 2 pF branches, the slowest of five starts settles in 1.65 us at ss_cold (row
       bias_start). The block's startup row with the LO running is step 8.
   * - 6
     - The static .ac and .noise testbenches see the source through the 100 pF coupling, a
       high-pass near 26 MHz, so no -3 dB point exists and the 1/f fit is set by the cap. With
       LOIP at VDD the on-switch overdrive is only VDD - VCM.
     - high
     - The ac and noise testbenches couple the source through 1 F ideal caps. On-gates sit at
       v(VG) + VDD/2 and off-gates at v(VG) - VDD/2, read from a first .op. The bandwidth
       measurement refuses a response whose 10 kHz and 30 kHz gains differ by more than 0.1 dB.
     - Covered. benches/ac.sp, benches/noise.sp and benches/mismatch.sp couple the source
       through 1 F and set the LO pins at v(VG) +- VDD/2 from a first .op; the post refuses a
       response whose 10 and 30 kHz gains differ by more than 0.1 dB (tests/test_block_ac.py,
       0.112 dB just past and 0.086 dB just inside) and one with no -3 dB point in the sweep.
       The static gain at 10 kHz is 30.43 dB at tt against 30.85 dB by hand, Rf / (R_in + Ron +
       50 ohm) from the sizing (the same test, within 1 dB); the acceptance of the hand pole
       gives 0.990 at tt (rows hand_bandwidth and hand_bandwidth_q).
   * - 7
     - CI must end within 60 minutes. The first plan allowed 100 minutes on 2 cores, and at
       120 s per conv run the transients alone came to 137 core-minutes.
     - high
     - CI runs within 60 minutes on 2 cores. The lock keeps tt and four extremes, and the skewed
       crossings run outside CI. A conv run on the extracted block may take at most 60 s on one
       core, and startup runs 6.5 us. The IIP3 level check is a pytest on the schematic,
       rf_unit_half_width is caught at tt, and the top-level layout is split over several issues.
     - Partly covered. .ci/run runs pytest and both signoff configurations and prints the
       elapsed time, and the closing note of each issue gives the CI time and signoff's seconds
       per check. The conv budget is first measured in step 8.

Second review of the plan
-------------------------

A second reading of the plan found five more cases, numbered 8 to 12 here and 1 to 5 in the review
itself. Each was then checked with the shortest run that shows it, or by reading signoff's own
code, and the result is in the Check column. Where a case concerns a part that is not built yet,
its rule is written into the block's description (the block guide in the doc folder) and the case
stands in signoff/pending as ``unbuilt:case:NAME``.

.. list-table::
   :header-rows: 1
   :widths: 4 26 26 24 20

   * - #
     - Failing case
     - Check
     - Rule
     - Status
   * - 8
     - ngspice drops the -2.5e-3/K of res_xhigh_po, so at ff_hot a bias reference that reads
       780 uA in simulation draws about 910 uA (V/R) or 1070 uA (constant gm) on silicon,
       against the 800 uA limit. The resistor is 0.87 of its simulated value at 85 C with low R.
     - Holds. One sky130_fd_pr__res_xhigh_po_0p35 unit of L = 20 um gave 147.29 kohm at -40 C,
       147.29 kohm at 27 C and 147.28 kohm at 85 C at tt (``ngspice -b`` on the deck
       tests/cases/xhigh_po_tempco.sp).
     - A netlist filter scales the length of every res_xhigh_po instance, the bias resistor and
       R_in included, by the card's f(T). The rows supply_current_tempco, startup_tempco,
       gain_tempco and bandwidth_tempco judge the filtered extracted netlist with the
       specification's limits, and the bias is sized from the filtered ratio.
     - Partly covered. The filter (surfbaseband.sizing.tempco.filter_netlist) is tested on one
       unit against the card's f(T) at 85 C and -40 C at 1700, 2000 and 2300 ohm/sq, and with f
       forced to 1.2 (tests/test_tempco.py). idd_tempco runs the idd deck on the filtered
       netlist of iq_mixer_tia in CI at ss_hot and ff_hot (709.9 and 559.0 uA, row
       supply_current_tempco, met on the schematic), and bias_op_tempco the bias_op deck on the
       filtered baseband cell. The bandwidth, gain and start-up tempco rows wait for their
       benches (steps 7 and 8).
   * - 9
     - Each bench searched its own trim code at its own temperature, but a die keeps one code.
       A die trimmed to 0.75 MHz at 27 C falls to 0.64 MHz at -40 C, and the bench at -40 C hid
       that by picking less Cf.
     - Holds by calculation: with the card's coefficient at 2300 ohm/sq, Rf at -40 C is 1.188
       times its 27 C value, and 0.75 / 1.188 = 0.63 MHz.
     - The code is the one whose bandwidth lies nearest 0.99 MHz at 27 C with the corner's
       process, R and C, found by an .ac search at 27 C and kept at the corner's temperature. The
       code must give 0.83 to 1.22 MHz at 27 C.
     - Covered on the schematic. The ac bench searches the code at 27 C with the corner's
       process, R and C and holds it at the corner's temperature: 0.956 to 1.034 MHz at the five
       corners, codes 2, 7, 0, 7 and 0 (row bandwidth). ac_tempco finds the code on the netlist
       filtered for 27 C and holds it on the netlist filtered for the corner: 0.813 MHz at
       ff_cold to 1.193 MHz at ss_hot with the same codes (row bandwidth_tempco, in CI). The
       sizing study's hand figures stay in doc/sizing.md.
   * - 10
     - No row checks the sign of Q against I, so a swapped LO or output pair inverts the
       spectrum while every magnitude row and LVS pass.
     - Holds by reading: every locked row is a magnitude, and LVS compares the layout with a
       netlist written from the same description.
     - BBxP - BBxN has the sign of RFP - RFN while LOxP is high. The project row iq_phase
       requires Q to lead I by 85 to 95 degrees for a tone 200 kHz above the LO, at every
       corner.
     - Not built yet (conv bench, step 8). The row iq_phase is written and pending, and
       ``unbuilt:case:q_sign`` (a test with the Q outputs swapped) is listed.
   * - 11
     - The start-up final value was the mean from 6.0 to 6.5 us. A tail that is 4 % off at
       5.2 us and decays with 5 us is still 3.2 % off there, so the bench reads 0.8 % and passes
       while the output needs about 11.9 us after EN.
     - Holds by calculation: 4 % x exp(-0.8 / 5) = 3.4 % and 4 % x exp(-1.3 / 5) = 3.1 %, and
       the 1 % crossing lies 5 ln 4 = 6.9 us after 5.2 us.
     - The final values come from a reference run with EN high from the start and the same
       stimuli and trim code. Both runs are averaged over one LO period at each point.
     - Not built yet (startup bench, step 8); ``unbuilt:case:startup_final`` (a test on a
       synthetic slow tail) is listed.
   * - 12
     - The mismatch row was said to need 40 samples at each of five corners, 200 conv runs and
       about 100 minutes on 2 cores.
     - Wrong in its count. signoff runs a row's samples at the typical corner alone when the row
       names no corners (its spec check picks the corner whose process, R and C are typical).
       The budget concern stands, because 40 conv transients on the extracted block would still
       take far more than the hour.
     - The locked row now uses the static two-state .ac at 200 kHz (mismatch.iq_gain_db), and
       the conv transient judges the systematic mismatch at every corner.
     - Covered on the schematic. benches/mismatch.sp runs the two static states at 200 kHz on
       40 fixed-seed samples at tt only: mean and 3 sigma -0.152 to +0.146 dB (sigma 0.049 dB;
       row iq_mismatch_3sigma), about 20 s on all cores in ``signoff sim ... mismatch``.

Later reviews of the plan
-------------------------

The plan carries more findings (numbers 13 to 25 of its review), each with its fix. Those that
concern the amplifier are now covered on the schematic by its benches (ota_op, ota_ac and
ota_loop in signoff/surfbaseband.toml) and by ``make crossings``, which writes doc/amplifier.md.
The others concern parts of the block that are not built yet.

.. list-table::
   :header-rows: 1
   :widths: 4 44 12 40

   * - #
     - Failing case
     - Severity
     - Planned cover
   * - 13
     - A conv transient on a transistor-level stand-in costs about 234 s per simulated us, so 40
       conv samples cannot fit the hour.
     - high
     - Stand-in timing in the sizing step (step 4), ``make crosscheck`` (step 13).
   * - 14
     - A ``_tempco`` bench that searches its trim code on the netlist filtered for the corner's
       temperature hides the drift.
     - medium
     - A test that forces f = 1.2 and expects the same code and 1/1.2 of the bandwidth:
       tests/test_block_ac.py::test_trim_code_is_kept_per_die_and_the_bandwidth_falls_with_the_resistors
       (code 2 kept at tt, 0.8630 against 1.0343 MHz, a ratio of 0.834 against 1/1.2 = 0.833),
       and the ac_tempco bench, which never searches on the filtered netlist.
   * - 15
     - The temperature factors used 2000 ohm/sq at corners that use 2300 or 1700 ohm/sq.
     - low
     - Filter tests at 1700, 2000 and 2300 ohm/sq (step 6, tests/test_tempco.py).
   * - 16
     - The single-pole 200 MHz OTA stand-in gave 0.875 MHz, 12.6 % below the hand pole.
     - high
     - Covered on the schematic. The amplifier's ac bench compares the closed-loop -3 dB point
       with 1/(2 pi Rf Cf) of the same network, measured in the deck, and gives 0.984 at tt
       (row ota_bandwidth_ratio, limit 0.92 to 1.08). Its measurement is tested against the
       hand pole of an ideal network within 1 % (tests/test_measure_ota.py). The hand loop of
       the sizing report gives 0.874 MHz for the plan's stand-in, where 0.875 MHz was measured.
   * - 17
     - The kit's res_xhigh_po body has no thermal noise in .noise.
     - high
     - tests/test_noise_bench.py: one 10 kohm unit (9998 ohm by the kit at tt) gives
       12.874 nV/rtHz after the replacement, against 1.746 nV/rtHz for the kit's own unit;
       the noise bench (flicker_corner 16.9 to 22.9 kHz at the five corners, in CI) replaces
       every res_xhigh_po instance so.
   * - 18
     - One short R_in unit gives about 0.8 dB of 3 sigma I/Q gain difference.
     - high
     - The sizing test of the mismatch budget (step 4; 0.119 dB at 3 sigma by hand) and the
       iq_mismatch_3sigma row on the schematic (mean and 3 sigma -0.152 to +0.146 dB).
   * - 19
     - The CI budget undercounted the transients.
     - high
     - The CI time in each closing note and the sizing step's timing (step 4).
   * - 20
     - A small input pair leaves the feedback factor near 0.9, so the loop crosses over near
       the full GBW.
     - high
     - Covered on the schematic, not yet with the extracted load. C_in is 8 pF of MiM at each
       input, so the feedback factor above the pole is about 0.06, and the differential loop
       crosses over at 22 to 35 MHz with 64.7 to 81.1 degrees at the five corners (row
       ota_dm_phase_margin; tests/test_sizing_design.py checks the factor by hand). The
       extracted load waits for the amplifier's layout (step 9).
   * - 21
     - A start-up short form held to 5 us lets a block that needs 5.2 us at 915 MHz pass.
     - medium
     - The startup_short row (written, pending; step 8) and ``make crosscheck`` (step 13).
   * - 22
     - With VCM = VDD - VSG(pair) - Vdsat(tail) - 0.1 V, VG exceeds VDD - 0.15 V at fs_hot, and
       the follower allows VCM of at most 0.341 V while the pair's drain wants 0.448 V.
     - high
     - VCM is the lower of the pair's level and VDD - 0.15 V - VGS(switch replica). The
       amplifier's benches set VCM so from replicas, and ``make crossings`` runs them at the
       skewed corners. At the five corners every device keeps at least 76 mV of VDS - VDSAT
       (row ota_saturation). At fs_hot and fs_cold the CMFB's reference devices still leave
       saturation (-184 and -67 mV), listed as ``unbuilt:case:crossing_fs_hot`` and
       ``unbuilt:case:crossing_fs_cold``. The bias now takes VCM as the lower of the two
       replica levels through a buffer with two inputs, and bias_op holds every device to
       50.3 mV or more at the five corners. At fs_hot the bias still leaves -100 mV
       (``make crossings``, doc/bias.md).
   * - 23
     - A loop gain of 10 at 1 MHz leaves the bandwidth 0.88 or 1.13 of 1/(2 pi Rf Cf), and about
       16 at the -3 dB frequency is needed for the 10 % acceptance.
     - high
     - Covered on the schematic. The judged figure is the .ac ratio (0.984 at tt against 0.92 to
       1.08, 0.981 to 0.994 over the corners against 0.9 to 1.1). The loop gain at the -3 dB
       frequency is printed (stretch row ota_loop_f3db): 13.5 to 17.7 at the five corners, so
       the design floor of 16 is missed at ss_cold and ss_hot (``unbuilt:case:loop_gain_floor``)
       while the ratio holds.
   * - 24
     - The CI lines summed to 62 minutes, and a short form at the 20 ps step would cost as much
       per microsecond as the 915 MHz form.
     - medium
     - doc/budget.md, written from the stand-in re-timed on the generated amplifier with the
       short form at a 200 ps step and KLU (``python3 -m surfbaseband.sizing.standin time`` at
       commit e081b19): 209 core-s/us for conv and 17 for the short form, 84.0 core-minutes of
       LO-running transients against 66, 73.5 after the first cut. Still over, listed as
       ``unbuilt:case:ci_budget``.
   * - 25
     - The cost model's parts disagree: the fit through two timings gives 49 core-s/us for all
       but the fingers, while the resistors alone should cost more.
     - low
     - The stand-in re-timed with the amplifier's own netlist and every finger expanded: 350
       MOSFET fingers, 45 res_xhigh_po units and 170 MiM units at 209 core-s/us (doc/budget.md,
       the same run). KLU gave no gain in that single run. The block's own timing replaces it in
       step 8.


Review of the amplifier at schematic level
------------------------------------------

One reviewer who had no part in the amplifier read the specification, the plan and the amplifier
as first committed (commit 8bc2af7, C_in of 8 pF, a fixed load biased through a replica of the
pair with its gates on VCM, one Miller capacitor a side, the source anchored to VCM through
130 ohm), and ran its benches and variants of them in ngspice 45 at the worst corners. Each case
below gives the reviewer's numbers, what was changed and what the benches show now. The figures of
"Now" come from ``make crossings`` at commit 8695ec6 and from ``signoff sim
signoff/surfbaseband.toml ota_op --schematic --samples 40``.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Now
   * - 26
     - Under mismatch the output common mode spread with a sigma of 57 mV at tt (200 samples,
       -184 to +149 mV), and 16 of 200 samples left less than 50 mV of VDS - VDSAT. The CMFB
       steered 0.13 of the load with about 16 uS, and its 2/0.5 um inputs added 10.9 mV of
       offset.
     - high
     - The CMFB's inputs are 4/1 um and its tails carry 0.8 of a unit, so it steers about a
       quarter of the load. Cross-coupled Miller capacitors give the common-mode loop CC + 2 CX
       against CC for the differential loop, which keeps the stronger CMFB stable.
     - Improved, still missing. Sigma 29 mV over 40 samples at tt, least margin 25.5 mV with 6
       of 40 below 50 mV; the sampled rows ota_output_cm_mismatch and ota_saturation_mismatch
       are written and pending. The common-mode phase margin is 68.9 to 75.1 degrees.
   * - 27
     - With the block's AC-coupled RF pins the inputs take their common mode from the outputs,
       and a 20 mV move of the input common mode moved the output common mode by 15.3 mV in the
       same sense. A second stable state with the outputs at VDD existed at every corner, the
       .op of a coupled bench found it at ss_cold, and 33 of 96 mismatch samples ended in it.
     - high
     - The replica's two halves take their gates from INP and INN, so the fixed load follows the
       input common mode as the tail does. A PMOS source of 0.1 of a unit into each first-stage
       output makes the state with the inputs at VDD unstable. The benches couple the source
       through 1 F, as the block's RF pins are coupled.
     - Covered on the schematic. The coupled benches reach the working state at the five corners
       and the seven crossings, and none of 40 mismatch samples latches.
   * - 28
     - Start-up from EN with the inputs precharged to VCM took 19.2 us at tt and 44.1 us at
       ss_cold to bring the output common mode within 1 %, against the 5 us row, because the
       true input common mode is not VCM. A C_in of 0.8 pF shortened it to 11.1 us.
     - high
     - Not fixed in this step. The input common mode now follows the outputs without the
       positive loop of case 27, which removes the slow drift the reviewer saw; the start-up
       bench belongs to the bias (step 6) and must rerun this case.
     - Covered by bias_start. With the inputs held at VCM during the start-up one shot and at
       VSS while EN is low, the output common mode of both amplifiers settles within 1.65 us
       of EN at the five corners.
   * - 29
     - The benches hold IBIAS at the tt value, while the bias ratio runs from 0.71 to 1.43. At
       ss_hot with a ratio of 1.408 the output common mode read -22.6 mV and the least margin
       32.9 mV, at the CMFB's sense device.
     - high
     - The amplifier was rerun with IBIAS at 7.1 and 14.3 uA at the five corners (``signoff sim
       ... ota_loop --at ibias=7.1u,14.3u``): the phase margins stay at 59.8 degrees or more.
       The benches take the real ratio once the bias exists (step 6).
     - Covered at the five corners by bias_op, which runs both amplifiers from the bias
       (tails 47.5 to 66.8 uA): least margin 59.9 mV and output common mode -11.5 mV at ss_hot.
       The mismatch rows still use the unit IBIAS, listed as
       ``unbuilt:case:amplifier_bias_ratio``.
   * - 30
     - The testbench's VCM model measures the switch replica with its source at 0 V, while VG
       is VCM plus the replica's VGS with its source at VCM. With the body effect the switch's
       bound falls by 28 to 41 mV, and the least margin at ss_hot to 40.5 mV.
     - medium
     - Not changed in the amplifier's benches, whose VCM stands in for the bias block. The bias
       block sets VCM from a replica with its source at VCM (step 6).
     - Covered. The bias's switch replicas sit with their source at the level they set and
       their body at VSS, and bias_op reads VCM 0.378 V at tt against 0.422 V from the
       amplifier benches' model.
   * - 31
     - Each amplifier had 64 fingers with its dummies, 128 of the block's 240.
     - medium
     - The current sources and the pair use 40 um and 45 um fingers: 50 fingers each with the
       dummies of five rows.
     - The block counts 246 against 240 since the trim switches became one finger each (258
       before), with a bias of 68 fingers; the count of the expanded block netlist plus the
       rows' dummies equals the sizing's (tests/test_block_top.py, ``unbuilt:case:device_budget``).
   * - 32
     - With 20 to 100 fF of wiring on the amplifier's nodes the least phase margin fell to 57.9
       degrees (common mode, ff_hot).
     - low
     - The common-mode loop now has 68.9 degrees or more before wiring. The differential loop's
       61.1 degrees at ff_hot is thin.
     - Open until the extracted amplifier (step 9), listed as ``unbuilt:case:wiring_margin``.

The reviewer also checked, and found holding: the flicker corner of 17.1 to 19.5 kHz and the white
floor of 20.8 to 25.7 nV/rtHz with linear stand-ins for the resistor bodies at the five corners,
C_in adding 1 % of noise at 500 kHz, and the Tian loop breaking, which is exact for this break
and for the symmetric nominal circuit.


Review of the bias at schematic level
-------------------------------------

One reviewer who had no part in the bias read the requirements and the plan, ran its own decks on
the committed bias (commit 371d99a) and on a later working copy, and reported eight findings. The
bias was then changed as below, and every bench named in the last column was rerun on the schematic.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 33
     - The boost stayed under 50 uA at every corner, and the one shot lasted up to 4.8 us after
       EN at ss_cold, because it was timed from PB, which carries no current before the
       reference runs, and the reference started slowly.
     - high
     - The reference now starts through a native device into D1 within about 50 ns, so the one
       shot (18 um MiM from PB) ends 0.16 to 0.82 us after EN. The VG follower has a boost
       output device and the VCM buffer a wider tail switch.
     - Rows bias_boost_vg (72 uA at ss_hot), bias_boost_vcm (70 uA at ss_cold) and
       bias_boost_time (0.78 us at ss_cold), bench bias_boost.
   * - 34
     - bias_start took 5.5 to 11.3 us. At ss_cold the native start pulled only 0.44 uA, and D1
       charged its 3.6 pF at 0.12 V/us.
     - high
     - The native start drives D1 while the one shot runs, and the amplifiers' inputs are held
       at VCM during the one shot and at VSS while EN is low.
     - Row bias_start, 1.65 us at ss_cold for the slowest of five starts.
   * - 35
     - The reference loop had 29 degrees of phase margin at the cold corners, 19 degrees with
       one 36 um MiM on D1.
     - medium
     - The sense device is 2.5/1 um instead of 10/1 um and the PG devices 5/0.5 um instead of
       10/1 um, which move the poles at the resistor node and at PG above the crossover. The
       break at the inverting device's gate now gives 64 to 73 degrees at the five corners and
       the four skewed crossings.
     - A loop break outside CI (doc/bias.md), listed as ``unbuilt:case:bias_stability``.
   * - 36
     - A zero-current state was reachable with EN high: holding D1 at a rail for 200 ns after
       the one shot left the reference off, at ss_cold even in the later copy.
     - medium
     - A second native device from PG to the resistor node, gated by VSS and in series with an
       LVT switch on EN, stays armed while EN is high.
     - Row bias_restart (D1 held at VSS, 0.3 V and VDD for 200 ns; 1.6 % at ss_cold).
   * - 37
     - With the card's coefficient applied at ss_hot, the least VDS - VDSAT was 35.2 mV at an
       amplifier's CMFB device, which the unfiltered bias_op hides.
     - medium
     - bias_op_tempco runs bias_op on the filtered netlist at the four extreme corners. It gave
       24.1 mV at ss_hot until the amplifier's CMFB diodes and steered loads were widened from
       2/0.5 um to 4/0.5 um, which lowers the sense pair's drain; with the 8/1 um diodes of
       commit e9f2a03 the least is 71.4 mV, at ss_cold.
     - Row bias_saturation_tempco (met on the schematic, 71.4 mV at ss_cold).
   * - 38
     - Under mismatch the output common mode spread -75 to +52 mV over 10 samples and the least
       margin fell to 28.5 mV at ss_cold. The VCM buffer sat up to 38 mV below the lower level
       where the two levels meet.
     - medium
     - The CMFB is the amplifier's, and is not changed here. Rows on 40 samples at tt now
       judge the bias with its load.
     - Rows bias_output_cm_mismatch (3 sigma -98 to +81 mV, pending), bias_saturation_mismatch
       (least 61.2 mV) and bias_vg_room_mismatch (least 0.169 V), on 40 samples whose enabled
       state is read at the end of a power-up, because a plain .op voided one to eleven samples
       on the resistor bodies' spurious point.
   * - 39
     - The off current was 1.1 uA at ff_hot, partly through the VCM boost switches, one of
       which EN low turned on, and later through the start path.
     - low
     - The boosts are switched by the one shot's inverse, which is high while EN is low, and
       the VCM boost keeps a second switch on EN. The start path's switches are NMOS on EN.
     - Row baseband_powerdown (stretch), 1.20 uA at ff_hot, listed as
       ``unbuilt:case:powerdown_leakage``.
   * - 40
     - A later working copy took the start row's figure from the plain start only, while the
       row spoke of the worst of five.
     - high
     - settle_us is again the slowest of the five starts.
     - Row bias_start, tests/test_measure_bias.py.

The reviewer also checked, and found holding on the committed bias: the native start device's
leakage after start (about 1 pA), EN low pulses of 2 to 200 ns, supply ramps of 1 to 100 us and
dips to 0 V with EN high, a 50 mV supply step at three corners, the output impedance of VCM and VG
(23 to 30 kohm at 1 kHz), and the supply current with the card's coefficient. These were not
rerun on the changed bias.

The amplifier's common mode under mismatch
-------------------------------------------

This case came from the amplifier's own mismatch rows, not from a reviewer. No design change
reached the block, so no review of a changed architecture was held; the attempts below stay in
doc/cm_study.md, where `make cm-study` reruns them.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 41
     - Over 40 fixed-seed samples at tt the output common mode spans mean - 3 sigma -94.1 mV
       against 20 mV (sigma 27.4 mV), the least VDS - VDSAT falls to 26.4 mV in 6 samples, and
       the baseband cell spreads -98 to +81 mV at 3 sigma. By hand (doc/amplifier.md) the fixed
       load's path and the CMFB diode give 1.2 uA of common current error, against a G of
       45 uS from the output common mode into the steered load: 27.0 mV of sigma. With the
       amplifier's sizes of commit e9f2a03 these are -70.4 mV (sigma 20.6 mV), 78.6 mV and
       -84 to +63 mV, and 1.06 uA against 54 uS by hand: 19.9 mV.
     - high
     - Not found in this amplifier. A CMFB that sets the whole load and takes its diode current
       as I_S - k I_R (so that the CMFB tails' errors cancel) gives 2.2 to 5.0 mV of sigma, but a
       G of 200 uS or more, which takes the common-mode loop beyond the output pole. A lag that
       keeps the high G at DC needs about 3 Mohm at 0.5 pF for 60 degrees; the NMOS triode that
       stood in for it moved the margin from 18 to 78 degrees over the corners and left the
       output common mode at 20 mV after 5 us at ss_cold, and a larger CX loads the differential
       loop to 47.9 degrees. Even the ideal 10 Mohm lag, shorted while PRE is high, gave 67 to 72
       degrees but a start of 2.1 to 5.7 us against 2 us; an ideal 3 Mohm lag gave 61.6 to
       66.3 degrees and a start of 1.0 to 2.18 us (ss_cold), and 1 Mohm a start within 1.34 us
       but 46.5 to 52.6 degrees, so even an ideal resistor leaves no value that meets both at
       every corner, before a real one's spread over the corners. The routes left are a CMFB on the
       second stage with the first stage's common mode set locally, or a lag resistor that holds
       over the corners with a precharge from the settled bias; either changes the amplifier's
       architecture and needs its own review.
     - Rows ota_output_cm_mismatch, ota_saturation_mismatch and bias_output_cm_mismatch,
       pending with their out_of_reach records; the hand model's test
       (tests/test_ota_benches.py::test_planted_current_moves_the_common_mode_by_di_over_2g,
       11.75 mV against 11.07 mV by hand for 1 uA) and tests/test_cm_mismatch.py.
   * - 51
     - Mismatch pushes an output out of its room at the slow corners: -1.40 to +1.22 dB.
     - high
     - Second stage 144 um, fixed load centred, CX 110 fF; source stepping and an input check
       decide every sample.
     - Rows iq_mismatch_3sigma_slow, iq_mismatch_3sigma_tempco; tests/test_block_ac.py.

Review of a start-up precharge plan
-----------------------------------

The start-up bench showed that the block does not settle within 5.5 us at tt, ss_hot and ff_hot.
The amplifiers' inputs are held at VCM while the one shot runs, and they must then drift to the
output common mode, which settles 6 to 9 mV below VCM, through Rf into C_in and the RF coupling
(about 5.8 us). A plan replaced the four VCM hold switches by four switches that join each input
to the output its Rf comes from while PRE is high. One reviewer who had no part in it read the
requirements and the plan, built the change on copies of the netlists and ran the benches at the
corners. It reported the three faults below, so the plan was not taken and the block keeps the
VCM hold. The cause given here was later found to be wrong (case 45).

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 42
     - The plan still missed at ss_hot (5.07 us against 4.76) and left 0.04 us at ff_hot; with
       the outputs held at VDD until EN it did not settle at ff_hot. Without the hold's load,
       VCM overshot to 0.8 V (tt) and 0.98 V (ff_hot) while PRE was high and stepped after it,
       so the inputs were left 33 to 125 mV from the output common mode.
     - high
     - Not taken. A precharge must last until the bias has settled, and VCM must keep a load
       while it starts.
     - The reviewer's runs of startup.sp on the changed netlists; case 45.
   * - 43
     - With the inputs joined to the outputs, each amplifier runs in unity feedback through the
       switches' Ron into C_in: its differential margin fell to 0.75 deg at ff_cold (3.0 to 14.5
       deg elsewhere), and a 5 uA kick rang at 37 to 50 MHz for longer than PRE lasts.
     - high
     - Not taken. Any precharge path must keep the loop's high-frequency feedback capacitive.
     - ota_loop.sp with the switches closed at the five corners (the reviewer's runs).
   * - 44
     - The differential outputs still moved at 5.5 us at the hot corners (out_q about 1 % off
       from 4 us on), the same drift as case 42.
     - medium
     - As case 42.
     - The same runs.

The reviewer also found holding: the other corners of the plan (tt 1.46 us, ss_cold 1.64 us,
ff_cold 0.79 us), restarts after EN pulses of 100 to 300 ns, bias_start within 2 us at the five
corners, the off current unchanged to five digits, the normal loop margins within 0.01 deg with
the switches open, and a charge injection of 0.1 mV when PRE falls.

Review of the precharge line
----------------------------

The start-up miss above was put down to a drift of 6 to 9 mV. A run that wrote every node of the
start showed instead that the one shot ended while VCM was still pulled down by the about 55 pF
it held, so at tt the inputs were left 152 mV below their final common mode when PRE fell at
0.46 us (doc/precharge_study.md, vcm_hold), and crept up through Rf for the rest of the record
(case 45). A plan then drove a
precharge line PC from an NMOS follower whose gate copies VGR, at eight times the VG replica's
width and current with a matched sink, held the amplifiers' inputs, the mixer-side nodes and the
outputs on PC while PRE is high, tied PC to VCM otherwise, and removed the VCM buffer's tail boost.
doc/precharge_study.md gives the attempts that led to it. One reviewer who had no part in it read
the requirements and the plan, built it on copies of the netlists and ran the benches at the
corners. Its faults and what was done with each are below. The plan was taken, with the hold
switches on the mixer nodes and outputs inside the bias cell, so that the baseband cell carries
them too.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 45
     - The start-up miss was attributed to a 6 to 9 mV drift of the inputs after a hold on VCM.
       The inputs were in fact left 68 to 277 mV below their final common mode at the five
       corners, because VCM could not charge its load before PRE fell.
     - high
     - The precharge line. startup settles in 0.93 to 1.46 us at the five corners.
     - doc/precharge_study.md (vcm_hold and gate_outputs); row startup on iq_mixer_tia.
   * - 46
     - In the reviewer's build, which held the mixer nodes and outputs only in iq_mixer_tia,
       bias_start on the baseband cell took 3.24 us at ss_cold against 2 us, and bias_boost could
       not read the removed boost switch.
     - high
     - The hold switches sit in the bias cell, so the baseband cell holds them as the block
       does: bias_start 1.44 us at ss_cold. bias_boost reads the follower's drain current
       (153 uA at ss_cold).
     - Rows bias_start and bias_boost_vcm on the baseband cell.
   * - 47
     - PC is not an exact copy of VCM: at ss_cold it ends 27 mV above it, because the follower's
       VDS is VDD - PC against the replica's VGS and the sink gives about 20 uA of its 40 uA.
       When PRE falls, the sink lets go before the follower is off and PC kicks up.
     - medium
     - The offset stays listed. A sink switch on the follower's gate instead of PRE, tried
       here, took bias_start at ss_cold from 1.44 to 1.74 us and startup from 1.45 to 1.46 us,
       because the hold switches already open when PRE falls through PC plus a threshold,
       before the sink's switch does. It was not kept.
     - ``unbuilt:case:precharge_offset``.
   * - 48
     - The follower against the replica has a VGS sigma of about 9.5 mV. A +28 mV offset planted
       in a copy took startup at ss_cold from 1.45 to 3.87 us and startup_tempco from 1.65 to
       3.39 us, still inside 4.76 and 5 us.
     - medium
     - Listed. The start-up bench fails at ss_cold in 3 of 15 mismatch samples (2 more stop on
       the resistor bodies' overflow): the held nodes start at the precharge level, near VCM,
       while a sample's output common mode settles tens of mV away, and the rest comes through
       Rf into C_in, about 5 us.
     - ``unbuilt:case:precharge_mismatch``.
   * - 49
     - In the reviewer's build the new devices' names fell outside the prefixes that bias_op
       leaves out of the saturation margin (sw, st, bo), so bias_saturation read -254.7 mV.
     - low
     - Every new device's name begins with sw or bo: bias_saturation 50.1 mV at ss_cold.
     - Row bias_saturation; tests/test_bias_netlist.py.
   * - 50
     - The block grows from 246 to 259 fingers against 240.
     - low
     - Listed with the budget's miss.
     - ``unbuilt:case:device_budget``.

The reviewer also found holding: startup at the five corners (0.93 to 1.45 us), startup_tempco
1.65 us at ss_cold, a start after an EN pulse of 150 ns that repeats the plain one, the off current
at ff_hot (1.554 uA against 1.711 uA before) and the on current unchanged, the follower's leakage
with EN low (19 nA), VCM within 0.2 mV of its level before, and bias_restart 1.90 % at ss_cold
against 2 %. It did not run bias_start at ff_hot, bias_restart at the other corners or a mismatch
run of the start-up bench.

Findings of the plan covered by the LO-running benches
------------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 94

   * - #
     - Covered by
   * - 5
     - benches/startup.sp (2 pF on each LO pin, 10 pF on each RF pin) on the schematic: 0.93 to
       1.46 us at the five corners with the precharge line (no settling within 5.5 us at tt,
       ss_hot and ff_hot with the VCM hold before it, case 45); bias_start 1.44 us at ss_cold
       on the baseband cell.
   * - 7
     - The CI time in this step's closing note, with every LO-running bench in CI, and the
       block's measured cost in doc/budget.md (``make cost``).
   * - 10
     - Row iq_phase on conv at the five corners (90.00 to 90.08 deg), and
       tests/test_conv_block.py, which swaps BBQP and BBQN in a copy of the netlist: 89.97 deg
       becomes -90.03 deg, outside 85 to 95.
   * - 11
     - tests/test_measure_startup.py::test_final_value_comes_from_the_reference: a tail flat
       within 0.3 % over its last microsecond but 2 % short of the reference's final value fails;
       benches/startup.sp takes its final values from a 2 us reference run with EN high.
   * - 13
     - The block's own conv rate, 144.3 core-s per simulated us at the 19 ps step, the mean of
       the five corners in the CI run of commit d7d9d73 (188.8 at 20 ps in the run of commit
       119f6d0 on a busier machine, doc/budget.md).
   * - 19
     - doc/budget.md's section on the block's measured cost, and the CI time of the closing note.
   * - 21
     - Row startup_short (4.76 us) on the short form; ``make crosscheck`` against the 915 MHz
       form is step 13.
   * - 24
     - The short form at a 200 ps step costs 14.0 core-s per simulated us on the block, and the
       LO-running benches 48.3 core-minutes against 66 in the CI run of commit d7d9d73
       (doc/budget.md).
