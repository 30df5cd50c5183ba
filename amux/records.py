# Records written by the model testbenches

import csv
from pathlib import Path
from typing import NamedTuple

import numpy as np

from amux.record import MeasureError

# Width of the step drawn at each event, well under the 1 ps precision of the model
EDGE = 1e-13


class Waveform(NamedTuple):
    time: np.ndarray
    hold: np.ndarray
    trk_req: np.ndarray


def read_table(path, columns):
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such record")
    lines = path.read_text().splitlines()
    if not lines:
        raise MeasureError(f"{path}: empty record")
    header = lines[0].split()
    if header != list(columns):
        raise MeasureError(f"{path}: header {' '.join(header)!r}, expected {' '.join(columns)!r}")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(columns):
            raise MeasureError(f"{path}:{number}: {len(fields)} fields, expected {len(columns)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise MeasureError(f"{path}:{number}: unparsed line {line[:60]!r}") from None
    if not rows:
        raise MeasureError(f"{path}: no rows after the header")
    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise MeasureError(f"{path}: non-finite value")
    return table


def read_events(path, vdd):
    """Hold and trk_req as steps, from the lines written at each change."""
    table = read_table(path, ("time_ns", "hold_v", "trk_req"))
    time = table[:, 0] * 1e-9
    if np.any(np.diff(time) < 0):
        raise MeasureError(f"{path}: event times go backwards")
    if not np.all(np.isin(table[:, 2], (0.0, 1.0))):
        raise MeasureError(f"{path}: trk_req is neither 0 nor 1")

    # Keep the last line of each instant, and draw a step just before it
    last = np.append(np.diff(time) > 0, True)
    time, hold, request = time[last], table[last, 1], table[last, 2] * vdd
    if time.size < 2:
        raise MeasureError(f"{path}: fewer than two instants")
    before = time[1:] - EDGE
    if np.any(before <= time[:-1]):
        raise MeasureError(f"{path}: events closer than {EDGE:g} s")
    steps = np.empty(2 * time.size - 1)
    steps[0::2] = time
    steps[1::2] = before
    return Waveform(steps, interleave(hold), interleave(request))


def interleave(values):
    # Each value holds until just before the next instant
    out = np.empty(2 * values.size - 1)
    out[0::2] = values
    out[1::2] = values[:-1]
    return out


def write_csv(path, columns, rows):
    with Path(path).open("w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(columns)
        for row in rows:
            writer.writerow([f"{value:.9g}" if isinstance(value, float) else value for value in row])
