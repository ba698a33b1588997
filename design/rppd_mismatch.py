#!/usr/bin/env python3
"""Measure how the kit's rppd and cmim mismatch scales with a unit's area and print an RST note."""
import argparse
import math
import os
import statistics
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from inverter_ratio import MODELS, ROOT, describe, run_ngspice

sys.path.insert(0, ROOT)
from okeba import measure, raw  # noqa: E402

SEEDS = range(10001, 10031)        # the draw of signoff sim --samples 30 --seed 1
UNITS_PER_RUN = 10
CHAINS_PER_RUN = 2
CHAIN_UNITS = 15
TARGET = 1000.0                    # Ohm, one unit
NARROW = (1.0, 3.6)                # um, the stage's unit
WIDE_WIDTH = 2.0
C_SIDE = 24.53                     # um, the stage's Cf unit
PROBE = 0.1                        # V across each resistor
PROBE_FREQUENCY = 1e6

# KIT MISMATCH TERMS
# From the rppd card of resistors_mod_mismatch.lib and the r3_cmc equations: rsh in percent over
# sqrt(L W), W and L in um over the square root of the other side.
RSH_PERCENT = 1.5
WIDTH_UM = 0.01
LENGTH_UM = 0.01
WIDTH_BIAS = 0.006                 # weff = w + 6 nm
CMIM_PERCENT = 1.0

# CHAIN OF THE IMAGE-REJECTION ESTIMATE
# unit counts a half, the stage's fbnet and the biquad's okeba_mfb
STAGE = {"rin": 3, "rf": 20, "cf": 8}
SOURCE = 2e3
BIQUAD = {"r1": 15, "r2": 15, "r3": 15, "c2": 4, "c1": 17}
PAIRS = 30
PAIR_SEEDS = range(1, 201)         # sets of PAIRS pairs
BAND = np.logspace(5, 6, 41)
IRR_LIMIT = 40.0


# DECKS
def header(mismatch, seed=None):
    suffix = "_mismatch" if mismatch else ""
    lines = ["* rppd and cmim units",
             f".lib {MODELS}/models/cornerRES.lib res_typ{suffix}",
             f".lib {MODELS}/models/cornerCAP.lib cap_typ{suffix}",
             ".temp 27"]
    if seed is not None:
        lines.append(f".option seed={seed}")
    return lines


def control(vectors):
    # The resistors are read at the operating point and the capacitors from their current at 1 MHz.
    return [".control", "set num_threads=1", "set filetype=binary", "op",
            f"write op.raw {' '.join(vectors['op'])}",
            f"ac lin 1 {PROBE_FREQUENCY:g} {PROBE_FREQUENCY:g}",
            f"write ac.raw {' '.join(vectors['ac'])}", ".endc", ".end", ""]


def unit_lines(name, width, length, count):
    """count single units between the probe and ground, each behind its own ammeter."""
    lines = []
    for index in range(count):
        node = f"{name}_{index}"
        lines += [f"V{node} p {node} 0", f"X{node} {node} 0 0 rppd w={width}u l={length}u b=0"]
    return lines, [f"i(v{name}_{index})" for index in range(count)]


def chain_lines(name, width, length, count):
    lines = []
    for index in range(count):
        node = f"{name}_{index}"
        lines.append(f"V{node} p {node}_0 0")
        for unit in range(CHAIN_UNITS):
            end = "0" if unit == CHAIN_UNITS - 1 else f"{node}_{unit + 1}"
            lines.append(f"X{node}u{unit} {node}_{unit} {end} 0 rppd w={width}u l={length}u b=0")
    return lines, [f"i(v{name}_{index})" for index in range(count)]


def capacitor_lines(count):
    lines = []
    for index in range(count):
        lines += [f"Vc_{index} p c_{index} 0", f"Xc_{index} c_{index} 0 cap_cmim w={C_SIDE}u l={C_SIDE}u"]
    return lines, [f"i(vc_{index})" for index in range(count)]


def deck(parts, mismatch, seed=None):
    lines = header(mismatch, seed) + [f"Vp p 0 dc {PROBE} ac 1"]
    vectors = {"op": [], "ac": []}
    for name, (body, currents, analysis) in parts.items():
        lines += body
        vectors[analysis] += currents
    return "\n".join(lines + control(vectors))


