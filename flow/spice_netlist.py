#!/usr/bin/env python3
"""Write a Yosys JSON netlist as a SPICE subcircuit of sg13g2_stdcell instances."""

import argparse
import json
import re
import sys


def kit_ports(path):
    ports = {}
    with open(path) as handle:
        for line in handle:
            if line.lower().startswith(".subckt"):
                fields = line.split()
                ports[fields[1]] = fields[2:]
    if not ports:
        raise SystemExit(f"no subcircuits in {path}")
    return ports


def spice_name(name):
    name = name.lstrip("\\")
    name = re.sub(r"\[(\d+)\]$", r"_\1", name)
    return re.sub(r"[^A-Za-z0-9_]", "_", name)


def port_pins(module):
    pins = []
    for name, port in module["ports"].items():
        bits = port["bits"]
        if len(bits) == 1:
            pins.append((spice_name(name), port["direction"], bits[0]))
            continue

        offset = port.get("offset", 0)
        indices = [offset + i for i in range(len(bits))]
        if not port.get("upto", 0):
            order = list(zip(indices, bits))[::-1]
        else:
            order = list(zip(indices, bits))
        for index, bit in order:
            pins.append((f"{spice_name(name)}_{index}", port["direction"], bit))
    return pins


def net_names(module, pins):
    names = {}
    taken = set()
    for name, net in module["netnames"].items():
        if net.get("hide_name"):
            continue
        bits = net["bits"]
        for i, bit in enumerate(bits):
            if isinstance(bit, int) and bit not in names:
                names[bit] = spice_name(name) if len(bits) == 1 else f"{spice_name(name)}_{i}"
    for wanted in ("input", "output", "inout"):
        for pin, direction, bit in pins:
            if direction == wanted and isinstance(bit, int) and bit not in taken:
                names[bit] = pin
                taken.add(bit)
    return names


def write(module_name, module, kit, power, ground, out):
    pins = port_pins(module)
    names = net_names(module, pins)

    def net(bit):
        if bit == "0":
            return ground
        if bit == "1":
            return power
        if bit not in names:
            names[bit] = f"n{bit}"
        return names[bit]

    lines = [f".subckt {module_name} " + " ".join(p for p, _, _ in pins) + f" {power} {ground}"]

    # outputs that share a net with another port get their own buffer
    driven = {}
    for pin, direction, bit in pins:
        if direction == "input":
            driven.setdefault(bit, pin)
    for pin, direction, bit in pins:
        if direction != "output":
            continue
        if bit in ("0", "1") or driven.get(bit, pin) != pin:
            lines.append(f"xport_{pin} {pin} {net(bit)} {power} {ground} sg13g2_buf_1")
        else:
            driven[bit] = pin

    count = 0
    for name, cell in module["cells"].items():
        kind = cell["type"]
        if kind not in kit:
            raise SystemExit(f"{module_name}: cell {name} of type {kind} is not a kit cell")
        nodes = []
        for port in kit[kind]:
            if port == "VDD":
                nodes.append(power)
            elif port == "VSS":
                nodes.append(ground)
            elif port in cell["connections"]:
                bits = cell["connections"][port]
                if len(bits) != 1:
                    raise SystemExit(f"{module_name}: {name}.{port} is {len(bits)} bits wide")
                nodes.append(net(bits[0]))
            else:
                raise SystemExit(f"{module_name}: {name} leaves {kind}.{port} unconnected")
        count += 1
        lines.append(f"x{count} " + " ".join(nodes) + f" {kind}")

    # SPICE reads names without case, so two nets that differ only in case would be shorted
    seen = {}
    for name in [pin for pin, _, _ in pins] + list(names.values()):
        other = seen.setdefault(name.lower(), name)
        if other != name:
            raise SystemExit(f"{module_name}: nets {other} and {name} differ only in case")

    lines.append(f".ends {module_name}")
    out.write("* written by flow/spice_netlist.py from the yosys netlist; do not edit\n")
    out.write("\n".join(lines) + "\n")
    return count


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("json")
    parser.add_argument("top")
    parser.add_argument("--kit", required=True, help="sg13g2_stdcell SPICE file")
    parser.add_argument("--power", default="VDDL")
    parser.add_argument("--ground", default="VSS")
    parser.add_argument("-o", "--output", required=True)
    args = parser.parse_args()

    with open(args.json) as handle:
        design = json.load(handle)
    if args.top not in design.get("modules", {}):
        raise SystemExit(f"module {args.top} not in {args.json}")

    with open(args.output, "w") as out:
        count = write(args.top, design["modules"][args.top], kit_ports(args.kit), args.power, args.ground, out)
    print(f"{args.top}: {count} cells", file=sys.stderr)


if __name__ == "__main__":
    main()
