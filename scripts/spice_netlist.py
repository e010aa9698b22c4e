#!/usr/bin/env python3
"""Turn a gate-level Verilog netlist from Yosys into a SPICE subcircuit."""

import argparse
import os
import re
import sys

SUPPLIES = {"VDD": "vdd", "VSS": "vss"}
TOKEN = re.compile(
    r"\s+|/\*.*?\*/|//[^\n]*"
    r"|(?P<escaped>\\\S+)"
    r"|(?P<const>\d*'[sS]?[bodhBODH][0-9a-fA-FxXzZ_?]+)"
    r"|(?P<number>\d+)"
    r"|(?P<ident>[A-Za-z_][A-Za-z0-9_$]*)"
    r"|(?P<punct>[()\[\]:;,.{}#=])",
    re.S,
)
SPICE_NAME = re.compile(r"[a-z][a-z0-9_]*\Z")


class NetlistError(Exception):
    pass


def default_cell_library():
    root = os.environ.get("PDK_ROOT")
    if not root:
        return None
    return os.path.join(root, "ihp-sg13g2", "libs.ref", "sg13g2_stdcell",
                        "spice", "sg13g2_stdcell.spice")


def read_cell_pins(path):
    """Pin order of every .subckt in the kit's cell netlist."""
    with open(path) as handle:
        lines = handle.read().splitlines()
    joined = []
    for line in lines:
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)

    cells = {}
    for line in joined:
        fields = line.split()
        if fields and fields[0].lower() == ".subckt":
            if len(fields) < 2:
                raise NetlistError(f"{path}: .subckt without a name")
            cells[fields[1]] = [pin for pin in fields[2:] if "=" not in pin]
    if not cells:
        raise NetlistError(f"{path}: no .subckt found")
    return cells


def tokenize(text, path):
    tokens = []
    position = 0
    line = 1
    while position < len(text):
        match = TOKEN.match(text, position)
        if not match:
            raise NetlistError(f"{path}:{line}: cannot parse near "
                               f"{text[position:position + 20]!r}")
        if match.lastgroup:
            value = match.group()
            if match.lastgroup == "escaped":
                value = value[1:]
            tokens.append((match.lastgroup, value, line))
        line += match.group().count("\n")
        position = match.end()
    tokens.append(("end", "", line))
    return tokens


class Parser:
    def __init__(self, tokens, path):
        self.tokens = tokens
        self.path = path
        self.index = 0

    def peek(self):
        return self.tokens[self.index]

    def fail(self, message, token=None):
        token = token or self.peek()
        raise NetlistError(f"{self.path}:{token[2]}: {message}")

    def take(self, expected=None):
        token = self.peek()
        if expected is not None and token[1] != expected:
            found = token[1] or "end of file"
            self.fail(f"expected '{expected}', found '{found}'")
        if token[0] == "end":
            self.fail("unexpected end of file")
        self.index += 1
        return token

    def name(self):
        token = self.peek()
        if token[0] not in ("ident", "escaped"):
            self.fail(f"expected a name, found '{token[1] or 'end of file'}'")
        return self.take()[1]

    def number(self):
        token = self.peek()
        if token[0] != "number":
            self.fail(f"expected a number, found '{token[1]}'")
        return int(self.take()[1])

    def module(self):
        self.take("module")
        design = {"name": self.name(), "ports": [], "wires": {},
                  "directions": {}, "cells": []}
        if self.peek()[1] == "(":
            self.take("(")
            if self.peek()[1] != ")":
                design["ports"].append(self.name())
                while self.peek()[1] == ",":
                    self.take(",")
                    design["ports"].append(self.name())
            self.take(")")
        self.take(";")

        while self.peek()[1] != "endmodule":
            token = self.peek()
            if token[1] in ("input", "output", "wire"):
                self.declaration(design)
            elif token[1] == "assign":
                self.fail("direct assignment between nets, which SPICE "
                          "cannot carry: buffer it in synthesis")
            elif token[0] in ("ident", "escaped"):
                self.instance(design)
            else:
                self.fail(f"unexpected '{token[1] or 'end of file'}'")
        self.take("endmodule")
        if self.peek()[0] != "end":
            self.fail("only one module per netlist is supported")
        return design

    def declaration(self, design):
        kind = self.take()[1]
        bits = None
        if self.peek()[1] == "[":
            self.take("[")
            left = self.number()
            self.take(":")
            right = self.number()
            self.take("]")
            step = -1 if left >= right else 1
            bits = list(range(left, right + step, step))
        names = [self.name()]
        while self.peek()[1] == ",":
            self.take(",")
            names.append(self.name())
        self.take(";")
        for net in names:
            if net in design["wires"] and design["wires"][net] != bits:
                self.fail(f"'{net}' declared with two widths")
            design["wires"][net] = bits
            if kind != "wire":
                design["directions"][net] = kind

    def instance(self, design):
        cell_token = self.peek()
        cell = self.name()
        if self.peek()[1] == "#":
            self.fail(f"parameters on '{cell}' are not supported")
        instance = self.name()
        self.take("(")
        pins = {}
        if self.peek()[1] != ")":
            self.connection(pins, design)
            while self.peek()[1] == ",":
                self.take(",")
                self.connection(pins, design)
        self.take(")")
        self.take(";")
        design["cells"].append((cell, instance, pins, cell_token[2]))

    def connection(self, pins, design):
        if self.peek()[1] != ".":
            self.fail("only named pin connections are supported")
        self.take(".")
        pin = self.name()
        if pin in pins:
            self.fail(f"pin '{pin}' connected twice")
        self.take("(")
        if self.peek()[1] == ")":
            pins[pin] = None
        else:
            pins[pin] = self.net(design)
        self.take(")")

    def net(self, design):
        token = self.peek()
        if token[0] == "const":
            self.fail(f"constant {token[1]} on a cell pin: map it to a tie cell")
        if token[1] == "{":
            self.fail("concatenation on a cell pin is not supported")
        net = self.name()
        if net not in design["wires"]:
            self.fail(f"undeclared net '{net}'", token)
        bits = design["wires"][net]
        if self.peek()[1] == "[":
            self.take("[")
            bit = self.number()
            self.take("]")
            if bits is None or bit not in bits:
                self.fail(f"'{net}[{bit}]' is outside its declaration", token)
            return (net, bit)
        if bits is not None and len(bits) != 1:
            self.fail(f"bus '{net}' on a one-bit pin", token)
        return (net, bits[0] if bits else None)


