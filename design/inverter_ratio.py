#!/usr/bin/env python3
"""Sweep an sg13_lv inverter over L and the locked corners and print r = I(ss_cold)/I(tt).

Writes a Markdown table to stdout. Each run is one ngspice process with one thread.
"""
import argparse
import os
import re
import subprocess
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
from okeba import raw  # noqa: E402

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
PROBES = ["i(vdd)", "v(x)", "i(vpp)", "i(vnn)"]


def describe(root):
    try:
        commit = subprocess.run(["git", "-C", root, "rev-parse", "--short", "HEAD"],
                                capture_output=True, text=True, check=True).stdout.strip()
        status = subprocess.run(["git", "-C", root, "status", "--porcelain", "--untracked-files=no"],
                                capture_output=True, text=True, check=True).stdout
    except (OSError, subprocess.CalledProcessError):
        return "a tree outside git"
    # The notes in doc/ are outputs, so regenerating one does not change the tree that is run.
    changed = [line[3:] for line in status.splitlines() if line.strip() and not line[3:].startswith("doc/")]
    return f"the tree at commit {commit}" + (f" with local changes to {', '.join(changed)}" if changed else "")


def simulate(deck, name, timeout=120):
    """Run a deck with one thread in a folder of its own and return the one plot of the raw file it writes."""
    with tempfile.TemporaryDirectory() as folder:
        run_ngspice(deck, folder, timeout)
        return raw.read_plot(os.path.join(folder, name))


def run_ngspice(deck, folder, timeout=None):
    """Run a deck with one thread in folder, which keeps its raw files, and return the output; raise if ngspice fails."""
    with open(os.path.join(folder, "run.sp"), "w") as handle:
        handle.write(deck)
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write(SPICEINIT)
    result = subprocess.run(["ngspice", "-b", "run.sp"], capture_output=True, text=True, cwd=folder,
                            timeout=timeout)
    output = result.stdout + result.stderr
    if result.returncode != 0 or re.search(r"^\s*Error\b|simulation\(s\) aborted|Timestep too small", output, re.M):
        raise RuntimeError(f"ngspice failed in {folder}:\n{output[-2000:]}")
    return output


def spice_run(corner, body, vectors):
    """Operating point of the netlist body at a corner, as a value for each of the vectors."""
    process, vdd, temp = CORNERS[corner]
    deck = (f"* inverter point\n.lib {MODELS}/models/cornerMOSlv.lib mos_{process}\n.temp {temp}\n"
            f"{body}.control\nset num_threads=1\nset filetype=binary\nop\n"
            f"write point.raw {' '.join(vectors)}\n.endc\n.end\n")
    plot = simulate(deck, "point.raw")
    if plot.points != 1 or not plot.plotname.lower().startswith("operating point"):
        raise RuntimeError(f"{corner}: ngspice wrote a {plot.plotname} plot of {plot.points} points, not an operating point")
    return {vector: float(plot[vector][0]) for vector in vectors}


def run_point(length, corner, wn_per_l, wp_per_wn):
    vdd = CORNERS[corner][1]
    wn = round(wn_per_l * length, 3)
    wp = round(wn * wp_per_wn, 3)
    # junctions 0.34 um deep on each side of a single finger
    body = DECK.format(vdd=vdd, l=length, wn=wn, wp=wp, an=round(wn * 0.34, 4), ap=round(wp * 0.34, 4),
                       pn=round(2 * wn + 0.68, 4), pp=round(2 * wp + 0.68, 4))
    point = spice_run(corner, body, PROBES)
    return {key: abs(point[vector]) for key, vector in zip(("itied", "trip", "ip", "in"), PROBES)} | {"vdd": vdd}


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--wn-per-l", type=float, default=4.0, help="NMOS W over L")
    parser.add_argument("--wp-per-wn", type=float, default=2.0)
    parser.add_argument("--jobs", type=int, default=4)
    args = parser.parse_args()

    points = [(length, corner) for length in LENGTHS for corner in CORNERS]
    with ThreadPoolExecutor(args.jobs) as pool:
        results = dict(zip(points, pool.map(lambda p: run_point(*p, args.wn_per_l, args.wp_per_wn), points)))

    print("<!-- Generated by design/inverter_ratio.py (make ratio). Do not edit. -->\n")
    print(f"Inverter Wn/L = {args.wn_per_l:g}, Wp/Wn = {args.wp_per_wn:g}, input tied to output. "
          f"Schematic figures from this script on {describe(ROOT)}.\n")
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
