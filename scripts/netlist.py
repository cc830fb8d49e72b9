#!/usr/bin/env python3
"""Write a gate-level Verilog netlist from Yosys as a SPICE subcircuit of kit cells."""

import argparse
import os
import re
import sys

SUPPLIES = ("VDD", "VSS")

TOKEN = re.compile(
    r"""
    (?P<escaped>\\\S+)
    | (?P<constant>\d*'[sS]?[bBoOdDhH][0-9a-fA-FxXzZ_]+)
    | (?P<number>\d+)
    | (?P<name>[A-Za-z_][A-Za-z0-9_$]*)
    | (?P<punct>[().,;\[\]:={}])
    | (?P<space>\s+)
    | (?P<other>.)
    """,
    re.VERBOSE,
)


class NetlistError(Exception):
    pass


def read_cell_pins(path):
    """Pin order of every .subckt in a SPICE library, continuation lines joined."""
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise NetlistError(f"cannot read cell library {path}: {error.strerror}")

    text = re.sub(r"\n\+", " ", text)
    pins = {}
    for line in text.splitlines():
        fields = line.split()
        if len(fields) >= 2 and fields[0].lower() == ".subckt":
            pins[fields[1]] = [field for field in fields[2:] if "=" not in field]
    if not pins:
        raise NetlistError(f"no .subckt found in {path}")
    return pins


def tokenize(text):
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.DOTALL)
    text = re.sub(r"//[^\n]*", " ", text)
    if "/*" in text or "(*" in text:
        raise NetlistError("unterminated comment or attribute")

    tokens = []
    for match in TOKEN.finditer(text):
        kind = match.lastgroup
        value = match.group()
        if kind == "space":
            continue
        if kind == "other":
            raise NetlistError(f"unexpected character {value!r}")
        if kind == "escaped":
            kind, value = "name", value[1:]
        tokens.append((kind, value))
    return tokens


def split_statements(tokens):
    statements = []
    current = []
    for token in tokens:
        if token == ("punct", ";"):
            statements.append(current)
            current = []
        elif token == ("name", "endmodule"):
            if current:
                raise NetlistError("statement not closed before endmodule")
            statements.append([token])
        else:
            current.append(token)
    if current:
        raise NetlistError("netlist ends inside a statement")
    return statements


def parse_net(tokens, position):
    """A net reference: a name, optionally with one bit selected."""
    if position >= len(tokens):
        raise NetlistError("net expected at end of statement")
    kind, value = tokens[position]
    if kind == "constant":
        raise NetlistError(f"constant {value} in the netlist; map constants to tie cells")
    if kind != "name":
        raise NetlistError(f"net expected, found {value!r}")
    position += 1
    if position < len(tokens) and tokens[position] == ("punct", "["):
        if (position + 2 >= len(tokens) or tokens[position + 1][0] != "number"
                or tokens[position + 2] != ("punct", "]")):
            raise NetlistError(f"bad bit select on {value}")
        value = f"{value}[{tokens[position + 1][1]}]"
        position += 3
    return value, position


def parse_instance(statement):
    """cell instance ( .PIN(NET), ... )"""
    if len(statement) < 4 or statement[0][0] != "name" or statement[1][0] != "name":
        raise NetlistError(f"cannot read statement starting {statement[:3]}")
    cell, name = statement[0][1], statement[1][1]
    if statement[2] != ("punct", "(") or statement[-1] != ("punct", ")"):
        raise NetlistError(f"instance {name}: connections must be in parentheses")

    body = statement[3:-1]
    connections = {}
    position = 0
    while position < len(body):
        if body[position] != ("punct", ".") or position + 2 >= len(body):
            raise NetlistError(f"instance {name}: named connection expected")
        pin = body[position + 1][1]
        if body[position + 2] != ("punct", "("):
            raise NetlistError(f"instance {name}: '(' expected after .{pin}")
        if body[position + 3] == ("punct", ")"):
            raise NetlistError(f"instance {name}: pin {pin} is left open")
        net, position = parse_net(body, position + 3)
        if position >= len(body) or body[position] != ("punct", ")"):
            raise NetlistError(f"instance {name}: ')' expected after pin {pin}")
        position += 1
        if position < len(body):
            if body[position] != ("punct", ","):
                raise NetlistError(f"instance {name}: ',' expected after pin {pin}")
            position += 1
        if pin in connections:
            raise NetlistError(f"instance {name}: pin {pin} connected twice")
        connections[pin] = net
    return cell, name, connections


