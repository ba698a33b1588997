Error budget
============

The budget was set before the blocks were sized and is kept here with the schematic figures
beside it. Budget figures are hand calculations. Every other figure comes from the ``signoff run``
of the CI configuration (schematic, five locked corners, 30 fixed-seed mismatch samples at tt)
at the commit that holds this note, unless a line says otherwise.

Offset
------

Offset is the sigma of the untrimmed input offset referred to the source, which is the OTA's own
input offset times 5/4 (noise gain 5 over signal gain 4). The terms add as squares.

.. list-table::
   :header-rows: 1

   * - Source
     - Budget (mV)
     - Note
   * - stage1 main pairs
     - 1.0
     - P 15 um2, N 14.4 um2 per device
   * - stage1 correction pairs
     - 0.9
     - P 4.8 um2, N 1.2 um2, referred through gm(corr)/gm(main)
   * - stage2
     - 0.1
     - divided by the stage1 gain
   * - Rf/Rin mismatch times the output common-mode error
     - 0.1
     -
   * - total
     - 1.4
     - limit 2, stretch 1

The schematic gives 1.82 mV. The split between the blocks was not measured, so it is not known
which term is over its share. The first cut had the stage1 main NMOS at 6.4 um2 and gave 2.03 mV.
Growing it to 14.4 um2 at the same W/L gave 1.82 mV. Growing the correction NMOS as well
(1.35 to 1.50 mV) put more gate on the cmfb net and took pm_cm below 55 deg at ff_cold, so it was
not kept. The stretch goal of 1 mV needs larger correction devices and a stronger INV12.

Gain error
----------

The closed-loop gain is Rf/(Rin + Rs), 20 kOhm over 5 kOhm, with Rs the fixed 2 kOhm source.

.. list-table::
   :header-rows: 1

   * - Source
     - Budget
   * - rppd spread with its temperature coefficients against the fixed source
     - -4.65% (ff_cold) to +4.2% (ss_hot)
   * - finite OTA gain at 50 dB
     - -1.6%
   * - Rf/Rin unit mismatch
     - 0.2%
   * - worst case
     - 11.5 dB at ff_cold

The tran bench gives 11.97 dB at tt and 11.62 to 12.26 dB over the corners. The OTA's open-loop
gain with its real loads is 58.8 dB at ff_hot and up to 75.4 dB elsewhere, so its term is smaller
than budgeted.

Noise
-----

Noise is at 100 kHz, referred to the differential source, from ``.noise``. The budget is at
ss_cold, where stage1 has the least current.

.. list-table::
   :header-rows: 1

   * - Source
     - Budget (nV/rtHz)
   * - 2 x 2 kOhm source
     - 7.2
   * - Rin
     - 9.2
   * - Rf
     - 5.7
   * - OTA (16 nV/rtHz at its inputs, times 1.24)
     - 20
   * - total
     - 23.7 (limit 32)

The schematic gives 41.6 nV/rtHz at ss_cold and 59.7 at ff_hot, so the row is unmet at every
corner and stands on the pending list. The contribution tables of ``make noise-parts`` show that
the stage1 devices give 90% of the noise power at ss_cold and 93% at ff_hot, more than half of it
flicker noise. The main PMOS and the correction PMOS give about equal shares at ss_cold. The budget
counted the correction pair at gm of about 0.3 of main and left flicker noise to be added, and both
assumptions turned out too kind.

Output common mode
------------------

.. list-table::
   :header-rows: 1

   * - Source
     - Budget (mV)
   * - INV12 trip point over tt, ss and ff
     - 15
   * - INV12 mismatch (3 sigma)
     - 12
   * - finite common-mode loop gain
     - 5
   * - R0 mismatch
     - 2
   * - total
     - 34 (limit 40)

The schematic gives -4.2 to -13.4 mV over the corners (worst at ff_hot) and -3.4 to -16.1 mV over
the 30 mismatch samples at tt. The skewed corners sf and fs and an input common mode of VDD/2
plus and minus 150 mV are not budgeted here. They belong to the runs outside CI, which are not
made yet.

Supply current
--------------

.. list-table::
   :header-rows: 1

   * - Block
     - Budget (uA)
   * - stage2, two inverters
     - 240
   * - stage1 main pairs
     - 26
   * - stage1 correction pairs
     - 8
   * - INV12
     - 35
   * - bias with its 10 uA reference
     - 16
   * - total
     - 325 (limit 350)

The schematic draws 335.3 uA at tt, 1.2 V and 27 C. The split between the blocks was not measured.
