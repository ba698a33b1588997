Error budget
============

The budget was set before the blocks were sized and is kept here with the measured figures
beside it. Budget figures are hand calculations. Measured figures come from ``make signoff`` at
commit bf52591 unless a line names another run. Its main configuration simulates the drawn core
as extracted inside the schematic bias and feedback network, and signoff/okeba_schematic.toml
simulates every cell from its schematic, both over the five locked corners with 30 fixed-seed
mismatch samples at tt.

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
     - P 160 um2, N 36 um2 per device
   * - stage1 correction pairs
     - 0.9
     - P 4 um2, N 1 um2, referred through gm(corr)/gm(main)
   * - stage2
     - 0.1
     - divided by the stage1 gain
   * - Rf/Rin mismatch times the output common-mode error
     - 0.1
     -
   * - total
     - 1.4
     - limit 2, stretch 1

The run gives 0.65 mV with the core extracted and 0.55 mV on the schematic, inside the stretch
goal of 1 mV as well. The first cut, self-biased with
14.4 um2 of main NMOS, gave 1.82 mV. The split between the blocks was not measured. The main
devices of the bias-set stage1 are large for flicker noise, so their share is well under budget,
and the correction devices now carry a tenth of the main gm.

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

The tran bench gives 11.97 dB at tt and 11.63 to 12.27 dB over the corners. The OTA's open-loop
gain with its real loads is 70.5 dB at ss_hot and up to 82.3 dB elsewhere, so its term is smaller
than budgeted.

Noise
-----

Noise is at 100 kHz, referred to the differential source, from ``.noise``. The first budget was
at ss_cold, where a self-biased stage1 has the least current. With stage1 set by the bias the hot
corners set the noise, and the OTA's allowance is 18.5 nV/rtHz at its own inputs.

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
   * - OTA (18.5 nV/rtHz at its inputs, times 1.25)
     - 23.1
   * - total
     - 28.2 (limit 32)

The run gives 17.84 (ss_cold) to 24.50 nV/rtHz (ff_hot) with the core extracted and 17.83 to
24.26 nV/rtHz on the schematic. The OTA alone gives 10.1 to 15.7 nV/rtHz
at its inputs (*Stage1 trade-study figures*, schematic), and the main PMOS is its largest part
(*Noise contributions*, ``make noise-parts``). The first cut gave 41.6 to 59.7 nV/rtHz, and how
the bias-set stage1 came about is in *Stage1 trade study*.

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

The run gives -0.3 to +9.7 mV over the corners (worst at ff_hot) and -2.2 to +1.6 mV over the 30
mismatch samples at tt with the core extracted, and -0.7 to +9.2 mV and -3.8 to +2.8 mV on the
schematic. The crossing run (*Crossing corners*, schematic, 30 samples at seeds 3 and 4) gives
+30.0 to -29.1 mV at sf and fs, worst at sf with seed 3. The icmr bench holds the output common mode within 40 mV at every source
common-mode offset that it counts.

Supply current
--------------

.. list-table::
   :header-rows: 1

   * - Block
     - Budget (uA)
   * - stage2, two inverters
     - 240
   * - stage1, two halves
     - 34
   * - INV12
     - 35
   * - bias with its 10 uA reference
     - 16
   * - total
     - 325 (limit 350)

The run gives 326.7 uA at tt, 1.2 V and 27 C with the core extracted and 325.1 uA on the
schematic, inside the margin target of 330 uA. The largest current over the locked corners is in
the datasheet. The split between the blocks is not measured by any committed run, but the stage1
device currents are in *Stage1 currents* (``make currents``, schematic).
