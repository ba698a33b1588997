Design review
=============

The plan was read against the specification before any circuit work, and each finding below
has a failing case worked by hand. The table keeps the finding, how the design answers it and
the bench or test that covers it. Figures are schematic, from the ``signoff run`` of the CI
configuration before the core was drawn, and the extracted figures come from the loop and ac
benches on the drawn core at every locked corner. "Open" marks what the design has not reached
yet. Every open item also stands on the pending list.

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
     - Small correction devices (P 4.8 um2, N 1.2 um2) and a wide INV12 at L 0.18 um, with R2-C2
       and the R0-C0 zero tuned over the corners. The loop is broken at the outputs, so the
       positive path is inside the measurement. INV12 does not follow the plan's L of at least
       0.5 um, for the reason under R5.
     - loop bench pm_cm at every corner; unit test of a loop gain that crosses 0 dB twice, where
       the worst crossing must be reported
     - met, 56.6 deg worst (ss_cold); extracted core 65.8 deg worst (ss_cold)
   * - R2
     - With r = 0.08, stage2 cannot keep its second pole 1.5 times above GBW at every corner within
       350 uA, and an Rz set for ss_cold puts an Rz-C1 pole inside the loop at ff_hot.
     - serious
     - r was measured over L. Stage2 at L 0.5 um has r = 0.31, so gm2 holds at ss_cold. Cc 0.45 pF
       and Rz about 2 kOhm, set at the fast corners. C1 is 79 to 91 fF rather than the planned
       50 fF, and the margins hold with it.
     - loop bench pm_dm at every corner; design note on the operating point with the r tables and
       the C1 run
     - met, 59.9 deg worst (ff_cold); extracted core 71.4 deg worst (ss_cold)
   * - R3
     - Noise was budgeted at ss_hot, yet stage1 has four times less current at ss_cold, and
       flicker noise was still to be added.
     - serious
     - Main devices in weak inversion with large gate area. The noise is still over the limit
       at every corner, and it is worst at ff_hot because flicker noise of the stage1 PMOS
       dominates.
     - noise bench at every corner; contributions at ss_cold and ff_hot from ``make noise-parts``
     - open, 41.6 to 59.7 nV/rtHz against 32
   * - R4
     - With rppd's temperature coefficients, f0 = 1.04 MHz lands 1% under the upper limit at
       ff_cold.
     - minor
     - Cf of eight 0.92 pF units (7.4 pF), trimmed for the schematic's finite GBW.
     - ac bench f3db at every corner
     - met, 0.766 (ss_hot) to 1.257 MHz (ff_cold); extracted core 0.796 (ss_hot) to 1.230 MHz
       (ff_cold)
   * - R5
     - The output common-mode budget had no term for sf and fs, where a short-L trip point moves
       30 to 40 mV, nor for an input common mode 150 mV off.
     - minor
     - The plan asked for INV12 at L of at least 0.5 um. The trip sweep shows an sf and fs drift
       of 24 to 32 mV at every L, while at 0.5 um the trip point moves 25 mV at ff_hot, so INV12
       stays at 0.18 um, where it moves 3 mV at the locked corners.
     - runs outside CI at sf, fs and VDD/2 plus and minus 150 mV input common mode
     - open, not run yet
   * - R6
     - A bench that judges settling against its own last sample passes a steady oscillation.
     - minor
     - 30 us run, and a final value with more than 2 mV peak to peak in its last 2 us is no final
       value.
     - startup bench at every corner; unit test of an oscillation at the end of the record
     - met, 0.94 to 0.97 us
   * - R7
     - The gain budget left out rppd's temperature coefficient.
     - minor
     - Budget restated as -4.65% at ff_cold and +4.2% at ss_hot.
     - tran bench gain at every corner
     - met, 11.62 to 12.26 dB
   * - R8
     - The CPU count left out the fault runs and the model command's inner runs.
     - minor
     - Restated as 140 to 200 runs, 9 to 13 minutes on 8 cores.
     - the CI log's run time
     - open; the schematic configuration took under a minute, the model and the two circuit
       faults are not built yet, and the whole run on the extracted core has not been timed
   * - S1
     - Stage2 cannot have both the assumed r and C1 under 50 fF. At L 0.13 um r is 0.08, and a
       longer L grows the gate as L squared, so a search for L that ignores C1 can pass r and
       fail the phase margin later.
     - minor
     - The case holds for C1 (79 to 91 fF at L 0.5 um) but not for its consequences. At 0.5 um r
       is 0.31, so no extra current is needed (335.3 uA at tt), and the phase margins hold at every
       corner with the real C1. C1 was therefore not made a condition of the L search.
     - ``design/stage2_c1.py`` at tt, ss_cold and ff_hot; loop bench at every corner
     - met on the schematic and on the extracted core, whose wiring adds 52 to 53 fF on ap and an

The plan review (OKEBA plan review, closing paragraph) also lists checks that found no fault
when the plan was read: the polarity of the crossed feedback network, headroom of the four-high
stack at ss_cold and ff_hot, a second DC state with the outputs at a rail, the reference at 5 and
15 uA, DC gain with the resistive loads, and distortion at 0.5 Vppd. Of these, the second DC state
did appear in the first transistor runs and is in the design failure notes. The polarity, the
resistive loads and the 0.5 Vppd distortion are inside the ac, dc and tran benches at every corner.
The headroom at sf and fs and the reference at 5 and 15 uA are among the runs outside CI that are
not made yet.
