okeba_fbnet
===========

The feedback network of both halves of a stage is drawn as one leaf (``layout/okeba_fbnet.py``),
so that the two halves can share one resistor array and one capacitor array. Each half has Rin of
3 and Rf of 20 rppd units (w = 1 um, l = 3.6 um, b = 0) and Cf of 8 cmim units of 24.53 um square.
The resistor row is placed at the top, the Cf array below it, and a ptap1 ring ties the substrate
to vss all round, with one more ptap1 row between the two arrays. The unit counts are constants at
the top of the script (``RIN_UNITS``, ``RF_UNITS``, ``CF_UNITS``).

Ports
-----

Every port is a Metal3 pin stub whose outer end lies on the bounding box. The four right-hand pins
are 5 um apart.

.. list-table::
   :header-rows: 1

   * - Port
     - Edge
     - Stub (um)
     - Net
   * - inp, inn
     - left, inp above inn
     - 1 x 7.5 and 1 x 9.5
     - input end of Rin, after the 2 kOhm source
   * - sump, sumn
     - right, top two
     - 1 x 2.5
     - summing node, OTA input
   * - fbp, fbn
     - right, below sumn
     - 1 x 2.5
     - output end of Rf and Cf, the stage's output
   * - vss
     - bottom
     - 2 x 3.3
     - substrate, ring and dummies

TopMetal2 is not used. Metal4 stays at least 4.1 um inside the bounding box.

Resistor array
--------------

The 46 units sit in one row of 49 slots at a 2 um pitch, in the order
``dPNPNPnPNpNPNPNPNNPNNpNPdNPnPPNPPNPNPNPnPNpNPNPNd`` (P and N are Rf units of the two halves,
p and n their Rin units, d a dummy tied to vss on both heads). We rely on the following:

- P and N units alternate, with never more than two of one half side by side.
- The Rin and Rf units of both halves share one centroid exactly, slot 24, which holds the middle
  dummy. Without it the two halves could not share a centroid, because the slot numbers of 46
  adjacent slots add up to an odd number.
  Both the ratio of each half and the match of the two halves hold under a linear gradient along
  the row.
- A gradient across the row is seen alike by every unit, because all units lie in one row.
- The Rin slots of each half also match the mean square distance of its Rf slots from the centroid
  to within 1.2%, so a symmetric second-order gradient moves Rin and Rf together as well.

Each half runs in series from in through its Rin slots to sum, then through its Rf slots to fb.
LVS merges series units, so the order along a chain is set by the routing alone. The chains turn at
alternate heads, and their joints run on Metal2 tracks above and below the row.

Capacitor array
---------------

The 16 Cf units form a 4 x 4 array whose rows read ABBA, BAAB, ABBA, BAAB (A is the P half). Both
halves then share the centre of the array in x and in y.

- The bottom plates (Metal5) face fb, the output side. Each unit reaches a Metal4 strip in the row
  gap above or below it, and the strips alternate between fbp and fbn.
- The top plates (TopMetal1) face sum. Each unit reaches a TopMetal1 bus in the column gap to its
  left or right, and the buses alternate between sump and sumn. The sump buses join above the
  array and the sumn buses below it.

No strip or bus of one half runs over or under a plate of the other half.

Results
-------

From ``signoff run signoff/okeba_fbnet.toml`` at commit 3562f9a, which ended SIGNOFF PASS (DRC,
LVS, extraction, the row fbnet_ratio and the fault rf_unit). Extraction is capacitance only.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - Area (okeba_fbnet.area_um2)
     - 18901 um2 (140.7 x 134.3 um)
   * - Wiring capacitance (okeba_fbnet.wiring_fF)
     - 502 fF
   * - Rf/(Rin + 2 kOhm), P and N halves
     - 3.9918 and 3.9918
   * - Rf Cf corner, P and N halves
     - 1.098 and 1.097 MHz

The largest parts of the wiring capacitance are fbp and fbn to vss (77 and 72 fF, mostly the
bottom plates), sump to sumn (57 fF), fbp to fbn (48 fF) and each sum node to vss (28 and 22 fF).
The ratio row is judged at tt alone, because the 2 kOhm source of the ratio is a fixed bench
value while the rppd units follow the resistor corner. No mismatch samples were run on this leaf.

In the stage
------------

signoff/okeba.toml simulates the extracted network in the stage and the pair. The drawn network
changes the stage's figures at tt by little. The table compares
``signoff sim signoff/okeba.toml BENCH --corner tt --samples 0`` at commit ec12cac (drawn network,
the same GDS as 3562f9a) with the same command at commit 8b5f476 (schematic network). The core is
extracted and the bias is schematic in both.

.. list-table::
   :header-rows: 1

   * - Figure
     - Drawn network
     - Schematic network
   * - f3db (MHz)
     - 0.9788
     - 0.9785
   * - pm_dm (deg)
     - 79.6
     - 81.2
   * - pm_cm (deg)
     - 76.3
     - 76.8
   * - gain_margin_dm (dB)
     - 18.5
     - 17.8
   * - gain_margin_cm (dB)
     - 22.0
     - 21.9
   * - return_min_dm
     - 0.819
     - 0.816

The extraction puts its largest capacitance on fbp and fbn, which load the OTA outputs. No run has
split the 1.5 deg lost in pm_dm into its causes.
