import math
import shutil
import sys

import pytest

from conftest import ROOT
from okeba.raw import RawFileError

sys.path.insert(0, str(ROOT / "design"))
import noise_parts  # noqa: E402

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
