Design failures
===============

DC latch with a weak correction pair
------------------------------------

*Seen in the first transistor runs at tt (recorded at commit 1ba7e97, schematic).* With correction devices much weaker than the main
pair, the stage latched into a second DC state. The common-mode loop could not sink what the main pair
sourced, so the output common mode ran away.
*Fix.* The correction pair was sized to carry the main pair's imbalance at every corner, with
cmfb more than 100 mV inside the rails.

Common-mode oscillation near 15 MHz
-----------------------------------

*Seen in the first transistor runs at tt (recorded at commit 1ba7e97, schematic).* Each half is
non-inverting, so Cf returns the output common mode to the inputs as positive feedback. With INV12
too weak at the crossover, the net common-mode loop turned positive and rang at about 15 MHz.
*Fix.* INV12 was made strong (L 0.18 um, wide), and C0, C2 and R2 were retuned so that
gm(corr) times the INV12 gain stays above 2 gm(main) up to the differential crossover. The loop measurement
reports the worst margin over every crossing, and a unit test holds it to that.

Output sign swapped
-------------------

*Seen in the first runs, which gave a non-inverting stage (recorded at commit 1ba7e97, schematic).* The core half driven from
sump is non-inverting, so its output must be the stage's outn for the crossed feedback to be
negative.
*Fix.* The top level maps the core's outp port onto the stage's outn and the reverse. The
measurements refuse a result whose phase is not inverting, and a unit test feeds them a swapped
record.

Main devices in triode
----------------------

*Seen in the first runs over the corners (recorded at commit 1ba7e97, schematic).* The stage1 cascode gates
came from fixed drops off the reference, while the main devices sit at VDD/2 and their Vdsat
follows supply and process. At the supply corners the main devices left saturation and the gain
fell.
*Fix.* The replica legs of the bias ride on supply-proportional taps of an rhigh divider, and the
stage1 cascodes are wide, so their own Vdsat leaves room for the main device.

Wide single-finger PMOS
-----------------------

*Seen in the inverter trip sweep (recorded at commit 1ba7e97, schematic).* Single PMOS fingers wider than about 20 um gave currents and
trip points out of line with their narrower neighbours.
*Fix.* Every finger is 4 um wide or less, and wide devices use several fingers.

Noise over the limit
--------------------

*Seen in the noise bench at every corner (recorded at commit db23e16, schematic).* Three recorded attempts were made on stage1:

.. list-table::
   :header-rows: 1

   * - Attempt
     - Change
     - Noise (nV/rtHz)
     - Outcome
   * - 1
     - first cut
     - 60 at tt
     - kept as the starting point
   * - 2
     - main pair doubled, correction pair weakened
     - 36.5 at tt
     - the common-mode loop went unstable and fell into a limit cycle, so it was reverted
   * - 3
     - main pair doubled, correction 4.8 um2 P and 1.2 um2 N, INV12 2.7 um N and 8.1 um P, Cc 0.9 pF
     - 32.6 to 50 over the corners
     - pm_cm fell to 39 deg at ss_cold, so it was reverted

*Cause.* Inverters self-biased at VDD/2 fix their gm/I, so more gate area buys little gm, and the
correction pair that the common-mode loop needs adds its own noise at the summing node. The
contribution tables of ``make noise-parts`` show that flicker noise of the main and correction
PMOS dominates at 100 kHz. The resistors alone give about 15.6 nV/rtHz at 85 C, so the limit is
not out of reach in principle.
*Fix.* Stage1 current is now set by the bias (see *Stage1 trade study*). The main devices are
fed from shared P and N half sources that the bias sets, with 160 um2 of PMOS and 36 um2 of NMOS gate.
The noise bench gives 18.4 (ss_cold) to 26.3 nV/rtHz (ff_hot) on the schematic, and the row is met.

Common-mode margin at ff_hot
----------------------------

*Seen in the loop bench at ff_hot (recorded at commit 1ba7e97, schematic).* The first cut had pm_cm of 23.7 deg there. A zero placed for
the slow corners left a flat stretch of common-mode loop gain near 0 dB at the fast ones.
*Fix.* R2 and C2 around INV12 and the C0 detector zero were retuned across the corners. pm_cm is now
77.3 deg at ff_hot, and its worst is 56.6 deg at ss_cold.

-3 dB frequency at ss_hot
-------------------------

*Seen in the ac bench at ss_hot (recorded at commit 1ba7e97, schematic)*, where the closed-loop -3 dB frequency was 0.72 MHz against the
0.75 MHz of the specification. The slow corner carries high rppd and cmim, and the finite OTA
bandwidth lowers the pole further.
*Fix.* Cf was cut by about 6% to eight 0.92 pF units. The ac bench now gives 0.766 MHz at ss_hot
and 1.257 MHz at ff_cold, a margin of 2% and 3% at the two ends of the window.

Offset and the correction gate load
-----------------------------------

