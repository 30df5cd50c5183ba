# Supply current by block

import re
from typing import NamedTuple

import numpy as np

from amux.held import falling_edges, rising_edges
from amux.record import MeasureError, as_number, as_time, as_vector
from amux.stress import BLOCKS, CHANNEL, CARD, DUT, SEQUENCER, ListingError

SUPPLY = "vdd"
GROUND = "0"
TWO_TERMINAL = "crlvi"
BLOCK_NAMES = {SEQUENCER: "sequencer", **BLOCKS}


class Element(NamedTuple):
    name: str
    kind: str
    nodes: tuple


class SupplyResult(NamedTuple):
    total: float
    shares: dict
    start: float
    stop: float


def parse_elements(text):
    if not isinstance(text, str):
        raise ListingError(f"listing must be text, got {type(text).__name__}")
    elements = []
    seen = set()
    lines = text.splitlines()
    title = next((line.strip() for line in lines if line.strip()), None)

    for line_number, line in enumerate(lines, start=1):
        card = CARD.match(line)
        if card is None:
            continue
        body = card.group(2).strip()
        if not body or body == title or body[0] in ".*+":
            continue

        # Read the nodes of each element kind
        fields = body.split()
        name = fields[0].lower()
        kind = name[0]
        if kind == "m":
            count = 4
        elif kind in TWO_TERMINAL:
            count = 2
        else:
            raise ListingError(f"listing line {line_number}: element kind {kind!r} is not handled ({name})")
        nodes = tuple(field.lower() for field in fields[1 : 1 + count])
        if len(nodes) < count or any("=" in node for node in nodes):
            raise ListingError(f"listing line {line_number}: unparsed element card {body[:100]!r}")
        if name in seen:
            raise ListingError(f"listing line {line_number}: element {name} listed twice")
        seen.add(name)
        elements.append(Element(name, kind, nodes))

    if not elements:
        raise ListingError("listing holds no elements")
    return elements


def block_of(element):
    path = element.name.split(".")[1:-1] if element.kind == "m" else element.name.split(".")[1:]
    if not path or path[0] != DUT:
        return None
    for segment in path[1:]:
        if segment in BLOCK_NAMES:
            return BLOCK_NAMES[segment]
        if CHANNEL.match(segment):
            return "channels"
    raise MeasureError(f"{element.name} belongs to no known block of the multiplexer")


def vector(vectors, key, size):
    if key not in vectors:
        raise MeasureError(f"no vector {key}")
    wave = as_vector(vectors[key], key)
    if wave.size != size:
        raise MeasureError(f"{key}: {wave.size} points against {size} time points")
    return wave


def current_into_supply(element, vectors, voltage):
    size = voltage(SUPPLY).size

    # Capacitors and resistors: exact, positive into the first node
    if element.kind in "cr":
        current = vector(vectors, f"i(@{element.name}[i])", size)
        return current if element.nodes[0] == SUPPLY else -current

    # MOS: the saved channel current is a magnitude, so take its direction from the
    # two channel terminals. Gate, body and charge currents are left out; over whole
    # periods they average to almost nothing.
    drain, _, source, _ = element.nodes
    if (drain == SUPPLY) == (source == SUPPLY):
        return np.zeros(size)
    other = source if drain == SUPPLY else drain
    channel = vector(vectors, f"i(@{element.name}[id])", size)
    return channel * np.sign(voltage(SUPPLY) - voltage(other))


def supply_shares(elements, vectors, start, stop):
    if not isinstance(vectors, dict) or "time" not in vectors:
        raise MeasureError("vectors must be a dict with a time vector")
    time = as_time(vectors["time"])
    start = as_number(start, "start")
    stop = as_number(stop, "stop")
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 2:
        raise MeasureError(f"the window {start:.6g} to {stop:.6g} s holds fewer than two time points")

    def voltage(node):
        if node == GROUND:
            return np.zeros(time.size)
        return vector(vectors, f"v({node})", time.size)

    def average(wave):
        return float(np.trapezoid(wave[inside], time[inside]) / (time[inside][-1] - time[inside][0]))

    # The supply source delivers minus its branch current
    total = -average(vector(vectors, f"i({SUPPLY})", time.size))

    shares = {}
    for element in elements:
        if SUPPLY not in element.nodes:
            continue
        if element.kind == "v" and element.name == SUPPLY:
            continue
        block = block_of(element)
        if block is None:
            raise MeasureError(f"{element.name} outside the multiplexer draws on {SUPPLY}")
        if element.kind not in "mcr":
            raise MeasureError(f"{element.name}: no current is saved for this kind of element on {SUPPLY}")
        shares[block] = shares.get(block, 0.0) + average(current_into_supply(element, vectors, voltage))
    if not shares:
        raise MeasureError(f"no element of the multiplexer is on {SUPPLY}")
    return SupplyResult(total, shares, float(time[inside][0]), float(time[inside][-1]))


def rise_charge(vectors, key, pin, supply, start, stop):
    # Mean charge a pin takes on each rise, and the mean period of its rises
    # Integrate the signed current from the middle of the low level to the middle of the
    # high one. ngspice's trapezoidal step leaves the current of a source that drives a
    # capacitance alternating in sign from point to point, so clipping it to its positive
    # part counts that ringing as charge.
    time = as_time(vectors.get("time"))
    supply = as_number(supply, "supply")
    start = as_number(start, "start")
    stop = as_number(stop, "stop")
    current = vector(vectors, key, time.size)
    voltage = vector(vectors, pin, time.size)
    rises = rising_edges(time, voltage, supply / 2)
    falls = falling_edges(time, voltage, supply / 2)
    rises = rises[(rises >= start) & (rises <= stop)]
    falls = falls[(falls >= start) & (falls <= stop)]

    # Each rise between two falls inside the window
    charges = []
    for rise in rises:
        before = falls[falls < rise]
        after = falls[falls > rise]
        if before.size == 0 or after.size == 0:
            continue
        first = int(np.searchsorted(time, (before[-1] + rise) / 2))
        last = int(np.searchsorted(time, (rise + after[0]) / 2))
        charges.append(float(np.trapezoid(current[first : last + 1], time[first : last + 1])))
    if len(charges) < 2:
        raise MeasureError(f"{pin}: {len(charges)} whole rises from {start:.6g} to {stop:.6g} s, need two")
    charge = float(np.mean(charges))
    if charge <= 0:
        raise MeasureError(f"{key}: the pin takes {charge:.4g} C on a rise; is the current's sign swapped?")
    return charge, float(np.mean(np.diff(rises)))

