#!/usr/bin/env python3
# Gate netlist to SPICE

import argparse
import json
import os
import re
import sys

POWER_PINS = {"VPWR": "vdd", "VPB": "vdd", "VGND": "vss", "VNB": "vss"}
CONSTANT_NETS = {"0": "vss", "1": "vdd"}


class MappingError(Exception):
    pass


def default_cell_spice():
    pdk_root = os.environ.get("PDK_ROOT", "/opt/pdk")
    return os.path.join(pdk_root, "sky130A", "libs.ref", "sky130_fd_sc_hd",
                        "spice", "sky130_fd_sc_hd.spice")


def read_pin_orders(path):
    # Join continuation lines before reading the subcircuit headers
    lines = []
    with open(path) as handle:
        for raw in handle:
            line = raw.rstrip("\n")
            if line.startswith("+") and lines:
                lines[-1] += " " + line[1:]
            else:
                lines.append(line)

    pin_orders = {}
    for line in lines:
        fields = line.split()
        if len(fields) >= 2 and fields[0].lower() == ".subckt":
            pins = [field for field in fields[2:] if "=" not in field]
            pin_orders[fields[1]] = pins
    if not pin_orders:
        raise MappingError(f"no .subckt lines in {path}")
    return pin_orders


def spice_name(name):
    return re.sub(r"[^A-Za-z0-9_]", "_", name)


def port_nodes(module):
    # Expand bus ports bit by bit, least significant bit first
    nodes = []
    for name, port in module["ports"].items():
        if port["direction"] not in ("input", "output"):
            raise MappingError(f"port {name} has direction {port['direction']}")
        bits = port["bits"]
        for index, bit in enumerate(bits):
            node = name if len(bits) == 1 else f"{name}{index}"
            nodes.append((spice_name(node), bit, port["direction"]))
    return nodes


def name_nets(module, ports):
    names = {}
    for node, bit, direction in ports:
        if isinstance(bit, str):
            raise MappingError(f"port node {node} is tied to constant {bit}")
        if bit in names:
            raise MappingError(f"ports {names[bit]} and {node} share one net")
        names[bit] = node

    # Name internal nets after their public wires where the name is free
    taken = set(names.values()) | {"vdd", "vss"}
    for name, net in sorted(module["netnames"].items()):
        bits = net["bits"]
        for index, bit in enumerate(bits):
            if isinstance(bit, str) or bit in names:
                continue
            node = spice_name(name if len(bits) == 1 else f"{name}_{index}")
            if node.startswith("_"):
                node = "n" + node
            if node in taken:
                node = f"n{bit}"
            names[bit] = node
            taken.add(node)
    return names


def net_node(bit, names, where):
    if isinstance(bit, str):
        if bit in CONSTANT_NETS:
            return CONSTANT_NETS[bit]
        raise MappingError(f"{where} is driven by undefined value {bit!r}")
    if bit not in names:
        raise MappingError(f"{where} connects to unnamed net {bit}")
    return names[bit]


def instance_line(cell_name, cell, pin_orders, names):
    cell_type = cell["type"]
    if cell_type not in pin_orders:
        raise MappingError(f"cell {cell_name} has unknown type {cell_type}")
    connections = cell["connections"]
    pins = pin_orders[cell_type]

    for pin in connections:
        if pin not in pins:
            raise MappingError(f"cell {cell_name} ({cell_type}) has no pin {pin} in the kit")

    nodes = []
    for pin in pins:
        if pin in POWER_PINS:
            if pin in connections:
                raise MappingError(f"cell {cell_name} connects supply pin {pin} in logic")
            nodes.append(POWER_PINS[pin])
            continue
        if pin not in connections:
            raise MappingError(f"cell {cell_name} ({cell_type}) leaves pin {pin} open")
        bits = connections[pin]
        if len(bits) != 1:
            raise MappingError(f"cell {cell_name} pin {pin} has {len(bits)} bits")
        nodes.append(net_node(bits[0], names, f"cell {cell_name} pin {pin}"))

    return f"x{spice_name(cell_name).strip('_')} {' '.join(nodes)} {cell_type}"


def cell_sort_key(name):
    digits = re.fullmatch(r"_(\d+)_", name)
    return (0, int(digits.group(1)), "") if digits else (1, 0, name)


def wire_lines(names, wire_ff):
    # Estimate each net's routing as one capacitor to vss
    if wire_ff < 0:
        raise MappingError(f"wire load must not be negative, got {wire_ff} fF")
    if wire_ff == 0:
        return []
    nodes = sorted(set(names.values()))
    return [f"cw_{node} {node} vss {wire_ff:g}f $ estimated wire load" for node in nodes]


def convert(json_path, spice_path, cell_spice, top, wire_ff=0.0):
    print(f"gate_spice: reading pin orders from {cell_spice}")
    pin_orders = read_pin_orders(cell_spice)

    print(f"gate_spice: reading {json_path}")
    with open(json_path) as handle:
        design = json.load(handle)
    if top not in design.get("modules", {}):
        raise MappingError(f"module {top} not in {json_path}")
    module = design["modules"][top]

    ports = port_nodes(module)
    names = name_nets(module, ports)

    # Map every cell instance
    instances = []
    counts = {}
    for cell_name, cell in sorted(module["cells"].items(), key=lambda item: cell_sort_key(item[0])):
        instances.append(instance_line(cell_name, cell, pin_orders, names))
        counts[cell["type"]] = counts.get(cell["type"], 0) + 1

    header = " ".join(node for node, _, _ in ports) + " vdd vss"
    repository = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
    script = os.path.relpath(os.path.abspath(__file__), repository)
    lines = [
        f"* {top}: generated by {script} from {json_path}, do not edit",
        f".subckt {top} {header}",
        *instances,
        *wire_lines(names, wire_ff),
        f".ends {top}",
    ]
    with open(spice_path, "w") as handle:
        handle.write("\n".join(lines) + "\n")

    flops = sum(count for cell_type, count in counts.items() if "__df" in cell_type)
    print(f"gate_spice: wrote {spice_path}: {len(instances)} cells, {flops} flip-flops")


def main():
    parser = argparse.ArgumentParser(description="Write a Yosys JSON gate netlist as a SPICE subcircuit of kit cells.")
    parser.add_argument("json_path")
    parser.add_argument("spice_path")
    parser.add_argument("--top", default="amux_seq")
    parser.add_argument("--cells", default=default_cell_spice(), help="kit cell SPICE with the .subckt pin orders")
    parser.add_argument("--wire-ff", type=float, default=0.0, help="estimated wire load on every net, in fF")
    args = parser.parse_args()

    try:
        convert(args.json_path, args.spice_path, args.cells, args.top, args.wire_ff)
    except (MappingError, OSError, json.JSONDecodeError, KeyError) as error:
        print(f"gate_spice: error: {error}", file=sys.stderr)

        # Remove a stale netlist so that a failed run leaves nothing to simulate
        if os.path.exists(args.spice_path):
            os.remove(args.spice_path)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
