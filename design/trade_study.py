#!/usr/bin/env python3
import argparse
import fcntl
import os
import re
import subprocess
import sys
import tempfile
import time
import tomllib
from dataclasses import dataclass

from inverter_ratio import describe, run_ngspice, simulate
from noise_parts import CORNERS, ROOT, SPOT, bench_body, contributions, corner_header, leaves

sys.path.insert(0, ROOT)
from okeba import raw  # noqa: E402
from okeba.measure import inverting_gain, phase_margin, window_pp  # noqa: E402
from okeba.spice import statements  # noqa: E402

DEFAULT_CORNERS = ["tt", "ss_cold", "ss_hot", "ff_hot"]
OTA_ALLOWANCE = 18.5           # nV/rtHz at the OTA inputs
SIGNAL_OVER_NOISE_GAIN = 4 / 5
NOISE_AGREEMENT = 0.02         # own noise deck against the noise bench, relative
SETTLE_TIME = 20e-6
SETTLE_WINDOW = 1e-6
SETTLED_PP = 1e-3
OP_AGREEMENT = 3e-3            # operating point against the end of the transient, at the outputs
ROLES = {"in": "main", "corr": "correction"}     # by the stage1 port on the gate
ROLE_ORDER = ["main", "correction", "cascode", "source"]
MOS = re.compile(r"^sg13_(lv|hv)_(pmos|nmos)$")

# TABLE ROWS
# key (BENCH.FIGURE for a bench figure), label, unit, decimals
ROWS = [
    ("ota_noise", "OTA input noise at 100 kHz", "nV/rtHz", 1),
    ("noise.vn_in_nv", "Source-referred noise at 100 kHz", "nV/rtHz", 1),
    ("gbw", "OTA unity-gain frequency", "MHz", 1),
    ("loop.pm_dm_deg", "pm_dm", "deg", 1),
    ("loop.ugf_dm_mhz", "DM loop crossover", "MHz", 1),
    ("loop.pm_cm_deg", "pm_cm", "deg", 1),
    ("loop.ugf_cm_mhz", "CM loop crossover", "MHz", 1),
    ("dc.idd_ua", "Supply current idd", "uA", 1),
    ("headroom", "Vds - Vdsat", "mV", 0),
    ("gate", "Gate-source voltage", "mV", 0),
    ("icmr.icmr_low_mv", "Lowest input common mode", "mV", 0),
    ("icmr.icmr_high_mv", "Highest input common mode", "mV", 0),
    ("icmr.icmr_mv", "Input common-mode range", "mV", 0),
    ("startup.t_settle_us", "Start-up from zero", "us", 2),
    ("startup.t_settle_low_us", "Start-up from the low rail", "us", 2),
    ("startup.t_settle_high_us", "Start-up from the high rail", "us", 2),
]
BENCHES = ["dc", "ac", "noise", "loop", "icmr", "startup"]


@dataclass
class Missing:
    kind: str                  # "failed" or "not run"
    reason: str


@dataclass
class Device:
    path: tuple                # instance names from the top of the bench
    cell: str
    nets: list                 # flattened net names
    nodes: list                # node names as written in the enclosing subcircuit
    parents: tuple             # cells of the enclosing instances, outermost first

    @property
    def spice_name(self):
        return "n." + ".".join(self.path) + ".n" + self.cell

    @property
    def polarity(self):
        return "P" if self.cell.endswith("pmos") else "N"


# NETLIST
def netlist(root, bench):
    """Subcircuits of the leaves and the bench's includes, and the instances of the bench's own top level."""
    subckts, top = {}, []

    def collect(lines, instances):
        current = None
        for line in lines:
            words = [word for word in line.lower().split() if "=" not in word and word != "params:"]
            if words[0] == ".include":
                collect(statements(os.path.join(root, words[1].strip("\"'"))), instances)
            elif words[0] == ".subckt":
                current = (words[1], words[2:], [])
            elif words[0] == ".ends":
                subckts[current[0]] = (current[1], current[2])
                current = None
            elif words[0].startswith("x"):
                (current[2] if current else instances).append((words[0], words[1:-1], words[-1]))

    for path in leaves(root):
        collect(statements(path), [])
    collect(statements(os.path.join(root, "bench", f"{bench}.sp"), title=True), top)
    return subckts, top


