#!/usr/bin/env python3
# ==============================================================================
# gates_spice.py    Yosys JSON netlist to a kit-cell SPICE subcircuit
# ==============================================================================
import argparse
import collections
import json
import re
import sys
from pathlib import Path

SUPPLY_PINS = {"VPWR": 0, "VPB": 0, "VGND": 1, "VNB": 1}


class NetlistError(ValueError):
    pass


def kit_ports(text):
    """Port order of every subcircuit in a SPICE file, by cell name."""
    ports = {}
    for line in re.sub(r"\n\s*\+", " ", text).split("\n"):
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt":
            ports[words[1]] = [word for word in words[2:] if "=" not in word]
    return ports


def _node_name(text):
    name = re.sub(r"\[(\d+)\]", r"_\1", text)
    return re.sub(r"[^A-Za-z0-9_]", "_", name).strip("_") or "n"


def _port_nodes(module, supplies):
    """Node name of every port bit, and the port list in declaration order."""
    nodes, order = {}, []
    for port, entry in module["ports"].items():
        bits = entry["bits"]
        info = module.get("netnames", {}).get(port, {})
        offset, upto = info.get("offset", 0), info.get("upto", 0)
        for position, bit in enumerate(bits):
            index = offset + (len(bits) - 1 - position if upto else position)
            name = port if len(bits) == 1 else f"{port}{index}"
            if name in supplies:
                raise NetlistError(f"port {name} has the name of a supply")
            if isinstance(bit, str):
                raise NetlistError(f"port {name} is tied to the constant {bit!r}; map constants to tie cells first")
            if bit in nodes:
                raise NetlistError(f"ports {nodes[bit]} and {name} are one net; insert a buffer between them first")
            nodes[bit] = name
            order.append(name)
    return nodes, order


def _inner_nodes(module, nodes, supplies):
    """Names for the nets that are not ports: the netlist's own where it shows one."""
    used = set(nodes.values()) | set(supplies)
    named = {}
    for net, entry in module.get("netnames", {}).items():
        if entry.get("hide_name"):
            continue
        offset, bits = entry.get("offset", 0), entry["bits"]
        for position, bit in enumerate(bits):
            if isinstance(bit, int) and bit not in nodes and bit not in named:
                named[bit] = net if len(bits) == 1 else f"{net}[{offset + position}]"

    def unique(wanted, suffix):
        if wanted in used:
            wanted = f"{wanted}_{suffix}"
        used.add(wanted)
        return wanted

    def name(bit):
        if bit not in nodes:
            nodes[bit] = unique(_node_name(named[bit]) if bit in named else f"n{bit}", f"n{bit}")
        return nodes[bit]

    def unconnected(number, pin):
        return unique(f"open_x{number}_{pin}", "open")

    return name, unconnected


def convert(netlist, top, kit, name=None, supplies=("vdd", "vss")):
    """SPICE text of one module, with each cell's pins put in its kit port order."""
    module = netlist.get("modules", {}).get(top)
    if module is None:
        raise NetlistError(f"the netlist has no module {top}")
    nodes, order = _port_nodes(module, supplies)
    node, unconnected = _inner_nodes(module, nodes, supplies)
    lines, counts = [], collections.Counter()

    for number, (cell_name, cell) in enumerate(module["cells"].items(), 1):
        kind = cell["type"]
        if kind not in kit:
            raise NetlistError(f"cell {cell_name}: {kind} is not in the kit's SPICE")
        pins = kit[kind]
        connections = cell.get("connections", {})
        declared = netlist["modules"].get(kind, {}).get("ports", {})
        directions = {pin: entry.get("direction") for pin, entry in declared.items()} | cell.get("port_directions", {})
        if extra := sorted(set(connections) - set(pins)):
            raise NetlistError(f"cell {cell_name}: {kind} has no pin {', '.join(extra)}")
        row = []
        for pin in pins:
            if pin in SUPPLY_PINS:
                row.append(supplies[SUPPLY_PINS[pin]])
                continue
            output = directions.get(pin) == "output"
            if pin not in connections:
                if not output:
                    raise NetlistError(f"cell {cell_name}: pin {pin} of {kind} is not connected")
                row.append(unconnected(number, pin))
                continue
            bits = connections[pin]
            if len(bits) != 1:
                raise NetlistError(f"cell {cell_name}: pin {pin} carries {len(bits)} bits")
            bit = bits[0]
            if bit in ("0", "1") and not output:
                row.append(supplies[0] if bit == "1" else supplies[1])
            elif isinstance(bit, str):
                raise NetlistError(f"cell {cell_name}: pin {pin} is tied to {bit!r}")
            else:
                row.append(node(bit))
        lines.append(f"x{number} {' '.join(row)} {kind}")
        counts[kind] += 1

    ports = order + list(supplies)
    head = [f".subckt {name or top}"]
    for start in range(0, len(ports), 12):
        head.append("+ " + " ".join(ports[start:start + 12]))
    text = "\n".join(["* Generated by rtl/gates_spice.py from the Yosys netlist of " + top, *head, *lines, ".ends", ""])
    return text, counts


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write a Yosys JSON netlist as a SPICE subcircuit of kit cells.")
    parser.add_argument("netlist", type=Path)
    parser.add_argument("--top", required=True)
    parser.add_argument("--name")
    parser.add_argument("--kit", type=Path, required=True, help="the kit's cell SPICE")
    parser.add_argument("--supplies", nargs=2, default=("vdd", "vss"), metavar=("POWER", "GROUND"))
    parser.add_argument("-o", "--output", type=Path, required=True)
    args = parser.parse_args(argv)
    try:
        text, counts = convert(json.loads(args.netlist.read_text()), args.top, kit_ports(args.kit.read_text()),
                               args.name, tuple(args.supplies))
    except NetlistError as error:
        sys.exit(f"gates_spice: {error}")
    args.output.write_text(text)
    print(f"{args.output}: {sum(counts.values())} cells of {len(counts)} kinds")
    for kind, count in sorted(counts.items()):
        print(f"  {count:4d}  {kind}")


if __name__ == "__main__":
    main()
