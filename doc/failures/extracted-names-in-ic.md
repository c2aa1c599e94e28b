# Whole-macro benches stopped on the extracted column's storage nodes

Once the column was simulated as its extraction, every whole-macro bench (power, access,
march, halves, idle) stopped before its first step with `.ic syntax error` on
`v(xdut.xcore.xcol0.xcell0.q)`. The extraction is one flat subcircuit, and sign-off names its
nets after the schematic's with the levels joined by underscores (`xcell0_q`). It mapped the
schematic's names in the decks that instantiate the column themselves (settle, kick, write,
leakage: `v(xcol0.xcell0.q)` became `v(xcol0.xcell0_q)`), but left the names that pass
through the macro's own subcircuits as they were, so ngspice found no such node.

## Fix

`tools/write_stimulus.py` writes the starting array states (`benches/array_zero.spice`,
`benches/access_array.spice`) with the extraction's names,
`v(xdut.xcore.xcol0.xcell0_q)`. The `halves` bench at tt then read both words right
(`signoff sim signoff/bosun_sram.toml halves --corner tt -j 1`). A name that does not exist
still stops ngspice, so a later renaming cannot pass unseen.