def flatten(subckts, instances, path=(), ports=None, parents=()):
    ports = ports or {}
    for name, nodes, cell in instances:
        nets = [ports[node] if node in ports else node if node == "0" or not path
                else ".".join(path) + "." + node for node in nodes]
        if cell in subckts:
            formal, children = subckts[cell]
            if len(formal) != len(nodes):
                raise RuntimeError(f"{'.'.join(path + (name,))} has {len(nodes)} nodes for the "
                                   f"{len(formal)} ports of {cell}")
            yield from flatten(subckts, children, path + (name,), dict(zip(formal, nets)), parents + (cell,))
        else:
            yield Device(path + (name,), cell, nets, nodes, parents)


def core_path(devices):
    paths = {device.path[:device.parents.index("okeba_core") + 1] for device in devices
             if "okeba_core" in device.parents}
    if len(paths) != 1:
        raise RuntimeError(f"expected one okeba_core in the noise bench, found {len(paths)}")
    return ".".join(paths.pop())


def stacked(devices):
    """Label and device of every MOS of stage1 and of every MOS elsewhere that shares a channel net with one."""
    mos = [device for device in devices if MOS.match(device.cell)]
    stage1 = [device for device in mos if "okeba_stage1" in device.parents]
    if not stage1:
        raise RuntimeError("no MOS instance of okeba_stage1 in the bench")

    # Every bulk sits on its rail, so the bulk nets name the rails.
    rails = {device.nets[3] for device in stage1}
    channel = {net for device in stage1 for net in (device.nets[0], device.nets[2])} - rails

    # Apart from the main and correction devices, one with its source on a rail is a current
    # source and any other is a cascode.
    found = []
    for device in stage1:
        level = device.parents.index("okeba_stage1") + 1
        role = ROLES.get(device.nodes[1]) if level == len(device.parents) else None
        role = role or ("source" if device.nets[2] in rails else "cascode")
        found.append((role, device.polarity, device.path[level].upper(), device))
    for device in mos:
        if device not in stage1 and {device.nets[0], device.nets[2]} & channel:
            found.append(("source", device.polarity, ".".join(device.path[1:]).upper(), device))
    return found


# SIGN-OFF BENCHES
def signoff_sim(root, bench, corner, config=None, schematic=True, out=None):
    """Figures that signoff sim prints for one bench and corner, its run folder, its missed rows
    and the line that says what was simulated."""
    config = config or os.path.join(root, "signoff", "okeba.toml")
    command = ["signoff", "sim", config, bench, "--corner", corner, "--samples", "0"]
    command += ["--schematic"] if schematic else []
    command += ["--out", out] if out else []
    result = subprocess.run(command, cwd=root, capture_output=True, text=True)
    prefix = f"{bench} {corner}: "
    lines = [line[len(prefix):] for line in result.stdout.splitlines() if line.startswith(prefix)]
    runs = re.search(r"runs in (\S+)\s*$", result.stdout, re.M)
    if len(lines) != 1 or runs is None:
        output = (result.stdout + result.stderr).strip()
        raise RuntimeError(f"signoff sim {bench} exited with {result.returncode}: {output[-600:]}")
    figures = {}
    for item in lines[0].split(", "):
        match = re.fullmatch(r"(\w+)=(\S+)", item)
        if match is None:
            raise RuntimeError(f"signoff sim {bench}: {lines[0]}")
        try:
            figures[match[1]] = float(match[2])
        except ValueError:
            raise RuntimeError(f"signoff sim {bench}: cannot read {item}") from None
    misses = [line for line in result.stdout.splitlines()
              if line.startswith("row ") and ", met " not in line]
    view = runs.string[runs.string.rfind("\n", 0, runs.start()) + 1:runs.start()].strip(" ;")
    return figures, os.path.join(root, runs[1], bench, corner), misses, view


