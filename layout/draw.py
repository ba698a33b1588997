import klayout.db as db

LAYERS = {
    "activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "psd": (14, 0), "nwell": (31, 0),
    "m1": (8, 0), "via1": (19, 0), "m2": (10, 0), "via2": (29, 0), "m3": (30, 0),
    "via3": (49, 0), "m4": (50, 0), "via4": (66, 0), "m5": (67, 0),
    "topvia1": (125, 0), "tm1": (126, 0), "topvia2": (133, 0), "tm2": (134, 0),
    "extblock": (111, 0), "boundary": (189, 4),
}
METALS = ["m1", "m2", "m3", "m4", "m5", "tm1", "tm2"]
CUT_ABOVE = {"m1": "via1", "m2": "via2", "m3": "via3", "m4": "via4", "m5": "topvia1", "tm1": "topvia2"}
CUT_SIZE = {"via1": 0.19, "via2": 0.19, "via3": 0.19, "via4": 0.19, "topvia1": 0.42, "topvia2": 0.9}
PAD = {"m1": 0.29, "m2": 0.39, "m3": 0.39, "m4": 0.39, "m5": 0.62, "tm1": 1.64, "tm2": 2.0}

UNIT_GAP = 0.6       # activ to activ between units of a row
TRACK = 0.4          # strap width on metal2 to metal4
GATE_TRACK = 1.0     # first gate strap above the activ
GATE_PITCH = 0.8
ROW_GAP = 0.4
RAILS = ("vdd", "vss")


def snap(value):
    return round(value / 0.005) * 0.005


def um(value):
    return f"{round(value, 4):g}u"


def new_layout():
    layout = db.Layout()
    layout.dbu = 0.001
    layout.technology_name = "sg13g2"
    return layout


def write(layout, path):
    options = db.SaveLayoutOptions()
    options.gds2_write_timestamps = False
    layout.write(path, options)


