# Model parameter file

import math
import re
from pathlib import Path

from amux.record import MeasureError

NAME = re.compile(r"[a-z][a-z0-9_]*")


def write_params(path, values, header):
    lines = []
    for line in header.splitlines():
        lines.append(f"# {line}".rstrip())

    # One name and value a line, with enough digits for a 4096-point record
    for name, value in values.items():
        if not NAME.fullmatch(name):
            raise MeasureError(f"parameter name {name!r} is not a lower-case identifier")
        number = float(value)
        if not math.isfinite(number):
            raise MeasureError(f"parameter {name} is not finite ({number})")
        lines.append(f"{name} {number:.12g}")
    Path(path).write_text("\n".join(lines) + "\n")


def read_params(path, required=()):
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such parameter file")
    values = {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        text = line.strip()
        if not text or text.startswith("#"):
            continue
        fields = text.split()
        if len(fields) != 2 or not NAME.fullmatch(fields[0]):
            raise MeasureError(f"{path}:{number}: unparsed line {line[:60]!r}")
        name, value = fields
        if name in values:
            raise MeasureError(f"{path}:{number}: {name} is given twice")
        try:
            values[name] = float(value)
        except ValueError:
            raise MeasureError(f"{path}:{number}: unparsed value {value!r} for {name}") from None
        if not math.isfinite(values[name]):
            raise MeasureError(f"{path}:{number}: {name} is not finite")
    absent = [name for name in required if name not in values]
    if absent:
        raise MeasureError(f"{path}: no line for {', '.join(absent)}")
    return values
