import re

import numpy as np
import pytest

from okeba import raw
from okeba.measure import f3db
from okeba.raw import RawFileError

RC_CORNER = 1 / (2 * np.pi * 1e3 * 159.155e-12)


# READING
def test_binary_and_ascii_agree(rc_run):
    binary = raw.read(rc_run / "rc_bin.raw")
    ascii_plots = raw.read(rc_run / "rc_ascii.raw")
    assert len(binary) == 1 and len(ascii_plots) == 2

    ac = binary[0]
    assert ac.complex and ac.names == ["frequency", "v(in)", "v(out)"]
    assert ac.plotname == "AC Analysis"
    for name in ac.names:
        assert np.allclose(ac[name], ascii_plots[0][name], rtol=1e-12, atol=1e-18)

    tran = ascii_plots[1]
    assert not tran.complex and tran.names == ["time", "v(in)", "v(out)", "i(vin)"]
    tran_binary = raw.read_plot(rc_run / "rc_tran.raw")
    for name in tran.names:
        assert np.allclose(tran[name], tran_binary[name], rtol=1e-12, atol=1e-18)
    assert tran_binary.points == tran.points > 100


def test_rc_corner_from_ngspice(rc_run):
    plot = raw.read_plot(rc_run / "rc_bin.raw")
    corner = f3db(plot["frequency"], plot["v(out)"] / plot["v(in)"])
    assert corner == pytest.approx(RC_CORNER, rel=0.01)


def test_missing_vector_is_reported(rc_run):
    plot = raw.read_plot(rc_run / "rc_bin.raw")
    with pytest.raises(RawFileError, match="v\\(outp\\)"):
        plot["v(outp)"]


def test_single_plot_expected(rc_run):
    with pytest.raises(RawFileError, match="2 plots"):
        raw.read_plot(rc_run / "rc_ascii.raw")
    assert raw.read_plot(rc_run / "rc_ascii.raw", "transient").points > 100


# BROKEN FILES
@pytest.mark.parametrize("name, cut", [("rc_bin.raw", 100), ("rc_tran.raw", 1)])
def test_truncated_binary(rc_run, tmp_path, name, cut):
    blob = (rc_run / name).read_bytes()
    (tmp_path / name).write_bytes(blob[:-cut])
    with pytest.raises(RawFileError, match="truncated"):
        raw.read(tmp_path / name)


@pytest.mark.parametrize("keep", [0.6, 0.2])
def test_truncated_ascii(rc_run, tmp_path, keep):
    blob = (rc_run / "rc_ascii.raw").read_bytes()
    (tmp_path / "cut.raw").write_bytes(blob[:int(len(blob) * keep)])
    with pytest.raises(RawFileError, match="truncated"):
        raw.read(tmp_path / "cut.raw")


def test_ascii_cut_inside_the_last_number(rc_run, tmp_path):
    text = (rc_run / "rc_ascii.raw").read_text()
    exponent = text.rindex("e")
    (tmp_path / "cut.raw").write_text(text[:exponent])
    with pytest.raises(RawFileError, match="truncated"):
        raw.read(tmp_path / "cut.raw")


def test_ascii_missing_last_lines(rc_run, tmp_path):
    lines = (rc_run / "rc_ascii.raw").read_text().splitlines(keepends=True)
    (tmp_path / "cut.raw").write_text("".join(lines[:-3]))
    with pytest.raises(RawFileError, match="truncated"):
        raw.read(tmp_path / "cut.raw")


def test_missing_and_empty_file(tmp_path):
    with pytest.raises(RawFileError, match="cannot read"):
        raw.read(tmp_path / "none.raw")
    (tmp_path / "empty.raw").write_bytes(b"")
    with pytest.raises(RawFileError, match="empty"):
        raw.read(tmp_path / "empty.raw")
    assert issubclass(RawFileError, ValueError)


@pytest.mark.parametrize("old, new", [
    (b"No. Points:", b"No. Pints:"),
    (b"No. Variables: 3", b"No. Variables: 4"),
    (b"Flags: complex", b"Flags: cmplx"),
    (b"Title:", b"Tltle:"),
    (b"\t1\tv(in)", b"\t7\tv(in)"),
    (b"Binary:", b"Bianry:"),
])
def test_garbled_header(rc_run, tmp_path, old, new):
    blob = (rc_run / "rc_bin.raw").read_bytes()
    assert old in blob
    (tmp_path / "bad.raw").write_bytes(blob.replace(old, new, 1))
    with pytest.raises(RawFileError):
        raw.read(tmp_path / "bad.raw")


def test_unparsable_ascii_number(rc_run, tmp_path):
    text = (rc_run / "rc_ascii.raw").read_text()
    values = text.index("Values:")
    number = re.compile(r"\d\.\d+e[+-]\d\d").search(text, values + 40)
    broken = text[:number.start()] + number.group().replace("e", "x") + text[number.end():]
    (tmp_path / "bad.raw").write_text(broken)
    with pytest.raises(RawFileError, match="unparsable"):
        raw.read(tmp_path / "bad.raw")


def test_read_noise_needs_one_noise_plot(rc_run):
    with pytest.raises(raw.RawFileError, match="0 noise spectrum plots"):
        raw.read_noise(rc_run / "rc_bin.raw")


def test_names_with_spaces_and_repeats(divider_run, tmp_path):
    text = (divider_run / "parts.raw").read_text()
    text = (text.replace("\tonoise_r1_1overf\t", "\tonoise_r1_thermal\t")
            .replace("\tonoise_r2_1overf\t", "\tonoise_r2_body 1/f noise\t"))
    (tmp_path / "parts.raw").write_text(text)
    with pytest.raises(RawFileError, match="duplicate"):
        raw.read_noise(tmp_path / "parts.raw")
    plot = raw.read_noise(tmp_path / "parts.raw", numbered=True)
    assert plot.names[2:5] == ["onoise_r1", "onoise_r1_thermal", "onoise_r1_thermal#2"]
    assert plot["onoise_r2_body 1/f noise"][0] == 0
    assert plot["onoise_r1_thermal"][0] == 0 and plot["onoise_r1_thermal#2"][0] > 0
