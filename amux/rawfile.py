# ngspice raw file reader

from pathlib import Path
from typing import NamedTuple

import numpy as np

from amux.record import MeasureError

HEADER_KEYS = {"title", "date", "command", "plotname", "flags", "no. variables", "no. points", "option"}
KNOWN_FLAGS = {"real", "padded"}


class RawFileError(MeasureError):
    pass


class Plot(NamedTuple):
    name: str
    names: list
    vectors: dict


def read_raw(path):
    path = Path(path)
    if not path.is_file():
        raise RawFileError(f"{path}: no such raw file")
    data = path.read_bytes()
    if not data.strip():
        raise RawFileError(f"{path}: empty raw file")

    plots = []
    position = 0
    while position < len(data):
        plot, position = read_plot(data, position, path)
        plots.append(plot)
        position = skip_blank(data, position)

    transient = [plot for plot in plots if plot.name.lower().startswith("transient")]
    if not transient:
        found = ", ".join(repr(plot.name) for plot in plots)
        raise RawFileError(f"{path}: no transient analysis plot (found {found})")
    if len(transient) > 1:
        raise RawFileError(f"{path}: {len(transient)} transient plots, expected one")
    plot = transient[0]

    # Check the time scale
    if plot.names[0] != "time":
        raise RawFileError(f"{path}: first variable is {plot.names[0]!r}, not time")
    time = plot.vectors["time"]
    steps = np.diff(time)
    if np.any(steps <= 0):
        index = int(np.flatnonzero(steps <= 0)[0]) + 1
        raise RawFileError(f"{path}: time not strictly increasing at point {index}")
    return plot.vectors


def skip_blank(data, position):
    while position < len(data) and data[position : position + 1] in (b"\n", b"\r", b" ", b"\t"):
        position += 1
    return position


def next_line(data, position, path):
    if position >= len(data):
        raise RawFileError(f"{path}: header ends before Binary: or Values:")
    end = data.find(b"\n", position)
    if end < 0:
        end = len(data)
    line = data[position:end].decode("latin-1").rstrip("\r")
    return line, end + 1


def read_plot(data, position, path):
    header = {}
    names = []

    # Read header lines
    line, position = next_line(data, position, path)
    if not line.startswith("Title:"):
        raise RawFileError(f"{path}: expected Title:, found {line[:60]!r}")
    while True:
        key, colon, value = line.partition(":")
        key = key.strip().lower()
        if not colon:
            raise RawFileError(f"{path}: unparsed header line {line[:60]!r}")
        if key in ("binary", "values"):
            break
        if key == "variables":
            names, position = read_variables(data, position, path, header)
        elif key in HEADER_KEYS:
            header[key] = value.strip()
        else:
            raise RawFileError(f"{path}: unknown header line {line[:60]!r}")
        line, position = next_line(data, position, path)

    # Check plot shape
    for required in ("plotname", "flags", "no. variables", "no. points"):
        if required not in header:
            raise RawFileError(f"{path}: header has no {required!r} line")
    if not names:
        raise RawFileError(f"{path}: header has no Variables table")
    flags = set(header["flags"].lower().split())
    if "complex" in flags:
        raise RawFileError(f"{path}: complex data is not a transient record")
    if not flags or not flags <= KNOWN_FLAGS or "real" not in flags:
        raise RawFileError(f"{path}: unknown flags {header['flags']!r}")
    count = parse_count(header["no. points"], "No. Points", path)
    if count == 0:
        raise RawFileError(f"{path}: plot {header['plotname']!r} has no points")
    width = len(names)

    if key == "binary":
        size = width * count * 8
        if len(data) - position < size:
            raise RawFileError(
                f"{path}: truncated binary data, {len(data) - position} bytes for "
                f"{count} points of {width} variables ({size} bytes)"
            )
        table = np.frombuffer(data, dtype="<f8", count=width * count, offset=position)
        table = table.reshape(count, width)
        position += size
    else:
        table, position = read_values(data, position, path, count, width)

    # Reject non-finite values
    vectors = {}
    for column, name in enumerate(names):
        vector = np.array(table[:, column], dtype=float)
        if not np.all(np.isfinite(vector)):
            raise RawFileError(f"{path}: non-finite value in {name}")
        vectors[name] = vector

    return Plot(header["plotname"], names, vectors), position


def parse_count(text, label, path):
    try:
        count = int(text.strip())
    except ValueError:
        raise RawFileError(f"{path}: unparsed {label}: {text!r}") from None
    if count < 0:
        raise RawFileError(f"{path}: negative {label}: {count}")
    return count


def read_variables(data, position, path, header):
    if "no. variables" not in header:
        raise RawFileError(f"{path}: Variables table before No. Variables")
    width = parse_count(header["no. variables"], "No. Variables", path)
    if width == 0:
        raise RawFileError(f"{path}: no variables")
    names = []
    for index in range(width):
        line, position = next_line(data, position, path)
        fields = line.split()
        if len(fields) < 3 or fields[0] != str(index):
            raise RawFileError(f"{path}: unparsed variable line {line[:60]!r}")
        name = fields[1].lower()
        if name in names:
            raise RawFileError(f"{path}: variable {name!r} listed twice")
        names.append(name)
    return names, position


def read_values(data, position, path, count, width):
    table = np.empty((count, width))
    lines = data[position:].split(b"\n")
    cursor = 0

    def take():
        nonlocal cursor
        while cursor < len(lines) and not lines[cursor].strip():
            cursor += 1
        if cursor >= len(lines):
            raise RawFileError(f"{path}: truncated Values: data, expected {count} points")
        line = lines[cursor].decode("latin-1")
        cursor += 1
        return line

    # Parse index and value lines
    for point in range(count):
        for column in range(width):
            line = take()
            fields = line.split()
            if column == 0:
                if len(fields) != 2 or fields[0] != str(point):
                    raise RawFileError(f"{path}: unparsed line at point {point}: {line[:60]!r}")
                text = fields[1]
            else:
                if len(fields) != 1:
                    raise RawFileError(f"{path}: unparsed line at point {point}: {line[:60]!r}")
                text = fields[0]
            try:
                table[point, column] = float(text)
            except ValueError:
                raise RawFileError(f"{path}: unparsed value at point {point}: {line[:60]!r}") from None

    # Stop at the next plot
    consumed = sum(len(line) + 1 for line in lines[:cursor])
    position = min(position + consumed, len(data))
    position = skip_blank(data, position)
    if position < len(data) and not data.startswith(b"Title:", position):
        line, _ = next_line(data, position, path)
        raise RawFileError(f"{path}: unparsed line after {count} points: {line[:60]!r}")
    return table, position


def read_vectors(path, needed):
    data = read_raw(path)

    # Vectors made by let are written as voltages or currents
    for name in needed:
        for written in (f"v({name})", f"i({name})"):
            if name not in data and written in data:
                data[name] = data[written]
    absent = [name for name in needed if name not in data]
    if absent:
        raise RawFileError(f"{Path(path).name} lacks {', '.join(absent)}")
    return data
