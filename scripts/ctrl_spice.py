#!/usr/bin/env python3
"""Turns the sequencer's gate-level Verilog into a SPICE subcircuit of the kit's standard cells."""
import argparse
import os
import re
import sys

SUPPLY_NETS = {"VDD": "vddd", "VSS": "vss"}

# Estimated wire load, 1 fF for every pin on a net (about 10 um of Metal1 and Metal2 each),
# for a block of some 40 cells in 30 by 30 um.
WIRE_FF_PER_PIN = 1.0

TOKEN = re.compile(r"\\(\S+)|([A-Za-z_][A-Za-z0-9_$]*)|(\d+'[bB][01]+)|(\d+)|(\S)")


class NetlistError(Exception):
    pass


# Kit cells
def read_cdl_pins(text):
    """Pin order and directions of every cell, from the kit's CDL (.SUBCKT and *.PININFO)."""
    cells = {}
    current = None
    for line in text.splitlines():
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            if len(words) < 2:
                raise NetlistError(f"CDL: .SUBCKT without a name: {line!r}")
            current = words[1]
            cells[current] = {"pins": words[2:], "dirs": {}}
        elif words[0].upper() == "*.PININFO" and current is not None:
            for item in words[1:]:
                pin, _, direction = item.partition(":")
                if direction not in ("I", "O", "B"):
                    raise NetlistError(f"CDL: {current}: unknown pin direction {item!r}")
                cells[current]["dirs"][pin] = direction
        elif words[0].lower() == ".ends":
            current = None
    for name, cell in cells.items():
        if set(cell["dirs"]) != set(cell["pins"]):
            raise NetlistError(f"CDL: {name}: *.PININFO does not list exactly the subcircuit's pins")
    if not cells:
        raise NetlistError("CDL: no .SUBCKT found")
    return cells


def read_spice_cells(text):
    """Each cell's subcircuit text from the kit's SPICE file, keyed by name."""
    cells = {}
    lines = text.splitlines()
    index = 0
    while index < len(lines):
        words = lines[index].split()
        if words and words[0].lower() == ".subckt":
            name = words[1]
            body = []
            while index < len(lines):
                body.append(lines[index])
                if lines[index].split()[:1] and lines[index].split()[0].lower() == ".ends":
                    break
                index += 1
            else:
                raise NetlistError(f"SPICE: {name} has no .ends")
            cells[name] = {"pins": words[2:], "text": "\n".join(body)}
        index += 1
    if not cells:
        raise NetlistError("SPICE: no .subckt found")
    return cells


# Gate-level Verilog
def tokenize(text):
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    text = re.sub(r"//[^\n]*", " ", text)
    tokens = []
    for match in TOKEN.finditer(text):
        escaped, word, constant, number, symbol = match.groups()
        if escaped is not None:
            tokens.append(("id", escaped))
        elif word is not None:
            tokens.append(("id", word))
        elif constant is not None:
            tokens.append(("const", constant))
        elif number is not None:
            tokens.append(("num", number))
        else:
            tokens.append(("sym", symbol))
    return tokens


class Parser:
    def __init__(self, tokens):
        self.tokens = tokens
        self.position = 0

    def peek(self):
        if self.position >= len(self.tokens):
            return ("eof", "")
        return self.tokens[self.position]

    def take(self, kind=None, value=None):
        token = self.peek()
        if token[0] == "eof":
            raise NetlistError("Verilog: unexpected end of file")
        if (kind and token[0] != kind) or (value and token[1] != value):
            raise NetlistError(f"Verilog: expected {value or kind}, found {token[1]!r}")
        self.position += 1
        return token[1]

    def range_(self):
        if self.peek() != ("sym", "["):
            return None
        self.take("sym", "[")
        high = int(self.take("num"))
        self.take("sym", ":")
        low = int(self.take("num"))
        self.take("sym", "]")
        return high, low

    def net(self):
        """One bit: a name, or a name with a bit select."""
        token = self.peek()
        if token[0] == "const":
            raise NetlistError(f"Verilog: constant {token[1]} on a net, where a tie cell belongs")
        if token == ("sym", "{"):
            raise NetlistError("Verilog: concatenation is not supported")
        name = self.take("id")
        if self.peek() == ("sym", "["):
            self.take("sym", "[")
            bit = self.take("num")
            if self.peek() == ("sym", ":"):
                raise NetlistError(f"Verilog: part select of {name} is not supported")
            self.take("sym", "]")
            name = f"{name}[{bit}]"
        return name


