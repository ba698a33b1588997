#!/usr/bin/env python3
import argparse
import math
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

# LAYERS
ACTIV = (1, 0)
CONT = (6, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)
METALS = {
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "Metal3": (30, 0),
    "Metal4": (50, 0),
    "Metal5": (67, 0),
    "TopMetal2": (134, 0),
}

# LIMITS
TIE_REACH = 20.0  # um
CIRCLE_POINTS = 256  # inscribed, so a reach is at most 2 nm short at 25 um
BISECTION_STEPS = 40


@dataclass(frozen=True)
class Tier:
    name: str
    space: float
    width: float  # the part must be wider than this
    run: float  # and run alongside for more than this


def metal_tiers():
    tiers = {"Metal1": [Tier("M1.e", 0.22, 0.3, 1.0), Tier("M1.f", 0.6, 10.0, 10.0)]}
    for number in range(2, 6):
        tiers[f"Metal{number}"] = [Tier(f"M{number}.e", 0.24, 0.39, 1.0),
                                   Tier(f"M{number}.f", 0.6, 10.0, 10.0)]
    tiers["TopMetal2"] = [Tier("TM2.bR", 5.0, 5.0, 50.0)]
    return tiers


TIERS = metal_tiers()


@dataclass
class Violation:
    x: float
    y: float
    value: float  # um, inf when there is nothing to measure against
    text: str


class CheckError(Exception):
    pass


# INPUT

def load(path, top=None):
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"{path} does not exist or is not a file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise CheckError(f"cannot read {path}: {error}") from None

    if top is not None:
        cell = layout.cell(top)
        if cell is None:
            raise CheckError(f"{path} has no cell named {top}")
        return layout, cell
    tops = list(layout.top_cells())
    if not tops:
        raise CheckError(f"{path} has no top cell")
    if len(tops) > 1:
        names = ", ".join(cell.name for cell in tops)
        raise CheckError(f"{path} has several top cells ({names}), name one with --top")
    return layout, tops[0]


def shapes(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index))


def um(layout, value):
    return round(value / layout.dbu)


def centre(layout, box):
    return box.center().x * layout.dbu, box.center().y * layout.dbu


# LU.B: N+ OUTSIDE NWELL WITHIN REACH OF A SUBSTRATE TIE

def circle(radius):
    return db.Polygon([db.Point(round(radius * math.cos(2 * math.pi * k / CIRCLE_POINTS)),
                                round(radius * math.sin(2 * math.pi * k / CIRCLE_POINTS)))
                       for k in range(CIRCLE_POINTS)])


def substrate_layers(layout, cell):
    activ = shapes(layout, cell, ACTIV)
    psd = shapes(layout, cell, PSD)
    wells = shapes(layout, cell, NWELL) + shapes(layout, cell, PWELL_BLOCK)
    n_plus = (activ - psd - shapes(layout, cell, NSD_BLOCK) - wells).merged()
    # A P+ tap without a contact ties nothing, so it does not count.
    taps = (activ & psd) - wells
    ties = taps.merged().interacting(shapes(layout, cell, CONT))
    return n_plus, ties


def point_distance(point, edge):
    ax, ay, bx, by = edge.p1.x, edge.p1.y, edge.p2.x, edge.p2.y
    dx, dy = bx - ax, by - ay
    length = dx * dx + dy * dy
    t = 0.0 if length == 0 else max(0.0, min(1.0, ((point.x - ax) * dx + (point.y - ay) * dy) / length))
    return math.hypot(point.x - ax - t * dx, point.y - ay - t * dy)


