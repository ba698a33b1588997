Design review
=============

Each finding below has a failing case worked through by its reviewer, and the table keeps how the
design answers it and the bench, test or run that covers it. R1 to R8 come from the review of the
plan, S1 from its second review, F1 to F5 from the review after the first cut, F6 to F9 from the
review of the revised plan, and N1 to N5 from the review of the bias-set stage1 as built.

Unless a row says otherwise, figures come from the ``signoff run`` of the CI configuration at
the commit that holds this table. Its rows simulate the drawn okeba_core as extracted (capacitance
only) inside the schematic bias and feedback network, over the five locked corners and 30 fixed-seed
mismatch samples at tt. Figures marked schematic come from ``make trade``
(*Stage1 trade-study figures*), ``make crossings`` (*Crossing corners*) or the design scripts
named in the row. "Open" marks what the design has not reached, and every open item also stands
on the pending list.

Plan reviews
------------

.. list-table::
   :header-rows: 1
   :widths: 4 22 8 26 22 18

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
     - Status
   * - R1
     - Cf returns about 0.95 of the output common mode as positive feedback up to the differential
       crossover, and an INV12 of gain near 1 cannot out-gain it, so pm_cm fails with a ring in the
       tens of MHz.
     - serious
     - Stage1 is bias-set, so the main pair's common-mode gain is that of its sources and the
       positive path is weak. Small correction devices, INV12 at L 0.18 um, R2-C2 and the R0-C0
       zero tuned over the locked and crossing corners. The loop is broken at the outputs, so the
       positive path is inside the measurement.
     - loop bench pm_cm at every corner; unit test of a loop gain that crosses 0 dB twice, where
       the worst crossing must be reported
     - met, 68.5 deg worst (ss_cold)
   * - R2
     - With r = 0.08, stage2 cannot keep its second pole 1.5 times above GBW at every corner within
       350 uA, and an Rz set for ss_cold puts an Rz-C1 pole inside the loop at ff_hot.
     - serious
     - Stage2 at L 0.5 um (r = 0.31), Cc 1.6 pF and Rz about 3 kOhm. Rz was chosen for a clean
       crossing at ff_cold, where a larger Rz flattened the loop gain near 0 dB.
     - loop bench pm_dm at every corner
     - met, 70.3 deg worst (ss_cold)
   * - R3
     - Noise was budgeted at ss_hot, yet stage1 has four times less current at ss_cold, and
       flicker noise was still to be added.
     - serious
     - Stage1 current is now set by the bias, so it no longer falls at ss_cold, and the main
       devices carry 160 um2 (P) and 36 um2 (N) of gate against flicker noise.
     - noise bench at every corner; per-device table at ss_cold and ff_hot (``make noise-parts``,
       schematic)
     - met, 17.96 to 25.10 nV/rtHz (ff_hot)
   * - R4
     - With rppd's temperature coefficients, f0 = 1.04 MHz lands 1% under the upper limit at
       ff_cold.
     - minor
     - Cf of eight 0.92 pF units (7.4 pF), trimmed for the OTA's finite GBW.
     - ac bench f3db at every corner
     - met, 0.804 (ss_hot) to 1.239 MHz (ff_cold), 7% and 4.7% inside the window
   * - R5
     - The output common-mode budget had no term for sf and fs, where a short-L trip point moves
       30 to 40 mV, nor for an input common mode 150 mV off.
     - minor
     - INV12 stays at L 0.18 um, where its trip point moves least at the locked corners. The
       skewed corners move the output common mode by -32.6 mV (fs) and +21.0 mV (sf), inside
       40 mV. The input common-mode range is a bench of its own.
     - crossing run at sf and fs (extracted core), shown in the datasheet's operating range;
       icmr bench at every corner
     - met, within 40 mV at sf and fs; 150 mV of input common mode at every locked corner
   * - R6
     - A bench that judges settling against its own last sample passes a steady oscillation.
     - minor
     - 30 us run, and a final value with more than 2 mV peak to peak in its last 2 us is no final
       value.
     - startup bench at every corner, from the ramp and from each rail; unit test of an
       oscillation at the end of the record
     - met; the rail starts found the first cut's limit cycle (Design failures, Common-mode
       limit cycle from a rail)
   * - R7
     - The gain budget left out rppd's temperature coefficient.
     - minor
     - Budget restated as -4.65% at ff_cold and +4.2% at ss_hot.
     - tran bench gain at every corner
     - met, 11.63 to 12.27 dB
   * - R8
     - The CPU count left out the fault runs and the model command's inner runs.
     - minor
     - Restated as 140 to 200 runs, 9 to 13 minutes on 8 cores.
     - the CI log's run time
     - met; ``make signoff`` at 8762d91, the whole run of okeba.toml with the model command and
       the three circuit fault runs, took 5 min 13 s on 8 cores (spec 284 s, faults 25 s), and
       ``.ci/run`` on a fresh clone of 8cc33cc took 9 min 11 s in all
   * - S1
     - Stage2 cannot have both the assumed r and C1 under 50 fF. At L 0.13 um r is 0.08, and a
       longer L grows the gate as L squared, so a search for L that ignores C1 can pass r and
       fail the phase margin later.
     - minor
     - C1 is larger than 50 fF, but at L 0.5 um r is 0.31 and the margins hold with the real C1.
       The wide stage1 P cascode adds its drain, so C1 is now 178 to 193 fF on the schematic.
     - ``design/stage2_c1.py`` at tt, ss_cold and ff_hot; loop bench at every corner
     - met; extraction adds 52 to 53 fF of wiring on ap and an

