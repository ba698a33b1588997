import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import klayout.db as db  # noqa: E402
from draw import Sheet, new_layout, snap, write  # noqa: E402

OUTPUT = globals().get("output", "build/layout/okeba_iq.gds")
LEF = globals().get("lef", "build/layout/okeba_iq.lef")
LEAVES = globals().get("leaves", "build/layout")

PITCH = 1.6          # metal3 tracks in a gap
MARGIN = 3.0         # leaf edge to the nearest track
WIRE = 0.5           # metal2 to metal4 signal width
RAIL = 4.0           # TopMetal2 and TopMetal1 supply width
ROW_GAP = 6.0        # I channel's bias bus to the bias block

layout = new_layout()
sheet = Sheet("okeba_iq", layout)
rect, label, via, stack = sheet.rect, sheet.label, sheet.via, sheet.stack
drawn = []


# LEAVES
# Each leaf is read from its own GDS. Kit cells of the same name in two files are renamed, not merged.

class Leaf:
    """A drawn leaf and its port labels in its own coordinates."""

    def __init__(self, name):
        options = db.LoadLayoutOptions()
        options.cell_conflict_resolution = db.LoadLayoutOptions.RenameCell
        layout.read(f"{LEAVES}/{name}.gds", options)
        self.name = name
        self.cell = layout.cell(name)
        self.box = self.cell.dbbox()
        self.labels = {}
        for index in layout.layer_indexes():
            info = layout.get_info(index)
            if info.datatype != 25:
                continue
            for shape in self.cell.shapes(index).each():
                if shape.is_text():
                    self.labels.setdefault(shape.text_string, []).append((shape.dtext.x, shape.dtext.y))


class Placed:
    """A leaf placed at (x, y), optionally mirrored about its own x axis."""

    def __init__(self, leaf, x, y, mirror=False):
        self.leaf, self.x, self.y, self.mirror = leaf, x, y, mirror
        rotation = db.DTrans.M0 if mirror else db.DTrans.R0
        sheet.top.insert(db.DCellInstArray(leaf.cell.cell_index(), db.DTrans(rotation, snap(x), snap(y))))
        box = leaf.box.transformed(db.DTrans(rotation, x, y))
        self.left, self.right, self.bottom, self.top = box.left, box.right, box.bottom, box.top

    def at(self, x, y):
        return self.x + x, self.y + (-y if self.mirror else y)

    def pin(self, net, side):
        """Where the leaf's metal3 stub for net meets its edge, which must be the given side."""
        (x, y), = self.leaf.labels[net]
        box = self.leaf.box
        edges = {"left": abs(x - box.left), "right": abs(x - box.right),
                 "top": abs(y - box.top), "bottom": abs(y - box.bottom)}
        found = min(edges, key=edges.get)
        if self.mirror and found in ("top", "bottom"):
            found = "bottom" if found == "top" else "top"
        if found != side:
            raise ValueError(f"{self.leaf.name}: {net} is on the {found} edge, not the {side}")
        x, y = self.at(x, y)
        edge_x = {"left": self.left, "right": self.right}.get(side, x)
        return edge_x, {"top": self.top, "bottom": self.bottom}.get(side, y)


# The core's straps reach its edges on metal2 (see its EDGE STUBS), so its pins are the label's
# height on the sides listed here.
CORE_SIDES = {"vdd": "l", "vss": "l", "vbp": "l", "sump": "l", "sumn": "l", "vcp": "l", "vcn": "l",
              "vbn": "l", "outp": "lr", "outn": "lr", "senp": "l", "senn": "r"}


def core_pin(core, net, side):
    assert side[0] in CORE_SIDES[net], (net, side)
    (x, y), = core.leaf.labels[net]
    x, y = core.at(x, y)
    return core.left if side == "left" else core.right, y


# WIRING

def wire(net, layer, x0, y0, x1, y1, width=WIRE):
    half = width / 2
    box = (min(x0, x1) - half, min(y0, y1) - half, max(x0, x1) + half, max(y0, y1) + half)
    rect(layer, *box)
    drawn.append((net, layer, box))


