import os
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
sys.path.insert(0, os.path.join(HERE, "..", "circuit"))
from draw import Sheet, write  # noqa: E402
import okeba_mfb as counts  # noqa: E402

OUTPUT = globals().get("output", "build/layout/okeba_mfb.gds")

sheet = Sheet("okeba_mfb")
rect, label, via, stack, strap, riser = sheet.rect, sheet.label, sheet.via, sheet.stack, sheet.strap, sheet.riser

R_PARAMS = dict(item.split("=") for item in counts.R_UNIT.split()[1:])
C_PARAMS = dict(item.split("=") for item in counts.C_UNIT.split()[1:])
R_WIDTH = float(R_PARAMS["w"].rstrip("u"))
R_PITCH = 3.2
C_PLATE = float(C_PARAMS["w"].rstrip("u")) + 1.2    # metal5 bottom plate of one unit
C_ROWS = 3
C_ROW_GAP = 2.0
C_TRACK = 1.2             # riser pitch in a capacitor channel
LINK_PITCH = 0.8          # unit links below and above the resistor row
BUS_PITCH = 1.25
PIN_PITCH = 5.0
EDGE = 3.5                # room for the pin stubs and the vss risers
assert counts.R1_UNITS == counts.R2_UNITS == counts.R3_UNITS, "the resistor order assumes equal strings"


# RESISTOR ORDER
# Six strings of n units, one unit of each in every block of six, so the strings interleave.
# Blocks come in pairs whose offsets add up to the same figure for every string, which gives
# every string the same centroid, so R1:R2:R3 and P to N hold under a linear gradient. With
# n odd, the middle block straddles a dummy and is mirror-symmetric with P and N swapped, and
# one block pair is skewed to take its offsets back out.
# Neighbours are of one half or of one kind wherever the order allows. R3 beside R1 couples
# the inputs into the summing nodes, and R3 beside the other half's R2 feeds each summing node
# from the output of the wrong sign, which raised Q in an earlier order.

STRINGS = ["R1P", "R2P", "R3P", "R3N", "R2N", "R1N"]
UNITS = counts.R1_UNITS