def parse_module(text, top):
    statements = split_statements(tokenize(text))
    module = None
    ports = []
    aliases = []
    instances = []
    for statement in statements:
        if not statement:
            raise NetlistError("empty statement")
        keyword = statement[0][1]
        if keyword == "module":
            if len(statement) < 2:
                raise NetlistError("module without a name")
            if statement[1][1] == top:
                module = top
                ports = [value for kind, value in statement[2:] if kind == "name"]
            continue
        if module is None:
            continue
        if keyword == "endmodule":
            break
        if keyword in ("input", "output", "inout", "wire"):
            continue
        if keyword == "assign":
            left, position = parse_net(statement, 1)
            if position >= len(statement) or statement[position] != ("punct", "="):
                raise NetlistError("assign without '='")
            right, position = parse_net(statement, position + 1)
            if position != len(statement):
                raise NetlistError(f"cannot read assign to {left}")
            aliases.append((left, right))
            continue
        instances.append(parse_instance(statement))
    else:
        if module is not None:
            raise NetlistError(f"module {top} has no endmodule")

    if module is None:
        raise NetlistError(f"module {top} not found")
    if not instances:
        raise NetlistError(f"module {top} has no cells")
    return ports, aliases, instances


def spice_names(ports, aliases, instances):
    """Map Verilog nets to SPICE nodes: ports in capitals, other nets made safe and unique."""
    port_set = set(ports)
    merged = {}
    for left, right in aliases:
        if left in port_set and right in port_set:
            raise NetlistError(f"ports {left} and {right} are shorted; insert a buffer")
        if left in port_set:
            merged[right] = left
        elif right in port_set:
            merged[left] = right
        else:
            merged[left] = right

    names = {port: port.upper() for port in ports}
    taken = {name.lower() for name in names.values()} | {supply.lower() for supply in SUPPLIES}
    if len(taken) != len(ports) + len(SUPPLIES):
        raise NetlistError("ports collide with each other or with the supplies")

    def node(net):
        while net in merged:
            net = merged[net]
        if net not in names:
            # A node may not read as a number, so that no net can become ground (0)
            base = re.sub(r"[^A-Za-z0-9_]", "_", net).strip("_")
            if not base or base[0].isdigit():
                base = "n" + base
            candidate = base
            count = 1
            while candidate.lower() in taken:
                candidate = f"{base}_{count}"
                count += 1
            taken.add(candidate.lower())
            names[net] = candidate
        return names[net]

    return node


def write_spice(verilog_path, library_path, output_path, top):
    try:
        with open(verilog_path) as handle:
            text = handle.read()
    except OSError as error:
        raise NetlistError(f"cannot read netlist {verilog_path}: {error.strerror}")

    cell_pins = read_cell_pins(library_path)
    ports, aliases, instances = parse_module(text, top)
    node = spice_names(ports, aliases, instances)

    lines = [f"* {top}, written from {os.path.basename(verilog_path)}",
             f".subckt {top} {' '.join(port.upper() for port in ports)} {' '.join(SUPPLIES)}"]
    for cell, name, connections in instances:
        if cell not in cell_pins:
            raise NetlistError(f"instance {name}: cell {cell} is not in {library_path}")
        order = cell_pins[cell]
        signal_pins = [pin for pin in order if pin not in SUPPLIES]
        missing = [pin for pin in signal_pins if pin not in connections]
        unknown = [pin for pin in connections if pin not in order]
        if missing or unknown:
            raise NetlistError(f"instance {name} of {cell}: pins missing {missing}, unknown {unknown}")
        nodes = [pin if pin in SUPPLIES else node(connections[pin]) for pin in order]
        instance = "X" + re.sub(r"[^A-Za-z0-9_]", "_", name)
        lines.append(f"{instance} {' '.join(nodes)} {cell}")
    lines.append(f".ends {top}")

    with open(output_path, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    return len(instances)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("verilog", help="gate-level netlist written by Yosys")
    parser.add_argument("library", help="SPICE subcircuits of the kit's standard cells")
    parser.add_argument("output", help="SPICE file to write")
    parser.add_argument("--top", required=True, help="module to write")
    args = parser.parse_args(argv)

    try:
        count = write_spice(args.verilog, args.library, args.output, args.top)
    except NetlistError as error:
        print(f"netlist.py: {error}", file=sys.stderr)
        return 1
    print(f"netlist.py: {args.output}, {count} cells")
    return 0


if __name__ == "__main__":
    sys.exit(main())
