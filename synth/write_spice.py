#!/usr/bin/env python3
"""Write the synthesised sequencer (Yosys JSON) as a SPICE subcircuit of sg13g2 cells."""

import argparse
import json
import re
import sys
from pathlib import Path


def kit_pin_orders(spice_path):
    orders = {}
    for line in Path(spice_path).read_text().splitlines():
        fields = line.split()
        if len(fields) > 1 and fields[0].lower() == ".subckt":
            orders[fields[1]] = fields[2:]
    if not orders:
        sys.exit(f"write_spice: no .subckt lines in {spice_path}")
    return orders


def spice_name(name, index, width):
    base = re.sub(r"[^A-Za-z0-9_]", "_", name.lstrip("\\"))
    return f"{base}_{index}" if width > 1 else base


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("netlist", help="Yosys JSON netlist")
    parser.add_argument("kit_spice", help="the kit's sg13g2_stdcell.spice")
    parser.add_argument("output")
    parser.add_argument("--top", default="bosun_sequencer")
    args = parser.parse_args()

    design = json.loads(Path(args.netlist).read_text())
    module = design["modules"].get(args.top)
    if module is None:
        sys.exit(f"write_spice: module {args.top} is not in {args.netlist}")
    orders = kit_pin_orders(args.kit_spice)

    # net names: ports first, then the other named wires, then generated names
    names = {}
    ports = []
    for name, port in module["ports"].items():
        width = len(port["bits"])
        for index, bit in enumerate(port["bits"]):
            if not isinstance(bit, int):
                sys.exit(f"write_spice: port {name} is tied to constant {bit!r}")
            net = spice_name(name, index, width)
            if bit in names:
                sys.exit(f"write_spice: ports {names[bit]} and {net} share one net; add a buffer")
            names[bit] = net
            ports.append(net)
    for name, wire in sorted(module["netnames"].items()):
        if wire.get("hide_name"):
            continue
        width = len(wire["bits"])
        for index, bit in enumerate(wire["bits"]):
            if isinstance(bit, int) and bit not in names:
                names[bit] = spice_name(name, index, width)

    def net(bit):
        if not isinstance(bit, int):
            sys.exit(f"write_spice: constant {bit!r} left in the netlist; run hilomap and setundef")
        return names.setdefault(bit, f"n{bit}")

    lines = [
        f"* {args.top}: written by synth/write_spice.py from the Yosys netlist; do not edit",
        f".subckt {args.top} {' '.join(ports)} VDD VSS",
    ]
    for instance, cell in sorted(module["cells"].items()):
        kind = cell["type"]
        if kind not in orders:
            sys.exit(f"write_spice: cell {kind} ({instance}) has no SPICE subcircuit in the kit")
        pins = []
        for pin in orders[kind]:
            if pin in ("VDD", "VSS"):
                pins.append(pin)
            elif pin in cell["connections"]:
                bits = cell["connections"][pin]
                if len(bits) != 1:
                    sys.exit(f"write_spice: pin {pin} of {instance} is {len(bits)} bits wide")
                pins.append(net(bits[0]))
            else:
                sys.exit(f"write_spice: pin {pin} of {instance} ({kind}) is not connected")
        generated = re.search(r"(\d+)$", instance) if instance.startswith("$") else None
        label = f"g{generated.group(1)}" if generated else re.sub(r"[^A-Za-z0-9_]", "_", instance.lstrip("\\"))
        lines.append(f"X{label} {' '.join(pins)} {kind}")
    lines.append(f".ends {args.top}")
    Path(args.output).write_text("\n".join(lines) + "\n")


if __name__ == "__main__":
    main()
