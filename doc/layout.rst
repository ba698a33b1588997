Layout
======

Every block of the I/Q pair is drawn. Four leaves are drawn by their own klayout scripts in
layout/ and signed off alone: the OTA core (okeba_core), the bias (okeba_bias), the feedback
network of both halves of a stage (okeba_fbnet) and the biquad network (okeba_mfb). The
assembly okeba_iq places them and draws the joins. In signoff/okeba.toml each leaf is a cell
with its layout, so every row of the stage and the pair simulates the four extractions, and the
nets between the leaves carry no estimated wire loads. The joins are drawn only in the assembly,
whose own configuration judges the chain's -3 dB frequency on the whole extraction.

The area and wiring capacitance of each drawn block, from its own configuration in
``make signoff`` at commit fcea932, where each ended SIGNOFF PASS:

============ =========== =========== ====================================
Block        Area (um2)  Wiring (fF) Configuration
============ =========== =========== ====================================
okeba_core   16547       686.8       signoff/okeba_core.toml
okeba_bias   3247        138.1       signoff/okeba_bias.toml
okeba_fbnet  18901       502.4       signoff/okeba_fbnet.toml
okeba_mfb    39421       1114.5      signoff/okeba_mfb.toml
okeba_iq     320394      6857.8      signoff/okeba_iq.toml
============ =========== =========== ====================================

The pair holds four cores, two feedback networks, two biquad networks and the bias, 186100 um2
of leaves, so 58% of its box. The rest is the gaps for the joins and the band between the two
rows, which the bias sets. The core is described in the README's Layout section.

okeba_iq
--------

layout/okeba_iq.py reads the four leaves' GDS files (kit cells of the same name in two files are
renamed, not merged), places them and writes build/layout/okeba_iq.gds and its LEF,
build/layout/okeba_iq.lef. The pins of each leaf are read from its labels, so a leaf can change
inside without an edit here.

.. figure:: okeba_iq_layout.png

   The drawn pair (``make layout-png``): the I channel above, the Q channel below, the bias on
   the left between them.

Floor plan
~~~~~~~~~~

Each channel is one row, left to right: the feedback network, the stage's core, the biquad
network and the biquad's core, with their tops level. The bias sits left of the rows between
them, mirrored so that its vss pin faces the I channel's vss rail and its vdd pin the Q
channel's vdd rail.

- Joins run in the gaps between the leaves, never over a leaf. Each net has its own vertical
  Metal3 track in a gap. A leaf's Metal3 pin stub is met by Metal4 and carried to the track, and
  a core's Metal2 port strap, which the core runs on to its edge, is carried on Metal2.
- The stage's outputs pass through their core from one side to the other on the core's own
  output straps, so the feedback network on the left and the biquad network on the right both
  reach them.
- The four bias nets run as a Metal4 bus under each channel, with a track up to each core, and a
  column of four tracks beside the bias joins both buses.
- vdd runs on TopMetal2 along the top of each row, over the cores' top straps, and vss on
  TopMetal2 under each row. TopMetal1 columns at the left and right edges join the two rows'
  rails, and they are the pins. No leaf uses TopMetal2.
- The script checks its own joins for spacing before it writes, and refuses two nets closer than
  the kit's space on any metal it draws.

LEF
~~~

The LEF gives the block's size with its lower left corner at the origin. Each signal pin is the
last micron of its Metal4 wire at the edge (inputs and ibias on the left, outputs on the right),
the supplies are the whole TopMetal1 columns, and every metal layer is obstructed over the block.

Results
~~~~~~~

``signoff run signoff/okeba_iq.toml`` in the same run passes DRC, LVS against
circuit/okeba_iq.spice with every leaf's schematic, the LEF check and its one row, the chain's
-3 dB frequency of the I channel at the five locked corners on the whole extraction. The same row
of signoff/okeba.toml, on the extracted leaves without the joins, is within 0.1% of it at every
corner:

========= ================= ====================
Corner    Assembly (MHz)    Leaves alone (MHz)
========= ================= ====================
tt        0.9626            0.9635
ss_cold   0.8116            0.8124
ss_hot    0.7866            0.7871
ff_cold   1.2003            1.2008
ff_hot    1.1618            1.1630
========= ================= ====================

