okeba_mfb
=========

The biquad network is drawn as one leaf from the unit counts of its schematic generator. Each
half holds R1, R3 and R2 of 15 rppd units (w 2 um, l 7.47 um, b 0) and C2 of 4 cap_cmim units
(24.53 um square). C1 is 17 units between the X nodes, and CL is 2 units between the inputs.
The layout script imports the counts, so an edit of the counts changes the schematic and the
layout together. The OTA core is placed to the right of the leaf in the channel.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Edge
     - Stub on Metal3
   * - inp, inn
     - left
     - 1 um wide, 2.5 um long
   * - sump, sumn, outp, outn
     - right, in this order from the top, 5 um apart
     - 1 um wide, 2.5 um long
   * - vss
     - bottom
     - 2 um wide, 2.5 um long

The stubs end on the cell's box, which is the outer edge of the substrate ring. TopMetal2 is not
used, and Metal4 stays more than 3 um inside the box.

Floor plan
----------

From the bottom up, the leaf contains the resistor row with its series links on Metal2 below
and above it, eight buses on Metal2 across the full width, and the capacitor grid. A ptap1 ring
tied to vss surrounds both arrays. Every capacitor unit brings its top plate (TopMetal1) and its
bottom plate (Metal5) into the channel on its right, where a Metal3 riser of each net drops to
its bus. The resistor ends rise to the same buses on Metal3.

The output buses lie between the input buses and the summing-node buses, which are the only
high-impedance nodes of the network. An input coupled into a summing node passes C2 to the
output and sets a floor under the stopband, and the outputs are driven by the OTA, so their buses
serve as a shield.

Matching
--------

- Resistors: the 90 units form one row with a dummy at each end and one in the middle, all tied
  to vss. The row is a sequence of blocks of six, each with one unit of every string, so the
  strings interleave. Pairs of blocks give every string the same sum of positions, and the
  block at the middle dummy is mirror-symmetric with P and N swapped. Every string therefore has
  its centroid on the middle dummy, and R1:R2:R3 and the P to N match hold under a linear
  gradient along the row. A gradient across the row is common to all units.
- Resistor neighbours: a unit sits next to a unit of its own half or of its own kind wherever
  the blocks allow. With R3 next to the other half's R2, each summing node couples to the output
  that feeds it back positively, which raised Q in the network's own bench during layout. With R3
  next to R1, the inputs couple into the summing nodes. Four of the row's 92 junctions still join
  R3 to R1, around the skewed block and the middle block.
- C2: the 8 units of the two halves take point-symmetric pairs of places around the middle of
  the 3 by 9 grid in the order P, N, N, P, so both halves share the grid's centre as centroid.
- C1: the 17 units fill the rest of the grid around C2. Their plates alternate in a checkerboard,
  with 9 units one way up and 8 the other as in the schematic, so each X node carries about half
  the bottom-plate parasitic.
- CL: the 2 units take the top and bottom places of the left column, beside the inputs.

Results
-------

The figures below come from ``signoff run signoff/okeba_mfb.toml`` at commit 72267cd, which ended
SIGNOFF PASS (DRC, LVS, extraction and the row).

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - Size
     - 309.6 um by 123.6 um
   * - Area (okeba_mfb.area_um2)
     - 39421 um2
   * - Wiring capacitance (okeba_mfb.wiring_fF)
     - 1115 fF
   * - LVS
     - 117 devices and 7 ports match

The configuration's own row judges the extracted network alone. The network is driven from an
ideal differential source and closed around an ideal amplifier (a VCVS of gain 1e6 with its
output common mode held at VDD/2). A second-order low-pass is fitted to the response within a
factor of 3 of f0. The row compares the fitted Q with sqrt(2 C1 / C2) / 3 of the unit counts,
0.972 at 17 and 4 units, within 2%.

.. list-table::
   :header-rows: 1

   * - Corner
     - f0 (MHz)
     - Q
     - Q against the counts (%)
   * - tt
     - 0.994
     - 0.980
     - 0.79
   * - ss_cold
     - 0.831
     - 0.979
     - 0.72
   * - ff_cold
     - 1.229
     - 0.980
     - 0.88

The per-corner values come from ``signoff sim signoff/okeba_mfb.toml mfb --corner C`` at the
same commit. With ``--schematic`` the same bench gives Q within 0.27% of the counts at all three
corners, so the extraction adds about 0.6%. Part of it is the wiring capacitance at the X nodes,
which adds to C1 as each half sees it, and the rest is the capacitance of the resistor strings'
inner nodes.

Not covered
-----------

The drc group of signoff ran without density and antenna rules. The network's own bench runs no
mismatch, which the pair's image rejection row covers with this network extracted. The leaf has
no LEF yet.