def ota_unity_gain(folder):
    plot = raw.read_plot(os.path.join(folder, "ac.raw"))
    freq = plot["frequency"]
    gain = (plot["v(outp)"] - plot["v(outn)"]) / (plot["v(sump)"] - plot["v(sumn)"])
    inverting_gain(freq, gain)
    # phase_margin takes a gain that is positive at low frequency, so the inverting gain is negated
    # and only its first 0 dB crossing is used.
    crossings, _ = phase_margin(freq, -gain)
    return crossings[0][0] / 1e6


# OWN DECKS
def ota_noise(root, corner, core):
    """Noise of the core devices at the OTA inputs and the whole noise at the source, both in V/rtHz."""
    total, referred, power, _ = contributions(corner, root)
    inside = [value for device, value in power.items() if device.split(".", 1)[-1].startswith(core + ".")]
    if not inside:
        raise RuntimeError(f"no noise source inside {core}")
    return sum(inside) ** 0.5 * referred * SIGNAL_OVER_NOISE_GAIN, total * referred


def settled_point(root, corner, devices, parameters, bench="noise"):
    """Operating-point parameters of each device, at the point that a settled transient of the
    bench's circuit leads to."""
    header = corner_header(corner, "settled operating point", root) + ".option method=gear reltol=1e-4\n"
    body = bench_body(bench, root)
    with tempfile.TemporaryDirectory() as folder:
        run_ngspice(header + body + ".control\nset num_threads=1\n"
                    f"tran 5n {SETTLE_TIME:g} {SETTLE_TIME - SETTLE_WINDOW:g}\n"
                    "write settle.raw\n.endc\n.end\n", folder)
        plot = raw.read_plot(os.path.join(folder, "settle.raw"))
    time_axis = plot["time"]
    end = {}
    for output in ("v(outp)", "v(outn)"):
        swing = window_pp(time_axis, plot[output], time_axis[0], time_axis[-1])
        if swing > SETTLED_PP:
            raise RuntimeError(f"{output} still moves {swing * 1e3:.2f} mV at {SETTLE_TIME * 1e6:g} us")
        end[output] = plot[output][-1]

    # The last point seeds every circuit node, so the operating point starts on the settled state
    # and cannot fall back to a latch. Internal model nodes (with #) take no nodeset.
    nodesets = "".join(f".nodeset {name}={plot[name][-1]:.9g}\n" for name in plot.names
                       if name.startswith("v(") and "#" not in name)
    # Device parameters reach the raw file as vectors of the operating-point plot.
    probes = "".join(f"let {name}{index} = @{device.spice_name}[{name}]\n"
                     for index, device in enumerate(devices) for name in parameters)
    vectors = ["v(outp)", "v(outn)"] + [f"{name}{index}" for index in range(len(devices)) for name in parameters]
    point = simulate(header + body + nodesets + ".control\nset num_threads=1\nset filetype=binary\nop\n"
                     + probes + f"write point.raw {' '.join(vectors)}\n.endc\n.end\n", "point.raw", timeout=None)
    if point.points != 1:
        raise RuntimeError(f"{point.plotname} of {point.points} points where an operating point was expected")
    for name, value in end.items():
        if abs(point[name][0] - value) > OP_AGREEMENT:
            raise RuntimeError(f"{name} is {point[name][0]:.4f} V at the operating point and "
                               f"{value:.4f} V at the end of the transient")
    return point_values(point, len(devices), parameters)


def point_values(point, count, parameters):
    """Value of each parameter of each device from an operating-point plot."""
    return [{name: float(point[f"{name}{index}"][0].real) for name in parameters} for index in range(count)]