*Seen in the dc bench with 30 mismatch samples at tt and the loop bench at ff_cold (recorded at commit db23e16, schematic).* The first cut
gave an offset sigma of 2.03 mV. Growing both the main NMOS (to 14.4 um2) and the correction NMOS
(to 4.8 um2) gave 1.35 mV, but the larger correction gates loaded the cmfb net and pm_cm fell to
30.4 deg at ff_cold. A correction NMOS of 2.7 um2 still gave 47.5 deg.
*Fix.* Only the main NMOS was grown, at the same W/L. Offset is 1.82 mV and pm_cm keeps 61.2 deg at
ff_cold. A smaller offset needs a stronger INV12 as well.

Floating source gate
--------------------

*Seen in the first dc run of the bias-set stage1 at tt (recorded at commit 5527a24, schematic).* The N half sources carried 0.29 uA in
place of 10 uA, the main NMOS sat in triode and the correction NMOS took 12.6 uA to hold the
output common mode. The bias block had a vbn port, but the reference diode drove its own ibias
node and nothing drove vbn, which floated to 0.13 V.
*Fix.* vbn is taken from the reference diode's gate through 109 kOhm of rhigh with 0.15 pF of
cmim, and the half sources carry 9.9 uA at tt. The trade-study table (``make trade``) now lists
Vds - Vdsat of every stage1 device, sources included, so a starved source shows at once.

Main PMOS out of saturation at ff_hot
-------------------------------------

*Seen in the operating point of the first bias-set sizing (recorded at commit db23e16, schematic).* With each cascode at the density of its
main device, the main PMOS had a Vds of 61 mV at ff_hot, 74 mV short of its Vdsat. The cascode carries
the correction current on top of the main current and has more body effect, so its Vgs is 20 to
30 mV above the main device's and takes that much of the main device's room.
*Fix.* Both cascodes were made twice as wide (P 160/0.5, N 8/0.5), and the cascode gate offsets
from VDD/2 were kept at about 0.2 V. The room for main and cascode together is still only the main
device's Vgs at ff_hot, which is why the main devices are not in deep weak inversion.

Flat loop gain at ff_cold
-------------------------

*Seen in the loop bench at ff_cold (recorded at commit 5527a24, schematic)* after Rz was raised to about 4 kOhm and INV12 halved.
Both loops sat within 2 dB of 0 dB over more than a decade (20 to 100 MHz for DM and 40 to
120 MHz for CM). The margins at the reported crossings were 72 and 86 deg, but a small change of
gain after extraction would have moved each crossing far up that flat stretch.
*Fix.* Rz was set back to about 3 kOhm and INV12 to three quarters of the first cut. The DM loop
at ff_cold now falls at 14 dB a decade through 55 MHz with 9 dB of gain margin. The CM loop there
crosses at 34 MHz and then stays 1.5 dB below 0 dB up to 120 MHz, which is still a shelf to watch
after extraction.

Common-mode limit cycle from a rail
-----------------------------------

*Seen in the startup bench's rail starts on the first cut (recorded at commit 5527a24, schematic)*, at every locked corner. With the supply
already up and both outputs started at 0 V or at VDD, the output common mode swung between about
0.06 and 1.2 V with a period of about 0.67 us and never settled (cmfb swung from rail to rail at tt).
The supply-ramp start alone settles, which is why the first cut passed its start-up row. The
self-biased main pair's common-mode transconductance is as large as its differential one, so the
positive common-mode path through Cf stays strong while INV12 and the correction pair slew.
*Fix.* The bias-set stage1 holds the main pair's common-mode gain to that of its sources. The
startup bench now starts from the ramp and from each rail at every corner (rows startup,
startup_low and startup_high), and the stage settles within 0.2 us from either rail.

Common-mode margin at the crossing corners
------------------------------------------

*Seen in the crossing run (recorded at commit c66c2ff, extracted core)* (``make crossings``) with R0 at 260 kOhm of rppd and R2 at 21 kOhm.
pm_cm was 54.8 deg with slow transistors and bcs passives at -40 C, and 45.3 deg with fast
transistors and wcs passives at -40 C. In the second case the common-mode loop gain rose back
above 0 dB between 30 and 170 MHz. Above the R0-C0 zero the detector and INV12 give
2 C0/C2 plus a term that rises as R2 C0, which cancels the stage2 integrator, and fast transistors
lift that stretch by their gm.
*Fix.* R2 was cut to 13 kOhm, which lowers the rising term, and R0 was raised to 760 kOhm of
rhigh, which moves the C0 zero from 1.6 to about 0.5 MHz and restores the lead at the slow
corners. pm_cm was then at least 61.4 deg at every crossing corner and 70.2 deg at the locked
ones. The later change for the source common mode cost part of this margin again (Common-mode
margin at the crossing corners after the source common-mode fix).

Reference at 5 uA
-----------------

*Seen in the crossing run (recorded at commit c66c2ff, extracted core)* with the reference at 5 uA and the hot corners. The stage1 sources are
mirrors of the reference, so their current halves with it, and f3db fell to 0.746 MHz at ss_hot
while the noise rose to 32.5 nV/rtHz at ff_hot (extracted core). At tt both hold. Three attempts
were recorded, each a change of the bias alone, run with ``signoff sim design/crossings.toml`` on
the extracted core:

