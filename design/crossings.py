#!/usr/bin/env python3
"""Run the stage's benches once at the crossing corners of design/crossings.toml and print a Markdown note."""
import argparse
import os
import statistics
import subprocess
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor

from trade_study import ROOT, describe, load_config, signoff_sim

sys.path.insert(0, ROOT)
from okeba.datasheet import DatasheetError, read_values  # noqa: E402

CONFIG = os.path.join("design", "crossings.toml")
BENCHES = ["dc", "ac", "noise", "loop", "startup", "icmr"]
RUNS_FAILED = 3      # the note is complete and lists the runs that failed
OVERLOAD_CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]
SKEW_ROW = "output_cm_skew"
SKEW_CORNERS = ["sf", "fs"]
SKEW_SAMPLES = 30
SKEW_SEEDS = [3, 4]

# FIGURES
# bench, figure, label, unit, decimals
COLUMNS = [
    ("dc", "vocm_err_mv", "Output CM error", "mV", 1),
    ("dc", "idd_ua", "idd", "uA", 0),
    ("ac", "f3db_mhz", "f3db", "MHz", 3),
    ("ac", "a0_db", "a0", "dB", 1),
    ("ac", "gain_lf_db", "Gain", "dB", 2),
    ("noise", "vn_in_nv", "Noise", "nV/rtHz", 1),
    ("loop", "pm_dm_deg", "pm_dm", "deg", 1),
    ("loop", "pm_cm_deg", "pm_cm", "deg", 1),
    ("loop", "gain_margin_dm_db", "Gain margin DM", "dB", 1),
    ("loop", "gain_margin_cm_db", "Gain margin CM", "dB", 1),
    ("loop", "return_min_dm", "Least abs(1 + T) DM", "", 2),
    ("loop", "return_min_cm", "Least abs(1 + T) CM", "", 2),
    ("startup", "t_settle_us", "Start-up", "us", 2),
    ("startup", "t_settle_low_us", "From 0 V", "us", 2),
    ("startup", "t_settle_high_us", "From VDD", "us", 2),
    ("icmr", "icmr_mv", "Input CM range", "mV", 0),
]


def crossing_corners(root):
    with open(os.path.join(root, CONFIG), "rb") as handle:
        return [corner["name"] for corner in tomllib.load(handle).get("corner", [])]


def run_point(root, bench, corner, log):
    """Figures and missed rows of one bench at one corner, or the reason it failed there."""
    start = time.monotonic()
    try:
        # concurrent runs of one bench need folders of their own
        out = os.path.join(root, "build", "signoff", f"crossings.{bench}.{corner}")
        figures, _, misses, view = signoff_sim(root, bench, corner, os.path.join(root, CONFIG),
                                               schematic=False, out=out)
        result = (figures, misses, view)
    except RuntimeError as error:
        result = error
    log(f"{bench} {corner}: {time.monotonic() - start:.0f} s")
    return result


def run_skew(root, log):
    """Every mismatch sample of the skew row at each seed and corner, and the row's misses."""
    values, misses = {}, []
    for seed in SKEW_SEEDS:
        start = time.monotonic()
        out = os.path.join(root, "build", "signoff", f"crossings.skew.{seed}")
        command = ["signoff", "sim", CONFIG, "dc", "--corner", ",".join(SKEW_CORNERS), "--samples",
                   str(SKEW_SAMPLES), "--seed", str(seed), "--schematic", "-j", "2", "--out", out]
        result = subprocess.run(command, cwd=root, capture_output=True, text=True)
        misses += [f"{line} (seed {seed})" for line in result.stdout.splitlines()
                   if line.startswith(f"row {SKEW_ROW},") and ", met " not in line]
        table = os.path.join(out, "spec", "values.csv")
        if not os.path.isfile(table):
            output = (result.stdout + result.stderr).strip()
            raise RuntimeError(f"seed {seed}: signoff sim exited with {result.returncode}: {output[-600:]}")
        for corner in SKEW_CORNERS:
            values[corner, seed] = []
        try:
            rows = read_values(table).get(SKEW_ROW, [])
        except DatasheetError as error:
            raise RuntimeError(f"seed {seed}: {error}") from None
        for where, value, _, _ in rows:
            corner, _, sample = where.partition(" sample ")
            if sample:
                values[corner, seed].append(value)
        for corner in SKEW_CORNERS:
            if len(values[corner, seed]) != SKEW_SAMPLES:
                found = len(values[corner, seed])
                raise RuntimeError(f"seed {seed}: {found} samples of {SKEW_ROW} at {corner}")
        log(f"{SKEW_ROW} seed {seed}: {time.monotonic() - start:.0f} s")
    return values, misses


def print_skew(root, skew, spec):
    command = (f"signoff sim {CONFIG} dc --corner {','.join(SKEW_CORNERS)} --samples {SKEW_SAMPLES} "
               "--seed S --schematic")
    print(f"\nOutput common mode at {' and '.join(SKEW_CORNERS)} with {SKEW_SAMPLES} mismatch samples on the "
          f"schematic (row {SKEW_ROW}, {spec['min']:g} to {spec['max']:g} mV), from `{command}` on "
          f"{describe(root)}. The worst sample is the one farthest from VDD/2.\n")
    if isinstance(skew, Exception):
        print(f"- failed: {skew}")
        return
    print("| Corner | Seed | Worst (mV) | Mean (mV) | Sigma (mV) |")
    print("|---|---|---|---|---|")
    for (corner, seed), values in skew[0].items():
        print(f"| {corner} | {seed} | {max(values, key=abs):.1f} | {statistics.mean(values):.1f} | "
              f"{statistics.stdev(values):.2f} |")


