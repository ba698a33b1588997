Design review
=============

OKEBA's OTA takes its stage1 current from bias-set half sources, closes its common-mode loop
through INV12 into the correction pair, and is drawn in its core. The plan, the first cut and each
change of architecture were tried by reviewers who had only the specification and the plan, and
each fault that they could show is kept here with the design's answer and the bench, test or run
that covers it. What the design has not reached is marked open and also stands on the pending
list.

Status figures without a run of their own come from ``make signoff`` at commit bf52591, except in
the last section, which names its own. The main configuration simulates the drawn okeba_core as
extracted (capacitance only) inside the schematic bias and feedback network, over the five locked
corners and 30 fixed-seed mismatch samples at tt. Schematic figures name their run.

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
       positive path is weak. Small correction devices, INV12, R2-C2 and the R0-C0
       zero tuned over the locked and crossing corners. The loop is broken at the outputs, so the
       positive path is inside the measurement.
     - loop bench pm_cm at every corner; unit test of a loop gain that crosses 0 dB twice, where
       the worst crossing must be reported
     - met, 65.0 deg worst (ss_cold), and at least 61.7 deg with the source common mode 50 mV
       either side of VDD/2
   * - R2
     - With r = 0.08, stage2 cannot keep its second pole 1.5 times above GBW at every corner within
       350 uA, and an Rz set for ss_cold puts an Rz-C1 pole inside the loop at ff_hot.
     - serious
     - Stage2 at L 0.5 um (r = 0.31), Cc 1.6 pF and Rz about 3 kOhm. Rz was chosen for a clean
       crossing at ff_cold, where a larger Rz flattened the loop gain near 0 dB.
     - loop bench pm_dm at every corner
     - met, 69.3 deg worst (ss_cold)
   * - R3
     - Noise was budgeted at ss_hot, yet stage1 has four times less current at ss_cold, and
       flicker noise was still to be added.
     - serious
     - Stage1 current is now set by the bias, so it no longer falls at ss_cold, and the main
       devices carry 160 um2 (P) and 36 um2 (N) of gate against flicker noise.
     - noise bench at every corner; per-device table at ss_cold and ff_hot (``make noise-parts``,
       schematic)
     - met, 17.84 to 24.50 nV/rtHz (ff_hot)
   * - R4
     - With rppd's temperature coefficients, f0 = 1.04 MHz lands 1% under the upper limit at
       ff_cold.
     - minor
     - Cf of eight 0.92 pF units (7.4 pF), trimmed for the OTA's finite GBW.
     - ac bench f3db at every corner
     - met, 0.809 (ss_hot) to 1.246 MHz (ff_cold), 7.9% and 4.2% inside the window
   * - R5
     - The output common-mode budget had no term for sf and fs, where a short-L trip point moves
       30 to 40 mV, nor for an input common mode 150 mV off.
     - minor
     - INV12 is centred at tt and has the gate area to hold its mismatch (N7). The input
       common-mode range is a bench of its own.
     - crossing run at sf and fs (extracted core), shown in the datasheet's operating range;
       icmr bench at every corner
     - met, +30.0 to -29.1 mV at sf and fs with mismatch; 150 mV of input common mode at every locked
       corner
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
     - met; ``.ci/run`` on a fresh clone of d19560d took 12 min 8 s on 8 cores in all, of which the
       rows of okeba.toml took 455 s, because the icmr bench now runs the loop at 13 offsets
   * - S1
     - Stage2 cannot have both the assumed r and C1 under 50 fF. At L 0.13 um r is 0.08, and a
       longer L grows the gate as L squared, so a search for L that ignores C1 can pass r and
       fail the phase margin later.
     - minor
     - C1 is larger than 50 fF, but at L 0.5 um r is 0.31 and the margins hold with the real C1.
       The wide stage1 P cascode adds its drain, so C1 is 180 to 197 fF on the schematic.
     - ``design/stage2_c1.py`` at tt, ss_cold and ff_hot (bf52591); loop bench at every corner
     - met; extraction adds 53 to 55 fF of wiring on ap and an (okeba_core.toml run at bf52591)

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
     - met, 24.50 nV/rtHz worst (ff_hot)
   * - F2
     - The stage latches with the input common mode 100 mV below VDD/2 at ff_hot.
     - serious
     - The bias-set main pair has the common-mode gain of its sources, so the low input common
       mode no longer drags the outputs down.
     - icmr bench at every corner, project rows input_cm_range (at least 50 mV) and
       input_cm_range_goal (stretch, 150 mV)
     - met, 150 mV each side at every locked corner; the crossing corners are under N6
   * - F3
     - Long stage1 gates cost differential phase margin at the fast corners (26 deg at ff_cold and
       ff_hot).
     - serious
     - Phase was budgeted with the stage1 devices that noise needs, and Cc was raised to 1.6 pF for
       their gm.
     - loop bench at every corner
     - met, pm_dm 69.3 deg worst
   * - F4
     - Schematic margins too thin to survive extraction.
     - serious
     - Schematic targets met before drawing: phase margins of 60 deg, f3db 3% inside, noise at
       most 30, offset sigma at most 1.4 mV, supply current at most 330 uA.
     - the rows of okeba.toml, now on the extracted core
     - met; extracted pm_dm 69.3, pm_cm 65.0, f3db 0.809 to 1.246 MHz, noise 24.5 nV/rtHz,
       offset sigma 0.65 mV, 326.7 uA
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
     - Stage1 at 11 to 15 uA a device over the corners (*Stage1 currents*, ``make currents``) with
       160 um2 of PMOS gate.
     - OTA noise in *Stage1 trade-study figures* (schematic)
     - met, 10.1 to 15.7 nV/rtHz at the OTA inputs
   * - F8
     - With a constant bias current, GBW is least at ss_hot, where the RC pole is lowest.
     - serious
     - Cf and Cc set for the window at ss_hot and ff_cold together. The OTA unity-gain frequency
       at ss_hot is 34.5 MHz (schematic), below the plan's 40.5 MHz, because stage2 adds gain that
       the plan's single-pole estimate left out, and the -3 dB frequency is what the row judges.
     - ac bench f3db at every corner; unity-gain frequency in *Stage1 trade-study figures*
     - met, 0.809 MHz at ss_hot
   * - F9
     - A bias-set stage1 can hold itself with the outputs low at ss_cold.
     - serious
     - With cmfb 100 mV inside either rail at ss_cold and 1.08 V, the correction pair holds the
       branch with the summing nodes anywhere from VDD/4 to 3VDD/4 (*Correction drive over the
       summing-node common mode*, ``make correction``, and N6).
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
       gain at 1 MHz than the stand-in, and the ac bench gives 0.809 MHz at ss_hot on the
       extracted core.
     - ac bench f3db at ss_hot
     - met, 0.809 MHz
   * - N2
     - Stage1 current follows the reference, so at 5 uA f3db falls at ss_hot and noise rises at
       ff_hot.
     - serious if the reference can be 5 uA
     - The half sources run at about 1.4 times the reference density (N8, and Design failures,
       Reference at 5 uA, attempt 4).
     - crossing run at ref_5u, ref_15u and the reference at 5 uA at the other four locked
       corners (extracted core)
     - met, see N8
   * - N3
     - The cascode offsets from VDD/2 shrink at ff_hot (rhigh's spread and temperature
       coefficient), and the main devices sat 46 to 65 mV below their saturation voltage there.
     - minor
     - The N cascode was doubled to 16/0.5 um and the vcp offset raised (80 kOhm). The room for
       main and cascode together is only the main device's Vgs at ff_hot, about 0.33 V, so the
       offset is now split to leave no device more than 17 mV short.
     - Vds - Vdsat of every stage1 device in *Stage1 trade-study figures*; a0 in the ac bench
     - met; a0 70.5 dB worst (ss_hot), from 63.7 before the change
   * - N4
     - The P and N half sources differed by 27% because the P mirror runs at a higher Vds, so the
       correction pair carried a class-AB standing current.
     - minor
     - The N half source was widened to 25 um, and the bias's P mirror input is narrower than its
       N diode, so both sources carry about 14 uA at tt (*Stage1 currents*). The correction
       devices stay at L 2 um, because L 3 um took pm_cm to 56.7 deg at ss_cold.
     - per-device noise in ``make noise-parts``; ``make currents``; loop bench
     - met; the correction pair gives 20.0% of the noise power at ff_hot (``make noise-parts`` at
       6f51a4f, schematic)
   * - N5
     - The output common mode is -33 mV at fs, and with INV12's mismatch the worst sample would
       be near -45 mV.
     - minor
     - The case came true with mismatch at fs (N7), and INV12 was resized for it.
     - crossing row output_cm_skew at sf and fs with 30 samples at two seeds
     - met, see N7