.. list-table::
   :header-rows: 1

   * - Attempt
     - Change
     - With 5 uA
     - At the locked corners
   * - 1
     - sources at about 1.6 times the reference density (XN0 16 um, XN1 25 um)
     - f3db 0.789 MHz at ss_hot, noise 26.8 nV/rtHz at ff_hot
     - pm_cm 51.2 deg at ss_cold and 344.4 uA at tt, so it was reverted
   * - 2
     - sources at about 1.25 times the reference density (XN0 18 um, XN1 22 um)
     - f3db 0.770 MHz, noise 29.3 nV/rtHz
     - 332.5 uA at tt, over the 330 uA carried into the drawing, so it was reverted
   * - 3
     - attempt 2 with the bias's own mirror and divider currents halved
     - f3db 0.764 MHz, noise 30.6 nV/rtHz
     - every row met and 326.1 uA, but ngspice then found the operating point of five benches only
       through its transient fallback, and the whole run took 631 s instead of 255 s, so it was
       reverted
   * - 4
     - attempt 2 with the bias's P mirror input at 19.5 um in place of 22 um, on the design with
       the P half source at 40/1 um (bf52591)
     - every row met at the five locked corners, f3db 0.758 MHz at ss_hot and noise 30.7 nV/rtHz
       at ff_hot (``make crossings`` at bf52591)
     - every row met (``make signoff`` at bf52591), 326.7 uA at tt with the core extracted, so it
       was kept