def check():
    """Different nets drawn here must keep their spacing on each metal."""
    space = {"m2": 0.25, "m3": 0.25, "m4": 0.25, "m5": 0.3, "tm1": 1.7, "tm2": 2.1}
    for index, (net, layer, box) in enumerate(drawn):
        for other, other_layer, other_box in drawn[index + 1:]:
            if other == net or other_layer != layer:
                continue
            gap = space[layer]
            if (box[0] - gap < other_box[2] and other_box[0] - gap < box[2]
                    and box[1] - gap < other_box[3] and other_box[1] - gap < box[3]):
                raise ValueError(f"{net} and {other} too close on {layer}: {box} {other_box}")


class Gap:
    """Vertical metal3 tracks between two leaves, one a net, filled from the left."""

    def __init__(self, prefix, left, nets):
        self.prefix = prefix
        self.tracks = {net: left + MARGIN + PITCH * index for index, net in enumerate(nets)}
        self.spans = {}

    def tag(self, net):
        return net if net in SHARED else self.prefix + net

    def reach(self, net, y):
        low, high = self.spans.get(net, (y, y))
        self.spans[net] = (min(low, y), max(high, y))

    def from_core(self, net, x, y):
        """A core's metal2 strap carried on to the track."""
        track = self.tracks[net]
        wire(self.tag(net), "m2", x, y, track, y)
        via("via2", track, y)
        self.reach(net, y)

    def from_leaf(self, net, x, y):
        """A leaf's metal3 stub met by metal4 and carried on to the track."""
        track = self.tracks[net]
        inside = x - 0.5 if track > x else x + 0.5
        via("via3", inside, y)
        wire(self.tag(net), "m4", inside, y, track, y)
        via("via3", track, y)
        self.reach(net, y)

    def draw(self):
        for net, (low, high) in self.spans.items():
            wire(self.tag(net), "m3", self.tracks[net], low, self.tracks[net], high)


# CHANNEL
# Left to right: the feedback network, the stage's core, the biquad network and the biquad's
# core. The stage's outputs pass through its core's own output straps from one side to the other.

BIAS = ("vbp", "vcp", "vcn", "vbn")
SHARED = BIAS + ("vdd", "vss")


def channel(prefix, fbnet, core_a, mfb, core_b, x, y_top):
    """One channel with its leaves' tops at y_top; returns what the pair joins."""
    fb = Placed(fbnet, x - fbnet.box.left, y_top - fbnet.box.top)
    g1 = Gap(prefix, fb.right, ["midn", "midp", "sumn", "sump", *BIAS[::-1]])
    a = Placed(core_a, g1.tracks[BIAS[0]] + MARGIN - core_a.box.left, y_top - core_a.box.top)
    g2 = Gap(prefix, a.right, ["midp", "midn"])
    m = Placed(mfb, g2.tracks["midn"] + MARGIN - mfb.box.left, y_top - mfb.box.top)
    g3 = Gap(prefix, m.right, ["outn", "outp", "bsumn", "bsump", *BIAS[::-1]])
    b = Placed(core_b, g3.tracks[BIAS[0]] + MARGIN - core_b.box.left, y_top - core_b.box.top)
    g4 = Gap(prefix, b.right, ["outp", "outn"])
    right = g4.tracks["outn"] + MARGIN

    # stage
    for net, pin in (("sump", "sump"), ("sumn", "sumn"), ("midp", "fbp"), ("midn", "fbn")):
        g1.from_leaf(net, *fb.pin(pin, "right"))
    for net, pin in (("sump", "sump"), ("sumn", "sumn"), ("midp", "outn"), ("midn", "outp"), ("midn", "senp"),
                     *((bias, bias) for bias in BIAS)):
        g1.from_core(net, *core_pin(a, pin, "left"))
    for net, pin in (("midp", "outn"), ("midn", "outp"), ("midp", "senn")):
        g2.from_core(net, *core_pin(a, pin, "right"))

    # biquad
    for net, pin in (("midp", "inp"), ("midn", "inn")):
        g2.from_leaf(net, *m.pin(pin, "left"))
    for net, pin in (("bsump", "sump"), ("bsumn", "sumn"), ("outp", "outp"), ("outn", "outn")):
        g3.from_leaf(net, *m.pin(pin, "right"))
    for net, pin in (("bsump", "sump"), ("bsumn", "sumn"), ("outn", "outp"), ("outp", "outn"), ("outn", "senp"),
                     *((bias, bias) for bias in BIAS)):
        g3.from_core(net, *core_pin(b, pin, "left"))
    for net, pin in (("outp", "outn"), ("outn", "outp"), ("outp", "senn")):
        g4.from_core(net, *core_pin(b, pin, "right"))

    # bias bus under the leaves
    bottom = min(fb.bottom, a.bottom, m.bottom, b.bottom)
    rail_y = bottom - 3.0
    bus = {net: rail_y - 4.0 - PITCH * index for index, net in enumerate(BIAS)}
    for gap in (g1, g3):
        for net in BIAS:
            gap.reach(net, bus[net])
            via("via3", gap.tracks[net], bus[net])
    for net in BIAS:
        wire(net, "m4", x, bus[net], g3.tracks[net], bus[net])

    # outputs leave on metal4 at the height of the core's own output straps
    outputs = {}
    for net, pin in (("outp", "outn"), ("outn", "outp")):
        _, py = core_pin(b, pin, "right")
        via("via3", g4.tracks[net], py)
        wire(prefix + net, "m4", g4.tracks[net], py, right, py)
        outputs[net] = py

    for gap in (g1, g2, g3, g4):
        gap.draw()

    # supplies: vdd on TopMetal2 along the cores' top straps, vss under the leaves
    vdd_y = core_pin(a, "vdd", "left")[1]
    for core in (a, b):
        px, py = core_pin(core, "vdd", "left")
        wire("vdd", "m2", px, py, px - 1.2, py, 0.6)
        stack(px - 1.2, py, "m2", "tm2")
        px, py = core_pin(core, "vss", "left")
        wire("vss", "m2", px, py, px - 1.2, py, 0.6)
        stack(px - 1.2, py, "m2", "tm2")
        wire("vss", "tm2", px - 1.2, py, px - 1.2, rail_y, 2.0)
    for leaf in (fb, m):
        px, py = leaf.pin("vss", "bottom")
        wire("vss", "m3", px, py, px, rail_y, 1.0)
        stack(px, rail_y, "m3", "tm2")

    inputs = {net: fb.pin(net, "left") for net in ("inp", "inn")}
    return {"left": x, "right": right, "top": y_top, "bottom": bus[BIAS[-1]] - 1.0,
            "vdd": vdd_y, "vss": rail_y, "bus": bus, "inputs": inputs, "outputs": outputs}