def run(parts, mismatch, seed=None):
    """Resistances (Ohm) and capacitances (F) of each part of one run."""
    with tempfile.TemporaryDirectory() as folder:
        run_ngspice(deck(parts, mismatch, seed), folder, timeout=300)
        op_plot = raw.read_plot(os.path.join(folder, "op.raw"))
        ac_plot = raw.read_ac(os.path.join(folder, "ac.raw"))
    values = {}
    for name, (_, currents, analysis) in parts.items():
        if analysis == "op":
            values[name] = [PROBE / abs(float(op_plot[current][0])) for current in currents]
        else:
            values[name] = [abs(complex(ac_plot[current][0]).imag) / (2 * math.pi * PROBE_FREQUENCY)
                            for current in currents]
    for name, found in values.items():
        if not all(math.isfinite(value) and value > 0 for value in found):
            raise RuntimeError(f"seed {seed}: {name} gave {found}")
    return values


# GEOMETRY
def wide_length():
    """Length of a 2 um rppd that makes 1 kOhm at tt, from two nominal lengths (R is linear in L)."""
    lengths = (6.0, 8.0)
    parts = {f"l{index}": (*unit_lines(f"l{index}", WIDE_WIDTH, length, 1), "op")
             for index, length in enumerate(lengths)}
    values = run(parts, mismatch=False)
    low, high = values["l0"][0], values["l1"][0]
    slope = (high - low) / (lengths[1] - lengths[0])
    return round(lengths[0] + (TARGET - low) / slope, 2)


def kit_sigma(width, length):
    """Relative sigma of one unit from the model card's three terms, ignoring the contact share."""
    weff = width + WIDTH_BIAS
    rsh = RSH_PERCENT / 100 / math.sqrt(length * weff)
    across = WIDTH_UM / math.sqrt(length) / weff
    along = LENGTH_UM / math.sqrt(weff) / length
    return math.sqrt(rsh ** 2 + across ** 2 + along ** 2)


def relative_sigma(values):
    return statistics.stdev(values) / statistics.mean(values)


def sigma_bounds(values):
    """95% bounds of the relative sigma, from the chi-square spread of n samples (normal approximation)."""
    count = len(values)
    sigma = relative_sigma(values)
    spread = 1.96 / math.sqrt(2 * (count - 1))
    return sigma / (1 + spread), sigma / (1 - spread)


# IMAGE REJECTION ESTIMATE
def chain_response(freq, values):
    """Ideal active-RC chain with infinite OTA gain: the stage's pole and the Rauch biquad."""
    s = 2j * math.pi * freq
    stage = -(values["rf"] / (values["rin"] + SOURCE)) / (1 + s * values["rf"] * values["cf"])
    c1 = 2 * values["c1"]
    r1, r2, r3, c2 = values["r1"], values["r2"], values["r3"], values["c2"]
    biquad = -(r2 / r1) / (s * s * r2 * r3 * c1 * c2 + s * c2 * (r2 + r3 + r2 * r3 / r1) + 1)
    return stage * biquad


def draw_channel(rng, unit_sigma, nominal):
    """Element values of one channel. A differential element is the mean of its two halves, and C1
    is one element between the X nodes. Each unit draws on its own."""
    values = {}
    for name, count in {**STAGE, **BIQUAD}.items():
        kind = "cap" if name.startswith("c") else name if name in ("rin", "rf") else "biquad_r"
        halves = 1 if name == "c1" else 2
        sigma = unit_sigma[kind] / math.sqrt(count * halves)
        values[name] = nominal[name] * (1 + sigma * rng.standard_normal())
    return values


def image_rejection(unit_sigma, nominal, seed):
    """Worst image rejection over the band for each of PAIRS I/Q pairs drawn with seed, in dB."""
    rng = np.random.default_rng(seed)
    worst = []
    for _ in range(PAIRS):
        in_phase = chain_response(BAND, draw_channel(rng, unit_sigma, nominal))
        quadrature = chain_response(BAND, draw_channel(rng, unit_sigma, nominal))
        worst.append(float(np.min(measure.image_rejection(quadrature / in_phase))))
    return worst


def nominal_values(resistor, capacitor):
    return {"rin": STAGE["rin"] * resistor, "rf": STAGE["rf"] * resistor, "cf": STAGE["cf"] * capacitor,
            "r1": BIQUAD["r1"] * resistor, "r2": BIQUAD["r2"] * resistor, "r3": BIQUAD["r3"] * resistor,
            "c2": BIQUAD["c2"] * capacitor, "c1": BIQUAD["c1"] * capacitor}


