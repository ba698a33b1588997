import os
import re
from dataclasses import dataclass, field

import numpy as np


class RawFileError(ValueError):
    """A raw file is missing, truncated or cannot be parsed."""


@dataclass
class Plot:
    title: str
    plotname: str
    flags: str
    names: list
    data: dict = field(repr=False)
    path: str = ""

    @property
    def complex(self):
        return "complex" in self.flags.split()

    @property
    def points(self):
        return len(self.data[self.names[0]]) if self.names else 0

    @property
    def scale(self):
        """First vector of the plot (time, frequency or sweep)."""
        return self.data[self.names[0]]

    def __contains__(self, name):
        return name.lower() in self.data

    def __getitem__(self, name):
        key = name.lower()
        if key not in self.data:
            raise RawFileError(
                f"{self.path}: plot '{self.plotname}' has no vector '{key}' "
                f"(has: {', '.join(self.names)})")
        return self.data[key]


# HEADER
def _read_line(blob, position):
    end = blob.find(b"\n", position)
    if end < 0:
        end = len(blob)
    return blob[position:end].decode("latin-1").rstrip("\r"), end + 1


def _header_int(fields, key, path):
    text = fields.get(key)
    if text is None:
        raise RawFileError(f"{path}: header has no '{key}' line")
    try:
        value = int(text.split()[0])
    except (ValueError, IndexError):
        raise RawFileError(f"{path}: bad '{key}' value '{text}'") from None
    if value < 0:
        raise RawFileError(f"{path}: negative '{key}'")
    return value


def _parse_header(blob, position, path):
    fields = {}
    variables = []
    in_variables = False
    while position < len(blob):
        line, position = _read_line(blob, position)
        stripped = line.strip()
        if stripped in ("Binary:", "Values:"):
            return fields, variables, stripped[:-1].lower(), position
        if in_variables and line[:1] in ("\t", " ") and stripped:
            # ngspice separates the fields with tabs, and a noise generator's name can hold spaces
            # (an r3_cmc resistor's "body 1/f noise").
            parts = [part.strip() for part in stripped.split("\t")] if "\t" in stripped else stripped.split()
            if len(parts) < 3 or not parts[0].isdigit() or not parts[1]:
                raise RawFileError(f"{path}: bad variable line '{stripped}'")
            if int(parts[0]) != len(variables):
                raise RawFileError(f"{path}: variable index {parts[0]} out of order")
            variables.append(parts[1].lower())
            continue
        if not stripped:
            continue
        key, colon, value = line.partition(":")
        if not colon:
            raise RawFileError(f"{path}: bad header line '{stripped[:60]}'")
        key = key.strip()
        in_variables = key == "Variables"
        fields[key] = value.strip()
    raise RawFileError(f"{path}: header ends without 'Binary:' or 'Values:'")


# DATA BLOCKS
def _binary_block(blob, position, count, width, is_complex, path):
    size = count * width * (16 if is_complex else 8)
    chunk = blob[position:position + size]
    if len(chunk) < size:
        raise RawFileError(
            f"{path}: truncated binary data ({len(chunk)} of {size} bytes)")
    values = np.frombuffer(chunk, dtype="<f8")
    if is_complex:
        values = values[0::2] + 1j * values[1::2]
    return values.reshape(count, width), position + size


_PLOT_START = re.compile(rb"^Title:", re.MULTILINE)


def _ascii_block(blob, position, count, width, is_complex, path):
    match = _PLOT_START.search(blob, position)
    end = match.start() if match else len(blob)
    # A file cut inside its last number still has every field, so the newline that ngspice ends
    # each value line with is required.
    if not blob[position:end].endswith(b"\n"):
        raise RawFileError(f"{path}: truncated ascii data (no newline after the last value)")
    text = blob[position:end].decode("latin-1")
    tokens = re.sub(r",\s+", ",", text).split()
    expected = count * (width + 1)
    if len(tokens) < expected:
        raise RawFileError(
            f"{path}: truncated ascii data ({len(tokens)} of {expected} fields)")
    if len(tokens) > expected:
        raise RawFileError(f"{path}: more ascii data than 'No. Points' says")
    dtype = complex if is_complex else float
    values = np.empty((count, width), dtype=dtype)
    for point in range(count):
        row = tokens[point * (width + 1):(point + 1) * (width + 1)]
        if row[0] != str(point):
            raise RawFileError(f"{path}: point index '{row[0]}' where {point} was expected")
        try:
            if is_complex:
                for column, token in enumerate(row[1:]):
                    real, _, imag = token.partition(",")
                    values[point, column] = complex(float(real), float(imag))
            else:
                values[point] = [float(token) for token in row[1:]]
        except ValueError:
            raise RawFileError(f"{path}: unparsable number at point {point}") from None
    return values, end


