#!/usr/bin/env python3
"""Turn a yosys structural Verilog netlist of sky130_fd_sc_hd cells into a SPICE subcircuit."""

import argparse
import os
import re
import sys

RAILS = {"VGND": "VSS", "VNB": "VSS", "VPWR": "VDD", "VPB": "VDD"}
KIT_SPICE = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"

TOKEN = re.compile(r"""
    (?P<space>\s+)
  | (?P<comment>//[^\n]*|/\*.*?\*/)
  | (?P<escaped>\\\S+)
  | (?P<name>[A-Za-z_][A-Za-z0-9_$]*)
  | (?P<number>[0-9]+'[sS]?[bBoOdDhH][0-9a-fA-FxXzZ_]+|'[bBoOdDhH][0-9a-fA-FxXzZ_]+|[0-9]+)
  | (?P<punct>[()\[\]{},;.:=])
""", re.VERBOSE | re.DOTALL)


class NetlistError(Exception):
    pass


def read_kit(path):
    cells = {}
    try:
        lines = open(path).read().splitlines()
    except OSError as error:
        raise NetlistError(f"cannot read kit netlist {path}: {error.strerror}")

    index = 0
    while index < len(lines):
        words = lines[index].split()
        if not words or words[0].lower() != ".subckt":
            index += 1
            continue
        start = index
        header = words[1:]
        index += 1
        while index < len(lines) and lines[index].startswith("+"):
            header += lines[index][1:].split()
            index += 1
        while index < len(lines) and not lines[index].lower().startswith(".ends"):
            index += 1
        cells[header[0]] = (header[1:], lines[start:index + 1])
        index += 1
    if not cells:
        raise NetlistError(f"no .subckt found in kit netlist {path}")
    return cells


def tokenize(text, source):
    tokens = []
    position = 0
    line = 1
    while position < len(text):
        match = TOKEN.match(text, position)
        if not match:
            raise NetlistError(f"{source}:{line}: unexpected text {text[position:position + 20]!r}")
        kind = match.lastgroup
        if kind not in ("space", "comment"):
            tokens.append((kind, match.group(), line))
        line += match.group().count("\n")
        position = match.end()
    return tokens


class Parser:
    def __init__(self, tokens, source):
        self.tokens = tokens
        self.source = source
        self.index = 0

    def fail(self, message):
        if self.index < len(self.tokens):
            line = self.tokens[self.index][2]
        else:
            line = self.tokens[-1][2] if self.tokens else 1
        raise NetlistError(f"{self.source}:{line}: {message}")

    def peek(self):
        if self.index >= len(self.tokens):
            self.fail("unexpected end of file")
        return self.tokens[self.index]

    def take(self, expected=None):
        kind, value, _ = self.peek()
        if expected is not None and value != expected:
            self.fail(f"expected {expected!r}, found {value!r}")
        self.index += 1
        return kind, value

    def identifier(self):
        kind, value = self.take()
        if kind == "escaped":
            return value[1:]
        if kind != "name":
            self.fail(f"expected a name, found {value!r}")
        return value

    def integer(self):
        kind, value = self.take()
        if kind != "number" or not value.isdigit():
            self.fail(f"expected an integer, found {value!r}")
        return int(value)


def parse(text, source):
    tokens = tokenize(text, source)
    if not tokens:
        raise NetlistError(f"{source}: empty netlist")
    parser = Parser(tokens, source)
    module = {"ports": [], "nets": {}, "assigns": [], "instances": []}

    # module header
    parser.take("module")
    module["name"] = parser.identifier()
    parser.take("(")
    if parser.peek()[1] != ")":
        module["ports"].append(parser.identifier())
        while parser.peek()[1] == ",":
            parser.take(",")
            module["ports"].append(parser.identifier())
    parser.take(")")
    parser.take(";")

    def net_reference():
        kind, value, _ = parser.peek()
        if kind == "number":
            parser.fail(f"constant {value} in the netlist, which needs a tie cell")
        name = parser.identifier()
        if name not in module["nets"]:
            parser.fail(f"net {name} is not declared")
        width = module["nets"][name]
        if parser.peek()[1] == "[":
            parser.take("[")
            bit = parser.integer()
            parser.take("]")
            if width is None or bit not in width:
                parser.fail(f"bit {bit} is outside net {name}")
            return f"{name}[{bit}]"
        if width is not None:
            parser.fail(f"vector net {name} used whole, split the nets first")
        return name

    # declarations, assigns and cells
    while parser.peek()[1] != "endmodule":
        _, word = parser.take()
        if word in ("input", "output", "inout", "wire"):
            width = None
            if parser.peek()[1] == "[":
                parser.take("[")
                high = parser.integer()
                parser.take(":")
                low = parser.integer()
                parser.take("]")
                width = range(min(high, low), max(high, low) + 1)
            while True:
                name = parser.identifier()
                if word != "wire" and name not in module["ports"]:
                    parser.fail(f"{name} is declared {word} but is not in the port list")
                if word != "wire" and width is not None:
                    parser.fail(f"vector port {name} is not supported")
                module["nets"][name] = width
                if parser.peek()[1] != ",":
                    break
                parser.take(",")
            parser.take(";")
        elif word == "assign":
            left = net_reference()
            parser.take("=")
            right = net_reference()
            parser.take(";")
            module["assigns"].append((left, right))
        else:
            parser.index -= 1
            line = parser.peek()[2]
            cell = parser.identifier()
            instance = parser.identifier()
            pins = {}
            parser.take("(")
            while True:
                if parser.peek()[1] != ".":
                    parser.fail(f"cell {instance} must use named pin connections")
                parser.take(".")
                pin = parser.identifier()
                if pin in pins:
                    parser.fail(f"pin {pin} of {instance} is connected twice")
                parser.take("(")
                pins[pin] = None if parser.peek()[1] == ")" else net_reference()
                parser.take(")")
                if parser.peek()[1] != ",":
                    break
                parser.take(",")
            parser.take(")")
            parser.take(";")
            module["instances"].append((cell, instance, pins, line))
    parser.take("endmodule")
    if parser.index != len(tokens):
        parser.fail("text after endmodule (one module per netlist)")

    missing = [port for port in module["ports"] if port not in module["nets"]]
    if missing:
        raise NetlistError(f"{source}: port {missing[0]} has no direction")
    return module


