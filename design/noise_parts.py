#!/usr/bin/env python3
"""Print the noise contributions of every device of the stage at 100 kHz at one corner.

Runs the noise bench's circuit once at a single frequency with per-device
contributions, one ngspice process with one thread, and prints a Markdown table.
"""
import argparse
import os
import re
import sys
import tempfile
import tomllib
from collections import defaultdict

from inverter_ratio import MODELS, describe, run_ngspice
from okeba import raw

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

# process, VDD, temperature, passives
CORNERS = {
    "tt": ("tt", 1.2, 27, "typ"),
    "ss_cold": ("ss", 1.08, -40, "wcs"),
    "ss_hot": ("ss", 1.08, 85, "wcs"),
    "ff_cold": ("ff", 1.32, -40, "bcs"),
    "ff_hot": ("ff", 1.32, 85, "bcs"),
}
SPOT = 100e3


def leaves(root=ROOT):
    """Schematic files of the cells that the tree's sign-off configuration lists.

    A drawn cell names its own schematic files, its level and the leaves below it.
    """
    with open(os.path.join(root, "signoff", "okeba.toml"), "rb") as handle:
        config = tomllib.load(handle)
    library = config["library"]
    own = {cell["name"]: cell["schematic"] for cell in config.get("cell", []) if "schematic" in cell}
    paths = []
    for name in library["cells"]:
        files = own.get(name, library["schematic"].format(cell=name))
        for path in [files] if isinstance(files, str) else files:
            if os.path.join(root, path) not in paths:
                paths.append(os.path.join(root, path))
    return paths


def corner_header(corner, title, root=ROOT):
    """Title line, the corner's model sections, temperature and VDD, and the leaf subcircuits."""
    process, vdd, temp, passives = CORNERS[corner]
    return (f"* {title} at {corner}\n"
            f".lib {MODELS}/models/cornerMOSlv.lib mos_{process}\n"
            f".lib {MODELS}/models/cornerRES.lib res_{passives}\n"
            f".lib {MODELS}/models/cornerCAP.lib cap_{passives}\n"
            f".temp {temp}\n.param vdd={vdd}\n"
            + "".join(f".include {path}\n" for path in leaves(root)))


def bench_body(name, root=ROOT):
    """The netlist of a bench in bench/, without its title and control block, with its includes made absolute."""
    with open(os.path.join(root, "bench", f"{name}.sp")) as handle:
        bench = handle.read()
    body = bench.split(".control")[0].split("\n", 1)[1]
    included = set(leaves(root))
    lines = []
    for line in body.splitlines():
        if line.startswith(".include "):
            path = os.path.join(root, line.split(None, 1)[1].strip())
            if path in included:
                continue
            line = f".include {path}"
        lines.append(line)
    return "\n".join(lines) + "\n"


def build_deck(corner, root=ROOT):
    header = corner_header(corner, "noise contributions", root) + ".option method=gear reltol=1e-4\n"

    # The last argument asks for every generator's contribution at each point.
    control = (".control\nset num_threads=1\nset filetype=ascii\n"
               f"noise v(outp,outn) vd dec 1 {SPOT:g} {SPOT:g} 1\n"
               "setplot noise1\nwrite parts.raw all\n.endc\n.end\n")
    return header + bench_body("noise", root) + control


def read_parts(path):
    """Noise density of every generator and the totals at the one frequency of a noise1 plot."""
    # PSP lists some generators twice under one name (two _flicker parts), so repeats are numbered.
    plot = raw.read_noise(path, numbered=True)
    if plot.points != 1:
        raise RuntimeError(f"{path}: {plot.points} points where one frequency was expected")
    return {name: float(plot[name][0].real) for name in plot.names if name != "frequency"}


def contributions(corner, root=ROOT):
    """Output noise, its source-referred scale and the power and flicker power of every device at SPOT."""
    with tempfile.TemporaryDirectory() as folder:
        run_ngspice(build_deck(corner, root), folder)
        return split_parts(read_parts(os.path.join(folder, "parts.raw")))


def split_parts(values):
    """Output noise, its source-referred scale and the power and flicker power of every device."""
    # ngspice lists each device's total and then its parts under longer names, so
    # only the leaves are summed.
    sources = [name for name in values if name.startswith("onoise_") and name != "onoise_spectrum"]
    leaves = [name for name in sources if not any(other.startswith(name + "_") for other in sources)]
    power = defaultdict(float)
    flicker = defaultdict(float)
    for name in leaves:
        device = re.sub(r"^onoise_", "", name)
        parent = next((other for other in sources if name.startswith(other + "_")), None)
        if parent is not None:
            device = re.sub(r"^onoise_", "", parent)
        power[device] += values[name] ** 2
        if name.split("#")[0].endswith("_flicker") or "1/f" in name:
            flicker[device] += values[name] ** 2

    total = values["onoise_spectrum"]
    summed = sum(power.values())
    if abs(summed / total ** 2 - 1) > 0.02:
        raise RuntimeError(f"contributions add up to {summed ** 0.5:.3e} V/rtHz, total is {total:.3e}")
    referred = values["inoise_spectrum"] / total
    return total, referred, power, flicker


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("corner", choices=sorted(CORNERS))
    parser.add_argument("--top", type=int, default=16)
    parser.add_argument("--header", action="store_true", help="start with the generated-file line")
    args = parser.parse_args()

    total, referred, power, flicker = contributions(args.corner)
    if args.header:
        print("<!-- Generated by design/noise_parts.py (make noise-parts). Do not edit. -->\n")
        print(f"Schematic figures from this script on {describe(ROOT)}.\n")
    print(f"Noise at {SPOT / 1e3:g} kHz, {args.corner}: {total * referred * 1e9:.2f} nV/rtHz "
          f"referred to the source, {total * 1e9:.1f} nV/rtHz at the output.\n")
    print("| Device | Source-referred (nV/rtHz) | Share of power | Flicker part |")
    print("|---|---|---|---|")
    ranked = sorted(power, key=power.get, reverse=True)
    for device in ranked[:args.top]:
        share = power[device] / total ** 2
        print(f"| {device} | {power[device] ** 0.5 * referred * 1e9:.2f} | {100 * share:.1f}% "
              f"| {100 * flicker[device] / power[device]:.0f}% |")
    rest = sum(power[device] for device in ranked[args.top:])
    print(f"| {len(ranked) - args.top} other sources | {rest ** 0.5 * referred * 1e9:.2f} "
          f"| {100 * rest / total ** 2:.1f}% | |")


if __name__ == "__main__":
    sys.exit(main())
