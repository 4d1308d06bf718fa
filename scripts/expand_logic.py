#!/usr/bin/env python3
"""Expand the synthesised logic into a SPICE subcircuit of kit standard cells."""

import argparse
import json
import os
import re
import sys
from pathlib import Path

CELL_PREFIX = "sky130_fd_sc_hd__"
SUPPLY_PINS = {"VPWR": "VDD", "VPB": "VDD", "VGND": "VSS", "VNB": "VSS"}
SUPPLY_PORTS = ["VDD", "VSS"]
GENERATED_NET = re.compile(r"(n|unused_)\d+$")


class ExpandError(Exception):
    pass


def default_cell_netlist():
    pdk_root = os.environ.get("PDK_ROOT", "/opt/pdk")
    return Path(pdk_root) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"


def read_cell_ports(path):
    """Return the .subckt port order of every cell in a SPICE library."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise ExpandError(f"cannot read the cell netlist {path}: {error.strerror}") from error

    # Join continuation lines
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)

    ports = {}
    for line in lines:
        fields = line.split()
        if len(fields) >= 2 and fields[0].lower() == ".subckt":
            ports[fields[1]] = [field for field in fields[2:] if "=" not in field]
    if not ports:
        raise ExpandError(f"no .subckt found in the cell netlist {path}")
    return ports


def read_design(path):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise ExpandError(f"cannot read the netlist {path}: {error.strerror}") from error
    try:
        design = json.loads(text)
    except json.JSONDecodeError as error:
        raise ExpandError(f"{path} is not valid JSON: {error}") from error
    if not isinstance(design, dict) or not isinstance(design.get("modules"), dict):
        raise ExpandError(f"{path} has no 'modules' object, so it is not a Yosys JSON netlist")
    return design


def find_top(design, path):
    tops = []
    for name, module in design["modules"].items():
        if not isinstance(module, dict):
            raise ExpandError(f"{path}: module {name} is not an object")
        attributes = module.get("attributes", {})
        if is_set(attributes.get("blackbox")):
            continue
        tops.append(name)
    if len(tops) != 1:
        raise ExpandError(f"{path}: expected exactly one module that is not a blackbox, found {tops}")
    return tops[0], design["modules"][tops[0]]


def is_set(value):
    if value is None:
        return False
    if isinstance(value, str):
        return value.strip("0") != ""
    return bool(value)


def natural_key(name):
    return [int(part) if part.isdigit() else part for part in re.split(r"(\d+)", name)]


def spice_name(name):
    return re.sub(r"[^A-Za-z0-9_]", "_", name)


def port_nets(module, top):
    """Name each port bit, LSB first for vectors, in declaration order."""
    ports = module.get("ports")
    if not isinstance(ports, dict) or not ports:
        raise ExpandError(f"module {top} has no ports")
    names = {}
    for port, info in ports.items():
        bits = info.get("bits")
        if not isinstance(bits, list) or not bits:
            raise ExpandError(f"port {port} of {top} has no bits")
        if info.get("direction") not in ("input", "output"):
            raise ExpandError(f"port {port} of {top} has direction {info.get('direction')!r}")
        offset = int(info.get("offset", 0))
        upto = is_set(info.get("upto"))
        for position, bit in enumerate(bits):
            if len(bits) == 1:
                net = port.upper()
            else:
                index = offset + (len(bits) - 1 - position if upto else position)
                net = f"{port.upper()}{index}"
            if isinstance(bit, str):
                raise ExpandError(f"port bit {net} of {top} is tied to constant {bit!r}, "
                                  f"so tie it with {CELL_PREFIX}conb_1 in synthesis")
            if bit in names:
                raise ExpandError(f"port bits {names[bit]} and {net} of {top} share one net, "
                                  f"so keep a buffer between them")
            names[bit] = net
    order = list(names.values())
    if any(net in SUPPLY_PORTS for net in order):
        raise ExpandError(f"a port of {top} is named like a supply ({SUPPLY_PORTS})")
    return names, order


def internal_nets(module, names):
    """Name the remaining nets after their first public name, else after their bit number."""
    taken = set(names.values()) | set(SUPPLY_PORTS)
    for netname, info in module.get("netnames", {}).items():
        if is_set(info.get("hide_name")):
            continue
        bits = info.get("bits", [])
        offset = int(info.get("offset", 0))
        for position, bit in enumerate(bits):
            if isinstance(bit, str) or bit in names:
                continue
            label = spice_name(netname if len(bits) == 1 else f"{netname}_{offset + position}")
            if label in taken or label[0].isdigit() or GENERATED_NET.match(label):
                continue
            names[bit] = label
            taken.add(label)
    return names


def expand(json_path, cell_path):
    try:
        return expand_design(json_path, cell_path)
    except (AttributeError, KeyError, TypeError, ValueError) as error:
        raise ExpandError(f"{json_path} is malformed: {type(error).__name__} {error}") from error


def expand_design(json_path, cell_path):
    design = read_design(json_path)
    top, module = find_top(design, json_path)
    cell_ports = read_cell_ports(cell_path)
    names, order = port_nets(module, top)
    names = internal_nets(module, names)

    cells = module.get("cells")
    if not isinstance(cells, dict):
        raise ExpandError(f"module {top} has no cells object")

    instances = []
    used = set()
    floating = 0
    for cell_name, cell in sorted(cells.items(), key=lambda item: natural_key(item[0])):
        kind = cell.get("type")
        if not isinstance(kind, str) or not kind.startswith(CELL_PREFIX):
            raise ExpandError(f"cell {cell_name} has type {kind!r}, which is not a {CELL_PREFIX} cell")
        if kind not in cell_ports:
            raise ExpandError(f"cell {cell_name} has type {kind}, which the cell netlist does not define")
        pins = cell_ports[kind]
        connections = cell.get("connections", {})
        directions = cell.get("port_directions", {})

        # Reject pins that the kit cell does not have
        for pin in connections:
            if pin not in pins:
                raise ExpandError(f"cell {cell_name} ({kind}) connects pin {pin}, "
                                  f"which the kit cell does not have")

        nets = []
        for pin in pins:
            if pin in SUPPLY_PINS:
                if pin in connections:
                    raise ExpandError(f"cell {cell_name} ({kind}) connects supply pin {pin} in the netlist")
                nets.append(SUPPLY_PINS[pin])
                continue
            bits = connections.get(pin)
            if not bits:
                if directions.get(pin) == "output":
                    floating += 1
                    nets.append(f"unused_{floating}")
                    continue
                raise ExpandError(f"cell {cell_name} ({kind}) leaves pin {pin} unconnected")
            if len(bits) != 1:
                raise ExpandError(f"cell {cell_name} ({kind}) pin {pin} has {len(bits)} bits")
            bit = bits[0]
            if isinstance(bit, str):
                raise ExpandError(f"cell {cell_name} ({kind}) pin {pin} is tied to constant {bit!r}, "
                                  f"so tie it with {CELL_PREFIX}conb_1 in synthesis")
            nets.append(names.setdefault(bit, f"n{bit}"))

        instance = "X" + spice_name(cell_name).lstrip("_")
        if instance in used:
            raise ExpandError(f"two cells map to the instance name {instance}")
        used.add(instance)
        instances.append((instance, nets, kind))

    if not instances:
        raise ExpandError(f"module {top} has no cells")
    return top, SUPPLY_PORTS + order, instances


def format_subckt(top, ports, instances, json_path, cell_path):
    lines = [
        f"* {top} expanded to kit standard cells",
        f"* Generated by scripts/expand_logic.py from {json_path}. Do not edit.",
        f"* Cell port order from {Path(cell_path).name}.",
        "",
    ]
    header = f".subckt {top}"
    row = header
    for port in ports:
        if len(row) + len(port) + 1 > 100:
            lines.append(row)
            row = "+"
        row += " " + port
    lines.append(row)
    for instance, nets, kind in instances:
        lines.append(f"{instance} {' '.join(nets)} {kind}")
    lines.append(f".ends {top}")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("json", help="Yosys JSON netlist")
    parser.add_argument("spice", help="SPICE subcircuit to write")
    parser.add_argument("--cells", default=None, help="kit standard-cell SPICE library")
    args = parser.parse_args(argv)
    cell_path = args.cells or default_cell_netlist()

    try:
        print(f"expand_logic: reading {args.json}")
        top, ports, instances = expand(args.json, cell_path)
        text = format_subckt(top, ports, instances, args.json, cell_path)
    except ExpandError as error:
        print(f"expand_logic: error: {error}", file=sys.stderr)
        return 1

    Path(args.spice).parent.mkdir(parents=True, exist_ok=True)
    Path(args.spice).write_text(text)
    print(f"expand_logic: wrote {args.spice} with {len(instances)} cells and {len(ports)} ports")
    return 0


if __name__ == "__main__":
    sys.exit(main())
