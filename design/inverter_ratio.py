#!/usr/bin/env python3
"""Sweep an sg13_lv inverter over L and the locked corners and print r = I(ss_cold)/I(tt).

Writes a Markdown table to stdout. Each run is one ngspice process with one thread.
"""
import argparse
import os
import re
import subprocess
import tempfile
from concurrent.futures import ThreadPoolExecutor

MODELS = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/ngspice")

CORNERS = {
    "tt": ("tt", 1.2, 27),
    "ss_cold": ("ss", 1.08, -40),
    "ss_hot": ("ss", 1.08, 85),
    "ff_cold": ("ff", 1.32, -40),
    "ff_hot": ("ff", 1.32, 85),
    "sf": ("sf", 1.2, 27),
    "fs": ("fs", 1.2, 27),
}

OSDI = ["psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"]
SPICEINIT = "set ng_nomodcheck\n" + "".join(f"osdi {MODELS}/osdi/{name}\n" for name in OSDI)

LENGTHS = [0.13, 0.18, 0.26, 0.35, 0.5, 0.75, 1.0, 1.5, 2.0]

# DECK
# The inverter runs with input tied to output (its own trip point) and, apart,
# each device alone at Vgs = Vds = VDD/2 to show the imbalance the loop must absorb.
DECK = """vdd vdd 0 {vdd}
vmid mid 0 {{{vdd}/2}}
xp x x vdd vdd sg13_lv_pmos w={wp}u l={l}u ng=1 as={ap}p ad={ap}p ps={pp}u pd={pp}u
xn x x 0 0 sg13_lv_nmos w={wn}u l={l}u ng=1 as={an}p ad={an}p ps={pn}u pd={pn}u
vpp vdd2 0 {vdd}
xp2 mid mid vdd2 vdd2 sg13_lv_pmos w={wp}u l={l}u ng=1 as={ap}p ad={ap}p ps={pp}u pd={pp}u
vnn dn 0 {{{vdd}/2}}
xn2 dn mid 0 0 sg13_lv_nmos w={wn}u l={l}u ng=1 as={an}p ad={an}p ps={pn}u pd={pn}u
"""
PROBES = """echo "itied = $&i(vdd)"
echo "trip = $&v(x)"
echo "ip = $&i(vpp)"
echo "in = $&i(vnn)"
"""


def spice_run(corner, body, probes, pattern):
    """Run one operating point of the netlist body at a corner and return the matches of pattern."""
    process, vdd, temp = CORNERS[corner]
    deck = (f"* inverter point\n.lib {MODELS}/models/cornerMOSlv.lib mos_{process}\n.temp {temp}\n"
            f"{body}.control\nset num_threads=1\nop\n{probes}.endc\n.end\n")
    with tempfile.TemporaryDirectory() as folder:
        path = os.path.join(folder, "point.sp")
        with open(path, "w") as handle:
            handle.write(deck)
        with open(os.path.join(folder, ".spiceinit"), "w") as handle:
            handle.write(SPICEINIT)
        result = subprocess.run(["ngspice", "-b", path], capture_output=True, text=True,
                                cwd=folder, timeout=120)
    values = re.findall(pattern, result.stdout, re.M)
    if not values:
        raise RuntimeError(f"ngspice gave no operating point at {corner}:\n{result.stdout[-2000:]}")
    return values


def run_point(length, corner, wn_per_l, wp_per_wn):
    vdd = CORNERS[corner][1]
    wn = round(wn_per_l * length, 3)
    wp = round(wn * wp_per_wn, 3)
    # junctions 0.34 um deep on each side of a single finger
    body = DECK.format(vdd=vdd, l=length, wn=wn, wp=wp, an=round(wn * 0.34, 4), ap=round(wp * 0.34, 4),
                       pn=round(2 * wn + 0.68, 4), pp=round(2 * wp + 0.68, 4))
    values = dict(spice_run(corner, body, PROBES, r"^(itied|trip|ip|in) = (\S+)"))
    if len(values) != 4:
        raise RuntimeError(f"ngspice gave an incomplete operating point at L={length} {corner}")
    return {key: abs(float(value)) for key, value in values.items()} | {"vdd": vdd}


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--wn-per-l", type=float, default=4.0, help="NMOS W over L")
    parser.add_argument("--wp-per-wn", type=float, default=2.0)
    parser.add_argument("--jobs", type=int, default=4)
    args = parser.parse_args()

    points = [(length, corner) for length in LENGTHS for corner in CORNERS]
    with ThreadPoolExecutor(args.jobs) as pool:
        results = dict(zip(points, pool.map(lambda p: run_point(*p, args.wn_per_l, args.wp_per_wn), points)))

    print(f"Inverter Wn/L = {args.wn_per_l:g}, Wp/Wn = {args.wp_per_wn:g}, input tied to output.\n")
    print("| L (um) | I tt (uA) | I ss_cold | I ss_hot | I ff_cold | I ff_hot | r = ss_cold/tt "
          "| trip - VDD/2 tt, sf, fs (mV) | Ip/In at VDD/2 tt, ss_cold, ff_hot |")
    print("|---|---|---|---|---|---|---|---|---|")
    for length in LENGTHS:
        row = {corner: results[(length, corner)] for corner in CORNERS}
        current = {corner: row[corner]["itied"] * 1e6 for corner in CORNERS}
        trip = [1000 * (row[c]["trip"] - row[c]["vdd"] / 2) for c in ("tt", "sf", "fs")]
        balance = [row[c]["ip"] / row[c]["in"] for c in ("tt", "ss_cold", "ff_hot")]
        print(f"| {length:g} | {current['tt']:.2f} | {current['ss_cold']:.2f} | {current['ss_hot']:.2f} "
              f"| {current['ff_cold']:.2f} | {current['ff_hot']:.2f} | {current['ss_cold'] / current['tt']:.3f} "
              f"| {trip[0]:+.0f}, {trip[1]:+.0f}, {trip[2]:+.0f} "
              f"| {balance[0]:.2f}, {balance[1]:.2f}, {balance[2]:.2f} |")


if __name__ == "__main__":
    main()
