Stage1 trade study
==================

The first cut ran its stage1 inverters self-biased at VDD/2 and missed the noise row at every
corner (41.6 to 59.7 nV/rtHz against 32). Two directions were compared before any further sizing:

- **(a) self-biased with more area.** The main inverters stay self-biased at VDD/2, and their gate
  area grows at constant W/L.
- **(b) bias-set.** The main devices of both halves take their current from P and N half sources
  that the bias sets. Each half keeps its dual-input cascode inverter, and the correction pair
  still sits under the shared cascodes.

We chose (b). The stage1 and bias that were built are described in the plan's section on the
change of stage1, and their sizes and reasons are in the netlists.

Figures
-------

Every figure is schematic and comes from ``design/trade_study.py`` (``make trade``), which runs
the sign-off benches with ``signoff sim --schematic`` one corner at a time and adds its own decks
for the OTA noise and the operating point. The runs were:

- a0, the first cut, at commit 877340b (the landed circuits with the rail-start and input
  common-mode benches merged in);
- a1, the same tree with the main PMOS at 15/4 um and the main NMOS at 4.8/12 um, twice the W and
  L of the first cut, everything else unchanged (a patch kept outside the repository);
- b, the bias-set stage1, from ``make trade`` on the tree that was recorded as commit 1007a4a
  with this table. The generated table *Stage1 trade-study figures* gives the design's later
  figures and names its own commit.

OTA noise is the noise of every device inside the core at 100 kHz, referred to the source and
then to the OTA's own inputs by the factor 4/5. Its allowance is 18.5 nV/rtHz, which leaves room
for the source and the resistors within a total of 28 nV/rtHz.

.. list-table:: tt / ss_cold / ss_hot / ff_hot
   :header-rows: 1

   * - Figure
     - a0, first cut
     - a1, more area
     - b, bias-set
   * - OTA noise (nV/rtHz, allowance 18.5)
     - 37.0 / 31.6 / 43.6 / 46.1
     - 31.2 / 28.2 / 38.2 / 37.5
     - 12.7 / 10.0 / 14.1 / 15.6
   * - source-referred noise (nV/rtHz, limit 32)
     - 48.4 / 41.6 / 56.8 / 59.7
     - 41.6 / 37.5 / 50.4 / 49.4
     - 21.4 / 18.0 / 23.9 / 24.9
   * - OTA unity-gain frequency (MHz)
     - 45.4 / 29.3 / 24.2 / 52.7
     - 49.4 / 31.2 / 25.6 / 59.1
     - 66.6 / 45.8 / 34.5 / 73.0
   * - pm_dm (deg)
     - 65.8 / 70.0 / 75.3 / 63.4
     - 39.4 / 48.7 / 54.9 / 25.6
     - 79.7 / 71.1 / 75.0 / 80.7
   * - pm_cm (deg)
     - 93.5 / 56.6 / 57.3 / 77.3
     - 98.6 / 68.6 / 70.0 / 107.3
     - 87.3 / 70.2 / 71.9 / 89.4
   * - supply current (uA)
     - 335.3 / 108.2 / 160.4 / 675.5
     - 336.2 / 109.5 / 161.0 / 676.2
     - 321.2 / 125.8 / 172.8 / 607.4
   * - input common-mode range (mV each side, goal 150)
     - 150 / 150 / 150 / 75
     - 150 / 125 / 150 / 75
     - 150 / 150 / 150 / 150
   * - start-up from the ramp, from 0 V, from VDD
     - fails at every corner
     - fails at every corner
     - at most 1.02, 0.17 and 0.18 us

The start-up failure of a0 and a1 is a common-mode limit cycle. With the supply already up and both
outputs started at a rail, the output common mode swings between about 0.06 and 1.2 V with a period
of about 0.67 us and never settles. The ramp start alone settles in under 1 us, which is why the
first cut passed its start-up row. The range of a0 and a1 at ff_hot ends at 75 mV below VDD/2,
where both outputs latch near 50 mV (the finding F2 of the plan review).

Headroom
--------

The table gives Vds - Vdsat from the PSP model's own saturation voltage, the worse half, in mV.
The 1.08 V corners are ss_cold and ss_hot.

.. list-table:: tt / ss_cold / ss_hot / ff_hot
   :header-rows: 1

   * - Device
     - a0, first cut
     - b, bias-set
   * - main P
     - 105 / 212 / 146 / -14
     - 80 / 158 / 78 / 6
   * - main N
     - 66 / 176 / 90 / -49
     - 57 / 123 / 40 / -7
   * - correction P
     - 77 / 135 / 113 / 44
     - 143 / 178 / 139 / 113
   * - correction N
     - 115 / 279 / 153 / -101
     - 169 / 217 / 143 / 114
   * - cascode P
     - 124 / 110 / 51 / 135
     - 104 / 140 / 60 / 53
   * - cascode N
     - 40 / 9 / -25 / 95
     - 0 / 32 / -17 / -10
   * - source P
     - none
     - 84 / -10 / 12 / 187
   * - source N
     - none
     - 101 / 29 / 10 / 173

In the six-high stack of (b) the main and cascode devices of one side share exactly the main
device's Vgs, because the main gate and the stage1 output both sit near VDD/2. At ff_hot that is
about 0.33 V for the PMOS and 0.32 V for the NMOS, against about 0.33 V of saturation voltage for
main and cascode together, so the cascode gates are offset from VDD/2 to split it evenly, and no
device is more than 17 mV short. At ss_cold the P source gets what is left of 0.54 V after the main
PMOS, and it sits 10 mV short of its saturation voltage. A source just out of saturation only
raises the pair's common-mode gain a little, and the input common-mode range still reaches
150 mV there.

Why (b)
-------

- Only (b) meets the noise row. Its OTA noise is within the allowance at every corner, and the
  source and the resistors are the larger part of the total.
- (a) buys little gm for its area, because a self-biased inverter fixes its gm/I, and its longer
  gates cost differential phase margin (a1 is below 55 deg at every corner).
- (b) holds the current, so GBW moves only by 1/T from ss_cold to ss_hot, where the RC pole is
  lowest. The OTA unity-gain frequency at ss_hot is 34.5 MHz, and f3db there is 0.80 MHz.
- The main pair's common-mode gain falls to that of the sources, so the positive common-mode
  path through Cf is weak and the stage starts from either rail and holds 150 mV of input
  common mode at every locked corner.
- The cost is the headroom above and a bias that must set four gates. The supply current is
  lower than the first cut's because INV12 could be cut to three quarters.

The review of this change and the tests that cover its findings are in *Design review*.
