# amux_sw well junctions

import argparse
import re
import sys
from dataclasses import dataclass
from pathlib import Path

# Magic's kit rules: 120 aF/um2 under each well, no perimeter
MAGIC_AREA = 120e-18

# The kit's junction diodes at tt (sky130_fd_pr__model__parasitic__diode_pw2dn, _ps2dn
# and _pd2nw, the n-well one): cj F/um2, mj, pb V, cjsw F/um, mjsw, php V
KIT = {
    "pwell_dnwell": (382.4e-18, 0.33982, 0.58758, 374.3e-18, 0.23357, 0.5348),
    "dnwell_sub": (77.43e-18, 0.49, 0.5348, 816.64e-18, 0.20024, 0.5348),
    "nwell_sub": (90.0e-18, 0.4509, 0.5348, 582.2e-18, 0.2433, 0.5348),
}

# Reverse bias of each well at tt, midway between hold and a mid-scale track (0.9 V in)
BIAS = {
    "pw": 1.35,       # 0 V in hold, 0.9 V in track, under the deep n-well at 1.8 V
    "xboot_b": 1.35,  # the resistor's p-well on b, as pw
    "xboot_t": 2.2,   # 1.8 V in hold, 0.9 + 0.95 x 1.8 V in track
    "vdd": 1.8,
}

LAYERS = {"dnwell": (64, 18), "nwell": (64, 20), "nwell_text": (64, 5), "pwell_text": (64, 59)}


class WellError(Exception):
    pass


@dataclass
class Junction:
    net: str
    other: str
    kind: str
    area: float        # um2 at the kit's area value
    perimeter: float   # um at the kit's sidewall value
    bias: float
    magic_area: float  # um2 that Magic charges at 120 aF/um2
    nwell_area: float = 0.0       # um2 of n-well beside a deep n-well
    nwell_perimeter: float = 0.0  # um of its outer edge

    def kit(self):
        # Grade area and sidewall apart, C0 / (1 + V / pb)^m
        cj, mj, pb, cjsw, mjsw, php = KIT[self.kind]
        value = self.area * cj / (1 + self.bias / pb) ** mj + self.perimeter * cjsw / (1 + self.bias / php) ** mjsw
        if self.nwell_area or self.nwell_perimeter:
            cj, mj, pb, cjsw, mjsw, php = KIT["nwell_sub"]
            value += self.nwell_area * cj / (1 + self.bias / pb) ** mj
            value += self.nwell_perimeter * cjsw / (1 + self.bias / php) ** mjsw
        return value

    def magic(self):
        return self.magic_area * MAGIC_AREA


def bias_of(net):
    if net not in BIAS:
        raise WellError(f"no bias is given for the well on {net}")
    return BIAS[net]


def read_wells(gds, substrate):
    """Junctions of every well in the top cell, named by the text on the well layers."""
    import klayout.db as db

    if not Path(gds).is_file():
        raise WellError(f"there is no layout {gds}")
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.top_cell()
    um = layout.dbu

    def region(name):
        return db.Region(top.begin_shapes_rec(layout.layer(*LAYERS[name]))).merged()

    def texts(name):
        found = []
        for shape in top.begin_shapes_rec(layout.layer(*LAYERS[name])):
            if shape.shape().is_text():
                text = shape.shape().text.transformed(shape.trans())
                found.append((text.string, db.Point(text.x, text.y)))
        return found

    def named(polygon, labels, what):
        names = {name for name, point in labels if polygon.inside(point)}
        if len(names) != 1:
            box = polygon.bbox().to_dtype(um)
            raise WellError(f"{what} at {box} carries {len(names) or 'no'} names {sorted(names)}, needs one")
        return names.pop()

    dnwell, nwell = region("dnwell"), region("nwell")
    nwell_text, pwell_text = texts("nwell_text"), texts("pwell_text")
    junctions = []

    # Deep n-wells with the n-wells that tie them, and their isolated p-wells
    for polygon in dnwell.each():
        deep = db.Region(polygon)
        ring = nwell.interacting(deep)
        if ring.is_empty():
            raise WellError(f"the deep n-well at {polygon.bbox().to_dtype(um)} has no n-well on it")
        nets = {named(part, nwell_text, "the n-well") for part in ring.each()}
        if len(nets) != 1:
            raise WellError(f"the n-wells on one deep n-well are named {sorted(nets)}")
        net = nets.pop()
        whole = (deep + ring).merged()
        outline = whole.edges()
        outer_nwell = outline & ring.edges()
        junctions.append(Junction(
            net, substrate, "dnwell_sub",
            deep.area() * um * um, (outline.length() - outer_nwell.length()) * um, bias_of(net),
            whole.area() * um * um,
            (ring - deep).area() * um * um, outer_nwell.length() * um,
        ))
        for well in (deep - ring).each():
            name = named(well, pwell_text, "the isolated p-well")
            junctions.append(Junction(
                name, net, "pwell_dnwell", well.area() * um * um, well.perimeter() * um, bias_of(name),
                well.area() * um * um,
            ))

    # n-wells apart from any deep n-well
    for polygon in (nwell - nwell.interacting(dnwell)).each():
        net = named(polygon, nwell_text, "the n-well")
        junctions.append(Junction(
            net, substrate, "nwell_sub", polygon.area() * um * um, polygon.perimeter() * um, bias_of(net),
            polygon.area() * um * um,
        ))
    if not junctions:
        raise WellError(f"{gds} has no well")
    return junctions


