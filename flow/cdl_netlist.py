#!/usr/bin/env python3
# ==============================================================================
# cdl_netlist.py : write_cdl output to the power bench's subcircuit
# ==============================================================================
"""Check OpenROAD's CDL of islet_trim against the kit's SPICE cells, put its
ports in the order of the benches and add the SPEF's wire capacitance.

Usage: cdl_netlist.py DESIGN.cdl CELLS.spice DESIGN.spef OUTPUT.spice
"""

import os
import re
import sys

MODULE = "islet_trim"
PORTS = ["clk", "rst_n", "start", "hit", "inject",
         "code[0]", "code[1]", "code[2]", "code[3]", "busy", "VDD", "VSS"]
GROUND = "VSS"
UNITS = {"FF": 1e-15, "PF": 1e-12, "NF": 1e-9}


class NetlistError(Exception):
    pass


# ------------------------------------------------------------------------------
# CDL and SPICE cards
# ------------------------------------------------------------------------------

def cards(text):
    """Lines with their continuations joined, comments and blanks left out."""
    joined = []
    for number, line in enumerate(text.splitlines(), 1):
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not joined:
                raise NetlistError(f"line {number} continues nothing")
            joined[-1] = (joined[-1][0], joined[-1][1] + " " + stripped[1:].strip())
        else:
            joined.append((number, stripped))
    return joined


def cell_pins(text):
    """{cell: pins} of the .subckt cards of a cell library."""
    pins = {}
    for _, card in cards(text):
        fields = card.split()
        if fields[0].lower() == ".subckt":
            if len(fields) < 2:
                raise NetlistError(f"a .subckt card without a name: {card!r}")
            pins[fields[1]] = fields[2:]
    if not pins:
        raise NetlistError("no .subckt in the cell library")
    return pins


def read_design(text):
    """Ports and instances (name, nodes, cell) of the one subcircuit."""
    ports = None
    instances = []
    ended = False
    for number, card in cards(text):
        fields = card.split()
        keyword = fields[0].lower()
        if keyword == ".subckt":
            if ports is not None or len(fields) < 2 or fields[1] != MODULE:
                raise NetlistError(f"line {number}: expected one .SUBCKT {MODULE}, read {card[:60]!r}")
            ports = fields[2:]
        elif keyword == ".ends":
            if ports is None or ended or fields[1:] not in ([], [MODULE]):
                raise NetlistError(f"line {number}: a stray {card!r}")
            ended = True
        elif keyword.startswith("x") and ports is not None and not ended:
            if len(fields) < 3:
                raise NetlistError(f"line {number}: an instance without nodes: {card!r}")
            instances.append((fields[0], fields[1:-1], fields[-1]))
        else:
            raise NetlistError(f"line {number}: unparsed card {card[:60]!r}")
    if ports is None or not ended:
        raise NetlistError(f"no complete .SUBCKT {MODULE}")
    if not instances:
        raise NetlistError(f"{MODULE} holds no instance")
    return ports, instances


# ------------------------------------------------------------------------------
# Wire capacitance
# ------------------------------------------------------------------------------
# Each net's total capacitance, coupling included, is lumped to ground.

def wire_caps(text):
    scale = None
    names = {}
    caps = {}
    in_map = False
    for number, line in enumerate(text.splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        if fields[0] == "*C_UNIT":
            if len(fields) != 3 or fields[2].upper() not in UNITS:
                raise NetlistError(f"SPEF line {number}: unreadable unit {line.strip()!r}")
            scale = float(fields[1]) * UNITS[fields[2].upper()]
        elif fields[0] == "*NAME_MAP":
            in_map = True
        elif fields[0].startswith("*") and fields[0][1:].isdigit() and in_map:
            if len(fields) != 2:
                raise NetlistError(f"SPEF line {number}: unreadable name map {line.strip()!r}")
            names[fields[0]] = fields[1]
        elif fields[0] == "*D_NET":
            in_map = False
            if len(fields) != 3 or not re.fullmatch(r"\d+(\.\d*)?([eE][-+]?\d+)?", fields[2]):
                raise NetlistError(f"SPEF line {number}: unreadable net {line.strip()!r}")
            if fields[1].startswith("*") and fields[1] not in names:
                raise NetlistError(f"SPEF line {number}: {fields[1]} is not in the name map")
            net = names.get(fields[1], fields[1])
            if net in caps:
                raise NetlistError(f"SPEF line {number}: net {net} twice")
            caps[net] = float(fields[2])
        elif fields[0].startswith("*") and fields[0][1:].isalpha():
            in_map = False
    if scale is None or not caps:
        raise NetlistError("no *C_UNIT or no *D_NET in the SPEF")
    return {net: value * scale for net, value in caps.items()}


# ------------------------------------------------------------------------------
# Subcircuit
# ------------------------------------------------------------------------------

def convert(cdl_text, cells_text, spef_text):
    """The subcircuit text and its instance count."""
    ports, instances = read_design(cdl_text)
    if sorted(ports) != sorted(PORTS) or len(set(ports)) != len(ports):
        raise NetlistError(f"ports {ports} differ from {PORTS}")
    pins = cell_pins(cells_text)

    nodes = set(ports)
    for name, connected, cell in instances:
        if cell not in pins:
            raise NetlistError(f"{name}: cell {cell} is not in the SPICE library")
        if len(connected) != len(pins[cell]):
            raise NetlistError(f"{name}: {len(connected)} nodes for the {len(pins[cell])} pins of {cell}")
        nodes.update(connected)

    wires = []
    for index, (net, value) in enumerate(sorted(wire_caps(spef_text).items()), 1):
        if net not in nodes:
            raise NetlistError(f"net {net} of the SPEF is not in the CDL")
        wires.append(f"cw{index} {net} {GROUND} {value:.4g}")

    lines = [f".subckt {MODULE} {' '.join(PORTS)}"]
    lines += [f"{name} {' '.join(connected)} {cell}" for name, connected, cell in instances]
    lines += [""] + wires + [".ends"]
    return "\n".join(lines) + "\n", len(instances)


def main(argv):
    if len(argv) != 5:
        print(__doc__.strip().splitlines()[-1], file=sys.stderr)
        return 2
    cdl_path, cells_path, spef_path, output_path = argv[1:]
    try:
        with open(cdl_path) as cdl, open(cells_path) as cells, open(spef_path) as spef:
            body, count = convert(cdl.read(), cells.read(), spef.read())
    except (OSError, NetlistError) as problem:
        print(f"cdl_netlist: {problem}", file=sys.stderr)
        return 1
    os.makedirs(os.path.dirname(output_path) or ".", exist_ok=True)
    with open(output_path, "w") as stream:
        stream.write(f"* {os.path.basename(output_path)} : generated by flow/cdl_netlist.py, do not edit\n")
        stream.write(f"* instances from OpenROAD's write_cdl ({os.path.basename(cdl_path)}) on the "
                     f"kit's CDL, cells from {os.path.basename(cells_path)}\n")
        stream.write(f"* wire capacitance to {GROUND} from {os.path.basename(spef_path)}\n\n")
        stream.write(body)
    print(f"cdl_netlist: {count} instances written to {output_path}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
