#!/usr/bin/env python3
# ==============================================================================
# seq_spice.py   Yosys JSON netlist to a kit standard-cell SPICE subcircuit
# ==============================================================================

import argparse
import json
import re
import sys


def fail(message):
    sys.exit(f"seq_spice: error: {message}")


# Kit cell port order
def read_subckt_ports(path):
    ports = {}
    with open(path) as handle:
        for line in handle:
            fields = line.split()
            if len(fields) >= 2 and fields[0].lower() == ".subckt":
                ports[fields[1]] = fields[2:]
    if not ports:
        fail(f"no .subckt lines in {path}")
    return ports


def clean(name):
    return re.sub(r"[^A-Za-z0-9_]", "_", name.lstrip("\\")).strip("_")


# Node names, ports first, then named wires, then numbered nets
def name_nets(module):
    names = {}
    for port, info in module["ports"].items():
        for index, bit in enumerate(info["bits"]):
            if isinstance(bit, str):
                fail(f"port {port} is tied to constant {bit}")
            if bit in names:
                fail(f"ports {names[bit]} and {port} share one net, insert a buffer")
            names[bit] = port if len(info["bits"]) == 1 else f"{port}_{index}"

    wires = sorted(module["netnames"].items(), key=lambda item: item[1]["hide_name"])
    for wire, info in wires:
        for index, bit in enumerate(info["bits"]):
            if isinstance(bit, str) or bit in names:
                continue
            if info["hide_name"]:
                names[bit] = f"n{bit}"
            else:
                base = clean(wire)
                names[bit] = base if len(info["bits"]) == 1 else f"{base}_{index}"

    used = {}
    for bit, name in names.items():
        if name in used and used[name] != bit:
            names[bit] = f"{name}_n{bit}"
        used[names[bit]] = bit
    return names


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("netlist", help="Yosys write_json output")
    parser.add_argument("cells", help="kit standard-cell SPICE")
    parser.add_argument("output")
    parser.add_argument("--top", required=True)
    parser.add_argument("--description", default="synthesised logic as kit standard cells")
    parser.add_argument("--single-sink", metavar="PORT",
                        help="input port that may drive exactly one cell pin")
    args = parser.parse_args()

    with open(args.netlist) as handle:
        design = json.load(handle)
    if args.top not in design["modules"]:
        fail(f"module {args.top} not in {args.netlist}")
    module = design["modules"][args.top]
    cell_ports = read_subckt_ports(args.cells)
    nets = name_nets(module)

    # Instances
    lines = []
    sinks = {}
    for count, (instance, cell) in enumerate(sorted(module["cells"].items()), start=1):
        cell_type = cell["type"]
        if cell_type not in cell_ports:
            fail(f"{instance}: {cell_type} is not a kit cell")
        nodes = []
        for pin in cell_ports[cell_type]:
            if pin == "VDD":
                nodes.append("vdd")
                continue
            if pin == "VSS":
                nodes.append("vss")
                continue
            bits = cell["connections"].get(pin)
            if bits is None:
                if cell["port_directions"].get(pin) != "output":
                    fail(f"{instance}: input {pin} of {cell_type} is unconnected")
                nodes.append(f"nc_{count}_{pin}")
                continue
            if len(bits) != 1 or isinstance(bits[0], str):
                fail(f"{instance}: pin {pin} is tied to {bits}, map constants to tie cells")
            nodes.append(nets[bits[0]])
            if cell["port_directions"].get(pin) == "input":
                sinks.setdefault(bits[0], []).append(f"{cell_type}.{pin}")
        label = clean(instance) if not instance.startswith("$") else f"{cell_type[7:]}_{count}"
        lines.append(f"X{label} {' '.join(nodes)} {cell_type}")

    # Ungated clock check
    if args.single_sink:
        port = module["ports"].get(args.single_sink)
        if port is None:
            fail(f"no port {args.single_sink}")
        loads = sinks.get(port["bits"][0], [])
        if len(loads) != 1:
            fail(f"{args.single_sink} drives {len(loads)} cell pins: {', '.join(loads)}")

    ports = []
    for port, info in module["ports"].items():
        ports.extend(nets[bit] for bit in info["bits"])
    ports += ["vdd", "vss"]

    rule = "* " + "=" * 78
    with open(args.output, "w") as handle:
        handle.write(f"{rule}\n* {args.top}.spice   {args.description}\n{rule}\n\n")
        handle.write(f".include {args.cells}\n\n")
        handle.write(f".subckt {args.top} {' '.join(ports)}\n")
        handle.write("\n".join(lines) + "\n")
        handle.write(f".ends {args.top}\n")

    print(f"seq_spice: {len(lines)} cells, ports {' '.join(ports)}")


if __name__ == "__main__":
    main()