Review after the first cut
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 22 8 26 22 18

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
     - Status
   * - F1
     - Noise cannot close with stage1 self-biased at VDD/2: 59.7 nV/rtHz at ff_hot and 41.6 at
       ss_cold.
     - serious
     - Stage1 current set by the bias, chosen by a trade study with figures. More area on the
       self-biased stage still gave 37.5 to 50.4 nV/rtHz and pm_dm below 55 deg.
     - noise bench at every corner; *Stage1 trade study*; ``make noise-parts``
     - met, 25.10 nV/rtHz worst (ff_hot)
   * - F2
     - The stage latches with the input common mode 100 mV below VDD/2 at ff_hot.
     - serious
     - The bias-set main pair has the common-mode gain of its sources, so the low input common
       mode no longer drags the outputs down.
     - icmr bench at every corner, project rows input_cm_range (at least 50 mV) and
       input_cm_range_goal (stretch, 150 mV)
     - met, 150 mV each side at every locked and crossing corner
   * - F3
     - Long stage1 gates cost differential phase margin at the fast corners (26 deg at ff_cold and
       ff_hot).
     - serious
     - Phase was budgeted with the stage1 devices that noise needs, and Cc was raised to 1.6 pF for
       their gm.
     - loop bench at every corner
     - met, pm_dm 70.3 deg worst
   * - F4
     - Schematic margins too thin to survive extraction.
     - serious
     - Schematic targets met before drawing: phase margins of 60 deg, f3db 3% inside, noise at
       most 30, offset sigma at most 1.4 mV, supply current at most 330 uA.
     - the rows of okeba.toml, now on the extracted core
     - met; extracted pm_dm 70.3, pm_cm 68.5, f3db 0.804 to 1.239 MHz, noise 25.1 nV/rtHz,
       offset sigma 0.51 mV, 322.7 uA
   * - F5
     - The README's two commands fail on a fresh machine.
     - minor
     - make builds its own venv outside the tree from requirements.txt, and make sim runs every
       bench before it lists the misses.
     - .ci/run calls ``make test`` and ``make sim`` as the README writes them, with an empty HOME
     - met

Review of the revised plan
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 22 8 26 22 18

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
     - Status
   * - F6
     - The input common-mode range of a bias-set stage1 is about 25 mV at ss_cold.
     - serious
     - The estimate took a source out of saturation as the end of the range. A source that leaves
       saturation only raises the pair's common-mode gain a little, and the cascode gates sit at a
       fixed offset from VDD/2, so the range is wider than estimated. It does cost common-mode
       loop margin at ss_cold, which the icmr bench now judges at each offset as well.
     - icmr bench at every corner (settling, output common mode within 40 mV, gain within 1 dB,
       and pm_dm and pm_cm of at least 55 deg at each offset)
     - met, 150 mV each side at every locked corner
   * - F7
     - The OTA noise allowance is 18.5 nV/rtHz at its inputs, not 22.
     - serious
     - Stage1 at 12.5 uA a device with 160 um2 of PMOS gate.
     - OTA noise in *Stage1 trade-study figures* (schematic)
     - met, 10.1 to 15.7 nV/rtHz at the OTA inputs
   * - F8
     - With a constant bias current, GBW is least at ss_hot, where the RC pole is lowest.
     - serious
     - Cf and Cc set for the window at ss_hot and ff_cold together. The OTA unity-gain frequency
       at ss_hot is 34.5 MHz (schematic), below the plan's 40.5 MHz, because stage2 adds gain that
       the plan's single-pole estimate left out, and the -3 dB frequency is what the row judges.
     - ac bench f3db at every corner; unity-gain frequency in *Stage1 trade-study figures*
     - met, 0.804 MHz at ss_hot
   * - F9
     - A bias-set stage1 can hold itself with the outputs low at ss_cold.
     - serious
     - With cmfb 100 mV inside either rail at ss_cold and 1.08 V, the correction pair holds the
       branch with the summing nodes anywhere from VDD/4 to 3VDD/4, with at least 19% of the branch
       current to spare (*Correction drive over the summing-node common mode*, ``make correction``).
     - startup bench from each rail at every corner (rows startup_low and startup_high)
     - met, settled within 0.17 us from either rail