def headroom(root, corner, devices):
    """Vds - Vdsat and the magnitude of Vgs of each device at the settled operating point."""
    return [(device["vsat"], abs(device["vgs"])) for device in settled_point(root, corner, devices, ("vsat", "vgs"))]


# ONE CORNER
def study(root, corner, benches, devices, core, log):
    cells = {}

    def step(name, action):
        start = time.monotonic()
        try:
            return action()
        except Exception as error:
            return Missing("failed", f"{name}: {error}")
        finally:
            log(f"{corner}: {name} {time.monotonic() - start:.0f} s")

    runs = {}
    for bench in BENCHES:
        if bench not in benches:
            runs[bench] = Missing("not run", f"the tree has no {bench} bench")
        else:
            runs[bench] = step(bench, lambda: signoff_sim(root, bench, corner))

    for key, *_ in ROWS:
        if "." not in key:
            continue
        bench, figure = key.split(".")
        run = runs[bench]
        if isinstance(run, Missing):
            cells[key] = run
        elif figure not in run[0]:
            cells[key] = Missing("failed", f"the {bench} bench printed no {figure}")
        else:
            cells[key] = run[0][figure]

    run = runs["ac"]
    cells["gbw"] = run if isinstance(run, Missing) else step("unity gain", lambda: ota_unity_gain(run[1]))

    noise = step("noise parts", lambda: ota_noise(root, corner, core))
    if isinstance(noise, Missing):
        cells["ota_noise"] = noise
    else:
        cells["ota_noise"] = noise[0] * 1e9
        bench_noise = cells["noise.vn_in_nv"]
        if not isinstance(bench_noise, Missing) and abs(noise[1] * 1e9 / bench_noise - 1) > NOISE_AGREEMENT:
            cells["ota_noise"] = Missing("failed", f"own noise deck gives {noise[1] * 1e9:.2f} nV/rtHz, "
                                         f"the noise bench {bench_noise:.2f}")

    margins = step("operating point", lambda: headroom(root, corner, [entry[3] for entry in devices]))
    for index, (role, polarity, name, _) in enumerate(devices):
        key, gate = ("headroom", role, polarity, name), ("gate", role, polarity, name)
        if isinstance(margins, Missing):
            cells[key] = cells[gate] = margins
        else:
            margin, vgs = (value * 1e3 for value in margins[index])
            cells[key] = min(cells.get(key, margin), margin)
            cells[gate] = max(cells.get(gate, vgs), vgs)
    return cells


# TABLE
def limit_text(specs, figure):
    for spec in specs:
        if spec.get("figure") == figure and not spec.get("stretch") and "samples" not in spec:
            if "min" in spec and "max" in spec:
                text = f"{spec['min']:g} to {spec['max']:g}"
            elif "min" in spec:
                text = f"at least {spec['min']:g}"
            else:
                text = f"at most {spec['max']:g}"
            return text + (f" at {', '.join(spec['corners'])}" if "corners" in spec else "")
    return ""


def load_config(root, config=None):
    """Bench names and spec rows of the tree's configuration and the files it includes."""
    benches, specs = set(), []
    pending = [config or os.path.join(root, "signoff", "okeba.toml")]
    while pending:
        with open(pending.pop(), "rb") as handle:
            config = tomllib.load(handle)
        includes = config.get("include", [])
        pending += [os.path.join(root, path) for path in ([includes] if isinstance(includes, str) else includes)]
        benches |= {bench["name"] for bench in config.get("bench", [])}
        specs += config.get("spec", [])
    return benches, specs


def format_cell(value, decimals):
    return value.kind if isinstance(value, Missing) else f"{value:.{decimals}f}"


