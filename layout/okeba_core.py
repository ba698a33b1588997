import klayout.db as db

OUTPUT = globals().get("output", "build/layout/okeba_core.gds")

LAYERS = {
    "activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "psd": (14, 0), "nwell": (31, 0),
    "m1": (8, 0), "via1": (19, 0), "m2": (10, 0), "via2": (29, 0), "m3": (30, 0),
    "via3": (49, 0), "m4": (50, 0), "via4": (66, 0), "m5": (67, 0),
    "topvia1": (125, 0), "tm1": (126, 0),
}
METALS = ["m1", "m2", "m3", "m4", "m5", "tm1"]
CUT_ABOVE = {"m1": "via1", "m2": "via2", "m3": "via3", "m4": "via4", "m5": "topvia1"}
CUT_SIZE = {"via1": 0.19, "via2": 0.19, "via3": 0.19, "via4": 0.19, "topvia1": 0.42}
PAD = {"m1": 0.29, "m2": 0.39, "m3": 0.39, "m4": 0.39, "m5": 0.62, "tm1": 1.64}

UNIT_GAP = 0.6       # activ to activ between units of a row
TRACK = 0.4          # strap width on metal2 to metal4
GATE_TRACK = 1.0     # first gate strap above the activ
GATE_PITCH = 0.8
ROW_GAP = 0.4
RAILS = ("vdd", "vss")

layout = db.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
top = layout.create_cell("okeba_core")
variants = {}
straps = []


# DRAWING

def snap(value):
    return round(value / 0.005) * 0.005


def um(value):
    return f"{round(value, 4):g}u"


def rect(layer, x0, y0, x1, y1):
    box = db.DBox(snap(min(x0, x1)), snap(min(y0, y1)), snap(max(x0, x1)), snap(max(y0, y1)))
    top.shapes(layout.layer(*LAYERS[layer])).insert(box)


def label(layer, text, x, y):
    number = LAYERS[layer][0]
    top.shapes(layout.layer(number, 25)).insert(db.DText(text, db.DTrans(db.DVector(snap(x), snap(y)))))
    top.shapes(layout.layer(number, 2)).insert(db.DBox(snap(x) - 0.1, snap(y) - 0.1, snap(x) + 0.1, snap(y) + 0.1))


def variant(device, **params):
    key = (device, tuple(sorted(params.items())))
    if key not in variants:
        variants[key] = layout.create_cell(device, "SG13_dev", params)
    return variants[key]


def boxes(cell, layer, x=0.0):
    found = set()
    shapes = cell.begin_shapes_rec(layout.layer(*LAYERS[layer]))
    while not shapes.at_end():
        if not shapes.shape().is_text():
            box = shapes.shape().dbox.transformed(shapes.dtrans())
            found.add((round(box.left + x, 3), round(box.bottom, 3), round(box.right + x, 3), round(box.top, 3)))
        shapes.next()
    return sorted(found)


def place(cell, x, y):
    top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(db.DVector(snap(x), snap(y)))))


def via(cut, x, y):
    half = CUT_SIZE[cut] / 2
    rect(cut, x - half, y - half, x + half, y + half)


def stack(x, y, low, high):
    for level in range(METALS.index(low), METALS.index(high)):
        lower, upper = METALS[level], METALS[level + 1]
        via(CUT_ABOVE[lower], x, y)
        for metal in (lower, upper):
            half = PAD[metal] / 2
            rect(metal, x - half, y - half, x + half, y + half)


def strap(net, layer, y, x0, x1, width=TRACK):
    """Horizontal wire that later risers of its own net land on."""
    rect(layer, x0, y - width / 2, x1, y + width / 2)
    straps.append((net, layer, y, min(x0, x1), max(x0, x1)))


def riser(net, x, y0, y1, layer="m3", width=TRACK):
    """Vertical wire with a via to every strap of its own net that it crosses, on the metal below or above."""
    rect(layer, x - width / 2, y0, x + width / 2, y1)
    below, above = METALS[METALS.index(layer) - 1], METALS[METALS.index(layer) + 1]
    hits = 0
    for name, strap_layer, y, left, right in straps:
        if name != net or not (left + 0.3 <= x <= right - 0.3 and min(y0, y1) <= y <= max(y0, y1)):
            continue
        if strap_layer == below:
            via(CUT_ABOVE[below], x, y)
            hits += 1
        elif strap_layer == above:
            via(CUT_ABOVE[layer], x, y)
            hits += 1
    if hits < 2:
        raise ValueError(f"riser of {net} at x = {x} lands on only {hits} straps")


# DEVICE ROWS

