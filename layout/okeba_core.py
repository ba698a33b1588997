import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from draw import ROW_GAP, Sheet, common_centroid, write  # noqa: E402

OUTPUT = globals().get("output", "build/layout/okeba_core.gds")

sheet = Sheet("okeba_core")
rect, label, via, stack, strap, riser = sheet.rect, sheet.label, sheet.via, sheet.stack, sheet.strap, sheet.riser
mos_row, tap, resistor, capacitor = sheet.mos_row, sheet.tap, sheet.resistor, sheet.capacitor


# STAGE1
# A is the half from sump and B the half from sumn. Every row is common-centroid about x = 0
# and ends in a dummy on each side. XN1 has three fingers a half, so its middle is a dummy too.
# XP2 and XN2 are single fingers in the schematic and are drawn as two fingers of half the
# width, so that they can take the ABBA order. A supply strap runs between the straps of the
# two halves wherever they share a row.

SPAN = 54.5
stage1 = (-SPAN, SPAN)
PMOS_DUMMY = (None, ["vdd", "vdd"])
NMOS_DUMMY = (None, ["vss", "vss"])
MAIN = "ABBAABBAABBAABBA"

vdd_top = tap("ntap1", "vdd", -SPAN, SPAN, -1.5)
p0 = mos_row("pmos", 1, 5, vdd_top - 1.4, common_centroid(
    "ABBA", ("vbp", ["vdd", "sp", "vdd", "sp", "vdd"]), ("vbp", ["vdd", "sp", "vdd", "sp", "vdd"]), PMOS_DUMMY),
    {"vdd": 1.25, "sp": 3.75}, ["vbp"], stage1)
p1 = mos_row("pmos", 1, 5, p0["bottom"] - ROW_GAP, common_centroid(
    MAIN, ("sump", ["sp", "xpp", "sp", "xpp", "sp"]), ("sumn", ["sp", "xpn", "sp", "xpn", "sp"]), PMOS_DUMMY),
    {"xpp": 1.0, "sp": 2.5, "xpn": 4.0}, ["sump", "vdd", "sumn"], stage1)
p2 = mos_row("pmos", 2, 1, p1["bottom"] - ROW_GAP, common_centroid(
    "ABBA", ("cmfb", ["vdd", "xpp"]), ("cmfb", ["vdd", "xpn"]), PMOS_DUMMY),
    {"xpp": 0.5, "vdd": -0.7, "xpn": -1.5}, ["cmfb"], stage1)
p3 = mos_row("pmos", 0.5, 5, p2["bottom"] - ROW_GAP, common_centroid(
    MAIN, ("vcp", ["xpp", "ap", "xpp", "ap", "xpp"]), ("vcp", ["xpn", "an", "xpn", "an", "xpn"]), PMOS_DUMMY),
    {"ap": 0.5, "xpp": 1.5, "vdd": 2.5, "xpn": 3.5, "an": 4.5}, ["vcp"], stage1)
vdd_bottom = tap("ntap1", "vdd", -SPAN, SPAN, p3["y"] - 2.0)
rect("nwell", -SPAN - 1.0, vdd_bottom - 0.8, SPAN + 1.0, -0.2)

vss_top = tap("ptap1", "vss", -SPAN, SPAN, vdd_bottom - 2.8)
n3 = mos_row("nmos", 0.5, 4, vss_top - 1.4, common_centroid(
    "ABBA", ("vcn", ["xnp", "ap", "xnp"]), ("vcn", ["xnn", "an", "xnn"]), NMOS_DUMMY),
    {"ap": 0.5, "xnp": 1.3, "vss": 2.1, "xnn": 2.9, "an": 3.7}, ["vcn"], stage1)
n2 = mos_row("nmos", 2, 0.25, n3["bottom"] - ROW_GAP, common_centroid(
    "ABBA", ("cmfb", ["vss", "xnp"]), ("cmfb", ["vss", "xnn"]), NMOS_DUMMY),
    {"xnp": -0.6, "vss": -1.4, "xnn": -2.2}, ["cmfb"], stage1)
n1 = mos_row("nmos", 3, 4, n2["bottom"] - ROW_GAP, common_centroid(
    "ABBdAAB", ("sump", ["sn", "xnp"]), ("sumn", ["sn", "xnn"]), NMOS_DUMMY),
    {"xnp": 0.5, "sn": 1.5, "xnn": 2.5}, ["sump", "vss", "sumn"], stage1)