Attempt 2 itself was run again on the tree of f5b10d7, before the P half source was halved, with
the loop bench's source common-mode offset. It gave pm_cm 46.3 deg at ss_cold with the source
common mode 50 mV above VDD/2, so the larger stage1 current needs the source fix first. The P
mirror input of attempt 4 is narrower than attempt 2's, because the P half source at L 1 um runs at
a higher Vds than its diode and carried 15.9 uA against the N source's 14.0 uA at tt with 22 um
(``design/stage1_currents.py`` on the tree of 2c7acd3 with attempt 2's bias).

*Status.* Closed by attempt 4 at bf52591, and open again since Cc went from 1.6 to 2.2 pF for
the gain margin at ff_cold ("Gain margin at ff_cold"). With 5 uA, f3db at ss_hot is 0.722 MHz
against at least 0.75 (``make crossings`` at cc50b63), with the Cf units already re-centred. Every
other row holds at the five locked corners with 5 uA. Cc and Rz were scanned on the extracted core
(a scratch copy of 2a16835 with each pair of values in the circuit and the layout script, and
``signoff sim signoff/okeba.toml loop --corner ff_cold,ss_cold`` and ``ac --corner ss_hot``):

.. list-table::
   :header-rows: 1

   * - Cc, Rz
     - f3db at ss_hot (MHz)
     - Gain margin at ff_cold, DM and CM (dB)
     - Least pm_dm and pm_cm at ss_cold, any source common mode (deg)
   * - 1.6 pF, 9 um
     - 0.810
     - 10.0 and 11.7
     - 63.2 and 58.2
   * - 1.6 pF, 8 um
     - 0.810
     - 11.1 and 12.9
     - 59.9 and 56.4
   * - 1.9 pF, 8 um
     - 0.798
     - 11.4 and 13.2
     - 65.3 and 58.6
   * - 1.9 pF, 8.5 um
     - 0.798
     - 10.8 and 12.5
     - 67.1 and 59.6
   * - 2.0 pF, 8 um
     - 0.789
     - 11.5 and 13.3
     - 68.6 and 59.8
   * - 2.0 pF, 7.5 um
     - 0.790
     - 12.1 and 14.0
     - 66.7 and 58.8
   * - 2.2 pF, 7.5 um (kept)
     - 0.781
     - 12.2 and 14.2
     - 69.5 and 59.7

These figures are before the Cf units were re-centred, which raises f3db by about 1.3% at every
corner. The 5 uA case costs f3db about 8.6% at ss_hot, so it needs about 0.82 MHz there with
10 uA, and then f3db at ff_cold comes within 2% of its 1.3 MHz limit. Only Cc at 1.6 pF reaches
that, and it leaves pm_cm at ss_cold 1.4 to 3.2 deg from its limit with the source common mode
off VDD/2, and the gain margin at ff_cold at 10.0 to 11.1 dB. The reference at 5 uA is a crossing
case, so the gain margin is kept and the case stands on the pending list.

Output common mode at fs with mismatch
--------------------------------------

*Seen in the dc bench at fs with 30 mismatch samples* (``signoff sim design/crossings.toml dc
--corner fs --samples 30 --seed 3 --schematic`` at f5b10d7). One sample gave -40.18 mV against the
limit of 40 mV, with a mean of -33.9 mV and a sigma of 3.81 mV. Without mismatch the output common
mode was -6.7 mV at tt, +20.3 mV at sf and -33.6 mV at fs.
*Cause.* The output common mode is the trip point of INV12 (XP12 8.1/0.18, XN12 2.7/0.18). The P/N
skew moves the trip point of an sg13_lv inverter by 23 to 32 mV each way at every length in the
inverter trip table (``make ratio``), so the tt point must sit at VDD/2 and the mismatch must stay
small. The tt point was 6.7 mV low, and XN12 had 0.49 um2 of gate with the kit's larger threshold
mismatch coefficient (3.9 mV um for the NMOS against 2.2 for the PMOS).
*Fix.* Three sizings were tried, with Wp/Wn set to centre sf and fs about VDD/2 and the stage's
current at tt within 4 uA of its value before (317.3 to 321.5 uA). Attempts 1 and 2 ran on f5b10d7
with the change in place, and attempt 3 is 92b983e. The locked corners column comes from ``signoff
sim design/crossings.toml dc --corner tt,sf,fs,ss_cold,ss_hot,ff_cold,ff_hot --samples 0
--schematic``.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Change
     - sf and fs, seed 3 (worst, sigma)
     - Locked corners
     - Outcome
   * - 1
     - XP12 21.6/0.7 in 6 fingers, XN12 2.2/0.36
     - +32.5 and -29.5 mV, 2.53 and 2.57 mV
     - -5.0 (ss_cold) to +17.0 mV (ff_hot)
     - only 2.5 mV inside 35 mV, and XN12 still gave most of the mismatch, so it was not kept
   * - 2
     - XP12 22.8/0.7 in 6 fingers, XN12 2.6/0.5
     - +30.4 and -28.3 mV, 1.97 and 1.99 mV
     - -12.5 (ss_cold) to +26.5 mV (ff_hot)
     - the longer NMOS made the trip point drift by 39 mV over the locked corners, against 4 mV
       before, so it was not kept
   * - 3
     - XP12 17/0.5 in 5 fingers, XN12A and XN12B 4.2/0.26 in series
     - +29.6 and -29.4 mV, 1.73 and 1.75 mV
     - -1.1 (tt) to +8.9 mV (ff_hot)
     - kept

Two short NMOS in series give the gate area of a long one and keep most of the small corner drift
of a short device. With seed 4, attempt 3 gives +27.6 mV at sf and -28.9 mV at fs (sigma 1.37 mV).
The crossing run now holds this case as the row output_cm_skew at both seeds. On the extracted core
at 5d9d781, the stage draws 321.8 uA at tt and pm_cm is at least 69.7 deg at the locked corners
(ss_cold), within 1.5 deg of its value before the change at each corner.

Common-mode margin with the source common mode above VDD/2
-----------------------------------------------------------

*Seen in the loop bench at ss_cold* with the source common mode moved off VDD/2 (``cm_offset``).
The extracted core at f5b10d7 gave pm_cm 68.5 deg at VDD/2 but 46.2 deg at +100 mV (``signoff sim
signoff/okeba.toml loop --corner ss_cold --at cm_offset=-0.1,0,0.1 --samples 0``), while the icmr
row still reported 150 mV, because that bench judged gain, output common mode and settling only.

*Cause.* Each summing node moves by 0.8 of the source common mode, and the main PMOS source sp
follows it. In operating points of the loop bench's schematic deck at 9959b3d, at ss_cold and
1.08 V, the P half source XP0 has 95 mV of Vds at VDD/2 and 36 mV at +100 mV, where it carries 7.3
of its 10.7 uA. The correction PMOS then takes the rest of the branch, cmfb falls from 0.49 to
0.37 V and XN2 is all but off. With XP0 in triode, sp no longer holds the
main pair's common-mode current, so the positive common-mode path through Cf grows against the CMFB.
Giving the P sources a supply of their own 20, 40, 60 and 80 mV above VDD (their gates moved with
it) gave pm_cm 53.2, 61.9, 68.8 and 72.3 deg at +100 mV, which confirms that the P source's room
sets the margin. A larger XP0 made it worse, because the capacitance on sp grows.

The attempts below were run on the schematic with the loop bench at ss_cold and +100 mV, that is,
the deck that ``signoff sim signoff/okeba.toml loop --corner ss_cold --at cm_offset=0.1 --schematic``
writes at 9959b3d, with each change applied to its cells. The design before the change gave
46.5 deg there.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Change
     - pm_cm (deg)
     - Outcome
   * - 1
     - C2 from 0.18 to 0.1 pF (11 to 8 um)
     - 55.6, and at least 55.6 at every locked corner at -150, -100, 0, +100 and +150 mV
     - 0.6 deg of margin before extraction, so it was kept only as part of the fix
   * - 2
     - XP0 and the bias diode XP1 from 80/2 to 160/2 um, same current
     - 42.2
     - worse, because sp carries twice the source capacitance, so it was reverted
   * - 3
     - main PMOS XP1 from 160/1 to 320/0.5 um, 28 mV less Vsg at ss_cold
     - 53.1
     - short of 55 with a main PMOS row twice as wide, so it was reverted
   * - 4
     - R2 at 8 or 21 kOhm, C0 at 0.6 pF, or R0 at 380 kOhm or 1.4 MOhm, one at a time
     - 43.8, 50.6, 54.6, 43.0, 48.0
     - none reaches 55, so each was reverted
   * - 5
     - XP0 and the bias diode XP1 from 80/2 to 40/1 um, same W/L
     - 51.4
     - short of 55 alone
   * - 6
     - attempts 1 and 5 together
     - 59.8
     - kept
   * - 7
     - attempt 6 with XP0 and its bias diode at 20/0.5 um
     - 62.1
     - 2.3 deg more for a source at the shortest length yet, so it was not taken

*Fix.* Attempt 6. The smaller P source halves the source capacitance on sp, whose extracted wiring
also falls from 61.1 to 50.0 fF, and the smaller C2 raises the CM crossover at ss_cold from 6.6 to
11.0 MHz (extracted, VDD/2). The extracted core now gives pm_cm 57.9 deg at ss_cold and +100 mV, its
worst over the locked corners from -150 to +150 mV (``signoff sim signoff/okeba.toml loop --corner
tt,ss_cold,ss_hot,ff_cold,ff_hot --at cm_offset=-0.15,-0.1,-0.05,0,0.05,0.1,0.15 --samples 0`` at
c7c23d3).
At VDD/2 it is 66.3 deg at ss_cold, against 68.5 deg before. At ff_cold and VDD/2 the CM crossover
moves from 29 to 57 MHz on the schematic, and pm_cm there falls from 105.6 to 97.3 deg (94.1 deg
extracted). The loop rows now hold pm_dm and pm_cm at plus and minus 50 mV of source common mode
(rows pm_dm_source_cm and pm_cm_source_cm) and, as stretch rows, at plus and minus 150 mV. The icmr
bench counts an offset only where both margins are at least 55 deg, and it still gives 150 mV each
side at every locked corner (``signoff sim signoff/okeba.toml icmr --corner
tt,ss_cold,ss_hot,ff_cold,ff_hot --samples 0`` at a15c4b5, extracted core).

At the crossing corners the margins move as well (``signoff sim design/crossings.toml loop --corner
sf,fs,ff_low_hot,ss_bcs_cold,ss_bcs_hot,ff_wcs_cold,ff_wcs_hot --at cm_offset=-0.1,0,0.1 --samples
0`` at 515589e, extracted core). At ss_bcs_cold pm_cm is 48.3 deg at +100 mV, against 38.9 deg
before the change, and 55.9 deg at VDD/2, against 59.4 deg in *Crossing corners* at 6ad3ea2. At
ff_wcs_cold the CM loop now crosses at 127 MHz with 69.7 deg, against 85.4 deg. Every other crossing
corner keeps at least 58.2 deg from -100 to +100 mV. None of these corners is locked.

Correction PMOS at 2.5 um
-------------------------

*Seen in the crossing run* (``make crossings`` at 281a010, extracted core). With the sources of
attempt 4 above, the correction drive at ss_cold left only 5% of the branch current to spare with
the summing nodes at 3VDD/4 (``make correction`` at 4a603b2), so XP2 was widened from 2 to
2.5 um. That gave 29%, and every locked row still held (``make signoff`` at 281a010), but pm_cm at
ff_wcs_cold (fast transistors, slow passives, -40 C) fell to 35.9 deg, against 51.7 deg with XP2
at 2 um (``signoff sim design/crossings.toml loop`` on both trees).
*Cause.* A wider XP2 adds correction gm, which lifts the flat stretch of the CM loop gain near
130 MHz that fast transistors give, so the crossover moves onto it.
*Fix.* XP2 stays at 2 um. The correction path still holds the branch at every point of the sweep.

Common-mode margin at the crossing corners after the source common-mode fix
---------------------------------------------------------------------------

*Seen in the crossing run* (``make crossings`` at bf52591, extracted core). pm_cm fell to 53.6 deg at
ss_bcs_cold, 55.7 deg at ss_bcs_hot (54.3 deg with the source common mode 50 mV below VDD/2) and
51.7 deg at ff_wcs_cold, against 59.4, 62.4 and 85.4 deg in the crossing run at 6ad3ea2. The icmr
bench then finds no range at ss_bcs_cold and ff_wcs_cold and 25 mV at ss_bcs_hot.
*Cause.* C2 at 0.1 pF raises the CM gain above the R0-C0 zero (2 C0/C2), which the source
common-mode fix needs at ss_cold, and the corners with passives against transistors sit at the two
ends of that trade. Three changes were tried against it on the schematic, each with the loop bench
at ss_bcs_cold, ss_bcs_hot, ff_wcs_cold, ff_cold and ss_cold (``signoff sim design/crossings.toml
loop --schematic`` on 281a010 with each change):

.. list-table::
   :header-rows: 1

   * - Attempt
     - Change
     - pm_cm at ss_bcs_cold, ff_wcs_cold (deg)
     - Outcome
   * - 1
     - XP2 from 2.5 back to 2 um
     - 57.0 and 68.3, against 54.2 and 50.9 (extracted at bf52591: 53.6 and 51.7)
     - kept, but still under 55 on the extracted core
   * - 2
     - C2 back to 0.18 pF
     - 62.6 and 56.1
     - not kept, because it undoes the source common-mode fix at ss_cold
   * - 3
     - the bias of the sources back at the reference density
     - 55.0 and 50.9
     - not kept, because it reopens the 5 uA reference case for 0.8 deg

*Status.* Open as crossing cases on the pending list. No locked corner misses.

Gain margin at ff_cold
----------------------

*Seen in the loop bench at ff_cold* (``signoff sim signoff/okeba.toml loop --corner ff_cold`` at
d31b066, extracted core). The CM loop crossed at 69 MHz with 85.6 deg of phase margin, but the
gain margin was 8.0 dB (DM, -180 deg at 203 MHz) and 9.6 dB (CM, at 216 MHz), with a least
abs(1 + T) of 0.55 and 0.60. The CM loop gain stayed within 2 dB of 0 dB from 50 to
100 MHz. At ff_wcs_cold the CM crossing moved onto that stretch, at 133 MHz with 51.7 deg, 5.5 dB
of gain margin and a least abs(1 + T) of 0.39.
*Cause.* The Rz-Cc zero sat close to the crossover at ff_cold, so |T| fell slowly above it and
was only 8 to 10 dB below 0 dB where the higher poles took the phase to -180 deg, within a factor
of three of the DM crossing. The CM loop runs through the same stage2, and C2 at 0.1 pF had
already raised its gain above the R0-C0 zero. The loop post judged the phase at each crossing
only.
*Fix.* The loop post prints the gain margin and the least abs(1 + T) of both loops, and both are
rows (10 dB and 0.5) at every locked corner. Cc was raised from 1.6 to 2.2 pF and Rz cut from
about 3 to 2 kOhm. The larger Cc lowers GBW at ff_cold and the smaller Rz moves the zero up, so |T|
falls further before the phase reaches -180 deg. The attempts were run
on the loop deck of the extracted core at d31b066, with the part values edited in its netlist
(a scratch run, which agreed with a new extraction of the final sizes within 0.1 deg):

.. list-table::
   :header-rows: 1

   * - Attempt
     - Change
     - Result
     - Outcome
   * - 1
     - Rz alone at 5, 7 and 9 um (about 1.3, 1.9 and 2.4 kOhm) with Cc at 1.6 pF
     - gain margin above 10 dB at ff_cold, but pm_dm at ss_cold 48.7, 56.5 and 63.5 deg and pm_cm
       at ss_cold with the source common mode 50 mV up 50.9, 54.6 and 58.2 deg
     - not kept, the slow corners lose what ff_cold gains
   * - 2
     - a cmim across Rz (12 and 18 um square)
     - ff_cold gain margin 6.5 and 5.7 dB
     - not kept, the extra zero-pole pair brings the phase down sooner
   * - 3
     - an rppd of 40 or 80 um in series between cmfb and the correction gates, a pole on the
       correction path
     - the CM stretch at ff_cold falls, but pm_cm at ss_bcs_cold 51.3 and 48.6 deg and at ss_cold
       with the source common mode 150 mV up 55.2 and 51.9 deg
     - not kept, it costs the slow corners their CM margin
   * - 4
     - a larger R2 around INV12
     - pm_cm at the slow corners rises, but the CM gain margin at ff_wcs_cold falls to 7.2 and
       5.7 dB for the two values tried
     - not kept
   * - 5
     - Cc of 1.9 and 2.0 pF (35.1 and 36.6 um square) with Rz of 8 and 9 um
     - between attempt 1 and the final sizes
     - not kept
   * - 6
     - Cc 2.2 pF (38 um square) and Rz 7.5 um (about 2 kOhm), R2-C2 unchanged
     - see below
     - kept

*Status.* With the new vcn divider of the headroom fix as well (``signoff sim
signoff/okeba.toml loop`` at every locked corner at 5b71be0, extracted core), the least gain margin
is 12.2 dB (DM) and 14.2 dB (CM) at ff_cold, with a least abs(1 + T) of 0.72 and 0.75. At ff_cold
the CM loop gain now falls 1.7 dB below 0 dB at 50 MHz, 3.7 dB at 70 MHz and 5.8 dB at 100 MHz.
The lowest phase margins are 69.5 deg (DM) and 59.7 deg (CM, source common mode 150 mV below VDD/2)
at ss_cold. At ff_wcs_cold, a crossing corner, the CM loop now crosses at 45 MHz with 106.3 deg,
and its gain margin is 9.3 dB with a least abs(1 + T) of 0.60 (``signoff sim design/crossings.toml
loop --corner ff_wcs_cold --samples 0`` at 5b71be0), against 51.7 deg, 5.5 dB and 0.39 before.
The larger Cc lowered f3db at ss_hot from 0.809 to 0.781 MHz, 4.1% inside its limit against
6.5% at ff_cold (1.215 MHz). The Cf units were then cut from 24.7 to 24.53 um square (0.91 pF), which
centres the window at 0.791 MHz at ss_hot and 1.231 MHz at ff_cold (``signoff sim signoff/okeba.toml
ac --corner C --samples 0`` at 64ca33f). With the reference at 5 uA, f3db at
ss_hot then falls under its limit (see "Reference at 5 uA").

Gain margin of a phase that turns back
--------------------------------------

*Seen in the loop bench at ff_hot with the source common mode 150 mV above VDD/2*
(``signoff sim signoff/okeba.toml loop --corner ff_hot`` at 5b71be0). The CM loop's phase came down
to -176.0 deg at 229 MHz, where |T| is -33.9 dB, and turned back up, so it had no -180 deg crossing
within the sweep to 10 GHz. The post refused the run, and with it every row of that run.
The crossing run then found the same at ref_5u_ss_cold with the source common mode 150 mV up,
where the CM loop's phase was still falling at 10 GHz (-147.9 deg) with |T| at -68.7 dB (``make
crossings`` at bd3cef9).
*Fix.* With no crossing, the gain margin is read where the phase comes nearest -180 deg, which
understates the true margin. When that point is the end of the sweep, the figure is the margin
there, a bound that holds while |T| keeps falling, and a |T| that is not falling at the end leaves
the margin undecided. Unit tests give a loop whose phase turns back at a known frequency, the same
loop cut off before it turns, and a loop whose |T| turns up at the end of the sweep.

