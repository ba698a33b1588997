#!/usr/bin/env python3
"""Balance an sg13_lv inverter at tt for a trip point of VDD/2 and print its drift over the corners.

For each (Ln, Lp) pair the PMOS width is swept at Wn = 1 um, the width that trips at VDD/2
at tt is interpolated, and that inverter is run at every corner. Prints a Markdown table.
"""
import argparse
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from inverter_ratio import CORNERS, spice_run

PAIRS = [(0.13, 0.13), (0.18, 0.18), (0.26, 0.26), (0.35, 0.35), (0.5, 0.5), (1.0, 1.0), (1.0, 0.5), (2.0, 2.0)]

# Single fingers wider than about 20 um misbehave in the kit's model, so fingers stay at 4 um or less.
CELL = ("v{index} s{index} 0 {vdd}\n"
        "xp{index} x{index} x{index} s{index} s{index} sg13_lv_pmos w={wp:.3f}u l={lp}u ng={fingers}\n"
        "xn{index} x{index} x{index} 0 0 sg13_lv_nmos w=1u l={ln}u ng=1\n")


def trips(corner, ln, lp, widths):
    vdd = CORNERS[corner][1]
    body = "".join(CELL.format(index=index, vdd=vdd, wp=wp, lp=lp, ln=ln, fingers=max(1, int(np.ceil(wp / 4))))
                   for index, wp in enumerate(widths))
    probes = "".join(f'echo "R {index} $&v(x{index}) $&i(v{index})"\n' for index in range(len(widths)))
    values = spice_run(corner, body, probes, r"^R (\d+) (\S+) (\S+)")
    return [(float(trip) - vdd / 2, -float(current)) for _, trip, current in values]


def study(pair):
    ln, lp = pair
    widths = list(np.geomspace(0.3, 30, 40))
    offsets = np.array([trip for trip, _ in trips("tt", ln, lp, widths)])
    ratio = float(np.interp(0.0, offsets, widths))
    return ratio, {corner: trips(corner, ln, lp, [ratio])[0] for corner in CORNERS}


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--jobs", type=int, default=4)
    args = parser.parse_args()

    with ThreadPoolExecutor(args.jobs) as pool:
        results = list(pool.map(study, PAIRS))

    print("Inverter with Wn = 1 um, Wp set for a trip point of VDD/2 at tt, input tied to output.\n")
    print("| Ln (um) | Lp (um) | Wp/Wn | " + " | ".join(f"{corner} (mV, uA)" for corner in CORNERS) + " |")
    print("|---|---|---|" + "---|" * len(CORNERS))
    for (ln, lp), (ratio, row) in zip(PAIRS, results):
        cells = " | ".join(f"{1000 * row[corner][0]:+.0f}, {1e6 * row[corner][1]:.1f}" for corner in CORNERS)
        print(f"| {ln:g} | {lp:g} | {ratio:.2f} | {cells} |")


if __name__ == "__main__":
    main()
