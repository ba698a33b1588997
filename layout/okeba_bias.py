import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from draw import ROW_GAP, Sheet, common_centroid, write  # noqa: E402

OUTPUT = globals().get("output", "build/layout/okeba_bias.gds")

sheet = Sheet("okeba_bias")
rect, label, via, stack, strap, riser = sheet.rect, sheet.label, sheet.via, sheet.stack, sheet.strap, sheet.riser
mos_row, tap, resistor = sheet.mos_row, sheet.tap, sheet.resistor

SPAN = 15.5
LEFT, RIGHT, BOTTOM = -17.0, 45.2, -52.2
PMOS_DUMMY = (None, ["vdd", "vdd"])
NMOS_DUMMY = (None, ["vss", "vss"])


def pin(net, x0, y0, x1, y1):
    rect("m3", x0, y0, x1, y1)
    label("m3", net, (x0 + x1) / 2, (y0 + y1) / 2)


def drop(x, y, low, high, landing=True):
    """Vertical metal3 from a metal1 or metal2 point at y to high, down to metal2 there if landing."""
    if low == "m1":
        via("via1", x, y)
        rect("m2", x - 0.195, y - 0.195, x + 0.195, y + 0.195)
    via("via2", x, y)
    if landing:
        via("via2", x, high)
    rect("m3", x - 0.2, min(y, high) - 0.195, x + 0.2, max(y, high) + 0.195)


# MIRRORS
# XP1 and the XP2/XP3 pair share the nwell. XN0 against XN1 and XP2 against XP3 take the ABBA
# order, each device as two units. XN0 and XN1 differ in finger width, so their row is ragged
# with the activ tops level. XN2 and XN3 stay single 5 um fingers side by side between dummies,
# because halves of 2.5 um carry less current (narrow-width effect) and moved vcn down by 30 mV
# and vcp up by 38 mV at tt.

span = (-SPAN, SPAN)
vdd_top = tap("ntap1", "vdd", -SPAN, SPAN, -1.5)
p1 = mos_row("pmos", 1, 5, vdd_top - 1.4, common_centroid(
    "AA", ("vbp", ["vdd", "vbp", "vdd", "vbp", "vdd"]), None, PMOS_DUMMY),
    {"vdd": 1.25, "vbp": 3.75}, ["vbp"], span)
p2 = mos_row("pmos", 2, 5, p1["bottom"] - ROW_GAP, common_centroid(
    "ABBA", ("pc", ["vdd", "pc", "vdd"]), ("pc", ["vdd", "vcn", "vdd"]), PMOS_DUMMY),
    {"pc": 1.0, "vdd": 2.5, "vcn": 4.0}, ["pc"], span)
vdd_bottom = tap("ntap1", "vdd", -SPAN, SPAN, p2["y"] - 2.0)
rect("nwell", -SPAN - 1.0, vdd_bottom - 0.8, SPAN + 1.0, -0.2)

vss_top = tap("ptap1", "vss", -SPAN, SPAN, vdd_bottom - 2.8)
xn0 = ("ibias", ["vss", "ibias", "vss"], 4.5)
xn1 = ("ibias", ["vss", "vbp", "vss"], 4.875)
dummy = (None, ["vss", "vss"], 4.875)
n1 = mos_row("nmos", 2, None, vss_top - 1.4, [dummy, xn0, xn1, xn1, xn0, dummy],
             {"vss": 1.0, "ibias": 2.4, "vbp": 3.8}, ["ibias"], span)
n2 = mos_row("nmos", 2, 5, n1["bottom"] - ROW_GAP, common_centroid(
    "AB", ("ibias", ["vss", "pc"]), ("ibias", ["vss", "vcp"]), NMOS_DUMMY),
    {"pc": 1.0, "vss": 2.5, "vcp": 4.0}, ["ibias"], span, {"ibias": 9.5, "pc": 7.5})
vss_bottom = tap("ptap1", "vss", -SPAN, SPAN, n2["bottom"] - 1.6)