N cascode below its saturation voltage
--------------------------------------

*Seen in the headroom note* (``make headroom`` at ac7c41c, schematic). The N cascode XN3 was
22.5 mV short of its saturation voltage at tt, 2.1 mV at ss_cold, 38.2 mV at ss_hot and 24.6 mV at
ff_hot, while the operating-point note still said that no device was more than 17 mV short.
*Cause.* vcn came from 48 kOhm of rhigh, whose spread and temperature coefficient moved the
cascode gate against the main NMOS below it.
*Fix.* vcn is set through about 40 kOhm of rppd (25eda5d). XN3 is then saturated at tt, ss_cold,
ss_hot and ff_cold. At ff_hot it is 21.0 mV short with the main NMOS 2.5 mV clear, because the two
have 18.5 mV less between the N source and the stage2 trip point than their two saturation
voltages. XN3 at twice the width (32 um) was tried in a scratch copy of 5b71be0
(``design/headroom.py ff_hot ss_hot``, schematic): its saturation voltage at ff_hot fell by 9 mV
only, to 142 mV, so the pair stayed 10 mV short, and XN3 fell out of saturation at ss_hot by
12.7 mV. It was not kept. What is left is a trade through the Vgs of the main NMOS, whose W/L also sets
GBW and the flicker noise. A larger Vgs lowers sn and gives the N cascode room at ff_hot, but takes
it from the N source, which is already 4.1 mV short at ss_hot. It stays as it is, and a0 holds its
row at ff_hot.

