#!/usr/bin/env python3
"""Write operating-point holders that put the expanded logic's flip-flops into a named state."""

import argparse
import re
import sys
from pathlib import Path

from expand_logic import ExpandError, default_cell_netlist, read_cell_ports

# Storage nodes of each kit flip-flop, as (node, level) with level 1 for a node equal to Q.
# Both latches are set, so the state holds whichever phase the clock starts in.
STORAGE = {
    "sky130_fd_sc_hd__dfrtp_1": [("a_1108_47#", 1), ("a_1283_21#", 0), ("a_761_289#", 1), ("a_543_47#", 0)],
}
SEQUENTIAL = re.compile(r"sky130_fd_sc_hd__(df|dl|sdf|sdl|edf)")


class StateError(Exception):
    pass


def read_instances(path):
    """Instance name, nets and cell of every line of the expanded logic subcircuit."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise StateError(f"cannot read the logic netlist {path}: {error.strerror}") from error
    instances = []
    inside = False
    for number, line in enumerate(text.splitlines(), start=1):
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        keyword = fields[0].lower()
        if keyword == ".subckt":
            inside = True
        elif keyword.startswith(".ends"):
            inside = False
        elif inside and keyword.startswith("x"):
            if len(fields) < 3:
                raise StateError(f"{path}:{number}: instance line with no nets")
            instances.append((fields[0], fields[1:-1], fields[-1]))
    if not instances:
        raise StateError(f"{path}: no cell instances")
    return instances


def parse_assignments(pairs):
    """NAME=VALUE pairs as a dictionary of integers."""
    state = {}
    for pair in pairs:
        name, sep, value = pair.partition("=")
        if not sep or not name:
            raise StateError(f"state {pair!r} is not NAME=VALUE")
        try:
            state[name] = int(value, 0)
        except ValueError:
            raise StateError(f"state {pair!r} has no integer value") from None
    return state


def bit_of(net, state):
    """Level of one register output under the named state, or None when no name covers it."""
    if net in state:
        return state[net] & 1
    match = re.fullmatch(r"(.*?)_?(\d+)", net)
    if match and match.group(1) in state:
        return (state[match.group(1)] >> int(match.group(2))) & 1
    return None


def flip_flop_levels(instances, cell_ports, state):
    """Each flip-flop's instance, cell and Q level; every flip-flop must be named by the state."""
    levels = []
    used = set()
    for instance, nets, cell in instances:
        if cell not in STORAGE:
            if SEQUENTIAL.match(cell):
                raise StateError(f"{instance} is a {cell}, whose storage nodes are not known")
            continue
        pins = cell_ports.get(cell)
        if pins is None or len(pins) != len(nets) or "Q" not in pins:
            raise StateError(f"{instance} ({cell}) does not match the kit's port list")
        output = nets[pins.index("Q")]
        level = bit_of(output, state)
        if level is None:
            raise StateError(f"no state given for {instance}, whose Q drives {output}")
        match = re.fullmatch(r"(.*?)_?(\d+)", output)
        used.add(output if output in state else match.group(1))
        levels.append((instance, cell, output, level))
    unused = sorted(set(state) - used)
    if unused:
        raise StateError(f"no flip-flop drives {' '.join(unused)}")
    if not levels:
        raise StateError("no flip-flop in the logic")
    return levels


def holder(name, node, value):
    """A source that holds node at value for the operating point and lets go 1 ps later."""
    return f"{name} {node} 0 I = time < 1p ? (v({node}) - {value}) : 0"


def format_holders(levels, path, high):
    lines = []
    count = 0
    for instance, cell, output, level in levels:
        lines.append(f"* {output} = {level}")
        for node, node_level in STORAGE[cell]:
            count += 1
            value = high if node_level == level else 0
            lines.append(holder(f"Bhold_logic{count}", f"{path}.{instance.lower()}.{node}", value))
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", help="expanded logic subcircuit")
    parser.add_argument("out", help="include file to write")
    parser.add_argument("--set", action="append", default=[], metavar="NAME=VALUE",
                        help="register state; a vector's value is split into bits, lowest bit first")
    parser.add_argument("--path", default="xdut.xlogic", help="instance path of the logic in the deck")
    parser.add_argument("--high", default="{vdd_start}", help="level of a high node")
    parser.add_argument("--cells", default=None, help="kit standard-cell SPICE library")
    args = parser.parse_args(argv)

    try:
        print(f"logic_state: reading {args.netlist}")
        state = parse_assignments(args.set)
        cell_ports = read_cell_ports(args.cells or default_cell_netlist())
        levels = flip_flop_levels(read_instances(args.netlist), cell_ports, state)
    except (StateError, ExpandError) as error:
        print(f"logic_state: error: {error}", file=sys.stderr)
        return 1

    header = (f"* logic state {' '.join(args.set)}, written by scripts/logic_state.py "
              f"from {args.netlist}; do not edit\n"
              "* Each storage node is held through 1 S for the operating point and let go 1 ps later.\n")
    Path(args.out).parent.mkdir(parents=True, exist_ok=True)
    Path(args.out).write_text(header + format_holders(levels, args.path, args.high))
    print(f"logic_state: wrote {args.out} with {len(levels)} flip-flops")
    return 0


if __name__ == "__main__":
    sys.exit(main())
