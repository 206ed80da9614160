#!/usr/bin/env python3
"""Writes a Yosys JSON netlist mapped to the SG13G2 standard cells as a SPICE subcircuit."""

import argparse
import json
import pathlib
import re
import sys

SUPPLIES = ("VDD", "VSS")


def cell_ports(spice_library):
    ports = {}
    for line in pathlib.Path(spice_library).read_text().splitlines():
        fields = line.split()
        if len(fields) >= 2 and fields[0].lower() == ".subckt":
            ports[fields[1]] = fields[2:]
    return ports


def node(name):
    return re.sub(r"[^A-Za-z0-9_]", "_", name.lstrip("\\")).strip("_")


def port_nodes(module, order):
    # buses highest bit first, one node a bit
    if sorted(order) != sorted(module["ports"]):
        raise ValueError(f"port list {' '.join(order)} does not match {' '.join(module['ports'])}")
    nodes, names = [], {}
    for name in order:
        bits = module["ports"][name]["bits"]
        width = len(bits)
        for index in reversed(range(width)):
            label = node(name) if width == 1 else f"{node(name)}_{index}"
            nodes.append(label)
            names.setdefault(bits[index], label)
    return nodes, names


def net_names(module, names):
    for name, net in sorted(module["netnames"].items(), key=lambda item: item[1]["hide_name"]):
        if net["hide_name"]:
            continue
        bits = net["bits"]
        for index, bit in enumerate(bits):
            if isinstance(bit, int) and bit not in names:
                names[bit] = node(name) if len(bits) == 1 else f"{node(name)}_{index}"
    return names


def write(module_name, module, ports, order, source):
    nodes, names = port_nodes(module, order)
    names = net_names(module, names)
    taken = set(names.values())
    lines = [f"* {module_name}: written by scripts/logic_spice.py from {source}",
             f".subckt {module_name} {' '.join(nodes + list(SUPPLIES))}"]
    for instance, cell in sorted(module["cells"].items()):
        kind = cell["type"]
        if kind not in ports:
            raise ValueError(f"{instance}: {kind} is not a subcircuit of the cell library")
        pins = []
        for pin in ports[kind]:
            if pin in SUPPLIES:
                pins.append(pin)
                continue
            bits = cell["connections"].get(pin)
            if bits is None or len(bits) != 1:
                raise ValueError(f"{instance}: pin {pin} of {kind} is not connected")
            bit = bits[0]
            if not isinstance(bit, int):
                raise ValueError(f"{instance}: pin {pin} is tied to constant {bit}; map ties first")
            if bit not in names:
                label = f"n{bit}"
                while label in taken:
                    label += "_"
                names[bit] = label
                taken.add(label)
            pins.append(names[bit])
        lines.append(f"X{node(instance)} {' '.join(pins)} {kind}")
    lines.append(f".ends {module_name}")
    return "\n".join(lines) + "\n", nodes


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", help="Yosys JSON netlist")
    parser.add_argument("top", help="module to write")
    parser.add_argument("library", help="standard cell SPICE library")
    parser.add_argument("output", help="SPICE file to write")
    parser.add_argument("ports", nargs="+", help="the module's ports in subcircuit order")
    arguments = parser.parse_args()

    design = json.loads(pathlib.Path(arguments.netlist).read_text())
    module = design["modules"].get(arguments.top)
    if module is None:
        sys.exit(f"{arguments.top} is not in {arguments.netlist}")
    try:
        text, nodes = write(arguments.top, module, cell_ports(arguments.library), arguments.ports,
                            pathlib.Path(arguments.netlist).name)
    except ValueError as error:
        sys.exit(str(error))
    pathlib.Path(arguments.output).write_text(text)
    print(f"{arguments.top}: {len(module['cells'])} cells, ports {' '.join(nodes + list(SUPPLIES))}")


if __name__ == "__main__":
    main()