Operating-point hints inside the core under a layout fault
----------------------------------------------------------

*Seen in the fault runs of* ``make signoff`` *at a8bd9a8.* The Rz fault gave no value for pm_dm, so
signoff could not see it fail. ngspice stopped on ``.nodeset v(xc.ap)`` with a syntax error.
*Cause.* With the Rz heads joined, LVS no longer matches, and the extraction names the core's inner
nets by position (net_n51_06_n17 and the like), so a hint on xc.ap names a net that does not exist.
Source stepping in 100 steps from hints on the core's ports alone was tried next. It made the .op
fail outright in the icmr deck at tt and in the dc, ac, noise, tran and model decks at ss_cold
(``make signoff`` at 6c470d0, stopped once it had shown this), so it was dropped.
*Fix.* The loop bench, which the Rz fault runs, hints on the core's ports only, and its few
fallbacks reach the direct point to 0.1 mV. The other decks keep their inner hints. A unit test
finds the decks that a layout fault runs, from the configurations in signoff/, and refuses a hint
inside okeba_core in them.

Stage gain margin in the chain at ff_cold
-----------------------------------------

*Seen in the chain loop bench* (``signoff sim signoff/okeba.toml chain_loop --corner
tt,ss_cold,ss_hot,ff_cold,ff_hot`` at 71ba785, extracted core). With its loop broken at its own
outputs in the chain, the stage had a DM gain margin of 7.5 dB at ff_cold (least abs(1 + T) 0.56),
against 12.3 dB on its own bench. Its phase margin was 100 deg.
*Cause.* In the chain the stage's outputs drive only R1 into the biquad's X nodes and 30 fF of
wiring, not the 2 pF and ADC driver of its own bench. The loop's phase reached -180 deg at
289 MHz, where abs(T) was still only 7.5 dB under 0 dB. Raising the wiring load of each mid
net to 0.5 pF gave 8.8 dB, and to 2 pF 11.8 dB, in scratch copies of the ff_cold deck.
*Fix.* The biquad network carries CL, cmim units between its inputs, which load the stage's
differential mode only. One unit (0.9 pF) gave 11.3 dB at ff_cold and a least pm_dm of 71.8 deg at
ss_cold. Two units (1.8 pF) give 13.8 dB and 63.9 deg, and were kept for the margin at the
crossing corners. There the phase reaches -180 deg at 209 MHz. The figures come from
``signoff sim`` of chain_loop at the five corners, in a scratch copy of 3eeaeb6 with the units
added to the deck, and again after CL went into the network. The stage's CM loop and the biquad's
loops did not move.