# PAIR
# The bias sits left of the channels between them, mirrored so that its vss pin faces the I
# channel's vss rail and its vdd pin the Q channel's vdd rail.

core = Leaf("okeba_core")
fbnet = Leaf("okeba_fbnet")
mfb = Leaf("okeba_mfb")
bias = Leaf("okeba_bias")

COLUMN = 4 * PITCH + 2 * MARGIN
bias_width = bias.box.width()
x0 = 10.0 + bias_width + COLUMN
i_channel = channel("i", fbnet, core, mfb, core, x0, 0.0)
bias_top = i_channel["bottom"] - ROW_GAP
bias_placed = Placed(bias, 10.0 - bias.box.left, bias_top + bias.box.bottom, mirror=True)
q_top = bias_placed.bottom - ROW_GAP - RAIL
q_channel = channel("q", fbnet, core, mfb, core, x0, q_top)
right = max(i_channel["right"], q_channel["right"]) + 10.0

# bias column
column = {net: bias_placed.right + MARGIN + PITCH * index for index, net in enumerate(BIAS)}
for net in BIAS:
    px, py = bias_placed.pin(net, "right")
    via("via3", px - 0.5, py)
    wire(net, "m4", px - 0.5, py, column[net], py)
    via("via3", column[net], py)
    ends = [py]
    for row in (i_channel, q_channel):
        wire(net, "m4", column[net], row["bus"][net], x0, row["bus"][net])
        via("via3", column[net], row["bus"][net])
        ends.append(row["bus"][net])
    wire(net, "m3", column[net], min(ends), column[net], max(ends))

# supplies
left_rail = 2.0 + RAIL / 2
right_rail = right - 2.0 - RAIL / 2
for row in (i_channel, q_channel):
    wire("vdd", "tm2", left_rail, row["vdd"], row["right"], row["vdd"], RAIL)
    stack(left_rail, row["vdd"], "tm1", "tm2")
    wire("vss", "tm2", bias_placed.left, row["vss"], right_rail, row["vss"], RAIL)
    stack(right_rail, row["vss"], "tm1", "tm2")