The bench also drives the I channel alone, with the Q inputs at VDD/2 through their sources, and
prints the crosstalk into the Q outputs through the joins and the shared bias: -194 to -170 dB at
100 kHz and -125 to -118 dB at 1 MHz over the five corners. Without mismatch the two channels are
alike, so these figures are the drawing's own coupling. The mismatch samples of the pair bench
(pair_irr in signoff/okeba.toml, 30 samples at tt) give -156 to -117 dB at 100 kHz and -136 to
-109 dB at 1 MHz.

The joins add their capacitance to the nets between the leaves (*Wiring of the joins between the
leaves*, ``make wiring``, from the same run). They add 7 to 10 fF to each signal net and 160 to 200
fF to each bias net, whose bus runs the width of a channel under it. The bias nets only carry DC,
and their extra capacitance filters the cores' gate drive further. The estimated wire loads that
the level netlists carried before (30 fF on each signal net between the leaves, 40 and 60 fF on
each bias net) are gone, so the rows of signoff/okeba.toml see the signal joins' 7 to 10 fF less
than the drawing has, which the assembly's own row above covers.

okeba_bias
----------

The bias is drawn as a leaf of 62.2 by 52.2 um. The mirror transistors fill the left half in four
rows, with the PMOS rows in one nwell at the top and the NMOS rows below them. The resistors stand
upright on the right, the rhigh row above the rppd row, each row between vss tap rows. The filter
capacitor XCN sits under XRN, next to the vbn pin, so that the filtered node leaves the block
without a long run.

Mirrors
~~~~~~~

Every transistor row has a dummy at each end, tied to its own rail.

==== =========== ================ ============================================================
Row  Length (um) Devices          Order
==== =========== ================ ============================================================
P1   1           XP1              two units of four 5 um fingers
P2   2           XP2, XP3         ABBA, each device as two units of two 5 um fingers
N1   2           XN0, XN1         ABBA, each device as two units of two fingers (4.5 and 4.875 um)
N2   2           XN2, XN3         side by side, one 5 um finger each
==== =========== ================ ============================================================

XN0 and XN1 have different finger widths, so their row is drawn with the activ tops level
(``ragged_row`` in layout/draw.py), and one gate bar and one strap set serve both.

XN2 and XN3 are not split into halves. We drew them first as two 2.5 um fingers each in the ABBA
order, and the extracted bias then put vcn 29.5 mV lower and vcp 38.5 mV higher than the
schematic at tt (``signoff run signoff/okeba_bias.toml`` at commit af0211f), because the narrower
fingers carry less current. As single 5 um fingers they give the schematic's cascode gates within
2 mV (table below).

Resistors
~~~~~~~~~

- The rhigh row holds, from the left, a dummy, XRD1, XRD2, XRD2, XRD1, XRS2, XRN and a dummy.
  XRD1 and XRD2 are each two 20 um segments placed about a common centre, so that the divider
  sets mid at the same fraction of VDD whatever the gradient across the row.
- XRS2 is two 14.5 um segments and XRN two 20 um segments.
- XRS1 is four 19 um rppd segments between two dummies in the row below.
- Every dummy has both heads on the vss tap rows.

Ports
~~~~~

Every port is a Metal3 stub that ends on the cell's bounding box. Positions are from the top
left corner of the box.

====== ====== ================ ==========
Port   Edge   Position (um)    Width (um)
====== ====== ================ ==========
ibias  left   23.0 down        1
vbp    right  8.0 down         1
vbn    right  28.6 down        1
vcp    right  38.0 down        1
vcn    right  44.0 down        1
vdd    top    17.0 across      2
vss    bottom 42.0 across      2
====== ====== ================ ==========

TopMetal2 is not used, and Metal4 keeps at least 3.1 um from the bounding box.

Results
~~~~~~~

``signoff run signoff/okeba_bias.toml`` at commit 206b300 ends SIGNOFF PASS (DRC, LVS, extraction
and the row).

========================================= ========== ============================================
Figure                                    Value      Run
========================================= ========== ============================================
okeba_bias.area_um2                       3246.8 um2 signoff run signoff/okeba_bias.toml, 206b300
okeba_bias.wiring_fF                      138.1 fF   signoff run signoff/okeba_bias.toml, 206b300
bias.in_ua, N half source current (row)   15.171 uA  same run, tt
bias.ip_ua, P half source current         13.622 uA  same run, tt
========================================= ========== ============================================