Review of the signed-off stage
------------------------------

The stage as signed off was run again at conditions that CI did not cover and tried as a new user
would. N6 to N12 continue the N series.

.. list-table::
   :header-rows: 1
   :widths: 4 22 8 26 22 18

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
     - Status
   * - N6
     - With the source common mode above VDD/2 the common-mode loop lost its margin at ss_cold:
       pm_cm 46.2 deg at +100 mV against 68.5 at VDD/2 (extracted core, f5b10d7). The P half source
       had 95 mV of Vds at VDD/2, and the icmr row still reported 150 mV because it judged gain,
       output common mode and settling only.
     - serious
     - The P half source and its bias diode are halved to 40/1 um, which halves the capacitance on
       sp, and C2 is cut to 0.1 pF, which raises the common-mode crossover at ss_cold (Design
       failures, Common-mode margin with the source common mode above VDD/2). The icmr bench now
       measures both loop margins at every offset and counts an offset only where both hold 55 deg.
     - loop rows pm_dm_source_cm and pm_cm_source_cm at plus and minus 50 mV at every locked
       corner, stretch rows at plus and minus 150 mV, the icmr row; unit tests of a loop that fails
       at one offset and of a non-inverting offset
     - met at the locked corners: pm_cm at least 61.7 deg at plus and minus 50 mV (ss_cold,
       +50 mV), 58.5 deg at 100 mV and 60.0 deg at 150 mV, and the icmr row 150 mV each side.
       Open at the crossing corners ss_bcs_cold, ss_bcs_hot and ff_wcs_cold (pm_cm 53.6, 55.7 and
       51.7 deg at VDD/2, ``make crossings`` at bf52591), listed on the pending list
   * - N6, DC
     - With its outputs at VDD a biquad behind the stage puts the core's summing nodes at 0.81 V at
       1.08 V, where only the correction PMOS can pull stage1's outputs up against the N source.
     - serious
     - The correction devices as sized source and sink the whole stage1 branch with the summing
       nodes anywhere from VDD/4 to 3VDD/4 at ss_cold and 1.08 V, with cmfb 100 mV inside each
       rail. A correction PMOS of 2.5 um in place of 2 um gave 29% of the branch to spare at
       3VDD/4 but cost the common-mode margin at ff_wcs_cold (Design failures, Correction PMOS at
       2.5 um), so it was not kept.
     - ``make correction`` (*Correction drive over the summing-node common mode*, schematic)
     - met, with 5% of the branch current to spare at 3VDD/4 (``make correction`` at 6f51a4f)
   * - N7
     - Output common mode at fs with 30 mismatch samples (seed 3, schematic, f5b10d7): -40.18 mV at
       one sample, mean -33.9 mV, sigma 3.81 mV, against 40 mV.
     - serious
     - INV12 is centred at tt and given gate area: XP12 17/0.5 um and two NMOS of 4.2/0.26 um in
       series (Design failures, Output common mode at fs with mismatch).
     - crossing row output_cm_skew at sf and fs with 30 samples at seeds 3 and 4 (``make
       crossings``, schematic)
     - met, +30.0 to -29.1 mV over both seeds (``make crossings`` at bf52591)
   * - N8
     - The pending reason of the 5 uA reference said that the bias of attempt 2 cost a limit, yet it
       met f3db and noise with 332.5 uA at tt, inside 350 uA.
     - minor
     - The half sources run at about 1.4 times the reference density (bias XN0 18 um, XN1 19.5 um),
       so the reference at 5 uA holds every row, and the tt current stays under 335 uA on the
       extracted core (Design failures, Reference at 5 uA, attempt 4).
     - crossing corners ref_5u, ref_5u_ss_cold, ref_5u_ss_hot, ref_5u_ff_cold, ref_5u_ff_hot
       (``make crossings``, extracted core)
     - met; with 5 uA every row holds at the five locked corners (f3db 0.758 MHz at ss_hot,
       noise 30.7 nV/rtHz at ff_hot, ``make crossings`` at bf52591), and the stage draws 326.7 uA
       at tt with 10 uA
   * - N9
     - The datasheet gave the supply current at tt only, while the dc bench measures 127 uA at
       ss_cold to 620 uA at ff_cold.
     - serious
     - The datasheet prints every figure that a bench measures at every corner, the largest supply
       current and where, and the area and wiring capacitance of the drawn core with their run.
     - ``make datasheet`` in CI, from the runs of every configuration
     - met
   * - N10
     - The datasheet marked every row "extracted", although the bias and the feedback network are
       schematic and the specification sets four rows on the schematic.
     - minor
     - Each figure's view is read from the run and labelled model, schematic or extracted core (in
       the schematic bias and feedback network). signoff/okeba_schematic.toml runs the four
       schematic rows with every cell from its schematic.
     - ``make datasheet`` in CI; unit tests of the view and of both runs
     - met
   * - N11
     - Five measurements had tests that survived a broken code under test: the icmr gain sign, HD3
       from the wrong harmonic, the datasheet's worst-of pick of the mismatch samples, a values.csv
       with too few samples, and the design scripts' own raw reader, which read a truncated file
       as a figure.
     - serious
     - A known-answer case for each, and the design scripts read raw files through okeba.raw and
       measure through okeba.measure.
     - pytest; each new case was seen to fail on a scratch copy with its code broken
     - met
   * - N12
     - A module opened with a 50-line docstring, two notes opened with an outline, the pending
       reasons strung clauses with semicolons, and the README cited a DC sweep made outside the
       project.
     - minor
     - Restyled, and the claim was dropped.
     - reading
     - met

