#!/usr/bin/env python3
"""Write the sequencer's gate netlist (Yosys JSON) as a SPICE subcircuit of sg13g2 cells.

With --spef, every routed net also gets its extracted capacitance as a capacitor to VSS.
"""

import argparse
import json
import re
import sys
from pathlib import Path

DEVICE_LETTERS = "MXDRCQ"
SPEF_CAP_UNITS = {"FF": 1e-15, "PF": 1e-12, "NF": 1e-9}


def kit_subcircuits(spice_path):
    """Each kit cell's pin order, and whether its subcircuit holds a device."""
    orders = {}
    devices = {}
    cell = None
    for line in Path(spice_path).read_text().splitlines():
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        keyword = fields[0].lower()
        if keyword == ".subckt" and len(fields) > 1:
            cell = fields[1]
            orders[cell] = fields[2:]
            devices[cell] = False
        elif keyword == ".ends":
            cell = None
        elif cell and fields[0][0].upper() in DEVICE_LETTERS:
            devices[cell] = True
    if not orders:
        sys.exit(f"write_spice: no .subckt lines in {spice_path}")
    return orders, devices


def spef_capacitances(spef_path):
    """Total capacitance of each D_NET in farads, by the net's name without escapes."""
    text = Path(spef_path).read_text()
    unit = re.search(r"^\*C_UNIT\s+(\S+)\s+(\S+)", text, re.MULTILINE)
    if not unit or unit.group(2).upper() not in SPEF_CAP_UNITS:
        sys.exit(f"write_spice: no usable *C_UNIT in {spef_path}")
    scale = float(unit.group(1)) * SPEF_CAP_UNITS[unit.group(2).upper()]

    names = {}
    section = re.search(r"^\*NAME_MAP\s*$(.*?)^\*(?:PORTS|D_NET|POWER_NETS|GROUND_NETS)", text,
                        re.MULTILINE | re.DOTALL)
    if section:
        for line in section.group(1).splitlines():
            fields = line.split()
            if len(fields) == 2:
                names[fields[0]] = fields[1].replace("\\", "")

    caps = {}
    for key, value in re.findall(r"^\*D_NET\s+(\S+)\s+(\S+)", text, re.MULTILINE):
        caps[names.get(key, key.replace("\\", ""))] = float(value) * scale
    if not caps:
        sys.exit(f"write_spice: no *D_NET in {spef_path}")
    return caps


def verilog_port_order(path, top):
    """Port names in the order of a Verilog module header."""
    header = re.search(rf"\bmodule\s+{re.escape(top)}\s*\(([^)]*)\)", Path(path).read_text())
    if not header:
        sys.exit(f"write_spice: no header of module {top} in {path}")
    return [name.strip().lstrip("\\") for name in header.group(1).split(",") if name.strip()]