CAPACITOR = re.compile(r"^(C\S*)\s+(\S+)\s+(\S+)\s+(\S+)\s*$", re.IGNORECASE)
SUFFIX = {"": 1.0, "a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9}


def value_of(text):
    match = re.fullmatch(r"([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)([afpnAFPN]?)[fF]?", text)
    if not match:
        raise WellError(f"cannot read the capacitance {text!r}")
    number, unit = match.groups()
    return float(number) * SUFFIX[unit.lower()]


def rewrite(netlist, junctions, source="the extracted netlist"):
    """Magic's netlist with each well's area capacitance replaced by the kit's junction."""
    lines = netlist.splitlines()
    if not any(line.lower().startswith(".subckt") for line in lines):
        raise WellError(f"{source} has no .subckt")
    ends = [i for i, line in enumerate(lines) if line.lower().startswith(".ends")]
    if len(ends) != 1:
        raise WellError(f"{source} needs exactly one .ends, has {len(ends)}")

    # Index the wiring capacitors by their pair of nets
    pairs = {}
    for i, line in enumerate(lines):
        if not line or line[0] not in "cC":
            continue
        match = CAPACITOR.match(line)
        if not match:
            raise WellError(f"cannot read the capacitor {line!r} in {source}")
        name, first, second, value = match.groups()
        pairs.setdefault(frozenset((first, second)), []).append([i, name, first, second, value_of(value)])

    rows = []
    for junction in junctions:
        found = pairs.get(frozenset((junction.net, junction.other)))
        if not found:
            raise WellError(f"{source} has no capacitor between {junction.net} and {junction.other}")
        entry = found[0]
        magic, kit = junction.magic(), junction.kit()
        if entry[4] < magic * 0.999:
            raise WellError(
                f"{entry[1]} between {junction.net} and {junction.other} holds {entry[4] * 1e15:.3f} fF, "
                f"less than Magic's {magic * 1e15:.3f} fF of well"
            )
        entry[4] = max(entry[4] - magic, 0.0)
        rows.append((junction, magic, kit))

    for found in pairs.values():
        for i, name, first, second, value in found:
            lines[i] = f"{name} {first} {second} {value:.6g}"
    added = ["* well junctions at the kit's values"]
    for k, (junction, magic, kit) in enumerate(rows):
        added.append(f"Cwell{k} {junction.net} {junction.other} {kit:.6g}")
    lines[ends[0]:ends[0]] = added
    return "\n".join(lines) + "\n", rows


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Replace Magic's well capacitance of amux_sw by the kit's junctions")
    parser.add_argument("netlist", help="Magic's extracted netlist")
    parser.add_argument("gds", help="the drawn layout")
    parser.add_argument("output", help="the netlist to write")
    parser.add_argument("--substrate", default="vss", help="net of the substrate")
    options = parser.parse_args(arguments)
    try:
        netlist = Path(options.netlist)
        if not netlist.is_file():
            raise WellError(f"there is no netlist {netlist}")
        print(f"amux_sw_wells: reading {options.gds}")
        junctions = read_wells(options.gds, options.substrate)
        text, rows = rewrite(netlist.read_text(), junctions, str(netlist))
    except WellError as error:
        print(f"amux_sw_wells: error: {error}", file=sys.stderr)
        return 1

    print(f"{'junction':24} {'area um2':>9} {'perim um':>9} {'bias V':>7} {'Magic fF':>9} {'kit fF':>8}")
    for junction, magic, kit in rows:
        pair = f"{junction.net} - {junction.other}"
        area = junction.area + junction.nwell_area
        perimeter = junction.perimeter + junction.nwell_perimeter
        print(f"{pair:24} {area:9.2f} {perimeter:9.2f} {junction.bias:7.2f} {magic * 1e15:9.3f} {kit * 1e15:8.3f}")
    header = (
        f"* Generated by layout/amux_sw_wells.py from {options.netlist} and {options.gds}.\n"
        "* Magic's well area capacitance is replaced by the kit's junction area and sidewall\n"
        "* capacitance at each well's mid bias. Do not edit.\n"
    )
    output = Path(options.output)
    output.parent.mkdir(parents=True, exist_ok=True)
    output.write_text(header + text)
    print(f"amux_sw_wells: wrote {output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
