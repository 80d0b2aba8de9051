#!/usr/bin/env python3
"""Standard-cell netlist from Yosys to a SPICE subcircuit."""

import argparse
import re
import sys

SUPPLIES = {"VPWR": "VDD", "VPB": "VDD", "VGND": "VSS", "VNB": "VSS"}


def spice_name(net):
    """Flatten an escaped bus bit such as \\en_p[3] to en_p3."""
    net = net.strip().lstrip("\\").strip()
    return re.sub(r"\[(\d+)\]", r"\1", net).replace(".", "_")


def kit_cells(path, wanted):
    """Port order and text of each wanted subcircuit in the kit's SPICE."""
    ports, bodies, current = {}, {}, None
    with open(path) as handle:
        for line in handle:
            fields = line.split()
            if len(fields) > 1 and fields[0].lower() == ".subckt" and fields[1] in wanted:
                current = fields[1]
                ports[current] = fields[2:]
                bodies[current] = []
            if current:
                bodies[current].append(line.rstrip("\n"))
                if fields and fields[0].lower() == ".ends":
                    current = None
    missing = wanted - set(ports)
    if missing:
        raise SystemExit(f"cells_to_spice: no SPICE for {', '.join(sorted(missing))}")
    return ports, bodies


def parse(path):
    """Module ports and the cell instances of a flat Verilog netlist."""
    text = re.sub(r"/\*.*?\*/", "", open(path).read(), flags=re.S)
    header = re.search(r"module\s+(\w+)\s*\((.*?)\);", text, flags=re.S)
    if not header:
        raise SystemExit(f"cells_to_spice: no module in {path}")
    ports = [spice_name(port) for port in header.group(2).split(",")]

    instances = []
    for cell, name, body in re.findall(r"^\s*(sky130_\w+)\s+(\S+)\s*\((.*?)\);", text, flags=re.S | re.M):
        pins = dict((pin, spice_name(net)) for pin, net in re.findall(r"\.(\w+)\(([^()]*)\)", body))
        instances.append((cell, name, pins))
    if re.search(r"^\s*assign\b", text, flags=re.M):
        raise SystemExit("cells_to_spice: the netlist has assign statements, which this converter does not map")
    return header.group(1), ports, instances


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("verilog")
    parser.add_argument("kit_spice")
    parser.add_argument("output")
    parser.add_argument("--name", required=True, help="name of the subcircuit written")
    parser.add_argument("--ports", required=True, help="the port order that the benches instantiate")
    arguments = parser.parse_args()

    module, ports, instances = parse(arguments.verilog)
    if ports != arguments.ports.split():
        raise SystemExit(f"cells_to_spice: {module} has the ports {' '.join(ports)}, not {arguments.ports}")
    if not instances:
        raise SystemExit(f"cells_to_spice: {module} has no cells")
    order, bodies = kit_cells(arguments.kit_spice, {cell for cell, _, _ in instances})

    lines = [f"* {arguments.name}: {module} as standard cells, written by tools/cells_to_spice.py",
             f".subckt {arguments.name} {' '.join(ports)} VDD VSS"]
    for cell, name, pins in instances:
        nets = []
        for port in order[cell]:
            if port in SUPPLIES:
                nets.append(SUPPLIES[port])
            elif port in pins:
                nets.append(pins[port])
            elif cell.endswith("conb_1") and port in ("HI", "LO"):
                # Leave the unused side of a tie cell on a net of its own
                nets.append(f"unused_{spice_name(name).strip('_')}_{port}")
            else:
                raise SystemExit(f"cells_to_spice: pin {port} of {name} ({cell}) is not connected")
        lines.append(f"X{spice_name(name).strip('_')} {' '.join(nets)} {cell}")
    lines.append(f".ends {arguments.name}")

    # Carry the kit's transistor netlist of every cell used
    lines.append("* Cells used, as the kit's SPICE gives them")
    for cell in sorted(bodies):
        lines.extend(bodies[cell])
    with open(arguments.output, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    print(f"cells_to_spice: {len(instances)} cells of {module} written to {arguments.output}")


if __name__ == "__main__":
    sys.exit(main())
