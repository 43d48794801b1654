#!/usr/bin/env python3
# ==============================================================================
# spice_netlist.py : gate-level Verilog to a transistor-level subcircuit
# ==============================================================================
"""Write the routed islet_trim netlist as a SPICE subcircuit of kit cells.

Usage: spice_netlist.py NETLIST.v CELLS.spice OUTPUT.spice [NETLIST.spef]
"""

import os
import re
import sys

MODULE = "islet_trim"
PORTS = ["clk", "rst_n", "start", "hit", "inject",
         "code0", "code1", "code2", "code3", "busy", "dvdd", "dgnd"]
SUPPLIES = {"VDD": "dvdd", "VSS": "dgnd"}


class NetlistError(Exception):
    pass


# ------------------------------------------------------------------------------
# Kit cells
# ------------------------------------------------------------------------------

def read_cell_pins(path):
    pins = {}
    with open(path) as stream:
        for line in stream:
            fields = line.split()
            if len(fields) >= 2 and fields[0].lower() == ".subckt":
                pins[fields[1]] = fields[2:]
    if not pins:
        raise NetlistError(f"no .subckt in {path}")
    return pins


# ------------------------------------------------------------------------------
# Wire capacitance
# ------------------------------------------------------------------------------
# Each net's total capacitance from the flow's extraction, coupling included,
# is lumped to dgnd.

def read_wire_caps(path):
    units = {"FF": 1e-15, "PF": 1e-12, "NF": 1e-9}
    scale = None
    names = {}
    caps = {}
    section = None
    with open(path) as stream:
        for line in stream:
            fields = line.split()
            if not fields:
                continue
            if fields[0] == "*C_UNIT":
                scale = float(fields[1]) * units[fields[2].upper()]
            elif fields[0] == "*NAME_MAP":
                section = "map"
            elif fields[0] in ("*PORTS", "*D_NET"):
                section = None
            if section == "map" and len(fields) == 2 and fields[0].startswith("*"):
                names[fields[0]] = fields[1]
            if fields[0] == "*D_NET":
                net = names.get(fields[1], fields[1])
                caps[net.replace("\\", "")] = float(fields[2])
    if scale is None or not caps:
        raise NetlistError(f"no *C_UNIT or no *D_NET in {path}")
    return {net: value * scale for net, value in caps.items()}


# ------------------------------------------------------------------------------
# Verilog
# ------------------------------------------------------------------------------

TOKEN = re.compile(r"\\\S+|[A-Za-z_][A-Za-z0-9_$]*(?:\[\d+\])?|\d+'[bBhHdD][0-9a-fA-FxXzZ_]+"
                   r"|\[\d+:\d+\]|[(),;.=]")


def strip_comments(text):
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    return re.sub(r"//[^\n]*", " ", text)


def tokens(text):
    position = 0
    for match in TOKEN.finditer(text):
        gap = text[position:match.start()]
        if gap.strip():
            raise NetlistError(f"unparsed text in the netlist: {gap.strip()[:40]!r}")
        position = match.end()
        yield match.group(0)
    if text[position:].strip():
        raise NetlistError(f"unparsed text at the end: {text[position:].strip()[:40]!r}")


def bit_name(token, following):
    """An escaped name keeps its own brackets; a plain one takes a [n] after it."""
    if token.startswith("\\"):
        return token[1:]
    return token + following


def parse_module(text):
    words = list(tokens(strip_comments(text)))
    index = 0

    def take(expected=None):
        nonlocal index
        if index >= len(words):
            raise NetlistError("the netlist ends early")
        word = words[index]
        index += 1
        if expected is not None and word != expected:
            raise NetlistError(f"expected {expected!r}, read {word!r}")
        return word

    while take() != "module":
        pass
    if take() != MODULE:
        raise NetlistError(f"the first module is not {MODULE}")
    while take() != ";":
        pass

    directions = {}
    assigns = []
    instances = []
    while True:
        word = take()
        if word == "endmodule":
            break
        if word in ("input", "output", "inout", "wire"):
            width = None
            names = []
            while True:
                item = take()
                if item == ";":
                    break
                if item.startswith("["):
                    width = tuple(int(n) for n in item[1:-1].split(":"))
                elif item != ",":
                    names.append(item.lstrip("\\"))
            if word != "wire":
                for name in names:
                    directions[name] = (word, width)
        elif word == "assign":
            left = bit_name(take(), "")
            take("=")
            right = take()
            if re.match(r"\d+'", right):
                raise NetlistError(f"assign of a constant to {left}: the flow should tie it by a cell")
            right = bit_name(right, "")
            take(";")
            assigns.append((left, right))
        else:
            cell = word
            name = take().lstrip("\\")
            take("(")
            pins = {}
            while True:
                item = take()
                if item == ")":
                    break
                if item == ",":
                    continue
                if item != ".":
                    raise NetlistError(f"{name}: only named pin connections are read")
                pin = take()
                take("(")
                net = take()
                if net == ")":
                    pins[pin] = None
                    continue
                if re.match(r"\d+'", net):
                    raise NetlistError(f"{name}.{pin} is tied to a constant")
                pins[pin] = bit_name(net, "")
                take(")")
            take(";")
            instances.append((cell, name, pins))
    return directions, assigns, instances