The plan review also lists checks that found no fault when the plan was read: the polarity of the
crossed feedback network, the headroom of the stack at ss_cold and ff_hot, a second DC state with
the outputs at a rail, the reference at 5 and 15 uA, DC gain with the resistive loads, and
distortion at 0.5 Vppd. The polarity, the loads and the distortion are inside the ac, dc and tran
benches at every corner. The second DC state and the headroom did show faults later (F2, F9, N3),
and the reference at 5 uA is N2.

Review of the loops and the CI time
-----------------------------------

The signed-off stage was tried again at corners that CI does not cover, for how close each loop
comes to the critical point, and for what CI spends its time on. N13 to N20 continue the N series.
Their status figures come from ``make signoff`` at d83e4dc unless they name another run.

.. list-table::
   :header-rows: 1
   :widths: 4 22 8 26 22 18

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
     - Status
   * - N13
     - Both loops had less than 10 dB of gain margin at ff_cold (8.0 dB DM, 9.6 dB CM, least
       abs(1 + T) 0.55 and 0.60), and the CM loop gain stayed within 2 dB of 0 dB from 50 to
       100 MHz. At ff_wcs_cold the CM crossing moved onto that stretch: 51.7 deg, 5.5 dB and 0.39.
       The loop post judged the phase at each crossing only.
     - serious
     - The loop post prints each loop's gain margin and least abs(1 + T). Cc is raised from 1.6 to
       2.2 pF and Rz cut from about 3 to 2 kOhm, so that |T| is well below 0 dB where the phase
       reaches -180 deg (*Design failures*, "Gain margin at ff_cold", with six attempts).
     - rows gain_margin_dm, gain_margin_cm (10 dB), return_dm and return_cm (0.5) at every locked
       corner; unit tests of three equal poles, an unstable loop, three -180 deg crossings in both
       orders, a phase that turns back, the refusals, and an integrator with a pole worked by hand;
       the crossing run
     - met at the locked corners: gain margin 12.3 dB (DM) and 14.2 dB (CM), least abs(1 + T)
       0.72 and 0.75, both at ff_cold, and 11.8 dB and 0.71 with the source common mode 150 mV up.
       At the crossing corners ff_wcs_cold now holds pm_cm 106.3 deg with a CM gain margin of
       9.3 dB, and ss_bcs_cold and ss_bcs_hot stay under 55 deg (pending, ``make crossings`` at
       8bfb9a0)
   * - N14
     - The N cascode sat 22.5 mV below its saturation voltage at tt and 38.2 mV at ss_hot, XP0
       14.7 mV at ss_cold and XN0 2.5 mV at ss_hot, and the operating-point note said otherwise.
     - minor
     - vcn is set through about 40 kOhm of rppd in place of 48 kOhm of rhigh, which saturates the
       N cascode at four of the five corners with the main NMOS still saturated at ff_hot. Three
       devices stay short at one corner each, because the stack has no room for them there
       (*Design failures*, "N cascode below its saturation voltage").
     - ``make headroom`` (*Device headroom*, schematic); a0 in the ac bench
     - open in part: XN3 21.0 mV short at ff_hot, XP0 14.7 mV at ss_cold and XN0 4.1 mV at ss_hot
       (``make headroom`` at 55b2157); a0 at least 71.0 dB (ff_hot)
   * - N15
     - NOISE_SPOT at 150, 50 or 10 kHz in okeba/post.py left every test passing, because the test
       amplifier's noise is flat near 100 kHz.
     - serious
     - A resistor behind one RC pole at 50 kHz, whose density falls at 100 kHz, checked to 1%.
     - pytest (test_noise_spot_on_a_falling_density), seen to fail with the spot at 150, 50 and
       10 kHz in a scratch copy
     - met
   * - N16
     - min in place of max in the spread column of the datasheet's bench table left every test
       passing.
     - minor
     - Unequal samples fed in four orders.
     - pytest (test_bench_table_spread_over_the_samples), seen to fail with max replaced by min and
       min by max in a scratch copy
     - met
   * - N17
     - The README and the datasheet named the inverted output differently, and neither pin table
       said which output is inverted.
     - minor
     - Both pin tables say that vod = -4 vid at low frequency, and the README drawing uses the
       stage's pin names.
     - reading
     - met
   * - N18
     - The README said more about the input range than the icmr bench judges.
     - minor
     - The README and the datasheet list what the bench judges (settling, gain within 1 dB, output
       common mode within 40 mV, both phase margins) and that 150 mV is the end of its sweep.
     - reading
     - met
   * - N19
     - The datasheet gave the core's area without saying that the bias and both feedback halves
       are schematic.
     - minor
     - The datasheet says what is drawn and what is schematic, with the wire loads of
       circuit/okeba.spice read from the circuit files, and the core's area.
     - ``make datasheet`` in CI
     - met
   * - N20
     - CI took 16 min 5 s on a clean clone, most of it on transients held at a 5 ns step, and the
       operating points of dc, loop, icmr and noise converged only by ngspice's transient
       fallback.
     - serious
     - Every transient steps as finely as its figures need (dc, icmr and startup 100 ns, tran
       20 ns, overload 10 ns), checked against the old steps at tt, ss_cold and ff_hot. Every
       deck hints the operating point at the settled values. The loop bench hints on the core's
       ports only, because the Rz layout fault leaves the core's inner nets without names, and its
       few fallbacks reach the direct point to 0.1 mV.
     - CI's run time on a clean clone, recorded in the README
     - met: ``.ci/run`` took 3 min 29 s on a clean clone of f5e42d0 with an empty HOME, and the
       three sign-off runs 1 min 56 s in ``make signoff JOBS=8`` at d83e4dc

