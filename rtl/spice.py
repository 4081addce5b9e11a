#!/usr/bin/env python3
"""Type a SPICE subcircuit out of a structural SystemVerilog module of sky130_fd_sc_hd cells."""

import argparse
import os
import re
import sys

SUPPLIES = ("vdd", "vss")
POWER_PINS = {"VPWR": "vdd", "VPB": "vdd", "VGND": "vss", "VNB": "vss"}
WIRE_LOAD = "5f"
CELL_PREFIX = "sky130_fd_sc_hd__"

NAME = r"[A-Za-z_][A-Za-z0-9_]*"
MODULE_RE = re.compile(rf"module\s+({NAME})\s*\((.*)\)$", re.S)
PORT_RE = re.compile(rf"(input|output|inout)\s+(?:wire\s+|logic\s+)?({NAME})$")
WIRE_RE = re.compile(rf"(?:wire|logic)\s+({NAME}(?:\s*,\s*{NAME})*)$")
INSTANCE_RE = re.compile(rf"({NAME})\s+({NAME})\s*\((.*)\)$", re.S)
CONNECTION_RE = re.compile(rf"\.({NAME})\s*\(\s*({NAME})\s*\)$")


class NetlistError(Exception):
    pass


def kit_cells_path():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise NetlistError("PDK_ROOT is not set and no --cells file was given")
    return os.path.join(root, "sky130A", "libs.ref", "sky130_fd_sc_hd", "spice",
                        "sky130_fd_sc_hd.spice")


def read_cells(path):
    """Pin order of every .subckt in a SPICE library."""
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise NetlistError(f"cannot read the cell library {path}: {error.strerror}")
    cells = {}
    for match in re.finditer(r"^\.subckt\s+(\S+)((?:[ \t]+[^\s=]+)*)[ \t]*$", text, re.M | re.I):
        cells[match.group(1)] = match.group(2).split()
    if not cells:
        raise NetlistError(f"no .subckt in the cell library {path}")
    return cells


def statements(text, source):
    """Yield (line, kind, body): standalone comments and code statements ended by ';'."""
    text = re.sub(r"/\*.*?\*/", lambda m: "\n" * m.group(0).count("\n"), text, flags=re.S)
    pending = ""
    start = 0
    for number, line in enumerate(text.splitlines(), 1):
        code, _, comment = line.partition("//")
        if not code.strip():
            if comment.strip() and not pending:
                yield number, "comment", comment.strip()
            continue
        if not pending:
            start = number
        pending += " " + code.strip()
        while ";" in pending:
            body, _, pending = pending.partition(";")
            yield start, "code", body.strip()
            pending = pending.strip()
            start = number
        if pending.strip() == "endmodule":
            yield start, "code", "endmodule"
            pending = ""
    if pending.strip():
        raise NetlistError(f"{source}:{start}: statement not closed: {pending.strip()[:60]}")


def parse(text, source):
    module = None
    ports = []
    wires = []
    instances = []
    comments = []
    ended = False
    for line, kind, body in statements(text, source):
        where = f"{source}:{line}"
        if kind == "comment":
            if module is not None and not ended:
                comments.append(body)
            continue
        if ended:
            raise NetlistError(f"{where}: text after endmodule: {body[:60]}")
        if module is None:
            match = MODULE_RE.match(body)
            if not match:
                raise NetlistError(f"{where}: expected a module header: {body[:60]}")
            module = match.group(1)
            for item in match.group(2).split(","):
                port = PORT_RE.match(item.strip())
                if not port:
                    raise NetlistError(f"{where}: cannot read port '{item.strip()}'")
                ports.append(port.group(2))
            continue
        if body == "endmodule":
            ended = True
            continue
        match = WIRE_RE.match(body)
        if match:
            wires.extend(name.strip() for name in match.group(1).split(","))
            continue
        match = INSTANCE_RE.match(body)
        if not match:
            raise NetlistError(f"{where}: cannot parse: {body[:60]}")
        connections = {}
        for item in match.group(3).split(","):
            connection = CONNECTION_RE.match(item.strip())
            if not connection:
                raise NetlistError(f"{where}: cannot map connection '{item.strip()}' "
                                   f"of {match.group(2)}")
            pin, net = connection.groups()
            if pin in connections:
                raise NetlistError(f"{where}: pin {pin} of {match.group(2)} connected twice")
            connections[pin] = net
        instances.append((line, match.group(1), match.group(2), connections, comments))
        comments = []
    if module is None:
        raise NetlistError(f"{source}: no module found")
    if not ended:
        raise NetlistError(f"{source}: module {module} has no endmodule")
    return module, ports, wires, instances


def netlist(text, source, cells, generator):
    module, ports, wires, instances = parse(text, source)

    declared = set()
    for name in SUPPLIES + tuple(ports) + tuple(wires):
        if name in declared:
            raise NetlistError(f"{source}: net {name} declared twice")
        declared.add(name)

    lines = [f"* generated from {source} by {generator}, do not edit",
             f".subckt {module} {' '.join(SUPPLIES + tuple(ports))}"]
    names = set()
    for line, cell, instance, connections, comments in instances:
        where = f"{source}:{line}"
        if not cell.startswith(CELL_PREFIX) or cell not in cells:
            raise NetlistError(f"{where}: unknown cell {cell} of {instance}")
        if not instance.lower().startswith("x"):
            raise NetlistError(f"{where}: instance {instance} must begin with x in SPICE")
        if instance in names:
            raise NetlistError(f"{where}: instance {instance} defined twice")
        names.add(instance)
        nodes = []
        for pin in cells[cell]:
            if pin in POWER_PINS:
                if pin in connections:
                    raise NetlistError(f"{where}: supply pin {pin} of {instance} is wired in the RTL")
                nodes.append(POWER_PINS[pin])
            elif pin in connections:
                net = connections[pin]
                if net not in declared or net in SUPPLIES:
                    raise NetlistError(f"{where}: net {net} on {instance}.{pin} is not declared")
                nodes.append(net)
            else:
                raise NetlistError(f"{where}: pin {pin} of {instance} ({cell}) is not connected")
        for pin in connections:
            if pin not in cells[cell]:
                raise NetlistError(f"{where}: {cell} has no pin {pin} ({instance})")
        if comments:
            lines.append("")
            lines.extend(f"* {comment}" for comment in comments)
        lines.append(f"{instance} {' '.join(nodes)} {cell}")

    lines.append("")
    lines.append("* wire loads")
    lines.extend(f"cw_{net} {net} vss {WIRE_LOAD}" for net in wires)
    lines.append("")
    lines.append(f".ends {module}")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("source", help="structural SystemVerilog module")
    parser.add_argument("-o", "--output", required=True, help="SPICE file to write")
    parser.add_argument("--cells", help="SPICE library of the cells (default: the PDK's)")
    args = parser.parse_args(argv)
    try:
        cells = read_cells(args.cells or kit_cells_path())
        try:
            with open(args.source) as handle:
                text = handle.read()
        except OSError as error:
            raise NetlistError(f"cannot read {args.source}: {error.strerror}")
        generator = os.path.relpath(os.path.abspath(__file__))
        result = netlist(text, args.source, cells, generator)
    except NetlistError as error:
        print(f"spice.py: {error}", file=sys.stderr)
        return 1
    directory = os.path.dirname(args.output)
    if directory:
        os.makedirs(directory, exist_ok=True)
    with open(args.output, "w") as handle:
        handle.write(result)
    return 0


if __name__ == "__main__":
    sys.exit(main())