def farthest(piece, ties, reach):
    """Farthest distance (dbu) from a piece of N+ to the ties, and a box at that spot."""
    box = piece.bbox()
    start = box.center()
    near = min(point_distance(start, edge) for edge in ties.edges().each())
    low = reach
    high = near + math.hypot(box.width(), box.height()) / 2 + 2
    window = db.Region(box.enlarged(math.ceil(high), math.ceil(high)))
    ties = ties.interacting(window)
    spot = box

    # The last remainder left uncovered by the bisection marks the farthest spot.
    for _ in range(BISECTION_STEPS):
        if high - low <= 0.5:
            break
        middle = (low + high) / 2
        rest = piece - ties.minkowski_sum(circle(middle))
        if rest.is_empty():
            high = middle
        else:
            low = middle
            spot = rest.bbox()
    return high, spot


def check_tie_reach(layout, cell):
    n_plus, ties = substrate_layers(layout, cell)
    if n_plus.is_empty():
        return []

    violations = []
    if ties.is_empty():
        for polygon in n_plus.each():
            x, y = centre(layout, polygon.bbox())
            violations.append(Violation(x, y, math.inf, "no substrate tie in the layout"))
        return violations

    reach = um(layout, TIE_REACH)
    covered = ties.minkowski_sum(circle(reach))
    for polygon in (n_plus - covered).merged().each():
        distance, spot = farthest(db.Region(polygon), ties, reach)
        x, y = centre(layout, spot)
        value = distance * layout.dbu
        violations.append(Violation(x, y, value, f"{value:.3f} um from the nearest substrate tie"))
    return violations


# SPACE BESIDE A WIDE LINE

def check_wide_space(layout, cell):
    found = {}
    for name, layer in METALS.items():
        metal = shapes(layout, cell, layer).merged()
        if metal.is_empty():
            continue
        for tier in sorted(TIERS[name], key=lambda tier: tier.space):
            half = um(layout, tier.width / 2)
            wide = metal.sized(-half, 5).sized(half, 5)
            if wide.is_empty():
                continue
            # Shielding is off because the wide part shares its edges with the
            # metal it came from, which would hide every gap between two wide
            # lines. Pairs found from both sides are merged by their box below.
            pairs = wide.separation_check(metal, um(layout, tier.space), False,
                                          db.Metrics.Projection, None,
                                          um(layout, tier.run) + 1, None, False)
            for pair in pairs.each():
                box = pair.bbox()
                run = min(pair.first.length(), pair.second.length()) * layout.dbu
                space = pair.distance() * layout.dbu
                x, y = centre(layout, box)
                text = (f"{tier.name} {name} space {space:.3f} um over a {run:.3f} um run, "
                        f"minimum {tier.space:g} um")
                found[(name, box.left, box.bottom, box.right, box.top)] = Violation(x, y, space, text)
    return list(found.values())


# REPORT

RULES = [
    ("LU.b", "N+ outside NWell within 20 um of a substrate tie", check_tie_reach),
    ("wide-space", "space beside a wide Metal1 to Metal5 or TopMetal2 line", check_wide_space),
]


def run(layout, cell):
    if all(shapes(layout, cell, layer).is_empty() for layer in [ACTIV, *METALS.values()]):
        raise CheckError(f"cell {cell.name} has no Activ and no metal, so there is nothing to check")
    return {name: check(layout, cell) for name, _, check in RULES}


def main(argv=None):
    parser = argparse.ArgumentParser(description="Measure LU.b and the wide-line spaces on a GDS.")
    parser.add_argument("gds")
    parser.add_argument("--top", help="top cell (default: the only top cell)")
    arguments = parser.parse_args(argv)

    try:
        layout, cell = load(arguments.gds, arguments.top)
        results = run(layout, cell)
    except CheckError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2

    failed = False
    for name, title, _ in RULES:
        violations = results[name]
        plural = "" if len(violations) == 1 else "s"
        print(f"{name}: {len(violations)} violation{plural} ({title})")
        for violation in sorted(violations, key=lambda v: (v.y, v.x)):
            print(f"  at ({violation.x:.3f}, {violation.y:.3f}) um: {violation.text}")
        failed |= bool(violations)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
