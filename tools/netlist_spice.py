#!/usr/bin/env python3
"""Gate netlist to SPICE subcircuit"""

import argparse
import os
import re
import sys
from pathlib import Path

POWER = "VDDD"
GROUND = "VSS"
TIE_CELLS = {"sg13g2_tiehi": POWER, "sg13g2_tielo": GROUND}
PORT_BUFFER = "sg13g2_buf_1"


def default_stdcell():
    root = os.environ.get("PDK_ROOT", "/opt/pdk")
    return Path(root) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"


def read_cell_pins(path):
    pins = {}
    for line in Path(path).read_text().splitlines():
        fields = line.split()
        if len(fields) >= 2 and fields[0].lower() == ".subckt":
            pins[fields[1]] = fields[2:]
    return pins


def strip_comments(text):
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    return re.sub(r"//[^\n]*", " ", text)


def tokenize(text):
    # Escaped identifiers run to the next white space and keep their brackets
    pattern = r"\\\S+|\d+'[bhdoBHDO][0-9a-fA-FxXzZ_]+|[A-Za-z_$][\w$]*(?:\[\d+\])?|\S"
    return re.findall(pattern, text)


def net_name(token):
    if token.startswith("\\"):
        token = token[1:]
    return token


def constant_value(token):
    match = re.fullmatch(r"1'[bh]([01])", token)
    return None if match is None else int(match.group(1))


class Module:
    def __init__(self):
        self.name = None
        self.ports = []
        self.directions = {}
        self.cells = []
        self.assigns = []


def parse_verilog(text):
    tokens = tokenize(strip_comments(text))
    module = Module()
    position = 0

    def statement():
        nonlocal position
        end = tokens.index(";", position)
        body = tokens[position:end]
        position = end + 1
        return body

    while position < len(tokens):
        token = tokens[position]
        if token == "module":
            body = statement()
            module.name = net_name(body[1])
            module.ports = [net_name(t) for t in body[2:] if t not in "(),"]
        elif token in ("input", "output", "inout"):
            body = statement()
            if "[" in body:
                sys.exit("netlist_spice: bus ports are not supported, run splitnets -ports")
            for name in body[1:]:
                if name != ",":
                    module.directions[net_name(name)] = token
        elif token in ("wire", "reg"):
            statement()
        elif token == "assign":
            body = statement()
            if len(body) != 4 or body[2] != "=":
                sys.exit(f"netlist_spice: unsupported assign {' '.join(body)}")
            module.assigns.append((net_name(body[1]), net_name(body[3])))
        elif token == "endmodule":
            break
        else:
            body = statement()
            cell_type, instance = body[0], net_name(body[1])
            pins = {}
            index = 3
            while index < len(body):
                if body[index] == ".":
                    pin = body[index + 1]
                    if body[index + 2] != "(":
                        sys.exit(f"netlist_spice: bad connection on {instance}")
                    if body[index + 4] != ")":
                        sys.exit(f"netlist_spice: {instance}.{pin} is not a single bit")
                    pins[pin] = net_name(body[index + 3])
                    index += 5
                else:
                    index += 1
            module.cells.append((cell_type, instance, pins))
    return module


class Nets:
    """Union of nets joined by assign statements and tie cells"""

    def __init__(self, fixed):
        self.parent = {}
        self.fixed = set(fixed)

    def find(self, net):
        self.parent.setdefault(net, net)
        while self.parent[net] != net:
            self.parent[net] = self.parent[self.parent[net]]
            net = self.parent[net]
        return net

    def join(self, first, second):
        first, second = self.find(first), self.find(second)
        if first == second:
            return True
        if first in self.fixed and second in self.fixed:
            return False
        if first in self.fixed:
            self.parent[second] = first
        else:
            self.parent[first] = second
        return True


def spice_name(net):
    name = re.sub(r"[^A-Za-z0-9_]", "_", net).strip("_")
    # Keep Yosys numbered nets (_12_) clear of plain node numbers
    if not name or name[0].isdigit():
        name = "n" + name
    return name


def convert(module, cell_pins, wire_load):
    ports = module.ports + [POWER, GROUND]
    nets = Nets(ports)
    buffers = []

    # Merge tie outputs into the rails
    for cell_type, instance, pins in module.cells:
        if cell_type in TIE_CELLS:
            for net in pins.values():
                if not nets.join(TIE_CELLS[cell_type], net):
                    buffers.append((instance, TIE_CELLS[cell_type], net))

    # Merge assigned nets, or buffer when both sides are ports
    for target, source in module.assigns:
        value = constant_value(source)
        if value is not None:
            source = POWER if value else GROUND
        if not nets.join(target, source):
            buffers.append((spice_name(target), source, target))

    lines = []
    used = set()
    for cell_type, instance, pins in module.cells:
        if cell_type in TIE_CELLS:
            continue
        if cell_type not in cell_pins:
            sys.exit(f"netlist_spice: no subcircuit for {cell_type}")
        nodes = []
        for pin in cell_pins[cell_type]:
            if pin == "VDD":
                nodes.append(POWER)
            elif pin == "VSS":
                nodes.append(GROUND)
            elif pin in pins:
                value = constant_value(pins[pin])
                net = (POWER if value else GROUND) if value is not None else nets.find(pins[pin])
                nodes.append(net)
            else:
                sys.exit(f"netlist_spice: {instance} leaves {cell_type}.{pin} open")
        used.update(nodes)
        lines.append(f"x{spice_name(instance)} {' '.join(spice_name(n) for n in nodes)} {cell_type}")

    for name, source, target in buffers:
        nodes = {"A": nets.find(source), "X": target, "VDD": POWER, "VSS": GROUND}
        used.update(nodes.values())
        pins = " ".join(spice_name(nodes[p]) for p in cell_pins[PORT_BUFFER])
        lines.append(f"xbuf_{name} {pins} {PORT_BUFFER}")

    # Check that no two nets collapse to one SPICE name
    names = {}
    for net in used:
        other = names.setdefault(spice_name(net), net)
        if other != net:
            sys.exit(f"netlist_spice: nets {other} and {net} share a SPICE name")

    internal = sorted(n for n in used if n not in ports)
    loads = [f"cwire_{spice_name(n)} {spice_name(n)} {GROUND} {wire_load}" for n in internal]
    return ports, lines, loads


def main():
    parser = argparse.ArgumentParser(description="Convert a Yosys gate netlist into a SPICE subcircuit")
    parser.add_argument("verilog", type=Path)
    parser.add_argument("-o", "--output", type=Path, required=True)
    parser.add_argument("--stdcell", type=Path, default=default_stdcell())
    parser.add_argument("--wire-load", default="1f")
    args = parser.parse_args()

    module = parse_verilog(args.verilog.read_text())
    cell_pins = read_cell_pins(args.stdcell)
    ports, cells, loads = convert(module, cell_pins, args.wire_load)

    text = [
        f"* Generated by tools/netlist_spice.py from {args.verilog}, do not edit",
        f"* Cells: {args.stdcell.name}",
        f".subckt {module.name} {' '.join(ports)}",
        *cells,
        "",
        "* wire load",
        *loads,
        ".ends",
        "",
    ]
    args.output.parent.mkdir(parents=True, exist_ok=True)
    args.output.write_text("\n".join(text))
    print(f"netlist_spice: {module.name}: {len(cells)} cells, {len(loads)} internal nets -> {args.output}")


if __name__ == "__main__":
    main()
