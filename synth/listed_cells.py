#!/usr/bin/env python3
# Kit cells listed for extraction
import re
import sys

CELL = re.compile(r"sky130_fd_sc_hd__[a-z0-9_]+")


def main(netlist, config):
    used = set(CELL.findall(open(netlist).read()))
    listed = set(re.findall(r'^name = "(sky130_fd_sc_hd__[a-z0-9_]+)"', open(config).read(), re.M))
    if not used:
        print(f"listed_cells: {netlist} holds no kit cells", file=sys.stderr)
        return 1
    missing = sorted(used - listed)
    if missing:
        print(f"listed_cells: {config} lacks [[cell]] entries for {', '.join(missing)}", file=sys.stderr)
        return 1
    print(f"listed_cells: all {len(used)} kit cells of {netlist} are listed in {config}")
    return 0


if __name__ == "__main__":
    if len(sys.argv) != 3:
        print("usage: listed_cells.py NETLIST CONFIG", file=sys.stderr)
        sys.exit(2)
    sys.exit(main(*sys.argv[1:]))