# ------------------------------------------------------------------------------
# Nets and names
# ------------------------------------------------------------------------------

def port_bits(directions):
    bits = {}
    for name, (_, width) in directions.items():
        if width is None:
            bits[name] = name
        else:
            high, low = width
            for bit in range(min(high, low), max(high, low) + 1):
                bits[f"{name}[{bit}]"] = f"{name}{bit}"
    return bits


class Nets:
    def __init__(self, fixed):
        self.parent = {}
        self.fixed = dict(fixed)
        self.used = set(self.fixed.values())
        self.names = {}

    def find(self, net):
        self.parent.setdefault(net, net)
        while self.parent[net] != net:
            self.parent[net] = self.parent[self.parent[net]]
            net = self.parent[net]
        return net

    def join(self, first, second):
        first, second = self.find(first), self.find(second)
        if first == second:
            return
        if first in self.fixed and second in self.fixed:
            raise NetlistError(f"ports {first} and {second} are joined by an assign")
        if second in self.fixed:
            first, second = second, first
        self.parent[second] = first

    def spice(self, net):
        root = self.find(net)
        if root in self.fixed:
            return self.fixed[root]
        if root not in self.names:
            base = re.sub(r"[^A-Za-z0-9_]", "_", root).strip("_") or "net"
            name = base if base[0].isalpha() else "n" + base
            suffix = 1
            while name.lower() in self.used:
                suffix += 1
                name = f"{base}_{suffix}"
            self.used.add(name.lower())
            self.names[root] = name
        return self.names[root]


# ------------------------------------------------------------------------------
# Subcircuit
# ------------------------------------------------------------------------------

def convert(netlist_path, cells_path, output_path, spef_path=None):
    cell_pins = read_cell_pins(cells_path)
    with open(netlist_path) as stream:
        directions, assigns, instances = parse_module(stream.read())

    bits = port_bits(directions)
    expected = set(PORTS) - set(SUPPLIES.values())
    if set(bits.values()) != expected:
        raise NetlistError(f"ports {sorted(bits.values())} differ from {sorted(expected)}")

    nets = Nets({verilog: spice.lower() for verilog, spice in bits.items()})
    for left, right in assigns:
        nets.join(left, right)

    lines = []
    dropped = {}
    open_pins = 0
    names = set()
    for cell, name, pins in instances:
        if cell not in cell_pins:
            raise NetlistError(f"{name}: cell {cell} is not in {cells_path}")
        order = cell_pins[cell]
        signal_pins = [pin for pin in order if pin not in SUPPLIES]
        if not signal_pins:
            dropped[cell] = dropped.get(cell, 0) + 1
            continue
        unknown = set(pins) - set(order)
        if unknown:
            raise NetlistError(f"{name}: {cell} has no pin {sorted(unknown)}")

        nodes = []
        for pin in order:
            if pin in SUPPLIES:
                nodes.append(SUPPLIES[pin])
            elif pins.get(pin) is not None:
                nodes.append(nets.spice(pins[pin]))
            else:
                open_pins += 1
                nodes.append(f"open_{open_pins}")

        label = "x" + re.sub(r"[^A-Za-z0-9_]", "_", name).strip("_")
        while label.lower() in names:
            label += "_"
        names.add(label.lower())
        lines.append(f"{label} {' '.join(nodes)} {cell}")

    wires = []
    if spef_path:
        known = set(nets.parent) | set(bits)
        for net, value in sorted(read_wire_caps(spef_path).items()):
            if net not in known:
                raise NetlistError(f"net {net} of {spef_path} is not in {netlist_path}")
            wires.append(f"cw_{nets.spice(net)} {nets.spice(net)} dgnd {value:.4g}")

    os.makedirs(os.path.dirname(output_path) or ".", exist_ok=True)
    with open(output_path, "w") as stream:
        stream.write(f"* {os.path.basename(output_path)} : generated by flow/spice_netlist.py, do not edit\n")
        stream.write(f"* from {netlist_path} and the subcircuits of {os.path.basename(cells_path)}\n")
        if spef_path:
            stream.write(f"* wire capacitance to dgnd from {spef_path}\n")
        if dropped:
            listed = ", ".join(f"{count} {cell}" for cell, count in sorted(dropped.items()))
            stream.write(f"* dropped, no logic pins: {listed}\n")
        stream.write(f"\n.subckt {MODULE} {' '.join(PORTS)}\n")
        stream.write("\n".join(lines) + "\n")
        if wires:
            stream.write("\n" + "\n".join(wires) + "\n")
        stream.write(".ends\n")
    return len(lines), dropped


def main(argv):
    if len(argv) not in (4, 5):
        print(__doc__.strip().splitlines()[-1], file=sys.stderr)
        return 2
    try:
        count, dropped = convert(*argv[1:])
    except (OSError, NetlistError) as problem:
        print(f"spice_netlist: {problem}", file=sys.stderr)
        return 1
    print(f"spice_netlist: {count} instances written to {argv[3]}, {sum(dropped.values())} dropped")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