def corner_bound(specs):
    """Rows that the specification sets at named corners only, which a crossing corner does not judge."""
    return {spec["name"] for spec in specs if "corners" in spec}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--tree", default=ROOT, help="project tree to run (default: this one)")
    parser.add_argument("--skew-only", action="store_true", help=f"run and print the {SKEW_ROW} row alone")
    parser.add_argument("--jobs", type=int, default=6, help="signoff sim runs at once")
    args = parser.parse_args()
    root = os.path.abspath(args.tree)
    corners = crossing_corners(root)
    _, specs = load_config(root, os.path.join(root, CONFIG))
    skipped = corner_bound(specs) - {SKEW_ROW}

    def log(text):
        print(text, file=sys.stderr, flush=True)

    def skew_figures():
        try:
            return run_skew(root, log)
        except RuntimeError as error:
            return error

    skew_spec = next(spec for spec in specs if spec["name"] == SKEW_ROW)
    if args.skew_only:
        skew = skew_figures()
        print_skew(root, skew, skew_spec)
        return 1 if isinstance(skew, Exception) else 0

    # Each bench and corner is one signoff sim of one ngspice run, so the pool sets the load.
    points = [(bench, corner) for bench in BENCHES for corner in corners]
    points += [("overload", corner) for corner in OVERLOAD_CORNERS]
    with ThreadPoolExecutor(args.jobs) as pool:
        skew_future = pool.submit(skew_figures)
        futures = {point: pool.submit(run_point, root, *point, log) for point in points}
    results = {}
    for (bench, corner), future in futures.items():
        results.setdefault(bench, {})[corner] = future.result()
    skew = skew_future.result()

    # NOTE
    print("<!-- Generated by design/crossings.py (make crossings). Do not edit. -->\n")
    print("# Crossing corners\n")
    schematic = schematic_cells(results)
    print(f"Figures of {describe(root)}, from `signoff sim {CONFIG} BENCH --corner C "
          "--samples 0`, one run a bench and corner. The cells that signoff simulated from their "
          f"schematic are {', '.join(schematic) or 'none'}, and every other cell is its extraction.\n")
    print("| Corner | " + " | ".join(f"{label} ({unit})" if unit else label
                                     for _, _, label, unit, _ in COLUMNS) + " |")
    print("|---" * (len(COLUMNS) + 1) + "|")
    failures = []
    for corner in corners:
        cells = []
        for bench, figure, _, _, decimals in COLUMNS:
            result = results[bench][corner]
            if isinstance(result, Exception):
                cells.append("failed")
            elif figure not in result[0]:
                cells.append("not printed")
            else:
                cells.append(f"{result[0][figure]:.{decimals}f}")
        print(f"| {corner} | " + " | ".join(cells) + " |")

    print("\nOverload recovery after a 1 Vppd burst, to 0.1% of the output step:\n")
    print("| Corner | Recovery (us) | Output during the burst (Vppd) | Output step (V) |")
    print("|---|---|---|---|")
    for corner in OVERLOAD_CORNERS:
        result = results["overload"][corner]
        if isinstance(result, Exception):
            print(f"| {corner} | failed | | |")
            continue
        cells = [f"{result[0][figure]:.{decimals}f}" if figure in result[0] else "not printed"
                 for figure, decimals in (("t_recover_us", 2), ("vod_burst_pp_v", 2), ("vod_step_v", 3))]
        print(f"| {corner} | " + " | ".join(cells) + " |")

    print_skew(root, skew, skew_spec)
    if isinstance(skew, Exception):
        failures.append(f"{SKEW_ROW}: {skew}")

    skew_misses = [] if isinstance(skew, Exception) else skew[1]
    failures = print_misses(results, skipped, skew_misses, failures)
    return RUNS_FAILED if failures else 0


def schematic_cells(results):
    """Cells that signoff simulated from their schematic in any run that did not fail."""
    return sorted({cell.strip() for runs in results.values() for result in runs.values()
                   if not isinstance(result, Exception)
                   for cell in result[2].partition("Schematic of ")[2].split(",") if cell.strip()})


def print_misses(results, skipped, other_misses=(), other_failures=()):
    """Print the rows that the runs missed and the runs that failed, and return the failures."""
    print("\nRows missed at these corners, as signoff printed them (rows that the specification "
          f"sets at named corners only are left out: {', '.join(sorted(skipped))}):\n")
    missed, failures = [], list(other_failures)
    for bench, runs in results.items():
        for corner, result in runs.items():
            if isinstance(result, Exception):
                failures.append(f"{bench} at {corner}: {result}")
                continue
            missed += [line for line in result[1] if line.split(",")[0].removeprefix("row ") not in skipped]
    missed += other_misses
    for line in missed or ["none"]:
        print(f"- {line}")
    if failures:
        print("\nRuns that failed:\n")
        for failure in failures:
            print(f"- {failure}")
    return failures


if __name__ == "__main__":
    sys.exit(main())
