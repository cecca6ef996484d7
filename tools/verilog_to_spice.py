#!/usr/bin/env python3
"""Gate netlist to SPICE"""

import argparse
import re
import sys

SUPPLIES = ["VDD", "VSS"]


def read_kit_ports(path):
    ports = {}
    with open(path) as kit:
        for line in kit:
            fields = line.split()
            if len(fields) > 1 and fields[0].lower() == ".subckt":
                ports[fields[1]] = fields[2:]
    return ports


def spice_name(net):
    net = net.strip()
    if net.startswith("\\"):
        net = net[1:]
    net = re.sub(r"\[(\d+)\]$", r"_\1", net)
    return re.sub(r"[^A-Za-z0-9_]", "_", net)


def strip_comments(text):
    text = re.sub(r"/\*.*?\*/", "", text, flags=re.S)
    return re.sub(r"//[^\n]*", "", text)


def parse_module(text, top):
    match = re.search(r"\bmodule\s+" + re.escape(top) + r"\s*\((.*?)\)\s*;(.*?)\bendmodule", text, re.S)
    if not match:
        sys.exit(f"error: module {top} not found")
    ports = [spice_name(port) for port in match.group(1).split(",")]
    body = match.group(2)

    for bus in re.findall(r"\b(?:input|output)\s+\[\d+:\d+\]\s*(\\\S+|\w+)", body):
        sys.exit(f"error: bus port {bus} is not supported")

    aliases = []
    for left, right in re.findall(r"\bassign\s+(\\\S+\s|[\w\[\]]+)\s*=\s*(\\\S+\s|[\w\[\]']+)\s*;", body):
        if "'" in right:
            sys.exit(f"error: constant {right} on {left}; map constants to tie cells")
        aliases.append((spice_name(left), spice_name(right)))

    cells = []
    statements = re.sub(r"\b(module|input|output|wire|assign)\b[^;]*;", "", body)
    for cell_type, name, pins in re.findall(r"(\\\S+|\w+)\s+(\\\S+\s|\w+)\s*\((.*?)\)\s*;", statements, re.S):
        connections = {}
        for pin, net in re.findall(r"\.(\w+)\s*\(\s*(\\\S+\s|[^)]*?)\s*\)", pins):
            if "'" in net:
                sys.exit(f"error: constant {net} on {name}.{pin}; map constants to tie cells")
            connections[pin] = spice_name(net) if net else ""
        cells.append((cell_type, spice_name(name), connections))
    return ports, aliases, cells


def resolve_aliases(ports, aliases):
    parent = {}

    def find(net):
        while parent.get(net, net) != net:
            net = parent[net]
        return net

    for left, right in aliases:
        a, b = find(left), find(right)
        if a == b:
            continue
        if a in ports and b in ports:
            sys.exit(f"error: ports {a} and {b} are shorted; buffer one of them")
        if b in ports:
            a, b = b, a
        parent[b] = a
    return find


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", help="yosys write_verilog output")
    parser.add_argument("--top", required=True)
    parser.add_argument("--kit", required=True, help="kit standard cell SPICE")
    parser.add_argument("--output", required=True)
    args = parser.parse_args()

    kit_ports = read_kit_ports(args.kit)
    with open(args.netlist) as source:
        text = strip_comments(source.read())
    ports, aliases, cells = parse_module(text, args.top)
    find = resolve_aliases(set(ports), aliases)

    # SPICE node names ignore case, so an internal net such as ready must not
    # meet the port READY
    taken = {port.lower() for port in ports + SUPPLIES}
    renamed = {}

    def node(net):
        net = find(net)
        if net in ports or net in renamed:
            return renamed.get(net, net)
        name = net
        while name.lower() in taken:
            name = "n_" + name
        taken.add(name.lower())
        renamed[net] = name
        return name

    # collect instances
    lines = []
    fanout = {}
    unconnected = 0
    for cell_type, name, connections in cells:
        if cell_type not in kit_ports:
            sys.exit(f"error: {cell_type} ({name}) is not a kit cell")
        nodes = []
        for pin in kit_ports[cell_type]:
            if pin in SUPPLIES:
                nodes.append(pin)
                continue
            net = connections.pop(pin, "")
            if not net:
                unconnected += 1
                net = f"unconnected_{unconnected}"
            net = node(net)
            fanout[net] = fanout.get(net, 0) + 1
            nodes.append(net)
        if connections:
            sys.exit(f"error: {name} has pins {sorted(connections)} unknown to {cell_type}")
        lines.append((name, nodes, cell_type))

    # check tie cells
    for name, nodes, cell_type in lines:
        if cell_type in ("sg13g2_tiehi", "sg13g2_tielo") and fanout[nodes[0]] < 2:
            sys.exit(f"error: tie cell {name} drives nothing")

    with open(args.output, "w") as deck:
        deck.write(f"* {args.top} gate netlist\n")
        deck.write(f".subckt {args.top} {' '.join(ports + SUPPLIES)}\n")
        for name, nodes, cell_type in lines:
            deck.write(f"X{name} {' '.join(nodes)} {cell_type}\n")
        deck.write(".ends\n")
    print(f"wrote {args.output}: {len(lines)} cells")


if __name__ == "__main__":
    main()
