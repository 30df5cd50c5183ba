# Block characterisation decks and their measurements

import re
from pathlib import Path
from typing import NamedTuple

import numpy as np

from amux.held import falling_edges, held_samples, rising_edges, sample_at
from amux.record import MeasureError, printed_figures

PERIOD = 100e-9
TRACK = 40e-9
FIRST_REQUEST = 50e-9
WARMUP = 2
SOURCE_OHMS = 100.0
# Read the switch just ahead of the sampling edge, as the driver bench does
READ_AHEAD = 0.2e-9

# Clock generator edges, named by the pin and the trk_req edge they follow
EDGES = (
    ("rst_fall", "rst", "fall", "rise"),
    ("precharge", "pre_b", "fall", "rise"),
    ("trkb_fall", "trkb0", "fall", "rise"),
    ("track", "trk0", "rise", "rise"),
    ("sample", "pre_b", "rise", "fall"),
    ("open", "trk0", "fall", "fall"),
    ("trkb_rise", "trkb0", "rise", "fall"),
    ("reset", "rst", "rise", "fall"),
)
EDGE_SPREAD = 0.5e-9


class Timing(NamedTuple):
    delays: dict
    periods: int


class Static(NamedTuple):
    levels: np.ndarray
    held: np.ndarray
    repeat_error: float


class Switch(NamedTuple):
    supply: float
    levels: np.ndarray
    inputs: np.ndarray
    ron: np.ndarray
    esd: np.ndarray
    boost: np.ndarray
    gate: np.ndarray
    plate: np.ndarray


def project_netlist(root, name, seen=None):
    seen = set() if seen is None else seen
    path = Path(root) / name
    if not path.is_file():
        raise MeasureError(f"{path}: netlist not found")
    if name in seen:
        return ""
    seen.add(name)

    # Inline the project's own includes, so the deck runs from any folder
    lines = []
    for line in path.read_text().splitlines():
        fields = line.split()
        if fields and fields[0].lower() == ".include" and not fields[1].startswith("/"):
            lines.append(project_netlist(root, fields[1].strip("'\""), seen))
        else:
            lines.append(line)
    return "\n".join(lines) + "\n"


def prologue(title, header, netlist):
    return f"{title}\n\n.include {header}\n.include {netlist}\n"


def pwl(points):
    return "pwl(" + " ".join(f"{time * 1e9:.4f}n {value:.6f}" for time, value in points) + ")"


def staircase(levels, change_after, offset=0.0):
    """Level k from the hold phase before period WARMUP + k, which tracks it; the first level from the start."""
    points = [(0.0, levels[0] + offset)]
    for index in range(1, len(levels)):
        start = FIRST_REQUEST + (WARMUP + index - 1) * PERIOD + change_after
        points.append((start, levels[index - 1] + offset))
        points.append((start + 0.2e-9, levels[index] + offset))
    return pwl(points)


def held_staircase(levels, repeat):
    sequence = [levels[0]] * WARMUP + [level for level in levels for _ in range(repeat)]
    points = [(0.0, sequence[0])]
    for index in range(1, len(sequence)):
        if sequence[index] != sequence[index - 1]:
            # Change 15 ns into the hold phase, after the sample is taken
            start = FIRST_REQUEST + (index - 1) * PERIOD + TRACK + 15e-9
            points.append((start, sequence[index - 1]))
            points.append((start + 0.2e-9, sequence[index]))
    return pwl(points), len(sequence)


# Static transfer and clock edges of amux_core
def core_deck(root, header, netlist, levels, repeat):
    source, periods = held_staircase(levels, repeat)
    stop = FIRST_REQUEST + (periods + 1) * PERIOD
    return prologue("amux_core static transfer and clock edges", header, netlist) + f"""
{project_netlist(root, "netlists/amux_core.spice")}
{project_netlist(root, "netlists/cmp_load.spice")}

* supply
vdd vdd 0 {{vdd}}

* staircase on pad0, the other pads at mid-scale, as in the sfdr bench
vs0 s0 0 {source}
vs1 s1 0 0.9
rs0 s0 pad0 {SOURCE_OHMS:g}
rs1 s1 pad1 {SOURCE_OHMS:g}
rs2 s1 pad2 {SOURCE_OHMS:g}
rs3 s1 pad3 {SOURCE_OHMS:g}
cp0 pad0 0 1p
cp1 pad1 0 1p
cp2 pad2 0 1p
cp3 pad3 0 1p

* track request at 10 MS/s and channel 0 selected, through kit inverters
vreq req_s 0 pulse(0 {{vdd}} 50n 0.2n 0.2n 39.8n 100n)
vsel sel_s 0 {{vdd}}
vdes des_s 0 0
xireq1 req_s 0 0 vdd vdd req_b sky130_fd_sc_hd__inv_1
xireq2 req_b 0 0 vdd vdd trk_req sky130_fd_sc_hd__inv_4
xisel1 sel_s 0 0 vdd vdd sel_b sky130_fd_sc_hd__inv_1
xisel2 sel_b 0 0 vdd vdd sel0 sky130_fd_sc_hd__inv_2
xides1 des_s 0 0 vdd vdd des_b sky130_fd_sc_hd__inv_1
xides2 des_b 0 0 vdd vdd deselect sky130_fd_sc_hd__inv_2

* multiplexer and comparator load
xdut pad0 pad1 pad2 pad3 hold trk_req vdd sel0 deselect deselect deselect vdd 0 amux_core
xload hold vdd 0 cmp_load

* Start in operation. pre_force keeps the state of the last initialisation, which this
* deck, with rst_n high and the supply up from the start, does not run.
.ic v(xdut.xclkgen.pre_force)=0

.control
set num_threads=1
save v(hold) v(trk_req) v(xdut.pre_b) v(xdut.rst) v(xdut.trk0) v(xdut.trkb0)
tran 0.1n {stop * 1e9:.1f}n 0 0.5n
let hold = v(hold)
let trk_req = v(trk_req)
let pre_b = v(xdut.pre_b)
let rst = v(xdut.rst)
let trk0 = v(xdut.trk0)
let trkb0 = v(xdut.trkb0)
set filetype=binary
write core.raw hold trk_req pre_b rst trk0 trkb0
.endc
.end
"""