n0 = mos_row("nmos", 2, 6.25, n1["bottom"] - ROW_GAP, common_centroid(
    "ABBA", ("vbn", ["vss", "sn", "vss"]), ("vbn", ["vss", "sn", "vss"]), NMOS_DUMMY),
    {"vss": 1.25, "sn": 3.75}, ["vbn"], stage1)
vss_bottom = tap("ptap1", "vss", -SPAN, SPAN, n0["bottom"] - 1.6)

for side in (-1, 1):
    riser("vdd", side * (SPAN - 0.5), vdd_bottom - 0.3, vdd_top + 0.3)
    riser("vss", side * (SPAN - 0.5), vss_bottom - 0.3, vss_top + 0.3)
    riser("sp", side * 3.0, p1["sp"] - 0.3, p0["sp"] + 0.3)
    riser("sn", side * 10.0, n0["sn"] - 0.3, n1["sn"] + 0.3)
for side, half in ((-1, "p"), (1, "n")):
    riser("xp" + half, side * 6.0, p3["xp" + half] - 0.3, p1["xp" + half] + 0.3)
    riser("xn" + half, side * 3.0, n1["xn" + half] - 0.3, n3["xn" + half] + 0.3)
    riser("sum" + half, side * 18.0, n1["sum" + half] - 0.3, p1["sum" + half] + 0.3)


# STAGE2 AND INV12
# Both output inverters share one row a type, mirrored about x = 0. Rz and Cc of each half
# sit on its own side. XN12A and XN12B are the two fingers of one PCell, joined at its middle strip.

BAND = 8.0
band2 = (-BAND, BAND)
band2_top = vss_bottom - 2.8

ps2 = mos_row("pmos", 0.5, 3, tap("ntap1", "vdd", -BAND, BAND, band2_top - 1.3) - 1.4, [
    PMOS_DUMMY, ("ap", ["vdd", "outp", "vdd", "outp", "vdd", "outp"]),
    ("an", ["outn", "vdd", "outn", "vdd", "outn", "vdd"]), PMOS_DUMMY],
    {"outp": 0.5, "vdd": 1.5, "outn": 2.5}, ["ap", "vdd", "an"], band2, {"outp": 7.4, "outn": 7.4})
p12 = mos_row("pmos", 0.5, 3.4, ps2["bottom"] - ROW_GAP,
              [("mid", ["vdd", "cmfb", "vdd", "cmfb", "vdd", "cmfb"])],
              {"vdd": 0.5, "cmfb": 1.6}, ["mid"], band2, {"mid": 3.3})
well_bottom = p12["y"] - 0.8
rect("nwell", -BAND - 1.0, well_bottom, BAND + 1.0, band2_top)

ns2 = mos_row("nmos", 0.5, 3, tap("ptap1", "vss", -BAND, BAND, well_bottom - 2.0) - 1.4, [
    NMOS_DUMMY, ("ap", ["vss", "outp"]), ("an", ["outn", "vss"]), NMOS_DUMMY],
    {"outp": 0.5, "vss": 1.5, "outn": 2.5}, ["ap", "vss", "an"], band2, {"outp": 7.4, "outn": 7.4})
n12 = mos_row("nmos", 0.26, 4.2, ns2["bottom"] - ROW_GAP, [("mid", ["vss", None, "cmfb"])],
              {"vss": 0.5, "cmfb": 1.6}, ["mid"], band2, {"mid": 3.3})
vss_band2 = tap("ptap1", "vss", -BAND, BAND, n12["bottom"] - 1.6)

CC_SIZE = 38.0
RZ_LENGTH = 7.5
cc_top = band2_top - 3.0
for side, half in ((-1, "p"), (1, "n")):
    riser("vdd", side * 4.5, p12["vdd"] - 0.3, p2["vdd"] + 0.3)
    riser("vss", side * 6.0, vss_band2 - 0.3, n3["vss"] + 0.3)

    # Rz from the output to the Cc bottom plate
    x = side * 10.5
    (_, rz_high), (_, rz_low) = resistor(1, RZ_LENGTH, 1, 0, x - 0.5, ps2["top"] - RZ_LENGTH)
    stack(x, rz_high, "m1", "m4")
    strap("out" + half, "m4", rz_high, x, side * 6.6)
    riser("out" + half, side * 7.0, ns2["out" + half] - 0.3, rz_high + 0.3)
    stack(x, rz_low, "m1", "m5")
    rect("m5", x, rz_low - 0.5, side * 13.5, rz_low + 0.5)

    # Cc, top plate on the stage2 input
    capacitor(CC_SIZE, 13.0, side, band2_top)
    strap("a" + half, "m4", cc_top, side * 1.2, side * 11.7)
    riser("a" + half, side * 1.5, ns2["a" + half] - 0.3, p3["a" + half] + 0.3)
    stack(side * 11.5, cc_top, "m4", "tm1")
    rect("tm1", side * 11.5, cc_top - 0.82, side * 14.5, cc_top + 0.82)


