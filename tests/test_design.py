import math
import shutil
import sys

import pytest

from conftest import ROOT
from okeba.raw import RawFileError

sys.path.insert(0, str(ROOT / "design"))
import headroom  # noqa: E402
import noise_parts  # noqa: E402
import trade_study  # noqa: E402
from okeba import raw  # noqa: E402

BOLTZMANN = 1.380649e-23
KELVIN = 300.15


# NOISE PARTS
def test_noise_parts_of_a_divider(divider_run):
    # 1k over 3k: each resistor reaches the output through the other's share of the divider
    total, referred, power, flicker = noise_parts.split_parts(noise_parts.read_parts(divider_run / "parts.raw"))
    thermal = 4 * BOLTZMANN * KELVIN
    assert power["r1"] == pytest.approx(thermal * 1e3 * 0.75 ** 2, rel=1e-3)
    assert power["r2"] == pytest.approx(thermal * 3e3 * 0.25 ** 2, rel=1e-3)
    assert total == pytest.approx(math.sqrt(thermal * 750), rel=1e-3)
    assert referred == pytest.approx(4 / 3, rel=1e-6)
    assert set(power) == {"r1", "r2"} and not any(flicker.values())


@pytest.mark.parametrize("cut", [lambda text: text.rindex("e-"), lambda text: int(len(text) * 0.9),
                                 lambda text: int(len(text) * 0.6)],
                         ids=["inside the last number", "at 90 percent", "at 60 percent"])
def test_noise_parts_truncated_file_fails(divider_run, tmp_path, cut):
    text = (divider_run / "parts.raw").read_text()
    (tmp_path / "parts.raw").write_text(text[:cut(text)])
    with pytest.raises(RawFileError):
        noise_parts.read_parts(tmp_path / "parts.raw")


def test_noise_parts_missing_file_fails(tmp_path):
    with pytest.raises(RawFileError, match="cannot read"):
        noise_parts.read_parts(tmp_path / "parts.raw")


def test_noise_parts_must_add_up(divider_run, tmp_path):
    shutil.copy(divider_run / "parts.raw", tmp_path / "parts.raw")
    values = noise_parts.read_parts(tmp_path / "parts.raw")
    values["onoise_spectrum"] *= 1.1
    with pytest.raises(RuntimeError, match="add up"):
        noise_parts.split_parts(values)


def test_noise_parts_names_with_spaces_and_repeats(divider_run, tmp_path):
    # As PSP and r3_cmc write them: a repeated _flicker name, and a generator name with spaces.
    text = (divider_run / "parts.raw").read_text()
    text = (text.replace("\tonoise_r1_1overf\t", "\tonoise_r1_thermal\t")
            .replace("\tonoise_r2_1overf\t", "\tonoise_r2_body 1/f noise\t"))
    (tmp_path / "parts.raw").write_text(text)
    values = noise_parts.read_parts(tmp_path / "parts.raw")
    assert "onoise_r1_thermal#2" in values and "onoise_r2_body 1/f noise" in values
    total, referred, power, _ = noise_parts.split_parts(values)
    thermal = 4 * BOLTZMANN * KELVIN
    assert power["r1"] == pytest.approx(thermal * 1e3 * 0.75 ** 2, rel=1e-3)
    assert power["r2"] == pytest.approx(thermal * 3e3 * 0.25 ** 2, rel=1e-3)


# HEADROOM
# An NMOS and a PMOS as PSP reports them, the PMOS with negative Vds, Vdsat and Id.
OPERATING_POINT = {"v(outp)": 0.6, "v(outn)": 0.6,
                   "vsat0": 0.05, "vds0": 0.2, "vdss0": 0.15, "ids0": 14e-6,
                   "vsat1": -0.02, "vds1": -0.1, "vdss1": -0.12, "ids1": -18e-6}


def write_point_raw(path, values):
    """Write an operating point as an ascii raw file in the form that ngspice writes."""
    lines = ["Title: written by the tests", "Date: none", "Plotname: Operating Point", "Flags: real",
             f"No. Variables: {len(values)}", "No. Points: 1", "Variables:"]
    lines += [f"\t{index}\t{name}\t{'voltage' if name.startswith('v(') else 'unknown'}"
              for index, name in enumerate(values)]
    lines.append("Values:")
    lines += [f" 0\t{value}" if index == 0 else f"\t{value}" for index, value in enumerate(values.values())]
    path.write_text("\n".join(lines) + "\n")
    return path


def test_headroom_of_an_nmos_and_a_pmos(tmp_path):
    point = raw.read_plot(write_point_raw(tmp_path / "point.raw", OPERATING_POINT))
    nmos, pmos = (headroom.magnitudes(values) for values in
                  trade_study.point_values(point, 2, headroom.PARAMETERS))
    assert nmos == pytest.approx({"vsat": 0.05, "vds": 0.2, "vdss": 0.15, "ids": 14e-6})
    assert pmos == pytest.approx({"vsat": -0.02, "vds": 0.1, "vdss": 0.12, "ids": 18e-6})


def test_headroom_missing_figure_fails(tmp_path):
    values = {name: value for name, value in OPERATING_POINT.items() if name != "vdss1"}
    point = raw.read_plot(write_point_raw(tmp_path / "point.raw", values))
    with pytest.raises(RawFileError, match="vdss1"):
        trade_study.point_values(point, 2, headroom.PARAMETERS)


@pytest.mark.parametrize("garble", ["nan", "0.1x", ""], ids=["not a number", "bad text", "missing"])
def test_headroom_garbled_figure_fails(tmp_path, garble):
    with pytest.raises(RawFileError):
        raw.read_plot(write_point_raw(tmp_path / "point.raw", OPERATING_POINT | {"vds1": garble}))


def test_headroom_vsat_must_match_vds_less_vdsat():
    with pytest.raises(RuntimeError, match="does not match"):
        headroom.magnitudes({"vsat": 0.05, "vds": 0.2, "vdss": 0.12, "ids": 1e-6})


def test_headroom_writes_no_note_when_a_corner_fails(monkeypatch, capsys):
    def measure(root, corner, groups):
        if corner == "ss_hot":
            raise RuntimeError("ngspice failed")
        return {key: [dict.fromkeys(headroom.PARAMETERS, 0.1)] * len(instances) for key, instances in groups.items()}

    monkeypatch.setattr(headroom, "measure", measure)
    monkeypatch.setattr(sys, "argv", ["headroom.py", "tt", "ss_hot"])
    assert headroom.main() == 1
    captured = capsys.readouterr()
    assert captured.out == "" and "ss_hot: ngspice failed" in captured.err