riser("vdd", SPAN - 0.5, vdd_bottom - 0.3, vdd_top + 0.3)
riser("vss", SPAN - 0.5, vss_bottom - 0.3, vss_top + 0.3)
riser("vbp", -6.0, n1["vbp"] - 0.3, p1["vbp"] + 0.3)
riser("ibias", -9.0, n2["ibias"] - 0.3, n1["ibias"] + 0.3)
riser("pc", 7.0, n2["pc"] - 0.3, p2["pc"] + 0.3)


# RESISTORS
# Every segment stands upright between vss tap rows. The rhigh row from the left: dummy, XRD1a,
# XRD2a, XRD2b, XRD1b (the divider halves about one centre), XRS2 (two shorter segments, tops
# level), XRN (its vbn end down, next to XCN), dummy. XRS1 is the rppd row below, between its
# own dummies.

PITCH = 2.0
R_TOP = -5.0
RPPD_TOP = -29.5
tap_left, tap_right = 17.5, RIGHT - 1.0
band_top = tap("ptap1", "vss", tap_left, tap_right, -3.4)
band_middle = tap("ptap1", "vss", tap_left, tap_right, -27.5)
band_bottom = tap("ptap1", "vss", tap_left, tap_right, BOTTOM + 1.5)
for y in (vss_top, vss_bottom):
    strap("vss", "m2", y, SPAN, tap_left + 0.8, width=0.6)
riser("vss", tap_left + 0.4, band_bottom - 0.3, band_top + 0.3)

long_unit = sheet.variant("rhigh", w="0.5u", l="20u", b=0)
short_unit = sheet.variant("rhigh", w="0.5u", l="14.5u", b=0)
low, high = sheet.boxes(long_unit, "m1")
short_low, _ = sheet.boxes(short_unit, "m1")
top_head = R_TOP + (high[1] + high[3]) / 2 - 20.0
bottom_head = R_TOP - 20.0 + (low[1] + low[3]) / 2
short_bottom = R_TOP - 14.5 + (short_low[1] + short_low[3]) / 2
column = {name: 19.0 + PITCH * index for index, name in enumerate(
    ["dummy_left", "rd1a", "rd2a", "rd2b", "rd1b", "rs2b", "rs2a", "rna", "rnb", "dummy_right"])}
middle = {name: x + 0.25 for name, x in column.items()}
for name, x in column.items():
    if name.startswith("rs2"):
        sheet.place(short_unit, x, R_TOP - 14.5)
    else:
        sheet.place(long_unit, x, R_TOP - 20.0)


def head_bar(first, second, y):
    rect("m1", middle[first] - 0.23, y - 0.13, middle[second] + 0.23, y + 0.13)


def to_tap(name, y, tap_y):
    rect("m1", middle[name] - 0.15, min(y, tap_y), middle[name] + 0.15, max(y, tap_y))


for name in ("dummy_left", "dummy_right"):
    to_tap(name, top_head, band_top)
    to_tap(name, bottom_head, band_middle)
to_tap("rd2a", top_head, band_top)
head_bar("rd2a", "rd2b", bottom_head)
head_bar("rd2b", "rs2b", top_head)
head_bar("rs2b", "rs2a", short_bottom)
head_bar("rna", "rnb", top_head)

# XRD1 halves joined under the XRD2 pair on metal2
for name in ("rd1a", "rd1b"):
    via("via1", middle[name], bottom_head)
rect("m2", middle["rd1a"] - 0.2, bottom_head - 0.2, middle["rd1b"] + 0.2, bottom_head + 0.2)

rppd_dummy = sheet.variant("rppd", w="0.5u", l="19u", b=0)
dummy_low, dummy_high = sheet.boxes(rppd_dummy, "m1")
for x in (19.0, 19.0 + 5 * PITCH):
    sheet.place(rppd_dummy, x, RPPD_TOP - 19.0)
    rect("m1", x + 0.1, RPPD_TOP - 19.0 + dummy_high[1], x + 0.4, band_middle)
    rect("m1", x + 0.1, band_bottom, x + 0.4, RPPD_TOP - 19.0 + dummy_low[3])
(x_vcn, y_vcn), (x_mid, y_mid) = resistor(0.5, 76, 4, PITCH, 21.0, RPPD_TOP - 19.0)