Review of the I/Q pair plan
---------------------------

Before the biquad was built, one reviewer with only the specification and the plan's section on
the pair worked cases through it. Q1 to Q5 are its findings. Status figures come from
``make signoff`` at d35b2e5 unless they name another run.

.. list-table::
   :header-rows: 1
   :widths: 4 22 8 26 22 18

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
     - Status
   * - Q1
     - With the biquad's outputs at VDD at ss_cold and 1.08 V, its summing nodes sit near 0.81 V
       (common-mode factor 0.5 at DC), the main PMOS has at most 0.27 V of drive, the N source
       holds stage1's outputs low and only the correction PMOS can pull them up. Capacitors at X
       do not act at DC.
     - serious
     - Tried first, on the shortest bench, before anything else was sized. bench/chain_startup.sp
       holds the biquad's outputs at VDD through 100 Ohm switches while the supply ramps, lets
       the chain settle around that state and opens the switches at 5 us. At ss_cold and 1.08 V
       (extracted core, ``signoff sim signoff/okeba.toml chain_startup --corner ss_cold`` at
       0013cf4) the held state had the biquad's outputs at 1.047 V and its summing nodes at
       0.794 V, and after the release the chain left that state by itself and settled in
       0.80 us. The core was therefore not changed, and the stage's rows did not need a new run.
     - rows chain_startup, chain_startup_low, chain_startup_high and chain_startup_release at
       every locked corner
     - met: the four rows hold at most 1.03 us at every locked corner, with the release case
       0.80 us at ss_cold
   * - Q2
     - The chain's -3 dB frequency cannot catch a wrong OTA model. A model with its GBW halved
       moves it by only -4.7 to -5.8%, and doubled by +2.4 to +2.7%, because the biquad's rise in
       Q cancels its fall in w0.
     - serious
     - The model command runs the chain with okeba_ota in both positions and with the
       transistors, and compares the biquad's loop crossover frequency (within 10%) as well as
       the chain's -3 dB frequency (within 5%).
     - rows model_chain_crossover and model_chain_f3db at every locked corner, and a unit test in
       which a model with its GBW halved fails the crossover row
     - met: the crossover agrees within 2.3% (ss_cold) and the chain's -3 dB frequency within
       0.06%. The two-pole fit of the stage's closed loop first missed the crossover row by 15.4%
       at ss_cold (*Design failures*, Model crossover of the biquad loop at the slow corners)
   * - Q3
     - Two references 10% apart put about 8% of GBW difference between the channels, 1.8 to 2.1%
       of complex error and 39.6 to 40.9 dB of image rejection before any resistor mismatch.
     - serious
     - One okeba_bias and one 10 uA reference drive all four cores of the pair
       (circuit/okeba_iq.spice). The rppd units were chosen after their mismatch against area
       was measured (*rppd mismatch against area*).
     - row pair_irr at each of 30 mismatch samples at tt, with the crosstalk between the channels
       printed beside it
     - met: least image rejection 46.6 dB over the 30 samples (median 53.8 dB), crosstalk
       -108 dB or less at 100 kHz and -107 dB or less at 1 MHz
   * - Q4
     - The plan's OTA noise term left out flicker noise. Backed out of the stage's 25.1 nV/rtHz
       at ff_hot, the OTA gives about 16 nV/rtHz at 100 kHz, so the biquad's OTA adds 8.2
       source-referred and the chain is about 30.3 nV/rtHz against 32.
     - minor
     - The budget was restated with about 5% of margin. The chain's noise is taken from .noise
       with every device and resistor of both cores and the biquad network.
     - row chain_noise at every locked corner
     - met: at most 29.8 nV/rtHz (ff_hot). With the reference at 5 uA, a crossing corner, the
       chain gives 32.4 at ss_hot and 36.0 at ff_hot, listed in signoff/pending
   * - Q5
     - The biquad's stronger positive common-mode path lies below 5 MHz (factor 0.60 at f0, 0.77
       above 10 MHz), and the stage in the chain drives R1 in place of 2 pF and the ADC driver,
       so neither OTA's margins in the chain were known.
     - minor
     - Both OTAs' loops are measured in the chain, each broken at its own OTA's outputs with the
       other closed.
     - rows chain_pm, chain_gain_margin and chain_return for the stage's and the biquad's DM and
       CM loops at every locked corner
     - met at every locked corner after CL was added (least pm 63.9 deg, gain margin 12.3 dB,
       abs(1 + T) 0.71). At ff_wcs_cold, a crossing corner, both CM gain margins miss, listed
       in signoff/pending