# FILE
def read(path, numbered=False):
    """Read every plot of an ngspice raw file (binary or ascii).

    A name that the header repeats is an error, or with numbered=True it is kept as NAME#2, NAME#3.
    """
    path = os.fspath(path)
    try:
        with open(path, "rb") as handle:
            blob = handle.read()
    except OSError as error:
        raise RawFileError(f"{path}: cannot read ({error.strerror})") from None
    if not blob.strip():
        raise RawFileError(f"{path}: empty file")

    plots = []
    position = 0
    while position < len(blob):
        if not blob[position:].strip():
            break
        if not blob.startswith(b"Title:", position):
            raise RawFileError(f"{path}: expected 'Title:' at byte {position}")
        fields, variables, kind, position = _parse_header(blob, position, path)
        width = _header_int(fields, "No. Variables", path)
        count = _header_int(fields, "No. Points", path)
        flags = fields.get("Flags", "").lower()
        if width == 0 or len(variables) != width:
            raise RawFileError(
                f"{path}: header lists {len(variables)} variables, 'No. Variables' is {width}")
        if len(set(variables)) != width:
            if not numbered:
                raise RawFileError(f"{path}: duplicate variable names")
            variables = _numbered(variables, path)
        is_complex = "complex" in flags.split()
        if not is_complex and "real" not in flags.split():
            raise RawFileError(f"{path}: unknown flags '{flags}'")

        block = _binary_block if kind == "binary" else _ascii_block
        values, position = block(blob, position, count, width, is_complex, path)
        if not np.all(np.isfinite(values)):
            raise RawFileError(f"{path}: non-finite values in '{fields.get('Plotname', '')}'")
        data = {name: values[:, column].copy() for column, name in enumerate(variables)}
        scale = data[variables[0]]
        if is_complex and not np.any(scale.imag):
            data[variables[0]] = scale.real.copy()
        plots.append(Plot(fields.get("Title", ""), fields.get("Plotname", ""),
                          flags, variables, data, path))

        if kind == "binary":
            while blob[position:position + 1] in (b"\n", b"\r"):
                position += 1
    return plots


def _numbered(names, path):
    count, renamed = {}, []
    for name in names:
        count[name] = count.get(name, 0) + 1
        renamed.append(name if count[name] == 1 else f"{name}#{count[name]}")
    if len(set(renamed)) != len(renamed):
        raise RawFileError(f"{path}: variable names collide when repeats are numbered")
    return renamed


def read_plot(path, plotname=None):
    """Read the only plot of a raw file, or the first whose name starts with plotname."""
    plots = read(path)
    if plotname is None:
        if len(plots) != 1:
            raise RawFileError(f"{path}: {len(plots)} plots where one was expected")
        return plots[0]
    for plot in plots:
        if plot.plotname.lower().startswith(plotname.lower()):
            return plot
    raise RawFileError(f"{path}: no plot named '{plotname}'")


def read_ac(path):
    """Read the only plot of a raw file and check that it is a complex AC sweep."""
    plot = read_plot(path)
    if not plot.complex:
        raise RawFileError(f"{path}: not a complex AC plot")
    return plot


def read_noise(path, numbered=False):
    """Read the one noise spectrum plot of a raw file written after setplot noise1."""
    plots = [plot for plot in read(path, numbered) if "onoise_spectrum" in plot]
    if len(plots) != 1:
        raise RawFileError(f"{path}: {len(plots)} noise spectrum plots where one was expected")
    return plots[0]
