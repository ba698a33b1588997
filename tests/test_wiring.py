import importlib.util

import pytest

from conftest import ROOT

spec = importlib.util.spec_from_file_location("wiring", ROOT / "design" / "wiring.py")
wiring = importlib.util.module_from_spec(spec)
spec.loader.exec_module(wiring)

LEVELS = {
    "circuit/okeba_iq.spice": """* pair
.subckt okeba_iq vdd vss ibias ip in qp qn oip oin oqp oqn
XBIAS vdd vss ibias vbp vbn vcp vcn okeba_bias
XI vdd vss vbp vbn vcp vcn ip in oip oin okeba_channel
XQ vdd vss vbp vbn vcp vcn qp qn oqp oqn okeba_channel
.ends okeba_iq
""",
    "circuit/okeba_channel.spice": """* channel
.subckt okeba_channel vdd vss vbp vbn vcp vcn inp inn outp outn
XA vdd vss sump sumn vbp vbn vcp vcn midn midp midn midp okeba_core
XF inp inn sump sumn midp midn vss okeba_fbnet
XB vdd vss bsump bsumn vbp vbn vcp vcn outn outp outn outp okeba_core
XM midp midn bsump bsumn outp outn vss okeba_mfb
.ends okeba_channel
""",
}


def write_tree(root, levels=LEVELS):
    for path, text in levels.items():
        (root / path).parent.mkdir(parents=True, exist_ok=True)
        (root / path).write_text(text)


def leaf(path, ports, capacitors):
    lines = [f".subckt {path.stem} {' '.join(ports)}"]
    lines += [f"C{index} {a} {b} {value}" for index, (a, b, value) in enumerate(capacitors)]
    path.write_text("* leaf\n" + "\n".join(lines + [f".ends {path.stem}", ""]))


CORE_PORTS = ["vdd", "vss", "sump", "sumn", "vbp", "vbn", "vcp", "vcn", "outp", "outn", "senp", "senn"]


def leaves(folder):
    folder.mkdir()
    leaf(folder / "okeba_core.spice", CORE_PORTS, [("outn", "vss", "10f"), ("senn", "vss", "2f"), ("vbp", "x", "1f")])
    leaf(folder / "okeba_fbnet.spice", ["inp", "inn", "sump", "sumn", "fbp", "fbn", "vss"], [("fbp", "vss", "5f")])
    leaf(folder / "okeba_mfb.spice", ["inp", "inn", "sump", "sumn", "outp", "outn", "vss"], [("inp", "vss", "7f")])
    leaf(folder / "okeba_bias.spice", ["vdd", "vss", "ibias", "vbp", "vbn", "vcp", "vcn"], [("vbp", "vss", "3f")])
    return {cell: folder / f"{cell}.spice" for cell in wiring.LEAVES}


def test_joins_are_the_assembly_less_the_leaves(tmp_path):
    write_tree(tmp_path)
    cells = leaves(tmp_path / "leaves")
    assembly = tmp_path / "okeba_iq.spice"
    # xi_midp: core A's outn and senn, the network's fbp and the biquad's inp, 24 fF in the leaves,
    # and 6 fF of coupling that names it second
    others = [(net, "vss", "1f") for net, ports in wiring.leaf_terminals(tmp_path).items()
              if len(ports) > 1 and net not in ("xi_midp", "xi_midn", "vbp", "vdd", "vss")]
    leaf(assembly, ["vdd", "vss"], [("xi_midp", "vss", "30f"), ("xi_midn", "xi_midp", "6f"),
                                    ("vbp", "vss", "20f"), ("xi_midn", "vss", "1f")] + others)
    table = {line[0]: line[1:] for line in wiring.join_table(assembly, cells, root=tmp_path)}
    ports, total, share, joins = table["xi_midp"]
    assert ports == 4
    assert total == pytest.approx(36.0)
    assert share == pytest.approx(24.0)
    assert joins == pytest.approx(12.0)
    # vbp: the bias and four cores, 3 + 4 x 1 fF in the leaves
    assert table["vbp"][1:] == pytest.approx((20.0, 7.0, 13.0))
    assert "vdd" not in table and "xi_sump" in table


def test_a_net_the_assembly_lacks_fails(tmp_path):
    write_tree(tmp_path)
    cells = leaves(tmp_path / "leaves")
    assembly = tmp_path / "okeba_iq.spice"
    leaf(assembly, ["vdd", "vss"], [("vbp", "vss", "20f")])
    with pytest.raises(wiring.WiringError, match="no capacitance on"):
        wiring.join_table(assembly, cells, root=tmp_path)


def test_an_unreadable_value_fails(tmp_path):
    path = tmp_path / "okeba_core.spice"
    leaf(path, CORE_PORTS, [("outn", "vss", "ten")])
    with pytest.raises(wiring.WiringError, match="unreadable"):
        wiring.net_capacitance(path)


def test_a_channel_cell_that_is_no_leaf_fails(tmp_path):
    write_tree(tmp_path, {**LEVELS, "circuit/okeba_channel.spice": LEVELS["circuit/okeba_channel.spice"].replace(
        "okeba_mfb\n", "okeba_other\n")})
    with pytest.raises(wiring.WiringError, match="not a leaf"):
        wiring.leaf_terminals(tmp_path)


def test_the_tree_maps_every_leaf_port():
    terminals = wiring.leaf_terminals()
    assert sorted(terminals["xi_midp"]) == [("okeba_core", 9), ("okeba_core", 11), ("okeba_fbnet", 4), ("okeba_mfb", 0)]
    assert len(terminals["vbp"]) == 5