def spice_name(name, index, width):
    base = re.sub(r"[^A-Za-z0-9_]", "_", name.lstrip("\\"))
    return f"{base}_{index}" if width > 1 else base


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("netlist", help="Yosys JSON netlist")
    parser.add_argument("kit_spice", help="the kit's sg13g2_stdcell.spice")
    parser.add_argument("output")
    parser.add_argument("--top", default="bosun_sequencer")
    parser.add_argument("--spef", help="routed parasitics; each net's total capacitance goes to VSS")
    parser.add_argument("--port-order", help="Verilog file whose module header gives the port order")
    parser.add_argument("--source", default="the Yosys netlist", help="what the netlist came from, for the title")
    args = parser.parse_args()

    design = json.loads(Path(args.netlist).read_text())
    module = design["modules"].get(args.top)
    if module is None:
        sys.exit(f"write_spice: module {args.top} is not in {args.netlist}")
    orders, devices = kit_subcircuits(args.kit_spice)

    port_items = list(module["ports"].items())
    if args.port_order:
        order = verilog_port_order(args.port_order, args.top)
        if sorted(order) != sorted(module["ports"]):
            sys.exit(f"write_spice: the ports in {args.port_order} are not those of {args.netlist}")
        port_items = [(name, module["ports"][name]) for name in order]

    # net names: ports first, then the other named wires, then generated names
    names = {}
    ports = []
    for name, port in port_items:
        width = len(port["bits"])
        for index, bit in enumerate(port["bits"]):
            if not isinstance(bit, int):
                sys.exit(f"write_spice: port {name} is tied to constant {bit!r}")
            net = spice_name(name, index, width)
            if bit in names:
                sys.exit(f"write_spice: ports {names[bit]} and {net} share one net; add a buffer")
            names[bit] = net
            ports.append(net)

    # Verilog names of every bit, as the SPEF spells them
    verilog_names = {}
    for name, wire in sorted(module["netnames"].items()):
        width = len(wire["bits"])
        for index, bit in enumerate(wire["bits"]):
            if not isinstance(bit, int):
                continue
            if not wire.get("hide_name") and bit not in names:
                names[bit] = spice_name(name, index, width)
            label = f"{name}[{wire.get('offset', 0) + index}]" if width > 1 else name
            verilog_names.setdefault(bit, []).append(label.lstrip("\\"))

    def pin_direction(kind, pin):
        return design["modules"].get(kind, {}).get("ports", {}).get(pin, {}).get("direction")

    def cell_label(instance):
        generated = re.search(r"(\d+)$", instance) if instance.startswith("$") else None
        return f"g{generated.group(1)}" if generated else re.sub(r"[^A-Za-z0-9_]", "_", instance.lstrip("\\"))

    def net(bit):
        if not isinstance(bit, int):
            sys.exit(f"write_spice: constant {bit!r} left in the netlist; run hilomap and setundef")
        return names.setdefault(bit, f"n{bit}")

    lines = [
        f"* {args.top}: written by synth/write_spice.py from {args.source}; do not edit",
        f".subckt {args.top} {' '.join(ports)} VDD VSS",
    ]

    # cells; fill and other cells without a device are left out
    connected = set()
    for instance, cell in sorted(module["cells"].items()):
        kind = cell["type"]
        if kind not in orders:
            if not cell["connections"]:
                continue
            sys.exit(f"write_spice: cell {kind} ({instance}) has no SPICE subcircuit in the kit")
        if not devices[kind]:
            continue
        pins = []
        for pin in orders[kind]:
            if pin in ("VDD", "VSS"):
                pins.append(pin)
            elif pin in cell["connections"]:
                bits = cell["connections"][pin]
                if len(bits) != 1:
                    sys.exit(f"write_spice: pin {pin} of {instance} is {len(bits)} bits wide")
                pins.append(net(bits[0]))
                connected.add(bits[0])
            elif pin_direction(kind, pin) == "output":
                # a clock tree's dummy load drives nothing
                pins.append(f"{cell_label(instance)}_{pin}")
            else:
                sys.exit(f"write_spice: pin {pin} of {instance} ({kind}) is not connected")
        lines.append(f"X{cell_label(instance)} {' '.join(pins)} {kind}")

    # wire capacitance of the routed nets
    if args.spef:
        caps = spef_capacitances(args.spef)
        matched = set()
        lines.append("* wire capacitance from the routed extraction")
        port_bits = {bit for _, port in port_items for bit in port["bits"]}
        for bit in sorted(connected | port_bits, key=lambda bit: net(bit)):
            found = [label for label in verilog_names.get(bit, []) if label in caps]
            if not found:
                continue
            matched.update(found)
            lines.append(f"C{net(bit)} {net(bit)} VSS {caps[found[0]]:.4g}")
        unmatched = sorted(set(caps) - matched)
        if unmatched:
            sys.exit(f"write_spice: {len(unmatched)} extracted nets are not in the netlist, such as {unmatched[0]}")

    lines.append(f".ends {args.top}")
    Path(args.output).write_text("\n".join(lines) + "\n")


if __name__ == "__main__":
    main()