# CMFB DETECTOR
# R0P and R0N are mirror images about x = 0 with their mid ends on the inside.

band3_top = min(band2_top - CC_SIZE - 1.2, vss_band2 - 0.8) - 2.5
strap("mid", "m4", band3_top + 0.8, -45.5, 45.5)
R0_SEGMENTS = 10
R0_LENGTH = 280.0
r0_bottom = band3_top - 3.0 - R0_LENGTH / R0_SEGMENTS
heads, senses = {}, {}
for side, half in ((-1, "p"), (1, "n")):
    (x_mid, y_head), (x_sense, _) = resistor(0.5, R0_LENGTH, R0_SEGMENTS, 2.0, side * 4.5, r0_bottom, side, "rhigh")
    heads[half], senses[half] = x_mid, x_sense
    stack(x_sense, y_head, "m1", "tm1")
    label("m2", "sen" + half, x_sense, y_head)
    capacitor(16, 36.5, side, band3_top)
    rect("tm1", x_sense, y_head - 0.82, side * 38.5, y_head + 0.82)
    rect("m5", side * 45.5, band3_top - 0.5, side * 44.5, band3_top + 1.3)
    via("via4", side * 45.0, band3_top + 0.8)
for x_mid in heads.values():
    via("via1", x_mid, y_head)
strap("mid", "m2", y_head, heads["p"] - 0.3, heads["n"] + 0.3)


# INV12 FEEDBACK
# R2 takes the left side and C2 the right, with cmfb and mid coming down the middle.

band4_top = r0_bottom - 0.61 - 2.0
(x_cmfb, y_cmfb), (x_r2, y_r2) = resistor(1, 50, 5, 2.5, -2.5, band4_top - 11.0, -1)
via("via1", x_cmfb, y_cmfb)
strap("cmfb", "m2", y_cmfb, x_cmfb - 0.3, 0.6)
capacitor(8, 4.5, 1, band4_top)
via("via1", x_r2, y_r2)
rect("m2", x_r2 - 0.3, y_r2 - 0.2, 10.9, y_r2 + 0.2)
rect("m5", 10.1, band4_top - 9.0, 11.1, y_r2)
stack(10.6, y_r2, "m2", "m5")
c2_plate = band4_top - 4.6
stack(3.0, c2_plate, "m3", "tm1")
rect("tm1", 3.0, c2_plate - 0.82, 6.5, c2_plate + 0.82)
riser("mid", 3.0, c2_plate, p12["mid"] + 0.3)
riser("cmfb", 0.0, y_cmfb - 0.3, p2["cmfb"] + 0.3)


# PORTS

label("m2", "vdd", -SPAN + 1.0, vdd_top)
label("m2", "vss", -SPAN + 1.0, vss_bottom)
for net, row in (("vbp", p0), ("sump", p1), ("vcp", p3), ("vcn", n3), ("vbn", n0), ("outp", ns2)):
    label("m2", net, row["left"] - 0.2, row[net])
for net, row in (("sumn", p1), ("outn", ns2)):
    label("m2", net, row["right"] + 0.2, row[net])

# EDGE STUBS
# Port straps run on to the cell's edge on metal2, where the assembly meets them. The outputs
# reach both edges; each sense head only its own side, since the other's lies in the way.
EDGE = SPAN + 1.0
for net, row in (("vdd", {"vdd": vdd_top}), ("vss", {"vss": vss_bottom}), ("vbp", p0), ("sump", p1),
                 ("sumn", p1), ("vcp", p3), ("vcn", n3), ("vbn", n0), ("outp", ns2), ("outn", ns2)):
    width = 0.6 if net in ("vdd", "vss") else 0.4
    sides = (-1, 1) if net.startswith("out") else (-1,)
    for side in sides:
        rect("m2", side * 7.0, row[net] - width / 2, side * EDGE, row[net] + width / 2)
for side, half in ((-1, "p"), (1, "n")):
    rect("m2", senses[half], y_head - 0.2, side * EDGE, y_head + 0.2)

write(sheet.layout, OUTPUT)