Common-mode gain margin of the chain at ff_wcs_cold
---------------------------------------------------

*Seen in* ``make chain-crossings`` *at 13908ce* (extracted core). At ff_wcs_cold, fast transistors
with slow passives, the CM gain margin in the chain is 7.5 dB for the stage's OTA (least
abs(1 + T) 0.52) and 8.0 dB for the biquad's (0.54), against 10 dB. The stage on its own bench
gives 9.3 dB there (*Gain margin at ff_cold*). Every locked corner holds at least 12.3 dB.
*Cause.* The stage's own CM margin falls at the same corner, so the core's CM loop with slow
passives is where it starts. In the chain the stage's outputs carry only R1 and the wiring in
common mode, because CL loads the differential mode alone, and the biquad's feedback capacitor C2
is half of the stage's Cf, which takes another 1.3 to 1.8 dB.
*Attempt.* Grounded cmim units on each stage output, on top of CL, in a scratch copy of 13908ce
(``signoff sim design/crossings.toml chain_loop --corner ff_wcs_cold,ss_bcs_cold``): one unit
(0.9 pF) a side gave 7.0 dB and two units 8.2 dB, while the stage's DM phase margin at
ss_bcs_cold fell from 59.2 to 56.8 and 54.8 deg. It does not reach 10 dB and does nothing for the
biquad's loop, so it was not kept. The remedy lies in the CMFB loop of the core, the trade of
*Gain margin at ff_cold*, and the case stays listed in signoff/pending.

