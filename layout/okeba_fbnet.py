import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from draw import Sheet, um, write  # noqa: E402

OUTPUT = globals().get("output", "build/layout/okeba_fbnet.gds")

RIN_UNITS = 3
RF_UNITS = 20
CF_UNITS = 8

sheet = Sheet("okeba_fbnet")
rect, label, via, stack, strap, riser = sheet.rect, sheet.label, sheet.via, sheet.stack, sheet.strap, sheet.riser


# RESISTOR ORDER
# One letter a slot, left to right: P and N are Rf units of the two halves, p and n their Rin
# units, d a dummy. P and N alternate with at most two alike in a row, and the middle dummy lets
# all four groups share its own slot, 24, as their centroid exactly, so both the ratio and the
# match of the halves hold under a linear gradient along the row. The Rin slots also match the
# mean square distance of their half's Rf slots from slot 24 to within 1.2%.
ORDER = "dPNPNPnPNpNPNPNPNNPNNpNPdNPnPPNPPNPNPNPnPNpNPNPNd"
for letter, count in (("p", RIN_UNITS), ("n", RIN_UNITS), ("P", RF_UNITS), ("N", RF_UNITS)):
    assert ORDER.count(letter) == count, f"ORDER holds {ORDER.count(letter)} of {letter}, not {count}"

PITCH = 2.0
WIDTH = 1.0
LENGTH = 3.6
HEAD_LOW = -0.28          # rppd head centres over the body's bottom edge
HEAD_HIGH = 3.88
TRACK_PITCH = 0.8

slot_x = {slot: (slot - 1) * PITCH for slot in range(len(ORDER))}
unit = sheet.variant("rppd", w=um(WIDTH), l=um(LENGTH), b=0)
row_y = 0.0
for slot in slot_x:
    sheet.place(unit, slot_x[slot], row_y)


# SERIES CHAINS
# Each half runs from in through its Rin slots, left to right, to sum, then through its Rf slots,
# right to left, to fb. A chain turns at alternate heads, so odd nets sit on top and even below.

heads = {}                # (slot, side) -> net
for half in ("p", "n"):
    rin = [slot for slot, letter in enumerate(ORDER) if letter == half]
    rf = [slot for slot, letter in enumerate(ORDER) if letter == half.upper()][::-1]
    chain = rin + rf
    nets = (["in" + half] + [f"ri{half}{index}" for index in range(1, len(rin))] + ["sum" + half]
            + [f"rf{half}{index}" for index in range(1, len(rf))] + ["fb" + half])
    for index, slot in enumerate(chain):
        for net_index in (index, index + 1):
            heads[(slot, "top" if net_index % 2 else "bottom")] = nets[net_index]

dummies = [slot for slot, letter in enumerate(ORDER) if letter == "d"]


# CAPACITOR ARRAY
# Rows alternate ABBA and BAAB (A is the P half), so both halves share the array's centre in x
# and y. Bottom plates go to fb, the output side, and top plates to sum.

CF_SIZE = 24.53
PLATE = CF_SIZE + 1.2     # metal5 bottom plate
COLUMN_GAP = 3.6          # holds one TopMetal1 bus 1.64 um clear of both neighbours
ROW_GAP = 1.6             # holds one metal4 strip for the bottom plates
TAB = 8.0
COLUMNS = 4
ROWS = 2 * CF_UNITS // COLUMNS
assert ROWS * COLUMNS == 2 * CF_UNITS
BUS = 2.0


def cap_net(row, column):
    return "p" if ("ABBA" if row % 2 == 0 else "BAAB")[column] == "A" else "n"


def gap_net(gap):
    return "p" if gap % 2 == 0 else "n"


# RIGHT-HAND COLUMN
array_right = COLUMNS * PLATE + (COLUMNS - 1) * COLUMN_GAP
riser_x = {"sump": array_right + 4.8, "sumn": array_right + 6.3, "fbp": array_right + 7.8, "fbn": array_right + 9.3}
ring_right = array_right + 11.0
edge_right = ring_right + 3.0


# RESISTOR TRACKS
def assign(spans):
    """Greedy tracks for spans on one side; spans that do not overlap share a track."""
    tracks, ends = {}, []
    for net, left, right in sorted(spans, key=lambda span: span[1]):
        for index, end in enumerate(ends):
            if end + 0.6 < left:
                ends[index] = right
                tracks[net] = index
                break
        else:
            tracks[net] = len(ends)
            ends.append(right)
    return tracks