Review of the bias-set stage1
-----------------------------

One reviewer with only the specification and the plan's section on the change worked the built
stage1 and bias through, with its own single-device and stage decks and a stand-in stage2 and
CMFB of its own choice.

.. list-table::
   :header-rows: 1
   :widths: 4 22 8 26 22 18

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
     - Status
   * - N1
     - Stage1 gm at ss_hot of 337 uS gives a GBW of 33.5 MHz with Cc 1.6 pF, and the reviewer's
       stand-in stage2 gave f3db 0.741 MHz at ss_hot.
     - serious
     - No change. With the real stage2 (P 15/0.5, N 3/0.5 um, about 170 uA) the OTA has more
       gain at 1 MHz than the stand-in, and the ac bench gives 0.804 MHz at ss_hot on the
       extracted core.
     - ac bench f3db at ss_hot
     - met, 0.804 MHz
   * - N2
     - Stage1 current follows the reference, so at 5 uA f3db falls at ss_hot and noise rises at
       ff_hot.
     - serious if the reference can be 5 uA
     - Three attempts on the bias closed the case only at the cost of the 330 uA margin or of the
       operating point (Design failures, Reference at 5 uA), so none was kept. The specification's
       reference is the bench's 10 uA, and at tt with 5 and 15 uA every row holds.
     - crossing run at ref_5u, ref_15u, ref_5u_ss_hot and ref_5u_ff_hot (extracted core)
     - open as a crossing case: 0.746 MHz at ss_hot and 32.5 nV/rtHz at ff_hot with 5 uA, listed
       on the pending list
   * - N3
     - The cascode offsets from VDD/2 shrink at ff_hot (rhigh's spread and temperature
       coefficient), and the main devices sat 46 to 65 mV below their saturation voltage there.
     - minor
     - The N cascode was doubled to 16/0.5 um and the vcp offset raised (80 kOhm). The room for
       main and cascode together is only the main device's Vgs at ff_hot, about 0.33 V, so the
       offset is now split to leave no device more than 17 mV short.
     - Vds - Vdsat of every stage1 device in *Stage1 trade-study figures*; a0 in the ac bench
     - met; a0 70.4 dB worst (ff_hot), from 63.7 before the change
   * - N4
     - The P and N half sources differed by 27% because the P mirror runs at a higher Vds, so the
       correction pair carried a class-AB standing current.
     - minor
     - The N half source was widened to 25 um, so both carry about 12.5 uA at tt. The correction
       devices stay at L 2 um, because L 3 um took pm_cm to 56.7 deg at ss_cold.
     - per-device noise in ``make noise-parts``; loop bench
     - met; the correction pair gives 21.6% of the noise power at ff_hot (schematic)
   * - N5
     - The output common mode is -33 mV at fs, and with INV12's mismatch the worst sample would
       be near -45 mV.
     - minor
     - None. The mismatch row is held at tt, as the specification sets it. At fs without
       mismatch the error is -32.6 mV, inside 40 mV.
     - crossing run at sf and fs
     - met at the crossing corners; mismatch at fs not run

The plan review also lists checks that found no fault when the plan was read: the polarity of the
crossed feedback network, the headroom of the stack at ss_cold and ff_hot, a second DC state with
the outputs at a rail, the reference at 5 and 15 uA, DC gain with the resistive loads, and
distortion at 0.5 Vppd. The polarity, the loads and the distortion are inside the ac, dc and tran
benches at every corner. The second DC state and the headroom did show faults later (F2, F9, N3),
and the reference at 5 uA is N2.