def main():
    parser = argparse.ArgumentParser(description="Print the trade-study table of one tree as Markdown.")
    parser.add_argument("corners", nargs="*", metavar="CORNER",
                        help=f"one of {', '.join(CORNERS)} (default: {' '.join(DEFAULT_CORNERS)})")
    parser.add_argument("--tree", default=ROOT, help="project tree to study (default: this repository)")
    args = parser.parse_args()
    corners = args.corners or DEFAULT_CORNERS
    unknown = [corner for corner in corners if corner not in CORNERS]
    if unknown:
        parser.error(f"unknown corner {', '.join(unknown)}")
    root = os.path.abspath(args.tree)

    def log(text):
        print(f"trade_study: {text}", file=sys.stderr, flush=True)

    # The sign-off run folders are per tree and bench, so two studies of one tree must not overlap.
    os.makedirs(os.path.join(root, "build"), exist_ok=True)
    lock = open(os.path.join(root, "build", "trade_study.lock"), "w")
    try:
        fcntl.flock(lock, fcntl.LOCK_EX | fcntl.LOCK_NB)
    except BlockingIOError:
        log(f"another trade study is running on {root}")
        return 2

    benches, specs = load_config(root)
    devices = list(flatten(*netlist(root, "noise")))
    core = core_path(devices)
    found = stacked(devices)
    results = {corner: study(root, corner, benches, found, core, log) for corner in corners}

    rows = []
    for key, label, unit, decimals in ROWS:
        if key in ("headroom", "gate"):
            entries = sorted({(key, role, polarity, name) for role, polarity, name, _ in found
                              if key == "headroom" or role == "main"},
                             key=lambda entry: (ROLE_ORDER.index(entry[1]), entry[2] == "N", entry[3]))
            rows += [(entry, f"{label} of {entry[1]} {entry[2]} ({entry[3]})", unit, "", decimals)
                     for entry in entries]
        elif key == "ota_noise":
            rows.append((key, label, unit, f"allowance {OTA_ALLOWANCE:g}", decimals))
        else:
            rows.append((key, label, unit, limit_text(specs, key), decimals))

    print("<!-- Generated by design/trade_study.py (make trade). Do not edit. -->\n")
    print("# Stage1 trade-study figures\n")
    print(f"Schematic figures of {describe(root)}, from the sign-off benches run one corner "
          "at a time with `signoff sim` and from the script's own decks.\n")
    print("| Figure | Unit | Limit | " + " | ".join(corners) + " |")
    print("|---|---|---|" + "---|" * len(corners))
    for key, label, unit, limit, decimals in rows:
        cells = " | ".join(format_cell(results[corner][key], decimals) for corner in corners)
        print(f"| {label} | {unit} | {limit} | {cells} |")

    print(f"\nThe OTA noise is the noise power of every device inside okeba_core ({core}) at "
          f"{SPOT / 1e3:g} kHz, referred to the source and multiplied by 4/5 (signal gain over noise "
          "gain). The unity-gain frequency is the first 0 dB crossing of vod/(v(sump) - v(sumn)) in "
          "the ac bench. Vds - Vdsat is the vsat of the PSP model at an operating point seeded from "
          f"the end of a {SETTLE_TIME * 1e6:g} us transient, the smaller of the two halves for a stage1 "
          "device, and the gate-source voltage (magnitude) of a main device is the larger of the two halves at that point.")

    # one line for each reason, since a failed bench empties several rows at several corners
    reasons = {}
    for corner in corners:
        for key, label, *_ in rows:
            cell = results[corner][key]
            if isinstance(cell, Missing):
                reason = reasons.setdefault((cell.kind, " ".join(cell.reason.split())), ({}, {}))
                reason[0][label] = None
                reason[1][corner] = None
    if reasons:
        print("\nFigures that could not be measured:\n")
        for (kind, reason), (labels, where) in reasons.items():
            print(f"- {', '.join(labels)}, {kind} at {', '.join(where)}: {reason}")
    return 1 if reasons else 0


if __name__ == "__main__":
    sys.exit(main())
