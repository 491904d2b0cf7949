Design review findings
======================

The block iq_mixer_tia is a quadrature passive mixer with a transimpedance baseband amplifier,
built on the SKY130 low-threshold devices at 1.2 V. The design review of the first plan found
seven ways in which that plan would fail, and the architecture carries the fix for each. The
table below keeps every finding with its fix and with what covers it in the project.

At present only the primitive library's first cells are built. guard_ring and switch_quad (which
is drawn from mos) pass DRC and LVS in signoff. No sizing code, block netlist, testbench (ac,
conv, noise, idd, startup or iip3) or temperature study exists yet, so none of the findings is
covered by a test today. Each row names the step of the architecture's Order of work in which its
cover is planned.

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
     - Not covered yet. Planned in step 4 (sizing test of the RC spread, ac testbench on the
       schematic) and step 8 (bandwidth row at the five corners on the extracted netlist). The
       temperature study has no step of its own yet.
   * - 2
     - With Rf = 10 kohm straight on the mixer the noise gain is about 83. Holding a 1 MHz pole
       within 10 % then needs about 0.6 GHz of GBW into 16 pF, and at 300 uA the pole lands at
       0.2 to 0.55 MHz.
     - high
     - The OTA load is kept light with a large Rf, a small Cf and a series R_in. The sizing code
       keeps the loop gain at the pole at 3 or more at every corner and Rf/R_in near 45. The
       noise of R_in is printed in the input_noise row.
     - Not covered yet. Planned in step 4 (acceptance test of the hand bandwidth within 10 %,
       sizing test of the loop gain) and step 8 (input_noise row).
   * - 3
     - A constant-gm reference on xhigh_po draws 1.6 to 2.6 times its tt current at the hot,
       low-R corners. Two OTAs of 300 uA at tt would then draw 0.96 to 1.56 mA against the
       800 uA limit.
     - high
     - The sizing code computes the reference's corner ratio first and sets the tt total to
       800 uA divided by it (about 450 uA). The bias type is chosen for the smallest ratio.
     - Not covered yet. Planned in step 4 (sizing test of the corner ratio, idd testbench),
       step 6 (bias drawn) and step 8 (supply_current row at ff_hot).
   * - 4
     - At 1.14 V and -40 C an NMOS input pair needs VCM of at least 0.62 V, which puts
       VG = VCM + VTH above VDD. A PMOS pair needs VCM of at most 0.32 V.
     - medium
     - A PMOS input pair with VCM between 0.2 and 0.3 V and VG near 0.85 V. The sizing code
       derives VCM from the headroom inequalities at ss_cold and at the skewed crossings.
     - Not covered yet. Planned in step 4 (sizing test of the headroom, .op at ss_cold) and in
       the crossing study that must pass before the corners are closed in step 8.
   * - 5
     - At EN rising, VG must recharge four 10 pF LO coupling caps (38 pC) from a replica of a few
       microamps, which takes 7 to 16 us. The 2 x 100 pF RF coupling settles through Rf in 2 to
       4 us, so the 5 us startup row fails.
     - high
     - The testbenches couple 2 pF on each LO pin and 10 pF on each RF pin. VG and VCM are driven
       by followers with a start-up boost of at least 50 uA for at most 1 us, or held by a
       sub-uA keeper in power-down. The mixer and TIA inputs are precharged to VCM. The sizing
       code keeps a start-up charge table for every node that must move.
     - Not covered yet. Planned in step 6 (startup testbench, which prints when VG settles) and
       step 8 (startup row at ss_cold).
   * - 6
     - The static .ac and .noise testbenches see the source through the 100 pF coupling, a
       high-pass near 26 MHz, so no -3 dB point exists and the 1/f fit is set by the cap. With
       LOIP at VDD the on-switch overdrive is only VDD - VCM.
     - high
     - The ac and noise testbenches couple the source through 1 F ideal caps. On-gates sit at
       v(VG) + VDD/2 and off-gates at v(VG) - VDD/2, read from a first .op. The bandwidth
       measurement refuses a response whose 10 kHz and 30 kHz gains differ by more than 0.1 dB.
     - Not covered yet. Planned in step 4 (measurement tests, and static gain at 10 kHz against
       the hand value within 1 dB).
   * - 7
     - CI must end within 60 minutes. The first plan allowed 100 minutes on 2 cores, and at
       120 s per conv run the transients alone came to 137 core-minutes.
     - high
     - CI runs within 60 minutes on 2 cores. The lock keeps tt and four extremes, and the skewed
       crossings run outside CI. A conv run on the extracted block may take at most 60 s on one
       core, and startup runs 6.5 us. The IIP3 level check is a pytest on the schematic,
       rf_unit_half_width is caught at tt, and the top-level layout is split over several issues.
     - Partly covered. The closing note of each issue gives the CI time and signoff's seconds
       per check, and signoff already reports those seconds for the primitives' DRC and LVS.
       The CI script itself is not written yet, and the conv budget is first measured in step 4.

Second review of the plan
-------------------------

A second pass over the architecture found five more cases. They were found by reading only, and
none of them has been simulated yet. The figures in case 1 are calculated from the card's
coefficient.

.. list-table::
   :header-rows: 1
   :widths: 4 34 40 22

   * - #
     - Failing case
     - Rule
     - Status
   * - 1
     - ngspice 45 drops the -2.5e-3/K of res_xhigh_po, so at ff_hot the bias reference current
       on silicon is about 910 uA (V/R reference) or 1070 uA (constant-gm) where simulation
       reads 780 uA. The limit is 800 uA.
     - The temperature study scales every res_xhigh_po (the bias resistor and R_in as well as
       Rf) by the card's coefficient. Supply current, startup, gain and bandwidth must hold
       there.
     - Not built yet (bias is step 6).
   * - 2
     - The trim search picks a new code at each temperature, but a die keeps one code.
     - The code is the one nearest 0.99 MHz at 27 C. It is kept for the same die at -40 and
       85 C with the card's coefficient applied, and the case fails if the bandwidth leaves
       0.7 to 1.4 MHz.
     - Not built yet (ac testbench in step 4).
   * - 3
     - Nothing checks the sign of Q against I, so swapped LO or output pins would pass.
     - BBxP - BBxN follows the sign of RFP - RFN while LOxP is high (x is I or Q). The conv
       testbench fails unless Q leads I by about 90 degrees with the RF tone at 915.2 MHz.
     - Not built yet (conv testbench in step 4).
   * - 4
     - The startup final value is the mean of 6.0 to 6.5 us, which can hide a slow tail.
     - Final values come from a second run started from the enabled, settled operating point,
       with the same stimuli and trim code.
     - Not built yet (startup testbench in step 6).
   * - 5
     - The mismatch row alone is 40 samples at 5 corners, or 200 conv runs. At 60 s each on
       2 cores that is 100 minutes of CI.
     - The conv budget is about 12 s per run (for example by fitting DC plus a 200 kHz sine to a
       shorter settled record), so that 200 runs take 20 minutes. If signoff allows it, the row
       can instead run its samples at fewer corners.
     - Not built yet (mismatch in step 9).

Note that the repository has no signoff/pending yet, so none of these cases is listed there.
