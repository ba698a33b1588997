"""Wiring capacitance that the assembly adds to each net between the leaves.

Each net's capacitance is the sum of every extracted capacitor on it, to ground and to other nets.
The assembly's figure is read from its extraction, and the leaves' share from their own
extractions through the schematic's port map, so the difference is the drawn joins alone.
"""
import argparse
import os
import re
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from okeba.spice import statements  # noqa: E402

LEAVES = ("okeba_core", "okeba_bias", "okeba_fbnet", "okeba_mfb")
LEVELS = (("circuit/okeba_iq.spice", "okeba_iq"), ("circuit/okeba_channel.spice", "okeba_channel"))
CAPACITOR = re.compile(r"^c\S*\s+(\S+)\s+(\S+)\s+(\S+)", re.IGNORECASE)
UNITS = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


class WiringError(Exception):
    pass


def value(text):
    match = re.fullmatch(r"([-+0-9.eE]+)([fpnum]?)", text.lower())
    if not match:
        raise WiringError(f"unreadable capacitance {text!r}")
    return float(match[1]) * UNITS.get(match[2], 1.0)


def net_capacitance(path):
    """Total extracted capacitance on each net of a netlist, in F, and its port names."""
    totals, ports = {}, None
    for line in statements(path):
        words = line.split()
        if words[0].lower() == ".subckt":
            ports = [word.lower() for word in words[2:]]
            continue
        match = CAPACITOR.match(line)
        if match:
            farads = value(match[3])
            for net in {match[1].lower(), match[2].lower()}:
                totals[net] = totals.get(net, 0.0) + farads
    if ports is None:
        raise WiringError(f"{path}: no .subckt line")
    if not totals:
        raise WiringError(f"{path}: no capacitor")
    return totals, ports


def instances(path, name):
    """(instance, cell, nets) of every subcircuit instance in one .subckt of a schematic."""
    found, inside, ports = [], False, None
    for line in statements(path):
        words = line.lower().split()
        if words[0] == ".subckt" and words[1] == name:
            inside, ports = True, words[2:]
        elif words[0] == ".ends" and inside:
            return ports, found
        elif inside and words[0].startswith("x"):
            nets = [word for word in words[1:] if "=" not in word]
            found.append((words[0], nets[-1], nets[:-1]))
    raise WiringError(f"{path}: no subcircuit {name}")


def leaf_terminals(root=ROOT):
    """Each net of the flat pair, named as the extraction names it, with the leaf ports on it."""
    pair_ports, pair = instances(os.path.join(root, LEVELS[0][0]), LEVELS[0][1])
    channel_ports, channel = instances(os.path.join(root, LEVELS[1][0]), LEVELS[1][1])
    terminals = {}
    for instance, cell, nets in pair:
        if cell in LEAVES:
            for port_index, net in enumerate(nets):
                terminals.setdefault(net, []).append((cell, port_index))
            continue
        if cell != LEVELS[1][1]:
            raise WiringError(f"{instance} is a {cell}, neither a leaf nor a channel")
        outer = dict(zip(channel_ports, nets))
        for inner_instance, inner_cell, inner_nets in channel:
            if inner_cell not in LEAVES:
                raise WiringError(f"{inner_instance} of the channel is a {inner_cell}, not a leaf")
            for port_index, net in enumerate(inner_nets):
                flat = outer.get(net, f"{instance}_{net}")
                terminals.setdefault(flat, []).append((inner_cell, port_index))
    return terminals


def join_table(assembly, leaves, root=ROOT):
    """(net, leaf ports, assembly fF, leaves fF, joins fF) for every net that joins two leaves."""
    totals, _ = net_capacitance(assembly)
    leaf_totals = {cell: net_capacitance(path) for cell, path in leaves.items()}
    lines = []
    for net, ports in sorted(leaf_terminals(root).items()):
        if len(ports) < 2 or net in ("vdd", "vss"):
            continue
        if net not in totals:
            raise WiringError(f"{assembly}: no capacitance on {net}")
        share = 0.0
        for cell, index in ports:
            cell_totals, cell_ports = leaf_totals[cell]
            share += cell_totals.get(cell_ports[index], 0.0)
        lines.append((net, len(ports), totals[net] * 1e15, share * 1e15, (totals[net] - share) * 1e15))
    if not lines:
        raise WiringError("no net joins two leaves")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--assembly", default="build/signoff/okeba_iq/netlists/okeba_iq.spice")
    parser.add_argument("--leaves", default="build/signoff/okeba/netlists",
                        help="folder of the leaves' extractions, each CELL.spice")
    parser.add_argument("--commit", default="build/signoff/okeba_iq/commit")
    args = parser.parse_args(argv)
    try:
        with open(args.commit) as handle:
            commit = handle.read().strip()
        leaves = {cell: os.path.join(args.leaves, f"{cell}.spice") for cell in LEAVES}
        lines = join_table(args.assembly, leaves)
    except (OSError, WiringError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print("# Wiring of the joins between the leaves\n")
    print(f"Generated by `make wiring` (design/wiring.py) from the extractions of `make signoff` at "
          f"commit {commit}: the assembly's from signoff/okeba_iq.toml and the leaves' from "
          "signoff/okeba.toml. Each figure is the sum of every extracted capacitor on the net, to "
          "ground and to other nets, and the joins are the assembly's figure less the leaves'.\n")
    print("| Net | Leaf ports | Assembly (fF) | Leaves (fF) | Joins (fF) |")
    print("|---|---|---|---|---|")
    for net, count, total, share, joins in lines:
        print(f"| {net} | {count} | {total:.1f} | {share:.1f} | {joins:.1f} |")
    return 0


if __name__ == "__main__":
    sys.exit(main())