def parse_verilog(text):
    """The module's name, ports in order, directions, aliases and cell instances."""
    parser = Parser(tokenize(text))
    parser.take("id", "module")
    module = parser.take("id")
    ports = []
    parser.take("sym", "(")
    while parser.peek() != ("sym", ")"):
        ports.append(parser.take("id"))
        if parser.peek() == ("sym", ","):
            parser.take("sym", ",")
    parser.take("sym", ")")
    parser.take("sym", ";")

    directions = {}
    wires = {}
    assigns = []
    instances = []
    while True:
        keyword = parser.take("id")
        if keyword == "endmodule":
            break
        if keyword in ("input", "output", "inout", "wire"):
            bits = parser.range_()
            names = [parser.take("id")]
            while parser.peek() == ("sym", ","):
                parser.take("sym", ",")
                names.append(parser.take("id"))
            parser.take("sym", ";")
            for name in names:
                if keyword == "wire":
                    wires[name] = bits
                else:
                    if bits is not None:
                        raise NetlistError(f"Verilog: port {name} is a bus; split the ports")
                    directions[name] = keyword
            continue
        if keyword == "assign":
            left = parser.net()
            parser.take("sym", "=")
            right = parser.net()
            parser.take("sym", ";")
            assigns.append((left, right))
            continue
        instance = parser.take("id")
        parser.take("sym", "(")
        pins = {}
        while parser.peek() != ("sym", ")"):
            parser.take("sym", ".")
            pin = parser.take("id")
            parser.take("sym", "(")
            net = None if parser.peek() == ("sym", ")") else parser.net()
            parser.take("sym", ")")
            if pin in pins:
                raise NetlistError(f"Verilog: {instance}: pin {pin} connected twice")
            pins[pin] = net
            if parser.peek() == ("sym", ","):
                parser.take("sym", ",")
        parser.take("sym", ")")
        parser.take("sym", ";")
        instances.append({"cell": keyword, "name": instance, "pins": pins})
    if parser.peek()[0] != "eof":
        raise NetlistError(f"Verilog: text after endmodule: {parser.peek()[1]!r}")

    for port in ports:
        if port not in directions:
            raise NetlistError(f"Verilog: port {port} has no direction")
    for name in directions:
        if name not in ports:
            raise NetlistError(f"Verilog: {name} is declared as a port but is not in the port list")
    return {"module": module, "ports": ports, "directions": directions, "wires": wires,
            "assigns": assigns, "instances": instances}


# Conversion
def spice_name(name):
    name = re.sub(r"[^A-Za-z0-9_]+", "_", name)
    name = re.sub(r"_+", "_", name).strip("_")
    return name if name[:1].isalpha() else "n" + name