def resistor_order(units):
    natural = list(range(6))
    blocks = []
    for index in range(units // 2):
        blocks.append(natural if index % 2 == 0 else natural[::-1])
        blocks.append(natural[::-1] if index % 2 == 0 else natural)
    if units % 2:
        # Middle block R3P R2P R1P | dummy | R1N R2N R3N, offsets -3 to 3 about the dummy. The
        # skewed pair gives 8, 7, 6, 4, 3, 2 in the same order, and its uneven block stands just
        # left of the middle, where its R3P end meets the middle's.
        middle = [STRINGS.index(name) for name in ("R3P", "R2P", "R1P", "R1N", "R2N", "R3N")]
        first = dict(zip(middle, (3, 4, 5, 0, 1, 2)))
        second = dict(zip(middle, (5, 3, 1, 4, 2, 0)))
        half = len(blocks) // 2
        left = [sorted(range(6), key=first.get)] + blocks[2:half] + [sorted(range(6), key=second.get)]
        blocks = left + [middle[:3] + [None] + middle[3:]] + blocks[half:]
    order = [None]
    for block in blocks:
        order += [STRINGS[index] if index is not None else None for index in block]
    return order + [None]


ORDER = resistor_order(UNITS)
centroids = {name: sum(i for i, unit in enumerate(ORDER) if unit == name) / UNITS for name in STRINGS}
assert len(set(centroids.values())) == 1, centroids


# NETS OF EACH STRING
ENDS = {"R1P": ("inp", "xp"), "R3P": ("xp", "sump"), "R2P": ("xp", "outp"),
        "R1N": ("inn", "xn"), "R3N": ("xn", "sumn"), "R2N": ("xn", "outn")}


# CAPACITOR GRID
# CL sits in the left column beside the inputs. C2 takes point-symmetric pairs of places
# nearest the middle in the order P N N P, so both halves share one centroid. C1 fills the
# rest.

def capacitor_grid():
    total = 2 * counts.C2_UNITS + counts.C1_UNITS + counts.CL_UNITS
    columns = -(-total // C_ROWS)
    free = [(row, column) for column in range(columns) for row in range(C_ROWS)]
    places = {}
    for index in range(counts.CL_UNITS):
        place = (0, index // 2) if index % 2 == 0 else (C_ROWS - 1, index // 2)
        places[place] = ("inp", "inn") if index % 2 == 0 else ("inn", "inp")
        free.remove(place)

    middle = ((C_ROWS - 1) / 2, (columns - 1) / 2)

    def distance(place):
        return ((place[0] - middle[0]) ** 2 + (place[1] - middle[1]) ** 2, place)

    pairs, used = [], set()
    for place in sorted(free, key=distance):
        mirror = (C_ROWS - 1 - place[0], columns - 1 - place[1])
        if place in used or mirror == place or mirror not in free or mirror in used:
            continue
        pairs.append((place, mirror))
        used |= {place, mirror}

    taken = {"P": 0, "N": 0}
    for index, pair in enumerate(pairs):
        half = "PNNP"[index % 4]
        for place in pair:
            if taken[half] < counts.C2_UNITS:
                places[place] = ("sump", "outp") if half == "P" else ("sumn", "outn")
                taken[half] += 1
        if min(taken.values()) == counts.C2_UNITS:
            break
    # an odd C2 count leaves the last units to the nearest free places
    for place in sorted(free, key=distance):
        for half in "PN":
            if place not in places and taken[half] < counts.C2_UNITS:
                places[place] = ("sump", "outp") if half == "P" else ("sumn", "outn")
                taken[half] += 1

    # C1 plates in a checkerboard, with the schematic's number of units each way up
    rest = [place for place in sorted(free, key=distance) if place not in places][:counts.C1_UNITS]
    assert len(rest) == counts.C1_UNITS and min(taken.values()) == counts.C2_UNITS
    upright = [place for place in rest if sum(place) % 2 == 0]
    flipped = [place for place in rest if sum(place) % 2 == 1]
    wanted = (counts.C1_UNITS + 1) // 2
    while len(upright) > wanted:
        flipped.append(upright.pop())
    while len(upright) < wanted:
        upright.append(flipped.pop())
    places.update({place: ("xp", "xn") for place in upright})
    places.update({place: ("xn", "xp") for place in flipped})
    return places, columns


PLACES, COLUMNS = capacitor_grid()
channel_nets = [sorted({net for (row, column), plates in PLACES.items() if column == index for net in plates})
                for index in range(COLUMNS)]
TRACKS = max(len(nets) for nets in channel_nets)
# plate, risers, the last TopMetal1 pad and its space (TM1.b) to the next top plate
C_PITCH = C_PLATE - 0.6 + 1.5 + C_TRACK * (TRACKS - 1) + 0.82 + 1.64 - 0.295 + 0.3


# VERTICAL PLAN
# From the bottom: substrate ties, links below the resistors, the resistor row, links above
# it, the buses, the capacitor grid and the ties above it.

unit = sheet.variant("rppd", w=R_PARAMS["w"], l=R_PARAMS["l"], b=int(R_PARAMS["b"]))
(head_low, head_high) = sheet.boxes(unit, "m1")
low_y = (head_low[1] + head_low[3]) / 2
high_y = (head_high[1] + head_high[3]) / 2


def links(side):
    """Series joints of every string on one side of the row, as (string, first, second) positions."""
    found = []
    for name in STRINGS:
        places = [index for index, unit_name in enumerate(ORDER) if unit_name == name]
        for joint in range(len(places) - 1):
            if (joint % 2 == 0) == (side == "low"):
                found.append((name, places[joint], places[joint + 1]))
    return found


def tracks(joints):
    """Greedy track assignment of joints so that no two on one track overlap."""
    ends = []
    assigned = []
    for name, first, second in sorted(joints, key=lambda joint: joint[1]):
        for index, end in enumerate(ends):
            if end < first:
                ends[index] = second
                assigned.append((name, first, second, index))
                break
        else:
            ends.append(second)
            assigned.append((name, first, second, len(ends) - 1))
    return assigned, len(ends)


low_links, low_count = tracks(links("low"))
high_links, high_count = tracks(links("high"))

x0 = EDGE + 1.5
tie_low = 0.0
low_track0 = tie_low + 2.4
row_y = low_track0 + LINK_PITCH * (low_count - 1) + 1.0 - head_low[1]
high_track0 = row_y + head_high[3] + 1.0
bus_low = high_track0 + LINK_PITCH * (high_count - 1) + 1.6

# The output buses lie between the inputs and the summing nodes, to keep the inputs' coupling
# into the summing nodes (a feedthrough past C2) low.
BUS_ORDER = ["inn", "inp", None, "outn", None, None, None, "outp", None, None, None, "sumn", "xn", "xp", None, "sump"]
bus_y = {}
y = bus_low
for net in BUS_ORDER:
    if net:
        bus_y[net] = y
    y += BUS_PITCH
assert all(bus_y[b] - bus_y[a] >= PIN_PITCH - 0.01 for a, b in (("outn", "outp"), ("outp", "sumn"), ("sumn", "sump")))
grid_y = bus_low + BUS_PITCH * (len(BUS_ORDER) - 1) + 2.5
grid_top = grid_y + C_ROWS * C_PLATE + (C_ROWS - 1) * C_ROW_GAP
tie_high = grid_top + 1.5

row_width = len(ORDER) * R_PITCH
grid_width = COLUMNS * C_PITCH
width = max(row_width, grid_width) + 2 * x0 + 2.0


def unit_x(index):
    return x0 + index * R_PITCH + (R_PITCH - R_WIDTH) / 2


# SUBSTRATE TIES
# A ptap1 ring around both arrays, joined on Metal3 at both ends as well.

tap_left, tap_right = 0.03, width - 0.03
vss_low = sheet.tap("ptap1", "vss", tap_left, tap_right, tie_low)
vss_high = sheet.tap("ptap1", "vss", tap_left, tap_right, tie_high)
side_tap = sheet.variant("ptap1", w="1u", l=f"{round(tie_high - tie_low - 1.0, 3):g}u")
for x in (tap_left, tap_right - 1.0):
    sheet.place(side_tap, x, tie_low + 1.0)
    rect("m1", x + 0.03, tie_low + 0.5, x + 0.97, tie_high + 0.5)
for x in (EDGE, width - EDGE):
    riser("vss", x, vss_low - 0.3, vss_high + 0.3, width=1.0)


# BUSES
for net, y in bus_y.items():
    strap(net, "m2", y, 1.0, width - 1.0)


# RESISTOR ROW
m3_columns = []    # (net, x, y0, y1) of every riser, checked for clashes


def m3_free(x, y0, y1):
    return all(abs(x - other) >= 0.9 or y1 < low or y0 > high for _, other, low, high in m3_columns)


for index, name in enumerate(ORDER):
    x = unit_x(index)
    sheet.place(unit, x, row_y)
    middle = x + R_WIDTH / 2
    if name is None:
        # dummy heads tied to the ties below
        rect("m1", middle - 0.3, tie_low + 0.5, middle + 0.3, row_y + head_high[3])

for side, joints in (("low", low_links), ("high", high_links)):
    head = head_low if side == "low" else head_high
    for name, first, second, track in joints:
        if side == "low":
            y = low_track0 + LINK_PITCH * (low_count - 1 - track)
        else:
            y = high_track0 + LINK_PITCH * track
        xs = [unit_x(index) + R_WIDTH / 2 for index in (first, second)]
        rect("m2", xs[0] - 0.2, y - 0.2, xs[1] + 0.2, y + 0.2)
        for x in xs:
            rect("m1", x - 0.15, min(y, row_y + head[1]), x + 0.15, max(y, row_y + head[3]))
            rect("m1", x - 0.15, y - 0.2, x + 0.15, y + 0.2)
            via("via1", x, y)

# CAPACITOR GRID
# Each unit drops its top plate (TopMetal1) and its bottom plate (Metal5) into the channel on
# its right, where a Metal3 riser for each net comes up from its bus.

top_reach = {}
for (row, column), (top_net, bottom_net) in sorted(PLACES.items()):
    left = x0 + column * C_PITCH
    bottom = grid_top - (row + 1) * C_PLATE - row * C_ROW_GAP
    sheet.place(sheet.variant("cmim", **C_PARAMS), left + 0.6, bottom + 0.6)
    channel = left + C_PLATE + 1.5
    middle = bottom + C_PLATE / 2
    for net, y, metal in ((top_net, middle + 6.0, "tm1"), (bottom_net, middle - 6.0, "m5")):
        x = channel + C_TRACK * channel_nets[column].index(net)
        if metal == "tm1":
            rect("tm1", left + 20.0, y - 0.82, x + 0.82, y + 0.82)
        else:
            rect("m5", left + 20.0, y - 0.5, x + 0.31, y + 0.5)
        stack(x, y, "m4", metal)
        strap(net, "m4", y, x - 0.5, x + 0.5)
        key = (net, x)
        top_reach[key] = max(top_reach.get(key, y), y)

for (net, x), y in sorted(top_reach.items()):
    if not m3_free(x, bus_y[net] - 0.3, y + 0.3):
        raise ValueError(f"capacitor riser of {net} at x = {x} clashes")
    riser(net, x, bus_y[net] - 0.3, y + 0.3)
    m3_columns.append((net, x, bus_y[net] - 0.3, y + 0.3))


# A terminal whose own column is taken by a capacitor riser moves off along its head on Metal2,
# as far as the gap beside its unit.
head_stubs = []
for name in STRINGS:
    places = [index for index, unit_name in enumerate(ORDER) if unit_name == name]
    # the first unit's free head is its upper one, the last one's the lower one (odd count)
    ends = [(places[0], high_y), (places[-1], low_y if UNITS % 2 else high_y)]
    for net, (index, head) in zip(ENDS[name], ends):
        y = row_y + head
        middle = unit_x(index) + R_WIDTH / 2
        for shift in (0.0, -0.55, 0.55, -0.8, 0.8, -1.6, 1.6):
            x = middle + shift
            stub = (min(x, middle) - 0.45, max(x, middle) + 0.45)
            clear = all(other_y != y or stub[1] + 0.3 < left or stub[0] - 0.3 > right
                        for other_y, left, right in head_stubs)
            if clear and m3_free(x, y, bus_y[net]):
                break
        else:
            raise ValueError(f"no free column for {name} at unit {index}")
        via("via1", middle + max(-0.8, min(0.8, shift)), y)
        strap(net, "m2", y, *stub)
        head_stubs.append((y, *stub))
        riser(net, x, y - 0.3, bus_y[net] + 0.3)
        m3_columns.append((net, x, y - 0.3, bus_y[net] + 0.3))


# PORTS
# Stubs on Metal3 whose outer ends lie on the cell's box, the ties' edge.

box = sheet.top.dbbox()
left_edge, right_edge, bottom_edge = box.left, box.right, box.bottom


def pin(net, x_outer, x_inner, y):
    rect("m3", x_outer, y - 0.5, x_inner, y + 0.5)
    for x in (1.4, 1.9):
        via("via2", x_outer + x if x_inner > x_outer else x_outer - x, y)
    label("m3", net, (x_outer + x_inner) / 2, y)


for net in ("inp", "inn"):
    pin(net, left_edge, left_edge + 2.5, bus_y[net])
for net in ("sump", "sumn", "outp", "outn"):
    pin(net, right_edge, right_edge - 2.5, bus_y[net])

vss_x = width / 2
rect("m3", vss_x - 1.0, bottom_edge, vss_x + 1.0, bottom_edge + 2.5)
for shift in (-0.6, 0.0, 0.6):
    via("via2", vss_x + shift, vss_low)
label("m3", "vss", vss_x, bottom_edge + 1.25)

write(sheet.layout, OUTPUT)
