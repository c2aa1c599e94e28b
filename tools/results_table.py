#!/usr/bin/env python3
"""The README's results table, from a sign-off run's report and the project's configuration.

Prints one Markdown row for each [[spec]] row of signoff/bosun_sram.toml and the files it
includes: the row, its limit, the figure and where it was worst as signoff reported them,
the netlist it was judged on, and its status. A row whose bench includes the column (directly
or through the macro) was judged on the extracted column, since the configuration gives the
column its layout; every other row on schematics. A row that the report does not list, or
lists in words this script cannot read, stops the script.
"""

import argparse
import json
import re
import sys
import tomllib
from pathlib import Path

ITEM = re.compile(r"^(?P<value>-?[0-9.eE+-]+) (?P<unit>\S+) \((?P<bound>at (?:most|least) [0-9.eE+-]+)\)"
                  r"(?: at (?P<where>[^;]+))?")
MODES = {"margin=0": "fast mode", "margin=0.0": "fast mode", "margin=1": "margin mode", "margin=1.0": "margin mode"}


def configuration(path):
    """The [[spec]] and [[bench]] entries of a configuration and every file it includes."""
    data = tomllib.loads(path.read_text())
    specs, benches = list(data.get("spec", [])), list(data.get("bench", []))
    for included in ([data["include"]] if isinstance(data.get("include"), str) else data.get("include", [])):
        more_specs, more_benches = configuration(Path(included))
        specs += more_specs
        benches += more_benches
    return specs, benches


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
    specs, benches = configuration(Path(args.config))
    decks = {bench["name"]: Path(bench["deck"]) for bench in benches if "deck" in bench}

    print("| Row | Limit | Figure | Worst at | Netlist | Status |")
    print("|---|---|---|---|---|---|")
    for spec in specs:
        name = spec["name"]
        item = items.get(name)
        if item is None:
            sys.exit(f"results_table: the report has no item for {name}")
        bench = spec["figure"].split(".")[0]
        netlist = "extracted column" if bench in decks and includes_column(decks[bench]) else "schematic"
        limit = (f"{spec['max']:g} {spec['unit']} or less" if "max" in spec
                 else f"{spec['min']:g} {spec['unit']} or more")
        found = ITEM.match(item["text"])
        if item["status"] in ("pass", "fail") and not found:
            sys.exit(f"results_table: cannot read the item {name}: {item['text']}")
        figure = f"{found['value']} {found['unit']}" if found else item["text"]
        where = where_words(found["where"]) if found else ""
        status = {"pass": "met", "fail": "missed"}.get(item["status"], item["status"])
        label = name + (" (stretch)" if spec.get("stretch") else "")
        print(f"| {label}: {spec.get('about', '').split(',')[0]} | {limit} | {figure} | {where} | {netlist} | {status} |")


if __name__ == "__main__":
    main()