def plain(text):
    return re.sub(r"[^a-z0-9]+", "_", text.lower()).strip("_")


def convert(verilog_path, cells_path, renames):
    with open(verilog_path) as handle:
        text = handle.read()
    path = os.path.basename(verilog_path)
    design = Parser(tokenize(text, path), path).module()
    library = read_cell_pins(cells_path)

    # Port names
    names = {}
    port_list = ["vdd", "vss"]
    for port in design["ports"]:
        if port not in design["directions"]:
            raise NetlistError(f"{path}: port '{port}' has no direction")
        if design["directions"][port] != "input" and \
                design["directions"][port] != "output":
            raise NetlistError(f"{path}: port '{port}' is not an input "
                               "or output")
        base = renames.get(port, port).lower()
        bits = design["wires"][port]
        for bit in bits if bits is not None else [None]:
            spice = base if bit is None else f"{base}{bit}"
            if not SPICE_NAME.match(spice):
                raise NetlistError(f"{path}: port name '{spice}' is not "
                                   "a plain SPICE name")
            names[(port, bit)] = spice
            port_list.append(spice)

    # Internal net names
    for cell, instance, pins, line in design["cells"]:
        for net in pins.values():
            if net is None or net in names:
                continue
            spice = plain(net[0] if net[1] is None else f"{net[0]}_{net[1]}")
            if not spice or not spice[0].isalpha():
                spice = "n" + spice
            names[net] = spice
    used = {}
    for net, spice in names.items():
        if spice in used or spice in SUPPLIES.values():
            raise NetlistError(f"{path}: nets '{used.get(spice, spice)}' and "
                               f"'{net[0]}' both become '{spice}'")
        used[spice] = net[0]

    # Cells
    lines = []
    instances = set()
    connected = set()
    for cell, instance, pins, line in design["cells"]:
        where = f"{path}:{line}"
        if cell not in library:
            raise NetlistError(f"{where}: unknown cell '{cell}'")
        order = library[cell]
        for pin in pins:
            if pin not in order or pin in SUPPLIES:
                raise NetlistError(f"{where}: '{cell}' has no pin '{pin}'")
        nodes = []
        for pin in order:
            if pin in SUPPLIES:
                nodes.append(SUPPLIES[pin])
                continue
            if pins.get(pin) is None:
                raise NetlistError(f"{where}: pin '{pin}' of '{instance}' "
                                   "is not connected")
            nodes.append(names[pins[pin]])
            connected.add(pins[pin])
        label = "x" + plain(instance)
        if label in instances:
            raise NetlistError(f"{where}: instance name '{label}' repeats")
        instances.add(label)
        lines.append(" ".join([label] + nodes + [cell]))

    for (port, bit), spice in names.items():
        if design["directions"].get(port) == "output" and \
                (port, bit) not in connected:
            raise NetlistError(f"{path}: output '{spice}' is not connected "
                               "to any cell")

    header = [f"* Generated by scripts/spice_netlist.py from {path}",
              f".subckt {design['name']} {' '.join(port_list)}"]
    return "\n".join(header + lines + [f".ends {design['name']}", ""])


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("verilog")
    parser.add_argument("spice")
    parser.add_argument("--cells", default=default_cell_library(),
                        help="the kit's standard-cell SPICE netlist")
    parser.add_argument("--rename", action="append", default=[],
                        metavar="PORT=NAME", help="SPICE name of a port")
    args = parser.parse_args(argv)

    renames = {}
    for item in args.rename:
        port, _, name = item.partition("=")
        if not port or not name:
            parser.error(f"bad --rename '{item}'")
        renames[port] = name
    if not args.cells:
        parser.error("PDK_ROOT is not set, so --cells is needed")

    try:
        text = convert(args.verilog, args.cells, renames)
    except (NetlistError, OSError) as error:
        print(f"spice_netlist: {error}", file=sys.stderr)
        return 1
    os.makedirs(os.path.dirname(os.path.abspath(args.spice)), exist_ok=True)
    with open(args.spice, "w") as handle:
        handle.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
