#!/usr/bin/env python3
"""The README's results table, from a sign-off run's report and the project's configuration.

Prints one Markdown row for each [[spec]] row of signoff/bosun_sram.toml and the files it
includes (the specification's rows first, then the project's own): the row with a few words on what it measures, its limit, the figure and where it was worst as signoff reported them,
the netlist it was judged on, and its status. A row whose bench includes the column (directly
or through the macro), or whose command bench lists it in `cell`, was judged on the extracted
column, since the configuration gives the column its layout; a command bench with no corners
(the logic bench) on the RTL and the gate netlist; every other row on schematics. A row that the report does not list, or
lists in words this script cannot read, stops the script.
"""

import argparse
import json
import re
import sys
import tomllib
from pathlib import Path

ITEM = re.compile(r"^(?P<value>-?[0-9.eE+-]+) (?P<unit>\S+) \((?P<bound>at (?:most|least) [0-9.eE+-]+)\)"
                  r"(?: at (?P<where>[^;,]+))?")
STRETCH = re.compile(r"^stretch row (?P<name>\w+), (?P<status>met|missed) on the \w+: (?P<text>.*)$")
NOT_BUILT = re.compile(r"^there is no \[\[bench\]\] named \w+ yet$")
WHAT = {
    "function_typical": "march errors, both modes",
    "function_corners": "march errors at every corner",
    "access_fast": "rising CLK edge that opens the read's cycle to DOUT, fast mode",
    "snm_margin": "margin-mode read SNM, mean minus 3 sigma",
    "offset_sigma": "sense-amplifier offset sigma",
    "bl_settle": "bit line to tap at the end of precharge",
    "write_time": "WWL to cell flip",
    "power_fast": "fast mode, 100 MHz, alternating reads and writes",
    "ota_stability": "precharge loop phase margin",
    "pregen_startup": "VDD at 90% to VPC within 20 mV of the ladder's tap node, not of its final level",
    "idle_power": "no request, either mode",
    "offset_mean": "mean sense-amplifier offset",
    "ota_offset_sigma": "VPC offset sigma",
    "read_margin_one": "BL above its reference sample at SAE, read of 1",
    "read_margin_zero": "BL below its reference sample at SAE, reads of 0",
    "halves_typical": "distinct bytes in the two halves of a row",
    "march_sequencer_late": "co-simulated sequencer no earlier than the transistors",
    "snm_float_margin": "margin-mode read SNM with BL at its level after the precharge switch opens",
    "mode_change_vpc": "VPC to its new tap when BUSY falls",
    "mode_change_vref": "VREF to its new tap when BUSY falls",
    "snm_gain": "margin-mode SNM over VDD precharge, BL behind the precharge switch",
    "array_leakage": "256 cells in hold",
    "flow_setup": "setup slack of the routed sequencer",
    "flow_hold": "hold slack of the routed sequencer",
    "flow_route": "route violations of the routed sequencer",
    "logic_bench": "failures of the sequencer's self-checking bench",
    "logic_reset": "unknown outputs after reset, gate level",
    "model_agreement": "model against transistors, fast-mode access",
    "model_reads": "the fitted model's reads of the access bench's words",
    "transistor_reads": "the model bench's transistor reads at 45% duty",
    "rwl_to_sae": "RWL at 50% to SAE at 50%, fast mode, 45% duty",
    "pre_to_rwl": "end of precharge to RWL, 55% duty",
}
MODES = {"margin=0": "fast mode", "margin=0.0": "fast mode", "margin=1": "margin mode", "margin=1.0": "margin mode"}


def configuration(path):
    """The [[spec]] and [[bench]] entries of a configuration and every file it includes."""
    data = tomllib.loads(path.read_text())
    specs, benches = [], []
    for included in ([data["include"]] if isinstance(data.get("include"), str) else data.get("include", [])):
        more_specs, more_benches = configuration(Path(included))
        specs += more_specs
        benches += more_benches
    return specs + list(data.get("spec", [])), benches + list(data.get("bench", []))


def includes_column(deck, seen=None):
    """True when the deck or a file it includes instantiates or includes the column."""
    seen = seen if seen is not None else set()
    if deck in seen or not deck.is_file():
        return False
    seen.add(deck)
    text = deck.read_text(errors="replace")
    if re.search(r"\bbosun_column\b", text):
        return True
    for name in re.findall(r"^\.include\s+(\S+)", text, re.M | re.I):
        if includes_column(Path(name), seen):
            return True
    return False


def where_words(where):
    """'ss temp=-40.0 margin=1' as 'ss, -40 C, margin mode'."""
    if not where:
        return ""
    words = []
    for part in where.split():
        if part in MODES:
            words.append(MODES[part])
        elif part.startswith("temp="):
            words.append(f"{float(part[5:]):g} C")
        else:
            words.append(part)
    return ", ".join(words)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--config", default="signoff/bosun_sram.toml")
    parser.add_argument("--report", default="build/signoff/bosun_sram/report.json")
    args = parser.parse_args()

    report = json.loads(Path(args.report).read_text())
    items = {item["name"]: item for item in report["checks"]["spec"]["items"]}
    for note in report["checks"]["spec"].get("notes", []):
        stretch = STRETCH.match(note)
        if stretch:
            items[stretch["name"]] = {"status": {"met": "pass", "missed": "fail"}[stretch["status"]],
                                      "text": stretch["text"]}
    specs, benches = configuration(Path(args.config))
    own_rows = {spec["name"] for spec in tomllib.loads(Path(args.config).read_text()).get("spec", [])}
    decks = {bench["name"]: Path(bench["deck"]) for bench in benches if "deck" in bench}
    commands = {bench["name"]: bench for bench in benches if "command" in bench}

    print("| Row | Limit | Figure | Worst at | Netlist | Status |")
    print("|---|---|---|---|---|---|")
    for spec in specs:
        name = spec["name"]
        item = items.get(name)
        if item is None:
            sys.exit(f"results_table: the report has no item for {name}")
        bench = spec["figure"].split(".")[0]
        if bench in commands:
            cells = commands[bench].get("cell", [])
            cells = [cells] if isinstance(cells, str) else cells
            netlist = ("extracted column" if "bosun_column" in cells
                       else "RTL, gate netlist" if "no_corners" in commands[bench] else "schematic")
        else:
            netlist = "extracted column" if bench in decks and includes_column(decks[bench]) else "schematic"
        limit = (f"{spec['max']:g} {spec['unit']} or less" if "max" in spec
                 else f"{spec['min']:g} {spec['unit']} or more")
        found = ITEM.match(item["text"])
        if NOT_BUILT.match(item["text"]):
            figure, where, netlist, status = "no bench yet", "", "", "pending"
        elif not found:
            sys.exit(f"results_table: cannot read the item {name}: {item['text']}")
        else:
            figure = f"{found['value']} {found['unit']}"
            where = where_words(found["where"])
            status = {"pass": "met", "fail": "missed"}[item["status"]]
        label = name + (" (stretch)" if spec.get("stretch") else "") + (" (project row)" if name in own_rows else "")
        label += f": {WHAT[name]}" if name in WHAT else ""
        print(f"| {label} | {limit} | {figure} | {where} | {netlist} | {status} |")


if __name__ == "__main__":
    main()