def head_x(slot):
    return slot_x[slot] + WIDTH / 2


edge_left = -13.0
pin_jog = {"inp": -6.0, "inn": -4.0}
side_spans = {"top": [], "bottom": []}
for side in side_spans:
    by_net = {}
    for (slot, head_side), net in heads.items():
        if head_side == side:
            by_net.setdefault(net, []).append(head_x(slot))
    for net, xs in by_net.items():
        left, right = min(xs) - 0.3, max(xs) + 0.3
        if net in pin_jog:
            left = pin_jog[net] - 0.3
        if net in riser_x:
            right = riser_x[net] + 0.6
        side_spans[side].append((net, left, right))

top_tracks = assign(side_spans["top"])
bottom_tracks = assign(side_spans["bottom"])
track_y = {}
for net, index in top_tracks.items():
    track_y[net] = row_y + HEAD_HIGH + 0.15 + 0.8 + index * TRACK_PITCH
for net, index in bottom_tracks.items():
    track_y[net] = row_y + HEAD_LOW - 0.15 - 0.8 - index * TRACK_PITCH
for side in side_spans:
    for net, left, right in side_spans[side]:
        strap(net, "m2", track_y[net], left, right)

for (slot, side), net in heads.items():
    x = head_x(slot)
    head = row_y + (HEAD_HIGH if side == "top" else HEAD_LOW)
    rect("m1", x - 0.145, min(head, track_y[net]) - 0.145, x + 0.145, max(head, track_y[net]) + 0.145)
    via("via1", x, track_y[net])


# SUBSTRATE RING
# ptap1 all round the leaf, with one more row between the resistors and the capacitors.

ring_left = edge_left + 3.0
top_tap_y = max(track_y[net] for net in top_tracks) + 0.6
middle_tap_y = min(track_y[net] for net in bottom_tracks) - 0.6 - 1.0
sheet.tap("ptap1", "vss", ring_left, ring_right, top_tap_y)
sheet.tap("ptap1", "vss", ring_left, ring_right, middle_tap_y)

# dummies tied to vss on both heads
for slot in dummies:
    x = head_x(slot)
    rect("m1", x - 0.145, row_y + HEAD_HIGH, x + 0.145, top_tap_y + 0.5)
    rect("m1", x - 0.145, middle_tap_y + 0.5, x + 0.145, row_y + HEAD_LOW)


# CAPACITORS
plate_top = middle_tap_y - 3.0
cap_origin = {}
for row in range(ROWS):
    for column in range(COLUMNS):
        left = column * (PLATE + COLUMN_GAP)
        top = plate_top - row * (PLATE + ROW_GAP)
        cap_origin[(row, column)] = (left + 0.6, top - PLATE + 0.6)
        sheet.place(sheet.variant("cmim", w=um(CF_SIZE), l=um(CF_SIZE)), left + 0.6, top - PLATE + 0.6)
plate_bottom = plate_top - ROWS * PLATE - (ROWS - 1) * ROW_GAP
top_plate_high = plate_top - 0.895       # TopMetal1 of the PCell
top_plate_low = plate_bottom + 0.895

# top plates: TopMetal1 buses in the column gaps, P on even gaps and N on odd ones
gap_x = [-COLUMN_GAP / 2 + gap * (PLATE + COLUMN_GAP) for gap in range(COLUMNS + 1)]
bar_y = {"p": top_plate_high + 1.8 + BUS / 2, "n": top_plate_low - 1.8 - BUS / 2}
for gap, x in enumerate(gap_x):
    half = gap_net(gap)
    low, high = (top_plate_low, bar_y["p"] + BUS / 2) if half == "p" else (bar_y["n"] - BUS / 2, top_plate_high)
    rect("tm1", x - BUS / 2, low, x + BUS / 2, high)
for half in ("p", "n"):
    first = gap_x[0 if half == "p" else 1]
    rect("tm1", first - BUS / 2, bar_y[half] - BUS / 2, riser_x["sum" + half] + 0.82, bar_y[half] + BUS / 2)
    stack(riser_x["sum" + half], bar_y[half], "m4", "tm1")
    strap("sum" + half, "m4", bar_y[half], riser_x["sum" + half] - 0.6, riser_x["sum" + half] + 0.6)