def convert(verilog_text, cdl_text, spice_text, source="the gate-level netlist"):
    design = parse_verilog(verilog_text)
    pin_info = read_cdl_pins(cdl_text)
    kit_cells = read_spice_cells(spice_text)
    ports = design["ports"]

    # aliases from assign, a port name wins
    parent = {}

    def find(net):
        while parent.get(net, net) != net:
            net = parent[net]
        return net

    for left, right in design["assigns"]:
        a, b = find(left), find(right)
        if a == b:
            continue
        if a in ports and b in ports:
            raise NetlistError(f"Verilog: ports {a} and {b} are joined by an assign")
        if b in ports:
            a, b = b, a
        parent[b] = a

    # instances, in the kit's pin order
    lines = []
    loads = {}
    drivers = {}
    for port in ports:
        if design["directions"][port] == "input":
            drivers.setdefault(find(port), []).append(f"input {port}")
    used = []
    unconnected = []
    for instance in design["instances"]:
        cell = instance["cell"]
        if cell not in pin_info:
            raise NetlistError(f"{instance['name']}: {cell} is not a cell of the kit's CDL")
        if cell not in kit_cells:
            raise NetlistError(f"{instance['name']}: {cell} is not in the kit's SPICE file")
        order = pin_info[cell]["pins"]
        if kit_cells[cell]["pins"] != order:
            raise NetlistError(f"{cell}: pin order differs between the kit's CDL and SPICE files")
        for pin in instance["pins"]:
            if pin not in order:
                raise NetlistError(f"{instance['name']}: {cell} has no pin {pin}")
            if pin in SUPPLY_NETS:
                raise NetlistError(f"{instance['name']}: supply pin {pin} connected in the netlist")
        nodes = []
        for pin in order:
            direction = pin_info[cell]["dirs"][pin]
            if direction == "B":
                if pin not in SUPPLY_NETS:
                    raise NetlistError(f"{cell}: unknown supply pin {pin}")
                nodes.append(SUPPLY_NETS[pin])
                continue
            net = instance["pins"].get(pin)
            if net is None:
                if direction == "I":
                    raise NetlistError(f"{instance['name']}: input {pin} of {cell} is unconnected")
                nodes.append(spice_name(f"nc_{instance['name']}_{pin}"))
                unconnected.append(nodes[-1])
                continue
            net = find(net)
            loads[net] = loads.get(net, 0) + 1
            if direction == "O":
                drivers.setdefault(net, []).append(f"{instance['name']}.{pin}")
            nodes.append(net)
        element = spice_name("x" + instance["name"])
        if element in (line[0] for line in lines):
            raise NetlistError(f"two instances become element {element}")
        lines.append((element, nodes, cell))
        if cell not in used:
            used.append(cell)

    # every net driven exactly once
    for net in loads:
        count = len(drivers.get(net, []))
        if count == 0:
            raise NetlistError(f"net {net} has no driver")
        if count > 1:
            raise NetlistError(f"net {net} has {count} drivers: {', '.join(drivers[net])}")
    for port in ports:
        net = find(port)
        if design["directions"][port] == "output" and not drivers.get(net):
            raise NetlistError(f"output {port} has no driver")
        if design["directions"][port] == "input" and net not in loads:
            raise NetlistError(f"input {port} drives nothing")

    # SPICE names, with no two nets on one node
    names = {}
    for net in sorted(set(loads) | {find(port) for port in ports}):
        name = spice_name(net)
        if name in names.values() or name in SUPPLY_NETS.values():
            raise NetlistError(f"nets {net} and another both become node {name}")
        names[net] = name
    for node in unconnected:
        if node in names.values():
            raise NetlistError(f"unconnected pin's node {node} is also a net")
    for port in ports:
        if names[find(port)] != port:
            raise NetlistError(f"port {port} is not a plain SPICE name")

    out = [f"* Generated by scripts/ctrl_spice.py from {source} and the kit's sg13g2_stdcell SPICE",
           f".subckt {design['module']} {' '.join(ports)} {' '.join(SUPPLY_NETS.values())}"]
    for name, nodes, cell in lines:
        out.append(f"{name} {' '.join(names.get(node, node) for node in nodes)} {cell}")
    out.append("")
    out.append("* estimated wire loads")
    for net in sorted(loads, key=lambda net: names[net]):
        femto = WIRE_FF_PER_PIN * (loads[net] + (1 if net in ports else 0))
        out.append(f"xcw_{names[net]} {names[net]} vss cparasitic c={femto:g}f")
    out.append(f".ends {design['module']}")
    out.append("")
    out.append("* kit cells")
    for cell in used:
        out.append(kit_cells[cell]["text"])
        out.append("")
    return "\n".join(out) + "\n", {"cells": len(lines), "nets": len(loads), "kinds": used}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("verilog")
    parser.add_argument("output")
    kit = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.ref/sg13g2_stdcell")
    parser.add_argument("--cdl", default=os.path.join(kit, "cdl/sg13g2_stdcell.cdl"))
    parser.add_argument("--spice", default=os.path.join(kit, "spice/sg13g2_stdcell.spice"))
    args = parser.parse_args(argv)
    try:
        with open(args.verilog) as handle:
            verilog = handle.read()
        with open(args.cdl) as handle:
            cdl = handle.read()
        with open(args.spice) as handle:
            spice = handle.read()
        text, summary = convert(verilog, cdl, spice, os.path.relpath(args.verilog))
    except (OSError, NetlistError) as error:
        print(f"ctrl_spice: {error}", file=sys.stderr)
        return 1
    with open(args.output + ".tmp", "w") as handle:
        handle.write(text)
    os.replace(args.output + ".tmp", args.output)
    print(f"ctrl_spice: wrote {args.output}, {summary['cells']} cells of {len(summary['kinds'])} kinds, "
          f"{summary['nets']} nets")
    return 0


if __name__ == "__main__":
    sys.exit(main())