# FILTER CAPACITOR
# XCN sits under XRN, its top plate on vbn and its metal5 plate taken down to the bottom tap row.

CAP_LEFT, CAP_TOP = 32.0, -30.0
sheet.place(sheet.variant("cmim", w="10u", l="10u"), CAP_LEFT + 0.6, CAP_TOP - 11.2 + 0.6)
rect("m5", 37.0, -46.9, 38.0, CAP_TOP - 11.2)
stack(37.5, -46.5, "m2", "m5")
rect("m2", 37.3, band_bottom, 37.7, -46.5)


# NETS BETWEEN THE ROWS

# vdd to the top of XRD1
rect("m2", SPAN, vdd_top - 0.3, middle["rd1a"] + 0.3, vdd_top + 0.3)
drop(middle["rd1a"], top_head, "m1", vdd_top)

# mid from the XRD2/XRS2 head bar to the top of the last rppd segment
drop(28.25, top_head, "m1", y_mid)
via("via1", x_mid, y_mid)
rect("m2", x_mid - 0.2, y_mid - 0.2, 28.45, y_mid + 0.2)

# vbp, ibias, vcp and vcn to their pins
PIN_Y = {"vbp": -8.0, "vbn": -28.6, "vcp": -38.0, "vcn": -44.0}
stack(-6.0, PIN_Y["vbp"], "m3", "m4")
rect("m4", -6.0, PIN_Y["vbp"] - 0.2, 41.5, PIN_Y["vbp"] + 0.2)
stack(41.5, PIN_Y["vbp"], "m3", "m4")
pin("vbp", 41.3, PIN_Y["vbp"] - 0.5, RIGHT, PIN_Y["vbp"] + 0.5)

IBIAS_Y = -23.0
stack(-9.0, IBIAS_Y, "m3", "m4")
rect("m4", -13.7, IBIAS_Y - 0.2, middle["rna"], IBIAS_Y + 0.2)
stack(-13.7, IBIAS_Y, "m3", "m4")
pin("ibias", LEFT, IBIAS_Y - 0.5, -13.5, IBIAS_Y + 0.5)
stack(middle["rna"], IBIAS_Y, "m3", "m4")
drop(middle["rna"], bottom_head, "m1", IBIAS_Y, landing=False)

drop(middle["rs2a"], top_head, "m1", PIN_Y["vcp"])
drop(4.0, n2["vcp"], "m2", PIN_Y["vcp"])
rect("m2", 4.0 - 0.2, PIN_Y["vcp"] - 0.2, RIGHT - 0.3, PIN_Y["vcp"] + 0.2)
via("via2", RIGHT - 0.6, PIN_Y["vcp"])
pin("vcp", RIGHT - 2.0, PIN_Y["vcp"] - 0.5, RIGHT, PIN_Y["vcp"] + 0.5)

drop(12.0, p2["vcn"], "m2", PIN_Y["vcn"])
drop(x_vcn, y_vcn, "m1", PIN_Y["vcn"])
rect("m2", 12.0 - 0.2, PIN_Y["vcn"] - 0.2, RIGHT - 0.3, PIN_Y["vcn"] + 0.2)
via("via2", RIGHT - 0.6, PIN_Y["vcn"])
pin("vcn", RIGHT - 2.0, PIN_Y["vcn"] - 0.5, RIGHT, PIN_Y["vcn"] + 0.5)

# vbn from the foot of XRN to the top plate of XCN and its pin
drop(middle["rnb"], bottom_head, "m1", PIN_Y["vbn"], landing=False)
stack(middle["rnb"], PIN_Y["vbn"], "m3", "tm1")
rect("tm1", middle["rnb"] - 0.82, PIN_Y["vbn"], middle["rnb"] + 0.82, CAP_TOP - 0.8)
pin("vbn", middle["rnb"], PIN_Y["vbn"] - 0.5, RIGHT, PIN_Y["vbn"] + 0.5)


# SUPPLY PINS

pin("vdd", -1.0, -2.0, 1.0, 0.0)
via("via2", 0.0, vdd_top)
pin("vss", 24.0, BOTTOM, 26.0, band_bottom + 0.3)
via("via2", 25.0, band_bottom)

write(sheet.layout, OUTPUT)