Model crossover of the biquad loop at the slow corners
------------------------------------------------------

*Seen in the model command's chain runs* (``signoff sim signoff/okeba.toml model --corner C`` at
85c2da2, extracted core). The model's biquad loop crossover was 15.4% under the transistors' at
ss_cold and 11.4% at ss_hot, against 10%. The chain's -3 dB frequency agreed within 0.8%.
*Cause.* The two-pole fit takes the OTA gain vod/vsum in the closed-loop stage, which includes the
OTA's output resistance against the stage's loads. Separated with a second AC run that injects a
current at the outputs, the OTA is close to an integrator with a left-half-plane zero up to
60 MHz, behind about 1.5 kOhm (differential) at ss_cold. The fitted second pole at 11.5 MHz was
that resistance against Cf and the load, and it does not carry over to the biquad, whose
feedback capacitor is half of Cf.
*Attempts.* (1) The two-pole fit with a stiff output, as above. (2) The model with an output
resistance and a left-half-plane zero, fitted to the separated gain from where it falls to 5 up to
three times its unity-gain frequency. The output conductance was set to twice 1/rout, though the
solve gives the resistance of each side, and ss_cold missed by 68%. (3) The same with the
conductance at 1/rout and the core's input capacitance (1.15 pF a side) in the model: 6.3 to
6.5% at tt, ss_cold and ff_hot and 19.7% at ff_cold (model command at 2ae3d94), because above the
unity-gain frequency the core's feedthrough holds abs(A) near 1 while its phase turns, which one
zero and one pole cannot follow.
*Fix.* The zero and the second pole are fitted only up to the unity-gain frequency, where the
chain's crossovers lie. The crossover then agrees within 0.7 to 2.3% and the chain's -3 dB
frequency within 0.07% at every locked corner (``make signoff`` at d35b2e5), and the stage's
model_f3db within 0.11%.

Split cascode-gate legs in the drawn bias
-----------------------------------------

*Seen in the first extraction of the drawn bias (``signoff run signoff/okeba_bias.toml`` at commit
af0211f in the bias's own branch).* XN2 and XN3, the single 5 um fingers that set the cascode gates,
were drawn as two 2.5 um fingers each in ABBA order for matching. The narrower fingers carry less
current at the same gate voltage, so vcn came out 29.5 mV lower and vcp 38.5 mV higher than the
schematic at tt, and the OTA's gain a0 fell from 78.5 to 76.7 dB.
*Fix.* XN2 and XN3 are drawn as single 5 um fingers side by side between dummies, as the schematic
has them. The extracted bias then sets both cascode gates within 2 mV of the schematic, and the
row n_source_current of okeba_bias.toml holds the N half source current to the schematic's
figure within 5%.