def mos_row(kind, length, finger, top_edge, units, sd, gates, span, reach=None):
    """Place units left to right, centred on x = 0 below top_edge, and strap them.

    Each unit is (gate net, strip nets from left to right); a gate of None makes a dummy whose
    gate and strips are tied on metal1, and a strip net of None is the unstrapped joint of two
    fingers in series. sd maps a net to its strap height over the activ bottom, and gates lists
    the straps above the gate bar. Supply straps run across span, the others across the row or
    as far out as reach gives for their net.
    """
    cells = [variant(kind, w=um(finger * (len(strips) - 1)), l=um(length), ng=len(strips) - 1)
             for gate, strips in units]
    widths = [max(box[2] for box in boxes(cell, "activ")) for cell in cells]
    height = max(box[3] for box in boxes(cells[0], "activ"))
    above = max(0.5, GATE_TRACK + GATE_PITCH * (len(gates) - 1) + TRACK / 2)
    y = top_edge - above - height
    top_y = y + height
    sd_y = {net: y + offset for net, offset in sd.items()}
    gate_y = {net: top_y + GATE_TRACK + GATE_PITCH * index for index, net in enumerate(gates)}
    x = -(sum(widths) + UNIT_GAP * (len(units) - 1)) / 2
    left_edge = x
    for net, strap_y in list(sd_y.items()) + list(gate_y.items()):
        half = max(0.5 - x, (reach or {}).get(net, 0.0))
        strap(net, "m2", strap_y, *(span if net in RAILS else (-half, half)))

    for (gate, strips), cell, width in zip(units, cells, widths):
        place(cell, x, y)
        xs = sorted({(box[0] + box[2]) / 2 for box in boxes(cell, "m1", x)})
        fingers = sorted({(box[0], box[2]) for box in boxes(cell, "poly", x)})
        assert len(xs) == len(strips), (kind, xs, strips)

        # gate bar
        rect("poly", fingers[0][0] - 0.1, top_y + 0.10, fingers[-1][1] + 0.1, top_y + 0.50)
        for left, right in fingers:
            middle = (left + right) / 2
            rect("cont", middle - 0.08, top_y + 0.26, middle + 0.08, top_y + 0.42)
        if gate is None:
            for strip_x in xs:
                rect("m1", strip_x - 0.08, top_y - 0.2, strip_x + 0.08, top_y + 0.47)
            rect("m1", xs[0] - 0.08, top_y + 0.21, xs[-1] + 0.08, top_y + 0.47)
        else:
            rect("m1", fingers[0][0] - 0.1, top_y + 0.21, fingers[-1][1] + 0.1, top_y + 0.47)
        gate_net = gate or strips[0]
        if gate_net in gate_y:
            middle = x + width / 2
            rect("m1", middle - 0.145, top_y + 0.21, middle + 0.145, gate_y[gate_net] + 0.145)
            via("via1", middle, gate_y[gate_net])
        else:
            assert gate is None and gate_net in sd_y, f"{gate_net} has no strap"

        # source and drain strips
        for net, strip_x in zip(strips, xs):
            if net is None:
                continue
            if net not in sd_y:
                assert gate is None, f"{net} has no strap"
                continue
            strap_y = sd_y[net]
            if strap_y < y + 0.2:
                rect("m1", strip_x - 0.08, strap_y - 0.145, strip_x + 0.08, y + 0.2)
            rect("m1", strip_x - 0.145, strap_y - 0.145, strip_x + 0.145, strap_y + 0.145)
            via("via1", strip_x, strap_y)
        x += width + UNIT_GAP

    if kind == "pmos":
        rect("psd", left_edge - 0.18, y - 0.3, x - UNIT_GAP + 0.18, top_y + 0.3)
    bottom = min([y - 0.2] + [value - TRACK / 2 for value in sd_y.values()])
    return {"y": y, "top": top_y, "bottom": bottom, "left": left_edge, "right": x - UNIT_GAP, **sd_y, **gate_y}


def common_centroid(order, unit_a, unit_b, dummy):
    """Units in the given order of A, B and d (a dummy); those right of the middle are mirrored."""
    units = []
    for index, letter in enumerate(order):
        gate, strips = {"A": unit_a, "B": unit_b, "d": dummy}[letter]
        if index >= len(order) / 2:
            strips = strips[::-1]
        units.append((gate, strips))
    return [dummy] + units + [dummy]


def tap(kind, net, x0, x1, y):
    """Substrate or well tie strip, 1 um high, with its strap; returns the strap height."""
    place(variant(kind, w=um(x1 - x0), l="1u"), x0, y)
    strap(net, "m2", y + 0.5, x0, x1, width=0.6)
    position = x0 + 0.6
    while position < x1 - 0.5:
        via("via1", position, y + 0.5)
        position += 1.0
    return y + 0.5


def resistor(width, length, segments, pitch, x0, y0, direction=1, device="rppd"):
    """Resistor segments in series, joined at alternate ends, growing from x0 in the given direction.

    Returns the centres of the two free heads, the first on top of segment 0.
    """
    cell = variant(device, w=um(width), l=um(length / segments), b=0)
    low, high = boxes(cell, "m1")
    lefts = [x0 + index * pitch if direction > 0 else x0 - index * pitch - width for index in range(segments)]
    for left in lefts:
        place(cell, left, y0)
    for index in range(segments - 1):
        head = low if index % 2 == 0 else high
        first, second = sorted((lefts[index], lefts[index + 1]))
        rect("m1", first + head[0], y0 + head[1], second + head[2], y0 + head[3])
    last = high if segments % 2 == 0 else low
    return ((lefts[0] + width / 2, y0 + (high[1] + high[3]) / 2),
            (lefts[-1] + width / 2, y0 + (last[1] + last[3]) / 2))


def capacitor(size, inner, side, top_edge):
    """cmim on the given side of x = 0, its metal5 plate inner from the middle and below top_edge."""
    plate = size + 1.2
    left = side * inner if side > 0 else -inner - plate
    place(variant("cmim", w=um(size), l=um(size)), left + 0.6, top_edge - plate + 0.6)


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
heads = {}
for side, half in ((-1, "p"), (1, "n")):
    (x_mid, y_head), (x_sense, _) = resistor(0.5, R0_LENGTH, R0_SEGMENTS, 2.0, side * 4.5, r0_bottom, side, "rhigh")
    heads[half] = x_mid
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

options = db.SaveLayoutOptions()
options.gds2_write_timestamps = False
layout.write(OUTPUT, options)