The row's limits are 14.41 to 15.93 uA, the schematic bias's 15.171 uA at tt plus or minus 5%
(``signoff sim signoff/okeba_bias.toml bias --corner tt --schematic``). The bias bench drives
a half source of the size that the core draws (four fingers) with its drain held at the dc
bench's settled sn (0.216 V) or sp (0.989 V) at tt.

The bias nodes of the same runs, schematic against extracted:

====== ========= =========
Node   Schematic Extracted
====== ========= =========
vbn    0.27748 V 0.27748 V
vbp    0.77991 V 0.77991 V
vcn    0.78107 V 0.78273 V
vcp    0.35375 V 0.35304 V
====== ========= =========

The stage and the pair simulate the extracted bias once okeba.toml gives it a ``layout``. We ran
``signoff sim signoff/okeba.toml BENCH --corner tt --samples 0`` for six benches at commit
206b300 and at 8b5f476 (schematic bias, extracted core), and every row was met in both.

======== ==================== ================ ===============
Bench    Figure               Schematic bias   Extracted bias
======== ==================== ================ ===============
dc       idd_ua               326.63           326.62
dc       vocm_err_mv          -0.300           -0.300
ac       f3db_mhz             0.97851          0.97854
ac       a0_db                78.477           78.511
noise    vn_in_nv             21.108           21.107
loop     pm_dm_deg            81.152           81.151
loop     pm_cm_deg            76.826           76.846
loop     gain_margin_dm_db    17.764           17.766
chain_ac chain_f3db_mhz       0.96521          0.96522
chain_ac chain_attenuation_db 28.482           28.482
pair_dc  idd_ma               1.1992           1.1992
pair_dc  vocm_err_mv          -0.302           -0.302
======== ==================== ================ ===============

Matching
~~~~~~~~

The P half source takes XN1's copy of the reference through XP1, so its row figures rely on the
ABBA order of XN0 against XN1, while the N half source mirrors XN0 straight from the core. The
cascode gates rely on XP2 against XP3, XN2 beside XN3 and the divider halves about one centre, and
no row has yet been run with mismatch on the drawn bias.

okeba_fbnet
-----------

The feedback network of both halves of a stage is drawn as one leaf (``layout/okeba_fbnet.py``),
so that the two halves can share one resistor array and one capacitor array. Each half has Rin of
3 and Rf of 20 rppd units (w = 1 um, l = 3.6 um, b = 0) and Cf of 8 cmim units of 24.53 um square.
The resistor row is placed at the top, the Cf array below it, and a ptap1 ring ties the substrate
to vss all round, with one more ptap1 row between the two arrays. The unit counts are constants at
the top of the script (``RIN_UNITS``, ``RF_UNITS``, ``CF_UNITS``).

Ports
~~~~~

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
~~~~~~~~~~~~~~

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
~~~~~~~~~~~~~~~

The 16 Cf units form a 4 x 4 array whose rows read ABBA, BAAB, ABBA, BAAB (A is the P half). Both
halves then share the centre of the array in x and in y.

- The bottom plates (Metal5) face fb, the output side. Each unit reaches a Metal4 strip in the row
  gap above or below it, and the strips alternate between fbp and fbn.
- The top plates (TopMetal1) face sum. Each unit reaches a TopMetal1 bus in the column gap to its
  left or right, and the buses alternate between sump and sumn. The sump buses join above the
  array and the sumn buses below it.

No strip or bus of one half runs over or under a plate of the other half.

Results
~~~~~~~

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
~~~~~~~~~~~~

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

okeba_mfb
---------

The biquad network is drawn as one leaf from the unit counts of its schematic generator. Each
half holds R1, R3 and R2 of 15 rppd units (w 2 um, l 7.47 um, b 0) and C2 of 4 cap_cmim units
(24.53 um square). C1 is 17 units between the X nodes, and CL is 2 units between the inputs.
The layout script imports the counts, so an edit of the counts changes the schematic and the
layout together. The OTA core is placed to the right of the leaf in the channel.

Ports
~~~~~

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
~~~~~~~~~~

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
~~~~~~~~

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
~~~~~~~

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
~~~~~~~~~~~

The drc group of signoff ran without density and antenna rules. The network's own bench runs no
mismatch, which the pair's image rejection row covers with this network extracted. The leaf has
no LEF yet.
