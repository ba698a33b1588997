import re
import tomllib

import pytest

from conftest import ROOT
from okeba.spice import statements

# The model command links the corner's core netlist in as cells.spice and its other leaves as
# leaves.spice.
STAND_INS = {"cells.spice": ["circuit/okeba_core.spice"],
             "leaves.spice": ["circuit/okeba_bias.spice", "circuit/okeba_fbnet.spice", "circuit/okeba_mfb.spice"]}
# Below a drawn leaf the extraction flattens and renames every net. The leaf's own nets keep their
# names only when LVS matches, which a layout fault of that leaf breaks.
EXTRACTED = {cell["name"] for cell in tomllib.loads((ROOT / "signoff/okeba.toml").read_text()).get("cell", [])
             if cell.get("layout")}
DECKS = sorted(ROOT.glob("bench/*.sp")) + sorted(ROOT.glob("bench/model/*.sp"))
HINT = re.compile(r"v\(\s*([^)\s]+)\s*\)\s*=", re.IGNORECASE)


def _lines(path):
    """Statements of a deck with its .include files in place."""
    lines = []
    for line in statements(path):
        include = re.match(r"\.include\s+\"?([^\"\s]+)", line, re.IGNORECASE)
        if not include:
            lines.append(line)
            continue
        name = include.group(1)
        target = ROOT / name
        if target.is_file():
            lines += _lines(target)
        else:
            for stand_in in STAND_INS.get(name, []):
                lines += _lines(ROOT / stand_in)
    return lines


def _netlist(lines):
    """Nets and instances of the top level and of each subcircuit, in lower case."""
    cells = {"": {"nets": set(), "ports": set(), "instances": {}}}
    current = ""
    for line in lines:
        words = line.lower().split()
        if words[0].startswith("."):
            if words[0] == ".subckt":
                current = words[1]
                cells[current] = {"nets": set(words[2:]), "ports": set(words[2:]), "instances": {}}
            elif words[0] == ".ends":
                current = ""
            continue
        nodes = [word for word in words[1:] if "=" not in word and not word.startswith("{")]
        if words[0].startswith("x"):
            cells[current]["instances"][words[0]] = nodes[-1]
            nodes = nodes[:-1]
        cells[current]["nets"].update(nodes)
    return cells


def _hints(lines):
    return [name.lower() for line in lines if re.match(r"\.(nodeset|ic)\b", line, re.IGNORECASE)
            for name in HINT.findall(line)]


def _layout_fault_decks():
    """Decks of the benches whose rows a layout fault of a configuration in signoff/ must fail, each
    with the leaves whose drawing the fault changes."""
    benches, figures, faults = {}, {}, []
    for path in sorted(ROOT.glob("signoff/*.toml")):
        config = tomllib.loads(path.read_text())
        benches.update({bench["name"]: bench.get("deck") for bench in config.get("bench", [])})
        figures.update({spec["name"]: spec["figure"] for spec in config.get("spec", [])})
        faults += config.get("fault", [])
    decks = {}
    for fault in faults:
        patch = (ROOT / fault["patch"]).read_text()
        kind, _, row = fault["fails"].partition(":")
        leaves = set(re.findall(r"^\+\+\+ b/layout/(\w+)\.py$", patch, re.MULTILINE))
        deck = benches[figures[row].split(".")[0]] if kind == "spec" else None
        # a command bench has no deck of its own
        if leaves and deck:
            decks.setdefault(ROOT / deck, set()).update(leaves)
    return decks


LAYOUT_FAULT_DECKS = _layout_fault_decks()


def _resolve(cells, name, faulted=()):
    """Why a hinted net does not exist in both views, or None when it does."""
    *path, net = name.split(".")
    cell = ""
    for instance in path:
        if cell in EXTRACTED:
            return f"{name} reaches below {cell}, whose extracted nets have other names"
        if instance not in cells[cell]["instances"]:
            return f"{name}: no instance {instance}"
        cell = cells[cell]["instances"][instance]
        if cell not in cells:
            return f"{name}: no subcircuit {cell}"
    if net not in cells[cell]["nets"]:
        return f"{name}: no net {net} in {cell or 'the top level'}"
    if cell in faulted and net not in cells[cell]["ports"]:
        return f"{name} is inside {cell}, whose extracted nets have other names in a layout fault"
    return None


@pytest.mark.parametrize("deck", DECKS, ids=[deck.relative_to(ROOT).as_posix() for deck in DECKS])
def test_hints_name_existing_nets(deck):
    lines = _lines(deck)
    cells = _netlist(lines)
    faulted = LAYOUT_FAULT_DECKS.get(deck, set())
    problems = [problem for name in _hints(lines) if (problem := _resolve(cells, name, faulted))]
    assert not problems, "\n".join(problems)


def test_the_layout_faults_run_the_loop_and_ac_benches():
    assert LAYOUT_FAULT_DECKS == {ROOT / "bench/loop.sp": {"okeba_core"}, ROOT / "bench/ac.sp": {"okeba_fbnet"}}


def test_a_missing_net_is_found():
    cells = _netlist([".subckt okeba_core a b", "M1 a b c d nmos", ".ends",
                      ".subckt okeba a", "XC a a okeba_core", ".ends", "XDUT n okeba"])
    assert _resolve(cells, "xdut.xc.c") is None
    assert _resolve(cells, "xdut.xc.b", faulted={"okeba_core"}) is None
    assert _resolve(cells, "xdut.xc.c", faulted={"okeba_fbnet"}) is None
    assert "inside okeba_core" in _resolve(cells, "xdut.xc.c", faulted={"okeba_core"})
    assert "no net" in _resolve(cells, "xdut.xc.e")
    assert "no instance" in _resolve(cells, "xdut.xb.c")
    assert "below okeba_core" in _resolve(cells, "xdut.xc.xs1p.xp")


def test_a_hint_below_any_drawn_leaf_is_found():
    assert {"okeba_core", "okeba_bias", "okeba_fbnet", "okeba_mfb"} <= EXTRACTED
    cells = _netlist([".subckt okeba_fbnet a b", "XR a m b rppd", ".ends",
                      ".subckt okeba a b", "XF a b okeba_fbnet", ".ends", "XDUT n m okeba"])
    assert _resolve(cells, "xdut.xf.a") is None
    assert "below okeba_fbnet" in _resolve(cells, "xdut.xf.xr.m")