for (row, column), (x0, y0) in cap_origin.items():
    half = cap_net(row, column)
    gap = column if gap_net(column) == half else column + 1
    middle = y0 + CF_SIZE / 2
    rect("tm1", gap_x[gap], middle - 1.5, x0 + CF_SIZE / 2, middle + 1.5)

# bottom plates: metal4 strips in the row gaps, P on even gaps and N on odd ones, so that no strip
# runs under a plate of the other half
gap_y = [plate_top + ROW_GAP / 2 - gap * (PLATE + ROW_GAP) for gap in range(ROWS + 1)]
for gap, y in enumerate(gap_y):
    strap("fb" + gap_net(gap), "m4", y, 0.3, riser_x["fb" + gap_net(gap)] + 0.6)
for (row, column), (x0, y0) in cap_origin.items():
    half = cap_net(row, column)
    gap = row if gap_net(row) == half else row + 1
    edge, reach = (y0 + CF_SIZE + 0.6, gap_y[gap] + 0.2) if gap == row else (y0 - 0.6, gap_y[gap] - 0.2)
    middle = x0 + CF_SIZE / 2
    rect("m5", middle - TAB / 2, edge, middle + TAB / 2, reach)
    position = middle - TAB / 2 + 0.5
    while position < middle + TAB / 2 - 0.4:
        via("via4", position, gap_y[gap])
        position += 1.0


# RISERS
pin_y = {"sump": plate_top - 4.0, "sumn": plate_top - 9.0, "fbp": plate_top - 14.0, "fbn": plate_top - 19.0}
for net, x in riser_x.items():
    low = min(pin_y[net], bar_y["n"] if net == "sumn" else bar_y["p"],
              gap_y[-1] if net.startswith("fb") else pin_y[net])
    riser(net, x, low - 0.3, track_y[net] + 0.3)


# BOTTOM ROW OF THE RING AND THE SIDES
bottom_tap_y = bar_y["n"] - BUS / 2 - 2.5
sheet.tap("ptap1", "vss", ring_left, ring_right, bottom_tap_y)


def column_tap(x, y0, y1):
    """ptap1 from y0 to y1, turned upright, with metal1 joining it to the rows it abuts.

    A long ptap1 drawn upright gets contact bars, which the rules refuse, so the strip is drawn
    lying down and turned.
    """
    cell = sheet.variant("ptap1", w=um(y1 - y0), l="1u")
    sheet.top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(1, False, db.DVector(x + 1.0, y0))))
    for y in (y0, y1):
        rect("m1", x + 0.03, y - 0.5, x + 0.97, y + 0.5)


for x in (ring_left, ring_right - 1.0):
    column_tap(x, bottom_tap_y + 1.0, middle_tap_y)
    column_tap(x, middle_tap_y + 1.0, top_tap_y)


# PORTS
# inp and inn jog down from their tracks on metal3, inn inside inp, so that neither crosses the other.
pin_left = {"inp": track_y["inp"] - 3.0, "inn": track_y["inn"] - 5.5}
for net, x in pin_jog.items():
    via("via2", x, track_y[net])
    rect("m3", x - 0.5, pin_left[net] - 0.5, x + 0.5, track_y[net] + 0.3)
    rect("m3", edge_left, pin_left[net] - 0.5, x + 0.5, pin_left[net] + 0.5)
    label("m3", net, edge_left + 1.0, pin_left[net])

for net, y in pin_y.items():
    via("via2", riser_x[net], y)
    rect("m2", riser_x[net] - 0.3, y - 0.3, edge_right - 1.0, y + 0.3)
    via("via2", edge_right - 1.5, y)
    rect("m3", edge_right - 2.5, y - 0.5, edge_right, y + 0.5)
    label("m3", net, edge_right - 1.0, y)

edge_bottom = bottom_tap_y - 2.5
vss_x = ring_left + 10.0
for offset in (-0.5, 0.0, 0.5):
    via("via2", vss_x + offset, bottom_tap_y + 0.5)
rect("m3", vss_x - 1.0, edge_bottom, vss_x + 1.0, bottom_tap_y + 0.8)
label("m3", "vss", vss_x, edge_bottom + 1.0)

write(sheet.layout, OUTPUT)