# On-resistance, ESD resistance and boost of one channel
def plate_node(netlist):
    # Magic flattens the driver's nets into amux_sw, as xboot_b
    text = Path(netlist).read_text()
    body = re.search(r"^\.subckt amux_sw .*?^\.ends", text, re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if body is None:
        raise MeasureError(f"{netlist} holds no amux_sw")
    return "xdut.xboot_b" if re.search(r"\bxboot_b\b", body.group(0)) else "xdut.xboot.b"


def switch_deck(header, netlist, levels, supplies, delays, delta):
    plate = plate_node(netlist)
    read = TRACK + delays["sample"] - READ_AHEAD
    track_fall = delays["trkb_fall"]
    track_width = TRACK + delays["trkb_rise"] - delays["trkb_fall"]
    gate_rise = delays["track"]
    gate_width = TRACK + delays["open"] - delays["track"]
    stop = FIRST_REQUEST + (WARMUP + len(levels)) * PERIOD
    runs = []
    for index, supply in enumerate(supplies):
        runs.append(f"""alterparam vdd = {supply:.6g}
reset
tran 0.1n {stop * 1e9:.1f}n 0 0.1n
let pad = v(pad)
let in = v(in)
let samp = v(samp)
let gate = v(xdut.g)
let plate = v({plate})
let current = -i(vsamp)
set filetype=binary
write switch_{index}.raw pad in samp gate plate current
""")
    return prologue("amux_sw on-resistance and boost over the input range", header, netlist) + f"""
* supply and source, through the pad and the ESD stage
vdd vdd 0 {{vdd}}
vsrc src 0 {staircase(levels, TRACK + 15e-9)}
rsrc src pad {SOURCE_OHMS:g}
cpad pad 0 1p
xesd pad in vdd 0 amux_esd

* switch into a source {delta * 1e3:g} mV above the input, which stands for samp
xdut in samp trk trkb vdd 0 amux_sw
vsamp samp 0 {staircase(levels, TRACK + 15e-9, delta)}

* trk and trkb at the clock generator's delays from a 10 MS/s trk_req
vtrkb trkb_s 0 pulse({{vdd}} 0 {(FIRST_REQUEST + track_fall) * 1e9:.4f}n 0.2n 0.2n {track_width * 1e9:.4f}n 100n)
vtrk trk_s 0 pulse({{vdd}} 0 {(FIRST_REQUEST + gate_rise) * 1e9:.4f}n 0.2n 0.2n {gate_width * 1e9:.4f}n 100n)
xi1 trkb_s 0 0 vdd vdd trkb_n sky130_fd_sc_hd__inv_1
xi2 trkb_n 0 0 vdd vdd trkb sky130_fd_sc_hd__inv_1
xi3 trk_s 0 0 vdd vdd trk sky130_fd_sc_hd__inv_1

.control
set num_threads=1
save v(pad) v(in) v(samp) v(xdut.g) v({plate}) i(vsamp)
{"".join(runs)}.endc
.end
""", read


# Capacitive division, precharge resistance, track capacitance and noise of amux_hold
def hold_deck(header, netlist, root, level, gain_guess, track_ohms):
    held = f"{{vdd - {gain_guess:.4f} * {level:.4f}}}"
    return prologue("amux_hold division, precharge, capacitance and noise", header, netlist) + f"""
{project_netlist(root, "netlists/cmp_load.spice")}
.options sparse

* supply and clock levels
vdd vdd 0 {{vdd}}
vhigh high 0 {{vdd}}

* hold phase: samp driven, hold floating on a 1 Gohm bias at its held level
vsamp_a samp_a 0 dc {level:.4f} ac 1
xhold_a samp_a hold_a high 0 vdd vdd 0 amux_hold
xload_a hold_a vdd 0 cmp_load
rbias_a hold_a bias_a 1g
vbias_a bias_a 0 {held}

* track phase: hold driven through the precharge pair, samp at the input
vsamp_c samp_c 0 {level:.4f}
vhold_c hold_c 0 dc {{vdd}} ac 1
xhold_c samp_c hold_c 0 0 vdd vdd 0 amux_hold

* track phase: samp driven, hold on the precharge pair
vsamp_d samp_d 0 dc {level:.4f} ac 1
xhold_d samp_d hold_d 0 0 vdd vdd 0 amux_hold
xload_d hold_d vdd 0 cmp_load

* track phase for noise: samp behind the source, ESD and switch resistance
vsrc_b src_b 0 dc {level:.4f} ac 1
rtrack_b src_b samp_b {track_ohms:.3f}
xhold_b samp_b hold_b 0 0 vdd vdd 0 amux_hold
xload_b hold_b vdd 0 cmp_load

.control
set num_threads=1
op
ac dec 1 1k 1meg
let division = real(v(hold_a)[3])
let precharge = real(-1 / i(vhold_c)[0])
let farads = -imag(i(vsamp_d)[3]) / (2 * pi * 1e6)
print division precharge farads
noise v(hold_b, samp_b) vsrc_b dec 20 1k 1t
setplot noise1
wrdata noise.txt onoise_spectrum
.endc
.end
"""


def clock_timing(data, vdd):
    requests_up = rising_edges(data["time"], data["trk_req"], vdd / 2)
    requests_down = falling_edges(data["time"], data["trk_req"], vdd / 2)
    if requests_up.size < 3 or requests_down.size < 3:
        raise MeasureError(f"trk_req has {requests_up.size} rises and {requests_down.size} falls, need 3 of each")

    # Average each edge's delay over every period, and refuse a delay that wanders
    delays = {}
    for name, pin, direction, after in EDGES:
        find = rising_edges if direction == "rise" else falling_edges
        edges = find(data["time"], data[pin], vdd / 2)
        references = requests_up if after == "rise" else requests_down
        found = []
        for reference in references:
            later = edges[(edges > reference) & (edges < reference + TRACK)]
            if later.size == 0:
                raise MeasureError(f"no {pin} {direction} within {TRACK * 1e9:.0f} ns of trk_req at {reference * 1e9:.2f} ns")
            found.append(later[0] - reference)
        found = np.array(found)
        if np.ptp(found) > EDGE_SPREAD:
            raise MeasureError(f"{name} delay spreads over {np.ptp(found) * 1e12:.1f} ps")
        delays[name] = float(np.mean(found))
    return Timing(delays, int(requests_up.size))


def static_transfer(data, vdd, levels, repeat):
    samples = held_samples(data["time"], data["hold"], data["trk_req"], vdd)
    needed = WARMUP + repeat * len(levels)
    if samples.values.size < needed:
        raise MeasureError(f"{samples.values.size} held samples, the staircase gives {needed}")
    values = samples.values[WARMUP:needed].reshape(len(levels), repeat)

    # Keep the last sample of each level, which has settled from the step before it
    repeat_error = float(np.max(np.abs(values[:, -1] - values[:, -2]))) if repeat > 1 else 0.0
    return Static(np.asarray(levels, dtype=float), values[:, -1].copy(), repeat_error)


def switch_levels(data, supply, levels, read, delta):
    instants = FIRST_REQUEST + (WARMUP + np.arange(len(levels))) * PERIOD + read
    value = {name: sample_at(data["time"], data[name], instants) for name in ("pad", "in", "samp", "gate", "plate", "current")}
    current = value["current"]
    # A switch that is off reads as infinite resistance
    with np.errstate(divide="ignore", invalid="ignore"):
        ron = np.where(current > 0, (value["samp"] - value["in"]) / current, np.inf)
        esd = np.where(current > 0, (value["in"] - value["pad"]) / current, np.nan)
    boost = (value["gate"] - value["in"]) / supply
    return Switch(supply, np.asarray(levels, dtype=float), value["in"], ron, esd, boost, value["gate"], value["plate"])


def read_printed(text, names):
    printed = printed_figures(text)
    absent = [name for name in names if name not in printed]
    if absent:
        raise MeasureError(f"the hold deck printed no {', '.join(absent)}")
    return {name: printed[name] for name in names}


def read_columns(path, columns=2):
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such data file")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != columns:
            raise MeasureError(f"{path}:{number}: {len(fields)} columns, expected {columns}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise MeasureError(f"{path}:{number}: unparsed line {line[:60]!r}") from None
    if len(rows) < 2:
        raise MeasureError(f"{path}: {len(rows)} rows, need at least 2")
    return np.array(rows)