def spice_name(name):
    return re.sub(r"[^A-Za-z0-9_]", "_", name)


def convert(module, kit, source):
    # port names are upper case in the subcircuit, the rails come last
    ports = [port.upper() for port in module["ports"]]
    alias = {port: port.upper() for port in module["ports"]}
    taken = {port.lower(): port for port in module["ports"]}
    for rail in ("VDD", "VSS"):
        if rail.lower() in taken:
            raise NetlistError(f"{source}: net {taken[rail.lower()]} collides with rail {rail}")
        taken[rail.lower()] = rail

    def spice_net(net):
        if net in alias:
            return alias[net]
        name = spice_name(net)
        if name.lower() in taken and taken[name.lower()] != net:
            raise NetlistError(f"{source}: nets {taken[name.lower()]} and {net} both become {name} in SPICE")
        taken[name.lower()] = net
        alias[net] = name
        return name

    # assigns merge two nets, and at most one of them may be a port
    for left, right in module["assigns"]:
        left_net, right_net = spice_net(left), spice_net(right)
        if left_net == right_net:
            continue
        if left_net in ports and right_net in ports:
            raise NetlistError(f"{source}: assign {left} = {right} joins two ports")
        keep, drop = (left_net, right_net) if left_net in ports else (right_net, left_net)
        for net, name in alias.items():
            if name == drop:
                alias[net] = keep

    lines = []
    used = []
    for cell, instance, pins, line in module["instances"]:
        if cell not in kit:
            raise NetlistError(f"{source}:{line}: unknown cell {cell} (instance {instance})")
        kit_ports = kit[cell][0]
        for pin in pins:
            if pin not in kit_ports or pin in RAILS:
                raise NetlistError(f"{source}:{line}: cell {cell} has no signal pin {pin} (instance {instance})")
        nodes = []
        for pin in kit_ports:
            if pin in RAILS:
                nodes.append(RAILS[pin])
            elif pin not in pins:
                raise NetlistError(f"{source}:{line}: pin {pin} of {instance} ({cell}) is not connected")
            elif pins[pin] is None:
                nodes.append(spice_net(f"nc_{instance}_{pin}"))
            else:
                nodes.append(spice_net(pins[pin]))
        lines.append(" ".join(["X" + spice_name(instance)] + nodes + [cell]))
        if cell not in used:
            used.append(cell)
    return ports, lines, used


def main():
    arguments = argparse.ArgumentParser(description=__doc__)
    arguments.add_argument("netlist", help="structural Verilog from yosys")
    arguments.add_argument("output", help="SPICE file to write")
    arguments.add_argument("--kit", help="kit cell netlist (default: $PDK_ROOT/" + KIT_SPICE + ")")
    arguments.add_argument("--also", action="append", default=[],
                           help="a further kit cell to copy, for the level above")
    options = arguments.parse_args()

    try:
        kit_path = options.kit
        if kit_path is None:
            if not os.environ.get("PDK_ROOT"):
                raise NetlistError("PDK_ROOT is not set and no --kit was given")
            kit_path = os.path.join(os.environ["PDK_ROOT"], KIT_SPICE)
        kit = read_kit(kit_path)
        try:
            text = open(options.netlist).read()
        except OSError as error:
            raise NetlistError(f"cannot read {options.netlist}: {error.strerror}")
        module = parse(text, options.netlist)
        if not module["instances"]:
            raise NetlistError(f"{options.netlist}: module {module['name']} has no cells")
        ports, lines, used = convert(module, kit, options.netlist)
        for cell in options.also:
            if cell not in kit:
                raise NetlistError(f"unknown cell {cell} given by --also")
            if cell not in used:
                used.append(cell)
    except NetlistError as error:
        print(f"gate_to_spice: error: {error}", file=sys.stderr)
        return 1

    # output
    out = [f"* generated by scripts/gate_to_spice.py from {options.netlist}, do not edit",
           f".subckt {module['name']} {' '.join(ports + ['VDD', 'VSS'])}"]
    out += lines
    out += [f".ends {module['name']}", "", f"* kit cells copied from {kit_path}"]
    for cell in used:
        out += [""] + kit[cell][1]
    with open(options.output, "w") as handle:
        handle.write("\n".join(out) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