wire("vdd", "tm1", left_rail, q_channel["vdd"], left_rail, i_channel["vdd"], RAIL)
wire("vss", "tm1", right_rail, q_channel["vss"], right_rail, i_channel["vss"], RAIL)
for net, row, side in (("vss", i_channel, "top"), ("vdd", q_channel, "bottom")):
    px, py = bias_placed.pin(net, side)
    wire(net, "m3", px, py, px, row[net], 1.0)
    stack(px, row[net], "m3", "tm2")

# ports
ports = {}
px, py = bias_placed.pin("ibias", "left")
via("via3", px + 0.5, py)
wire("ibias", "m4", WIRE / 2, py, px + 0.5, py)
ports["ibias"] = ("m4", 0.0, py)
for row, prefix in ((i_channel, "i"), (q_channel, "q")):
    for net, (px, py) in row["inputs"].items():
        name = prefix + net[-1]
        via("via3", px + 0.5, py)
        wire(name, "m4", WIRE / 2, py, px + 0.5, py)
        ports[name] = ("m4", 0.0, py)
    for net, py in row["outputs"].items():
        name = "o" + prefix + net[-1]
        wire(prefix + net, "m4", row["right"], py, right - WIRE / 2, py)
        ports[name] = ("m4", right, py)
ports["vdd"] = ("tm1", left_rail, (q_channel["vdd"] + i_channel["vdd"]) / 2)
ports["vss"] = ("tm1", right_rail, (q_channel["vss"] + i_channel["vss"]) / 2)
for name, (layer, px, py) in ports.items():
    label(layer, name, px + (0.3 if px < right / 2 else -0.3) if layer == "m4" else px, py)

check()

# The block's lower left corner goes to the origin, for the LEF.
box = sheet.top.dbbox()
shift = db.DTrans(-box.left, -box.bottom)
sheet.top.transform(shift)
ports = {name: (layer, px - box.left, py - box.bottom) for name, (layer, px, py) in ports.items()}
for row in (i_channel, q_channel):
    for net in ("vdd", "vss"):
        row[net] -= box.bottom
right -= box.left
write(layout, OUTPUT)


# LEF
# Each pin is the last micron of its wire at the block's edge (the whole rail for a supply), and
# every metal layer is obstructed over the whole block.

LEF_LAYERS = {"m1": "Metal1", "m2": "Metal2", "m3": "Metal3", "m4": "Metal4", "m5": "Metal5",
              "tm1": "TopMetal1", "tm2": "TopMetal2"}
box = sheet.top.dbbox()
assert abs(box.left) < 1e-6 and abs(box.bottom) < 1e-6, box
lines = ["VERSION 5.8 ;", "BUSBITCHARS \"[]\" ;", "DIVIDERCHAR \"/\" ;", "", "MACRO okeba_iq",
         "  CLASS BLOCK ;", "  ORIGIN 0 0 ;", "  FOREIGN okeba_iq 0 0 ;",
         "  SIZE {:.3f} BY {:.3f} ;".format(box.width(), box.height()), "  SYMMETRY X Y ;"]
for name, (layer, px, py) in sorted(ports.items()):
    if layer == "m4":
        x0, x1 = (px, px + 1.0) if px < right / 2 else (px - 1.0, px)
        shape = (x0, py - WIRE / 2, x1, py + WIRE / 2)
    else:
        ends = [row[name] for row in (i_channel, q_channel)]
        shape = (px - RAIL / 2, min(ends) - RAIL / 2, px + RAIL / 2, max(ends) + RAIL / 2)
    direction = "OUTPUT" if name.startswith("o") else "INOUT" if name in ("vdd", "vss") else "INPUT"
    use = {"vdd": "POWER", "vss": "GROUND"}.get(name, "SIGNAL")
    lines += [f"  PIN {name}", f"    DIRECTION {direction} ;", f"    USE {use} ;", "    PORT",
              f"      LAYER {LEF_LAYERS[layer]} ;",
              "        RECT {:.3f} {:.3f} {:.3f} {:.3f} ;".format(*shape), "    END", f"  END {name}"]
lines += ["  OBS"]
for layer in LEF_LAYERS.values():
    lines += [f"    LAYER {layer} ;", "      RECT {:.3f} {:.3f} {:.3f} {:.3f} ;".format(box.left, box.bottom, box.right, box.top)]
lines += ["  END", "END okeba_iq", "", "END LIBRARY", ""]
with open(LEF, "w") as lef:
    lef.write("\n".join(lines))