class Sheet:
    """One cell drawn by coordinates: kit PCells placed one at a time and wires between them."""

    def __init__(self, name, layout=None):
        self.layout = layout or new_layout()
        self.top = self.layout.create_cell(name)
        self.variants = {}
        self.straps = []

    # DRAWING

    def rect(self, layer, x0, y0, x1, y1):
        box = db.DBox(snap(min(x0, x1)), snap(min(y0, y1)), snap(max(x0, x1)), snap(max(y0, y1)))
        self.top.shapes(self.layout.layer(*LAYERS[layer])).insert(box)

    def label(self, layer, text, x, y):
        number = LAYERS[layer][0]
        self.top.shapes(self.layout.layer(number, 25)).insert(db.DText(text, db.DTrans(db.DVector(snap(x), snap(y)))))
        self.top.shapes(self.layout.layer(number, 2)).insert(
            db.DBox(snap(x) - 0.1, snap(y) - 0.1, snap(x) + 0.1, snap(y) + 0.1))

    def variant(self, device, **params):
        key = (device, tuple(sorted(params.items())))
        if key not in self.variants:
            self.variants[key] = self.layout.create_cell(device, "SG13_dev", params)
        return self.variants[key]

    def boxes(self, cell, layer, x=0.0):
        found = set()
        shapes = cell.begin_shapes_rec(self.layout.layer(*LAYERS[layer]))
        while not shapes.at_end():
            if not shapes.shape().is_text():
                box = shapes.shape().dbox.transformed(shapes.dtrans())
                found.add((round(box.left + x, 3), round(box.bottom, 3), round(box.right + x, 3), round(box.top, 3)))
            shapes.next()
        return sorted(found)

    def place(self, cell, x, y):
        self.top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(db.DVector(snap(x), snap(y)))))

    def via(self, cut, x, y):
        half = CUT_SIZE[cut] / 2
        self.rect(cut, x - half, y - half, x + half, y + half)

    def stack(self, x, y, low, high):
        for level in range(METALS.index(low), METALS.index(high)):
            lower, upper = METALS[level], METALS[level + 1]
            self.via(CUT_ABOVE[lower], x, y)
            for metal in (lower, upper):
                half = (1.9 if metal == "tm1" and high == "tm2" else PAD[metal]) / 2
                self.rect(metal, x - half, y - half, x + half, y + half)

    def strap(self, net, layer, y, x0, x1, width=TRACK):
        """Horizontal wire that later risers of its own net land on."""
        self.rect(layer, x0, y - width / 2, x1, y + width / 2)
        self.straps.append((net, layer, y, min(x0, x1), max(x0, x1)))

    def riser(self, net, x, y0, y1, layer="m3", width=TRACK):
        """Vertical wire with a via to every strap of its own net that it crosses, on the metal below or above."""
        self.rect(layer, x - width / 2, y0, x + width / 2, y1)
        below, above = METALS[METALS.index(layer) - 1], METALS[METALS.index(layer) + 1]
        hits = 0
        for name, strap_layer, y, left, right in self.straps:
            if name != net or not (left + 0.3 <= x <= right - 0.3 and min(y0, y1) <= y <= max(y0, y1)):
                continue
            if strap_layer == below:
                self.via(CUT_ABOVE[below], x, y)
                hits += 1
            elif strap_layer == above:
                self.via(CUT_ABOVE[layer], x, y)
                hits += 1
        if hits < 2:
            raise ValueError(f"riser of {net} at x = {x} lands on only {hits} straps")

    # DEVICE ROWS

    def mos_row(self, kind, length, finger, top_edge, units, sd, gates, span, reach=None):
        """Place units left to right, centred on x = 0 below top_edge, and strap them.

        Each unit is (gate net, strip nets from left to right), or (gate net, strips, finger) for a
        finger width of its own; a gate of None makes a dummy whose gate and strips are tied on
        metal1, and a strip net of None is the unstrapped joint of two fingers in series. Units of
        unequal fingers are placed with their activ tops level, so that one gate bar and one set of
        gate straps serve them all, and a strap below a shorter unit is reached by a metal1 drop.
        sd maps a net to its strap height over the bottom of the tallest activ, and gates lists the
        straps above the gate bar. Supply straps run across span, the others across the row or as
        far out as reach gives for their net.
        """
        rect, via = self.rect, self.via
        units = [unit if len(unit) == 3 else (*unit, finger) for unit in units]
        cells = [self.variant(kind, w=um(own * (len(strips) - 1)), l=um(length), ng=len(strips) - 1)
                 for gate, strips, own in units]
        widths = [max(box[2] for box in self.boxes(cell, "activ")) for cell in cells]
        heights = [max(box[3] for box in self.boxes(cell, "activ")) for cell in cells]
        height = max(heights)
        above = max(0.5, GATE_TRACK + GATE_PITCH * (len(gates) - 1) + TRACK / 2)
        y = top_edge - above - height
        top_y = y + height
        sd_y = {net: y + offset for net, offset in sd.items()}
        gate_y = {net: top_y + GATE_TRACK + GATE_PITCH * index for index, net in enumerate(gates)}
        x = -(sum(widths) + UNIT_GAP * (len(units) - 1)) / 2
        left_edge = x
        for net, strap_y in list(sd_y.items()) + list(gate_y.items()):
            half = max(0.5 - x, (reach or {}).get(net, 0.0))
            self.strap(net, "m2", strap_y, *(span if net in RAILS else (-half, half)))

        for (gate, strips, _), cell, width, own in zip(units, cells, widths, heights):
            bottom = top_y - own
            self.place(cell, x, bottom)
            xs = sorted({(box[0] + box[2]) / 2 for box in self.boxes(cell, "m1", x)})
            fingers = sorted({(box[0], box[2]) for box in self.boxes(cell, "poly", x)})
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
                if strap_y < bottom + 0.2:
                    rect("m1", strip_x - 0.08, strap_y - 0.145, strip_x + 0.08, bottom + 0.2)
                rect("m1", strip_x - 0.145, strap_y - 0.145, strip_x + 0.145, strap_y + 0.145)
                via("via1", strip_x, strap_y)
            x += width + UNIT_GAP

        if kind == "pmos":
            rect("psd", left_edge - 0.18, y - 0.3, x - UNIT_GAP + 0.18, top_y + 0.3)
        low = min([y - 0.2] + [value - TRACK / 2 for value in sd_y.values()])
        return {"y": y, "top": top_y, "bottom": low, "left": left_edge, "right": x - UNIT_GAP, **sd_y, **gate_y}

    def tap(self, kind, net, x0, x1, y):
        """Substrate or well tie strip, 1 um high, with its strap; returns the strap height."""
        self.place(self.variant(kind, w=um(x1 - x0), l="1u"), x0, y)
        self.strap(net, "m2", y + 0.5, x0, x1, width=0.6)
        position = x0 + 0.6
        while position < x1 - 0.5:
            self.via("via1", position, y + 0.5)
            position += 1.0
        return y + 0.5

    def resistor(self, width, length, segments, pitch, x0, y0, direction=1, device="rppd"):
        """Resistor segments in series, joined at alternate ends, growing from x0 in the given direction.

        Returns the centres of the two free heads, the first on top of segment 0.
        """
        cell = self.variant(device, w=um(width), l=um(length / segments), b=0)
        low, high = self.boxes(cell, "m1")
        lefts = [x0 + index * pitch if direction > 0 else x0 - index * pitch - width for index in range(segments)]
        for left in lefts:
            self.place(cell, left, y0)
        for index in range(segments - 1):
            head = low if index % 2 == 0 else high
            first, second = sorted((lefts[index], lefts[index + 1]))
            self.rect("m1", first + head[0], y0 + head[1], second + head[2], y0 + head[3])
        last = high if segments % 2 == 0 else low
        return ((lefts[0] + width / 2, y0 + (high[1] + high[3]) / 2),
                (lefts[-1] + width / 2, y0 + (last[1] + last[3]) / 2))

    def capacitor(self, size, inner, side, top_edge):
        """cmim on the given side of x = 0, its metal5 plate inner from the middle and below top_edge."""
        plate = size + 1.2
        left = side * inner if side > 0 else -inner - plate
        self.place(self.variant("cmim", w=um(size), l=um(size)), left + 0.6, top_edge - plate + 0.6)


def common_centroid(order, unit_a, unit_b, dummy):
    """Units in the given order of A, B and d (a dummy); those right of the middle are mirrored."""
    units = []
    for index, letter in enumerate(order):
        gate, strips = {"A": unit_a, "B": unit_b, "d": dummy}[letter]
        if index >= len(order) / 2:
            strips = strips[::-1]
        units.append((gate, strips))
    return [dummy] + units + [dummy]