Review of the stage's load in the chain
---------------------------------------

The stage's DM gain margin in the chain fell to 7.5 dB at ff_cold, because its outputs drive only
R1 there (*Design failures*, Stage gain margin in the chain at ff_cold). CL, 1.8 pF of cmim between
the biquad network's inputs, restored it, and that change of what the stage's loop drives was
given to one reviewer with only the specification and the plan with the change. L1 to L5 are its
findings. Status figures come from ``make signoff`` at d35b2e5 and ``make chain-crossings`` at
13908ce.

.. list-table::
   :header-rows: 1
   :widths: 4 22 8 26 22 18

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
     - Status
   * - L1
     - CL loads the stage's differential mode alone, so in common mode the stage's outputs keep the
       light load that cost the DM gain margin. At fast transistors with slow passives the CM gain
       margin, 12.3 dB at ff_cold, was estimated to fall under 10 dB.
     - serious
     - Run at the crossing corners. At ff_wcs_cold the CM gain margin in the chain is 7.5 dB for the
       stage's OTA and 8.0 dB for the biquad's. Grounded units on the stage's outputs reached
       8.2 dB and cost DM phase margin at ss_bcs_cold, so they were not kept. The core's CM loop is
       the remedy, the trade of *Gain margin at ff_cold*.
     - ``make chain-crossings`` (doc/chain_crossings.md)
     - open: crossing_chain_gm_cm in signoff/pending. Every locked corner holds 12.3 dB
   * - L2
     - The change gave no least abs(1 + T) for the stage's CM loop or for the biquad's loops.
     - minor
     - The chain loop bench prints pm, gain margin and least abs(1 + T) of all four loops, and each
       is a row.
     - rows chain_return_dm_stage, chain_return_cm_stage, chain_return_dm_biquad and
       chain_return_cm_biquad at every locked corner
     - met: least 0.71 (stage CM, ff_cold)
   * - L3
     - The chain's start-up had been run at ss_cold only, before the 2 um resistor units and CL.
     - minor
     - Run on the netlist as built at every locked corner.
     - rows chain_startup, chain_startup_low, chain_startup_high and chain_startup_release
     - met: at most 1.03 us
   * - L4
     - The plan called the stage's gain margin at ff_cold "under 10 dB" from an estimate, while the
       stage's own bench measures 12.3 dB.
     - minor
     - The project's documents give the measured figure, from the loop bench.
     - row gain_margin_dm at every locked corner, in the datasheet
     - met: 12.3 dB at ff_cold
   * - L5
     - The load capacitor was first named CI, one character from C1 in the same network that the
       C1 and C2 swap fault edits.
     - minor
     - Renamed CL (instances XCLX1 and XCLX2). The datasheet counts the units of each element by
       instance name.
     - unit test of the datasheet's unit counts; the c1_c2_swap fault run
     - met