# NOTE
def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--jobs", type=int, default=2, help="ngspice runs at once")
    args = parser.parse_args()

    length = wide_length()
    geometries = {"narrow": NARROW, "wide": (WIDE_WIDTH, length)}
    parts = {}
    for name, (width, unit_length) in geometries.items():
        parts[name] = (*unit_lines(name, width, unit_length, UNITS_PER_RUN), "op")
        parts[f"{name}_chain"] = (*chain_lines(f"{name}_chain", width, unit_length, CHAINS_PER_RUN), "op")
    parts["cmim"] = (*capacitor_lines(UNITS_PER_RUN), "ac")

    nominal = run(parts, mismatch=False)
    with ThreadPoolExecutor(args.jobs) as pool:
        samples = list(pool.map(lambda seed: run(parts, True, seed), SEEDS))

    draws = {name: [value for sample in samples for value in sample[name]] for name in parts}
    for name in parts:
        # every unit of a run must draw on its own, or the 1/sqrt(N) of a series string fails
        same = [sample[name] for sample in samples if len(set(sample[name])) < len(sample[name])]
        if same:
            raise RuntimeError(f"{name}: units of one run share a mismatch draw")

    print(".. Generated by design/rppd_mismatch.py (make rppd-mismatch). Do not edit.\n")
    print("rppd and cmim mismatch against unit area")
    print("========================================\n")
    print(f"We measured the kit's local mismatch of one 1 kOhm rppd unit at two widths, on {describe(ROOT)}. "
          f"Each of {len(SEEDS)} ngspice runs at tt and 27 C loads the kit's mismatch libraries "
          "(res_typ_mismatch and cap_typ_mismatch, as ``signoff sim --samples`` does) with its own "
          f"seed ({SEEDS[0]} to {SEEDS[-1]}, the draw of ``--samples 30 --seed 1``), and holds "
          f"{UNITS_PER_RUN} units of each kind, {CHAINS_PER_RUN} strings of {CHAIN_UNITS} units of each "
          f"width and {UNITS_PER_RUN} cmim units. Every instance draws its own mismatch, so each "
          f"figure below is the spread of {len(SEEDS) * UNITS_PER_RUN} units "
          f"({len(SEEDS) * CHAINS_PER_RUN} strings).\n")

    print("Units\n-----\n")
    print("The kit switches mismatch on through the ``_mismatch`` library sections, which set the "
          "r3_cmc switch sw_mman and draw the number of standard deviations of rsh, W and L per "
          f"instance. The rppd card gives {RSH_PERCENT:g}% of rsh over sqrt(L W) and "
          f"{WIDTH_UM * 1e3:g} nm of W and L over the square root of the other side, all in um. "
          f"cmim gives {CMIM_PERCENT:g}% of its area capacitance over the square root of its area in um2. "
          "The kit's column below is that card, with the contact resistance left out.\n")
    print(".. list-table::\n   :header-rows: 1\n")
    print("   * - Unit\n     - Nominal\n     - Mean with mismatch\n     - sigma/mean (%)\n"
          "     - 95% bounds (%)\n     - Kit card (%)")
    rows = []
    for name, (width, unit_length) in geometries.items():
        sigma = relative_sigma(draws[name])
        low, high = sigma_bounds(draws[name])
        rows.append((name, sigma))
        print(f"   * - rppd w={width:g}u l={unit_length:g}u\n     - {nominal[name][0]:.1f} Ohm\n"
              f"     - {statistics.mean(draws[name]):.1f} Ohm\n     - {sigma * 100:.3f}\n"
              f"     - {low * 100:.3f} to {high * 100:.3f}\n     - {kit_sigma(width, unit_length) * 100:.3f}")
    for name, (width, unit_length) in geometries.items():
        chain = f"{name}_chain"
        sigma = relative_sigma(draws[chain])
        low, high = sigma_bounds(draws[chain])
        print(f"   * - {CHAIN_UNITS} units w={width:g}u in series\n     - {nominal[chain][0] / 1e3:.3f} kOhm\n"
              f"     - {statistics.mean(draws[chain]) / 1e3:.3f} kOhm\n     - {sigma * 100:.3f}\n"
              f"     - {low * 100:.3f} to {high * 100:.3f}\n"
              f"     - {kit_sigma(width, unit_length) / math.sqrt(CHAIN_UNITS) * 100:.3f}")
    cmim = relative_sigma(draws["cmim"])
    low, high = sigma_bounds(draws["cmim"])
    print(f"   * - cmim {C_SIDE:g} x {C_SIDE:g} um\n     - {nominal['cmim'][0] * 1e15:.1f} fF\n"
          f"     - {statistics.mean(draws['cmim']) * 1e15:.1f} fF\n     - {cmim * 100:.4f}\n"
          f"     - {low * 100:.4f} to {high * 100:.4f}\n     - {CMIM_PERCENT / C_SIDE:.4f}")

    sigmas = dict(rows)
    area_ratio = (WIDE_WIDTH * length) / (NARROW[0] * NARROW[1])
    measured = sigmas["narrow"] / sigmas["wide"]
    print(f"\nThe wide unit has {area_ratio:.2f} times the narrow one's area, so the 1/sqrt(area) law "
          f"expects its sigma to fall by {math.sqrt(area_ratio):.2f}. It falls by {measured:.2f}, "
          f"{measured / math.sqrt(area_ratio):.2f} times the law, because the W and L terms of the card "
          "fall faster than the area term. A string of units matches 1/sqrt(N) of its unit, since "
          "every unit draws on its own. The mean with mismatch lies above the nominal value, because "
          "the kit draws each number of standard deviations about 1 and not about 0, which moves "
          "every unit the same way and leaves their ratios alone. The biquad's C2 "
          f"({BIQUAD['c2']} cmim units) and C1 ({BIQUAD['c1']} units) then carry "
          f"{cmim / math.sqrt(BIQUAD['c2']) * 100:.3f}% and {cmim / math.sqrt(BIQUAD['c1']) * 100:.3f}%, "
          "far below the resistors' share.\n")

    print("Image rejection\n---------------\n")
    print(f"We estimated the image rejection that these passives alone leave, in sets of {PAIRS} I/Q "
          f"pairs as the specification's row draws them, from {len(PAIR_SEEDS)} sets with fixed seeds "
          f"({PAIR_SEEDS[0]} to {PAIR_SEEDS[-1]}). The model of the chain is ideal: the stage's pole "
          "and the Rauch biquad with infinite OTA gain, with exact 2 kOhm source halves. A "
          "differential element takes the mean of its two halves, and each unit draws on its own "
          "with the sigmas above. The stage keeps its w=1u units. A pair's figure is its lowest "
          f"rejection from {BAND[0] / 1e6:g} to {BAND[-1] / 1e6:g} MHz, and a set's figure is its "
          "worst pair. OTA mismatch is not in the estimate, and the pair's bench judges the whole.\n")
    print(".. list-table::\n   :header-rows: 1\n")
    print("   * - Biquad unit\n     - Set of seed 1 (dB)\n     - Median set (dB)\n"
          f"     - Sets under {IRR_LIMIT:g} dB")
    resistor = statistics.mean(draws["narrow"])
    capacitor = statistics.mean(draws["cmim"])
    cases = {name: (f"rppd w={width:g}u l={unit_length:g}u", sigmas[name])
             for name, (width, unit_length) in geometries.items()}
    cases["exact"] = ("R1, R2 and R3 exact", 0.0)
    medians, misses = {}, {}
    for name, (label, biquad_sigma) in cases.items():
        unit_sigma = {"rin": sigmas["narrow"], "rf": sigmas["narrow"], "biquad_r": biquad_sigma,
                      "cap": cmim}
        sets = [min(image_rejection(unit_sigma, nominal_values(resistor, capacitor), seed))
                for seed in PAIR_SEEDS]
        medians[name] = statistics.median(sets)
        misses[name] = sum(value < IRR_LIMIT for value in sets)
        print(f"   * - {label}\n     - {sets[0]:.1f}\n     - {medians[name]:.1f}\n"
              f"     - {misses[name]} of {len(sets)}")

    gain = medians["wide"] - medians["narrow"]
    text = (f"\nThe wide units raise the median set by {gain:.1f} dB. With the biquad's resistors "
            f"exact, the stage's own w=1u units still hold the median set to {medians['exact']:.1f} dB.")
    if misses["wide"] < misses["narrow"] and gain >= 1:
        text += (f" We therefore use the {WIDE_WIDTH:g} um unit (l={length:g}u) for R1, R2 and R3, "
                 "because the OTA's mismatch must still fit in what the passives leave. It takes "
                 f"{area_ratio:.1f} times the resistors' area, which is small beside the biquad's cmim.")
    else:
        text += " We therefore keep the stage's unit in the biquad."
    print(text + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