The reviewer's checks that found no fault: the value of CL, the gain margin against load, the
biquad's loops with CL (C1 shorts the X nodes differentially, and R1 isolates the stage), the
chain's response, noise and mismatch through CL, conversion from differential to common mode
through CL, DC holding states, slewing into CL, HD3, ff_hot at 1.08 V and the reference at 15 uA
at ff_cold (12.7 dB DM and 11.9 dB CM gain margin in the chain, ``signoff sim signoff/okeba.toml
chain_loop --corner ff_cold --at iref=15e-6`` at 79c3f2c).

Review of the drawn pair
------------------------

Drawing the bias, the feedback network and the biquad network, and the assembly that joins them,
changed what every row simulates: the leaves as extracted, and no estimated wire loads between
them. D1 to D6 are the cases that this opened, each with the test or run that covers it. Status
figures come from ``make signoff`` at fcea932 and ``make wiring`` from the same run.

.. list-table::
   :header-rows: 1
   :widths: 4 22 8 26 22 18

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
     - Status
   * - D1
     - With the wire loads gone from the level netlists, no row of okeba.toml sees the joins
       between the leaves, and a join that loads a summing node or an output would go unseen.
     - serious
     - The assembly's own configuration judges the chain's -3 dB frequency on the whole
       extraction at the five corners, and the wiring note gives what the joins add to each net.
     - row chain_f3db of okeba_iq.toml; ``make wiring`` (doc/wiring.md)
     - met: within 0.1% of the leaves alone; the joins add 7 to 10 fF to each signal net
   * - D2
     - The bias bus runs the width of each channel and climbs beside the signal tracks, so the
       channels could couple through it.
     - minor
     - The pair bench of okeba_iq.toml drives the I channel alone and prints the crosstalk into Q
       on the drawn pair. The bias nets carry DC, and their 160 to 200 fF of joins filter them.
     - pair_ac of okeba_iq.toml (printed); pair_irr of okeba.toml over 30 samples
     - printed: -194 to -170 dB at 100 kHz and -125 to -118 dB at 1 MHz over the five corners
   * - D3
     - The cascode-gate legs XN2 and XN3 of the bias are drawn side by side, not interleaved,
       because split fingers moved the cascode gates by 30 to 40 mV (*Design failures*, Split
       cascode-gate legs in the drawn bias).
     - minor
     - Their mismatch reaches the cascode gates of all four cores alike, so it moves no channel
       against the other. The sampled rows run on the extracted bias.
     - rows offset_sigma, output_cm_mismatch, pair_output_cm_mismatch and pair_irr (30 samples
       each)
     - met
   * - D4
     - In the biquad network's resistor row each R3 touches an R1 unit at 4 of the 92 joints,
       where their coupling could move Q.
     - minor
     - The order keeps each R3 away from the other half's R2, which raised Q when it touched. The
       network's own row holds Q to the counts' value within 2%.
     - row mfb_q of okeba_mfb.toml; rows chain_peaking and chain_attenuation
     - met: Q within 0.72 to 0.88% of the counts' value; chain peaking at most 0.025 dB,
       attenuation at least 28.4 dB
   * - D5
     - The model command read only the core's extraction and simulated the schematic bias and
       networks, so its transistor runs differed from every other row's.
     - minor
     - The model bench lists all four leaves, and the command splits the corner's netlist into the
       core and the other leaves, so the transistor and the model runs share the extracted leaves.
     - rows model_f3db, model_closed_loop_f3db, model_chain_crossover and model_chain_f3db
     - met: crossover within 2.35%, the chain's -3 dB frequency within 0.07%
   * - D6
     - Fault copies that draw at once shared the kit's temporary PCell file, and one build failed
       with the file gone, which signoff counts as a fault not caught.
     - minor
     - Each tree's KLayout runs with its own temporary folder under build/layout.
     - faults cf_half, cf_half_model, c1_c2_swap and rz_short in one run
     - met: 4 of 4 caught
