# The kit's Verilog cell models do not run in Icarus

For the march, the synthesised sequencer runs in Icarus through d_cosim. Icarus rejects the
kit's sg13g2 Verilog models ("ifnone with an edge-sensitive path is not supported"), and the
models have zero delays, under which the latch-based clock gate races the flops it feeds.
The build therefore reads the cell functions from the typical Liberty file into Yosys,
flattens the same netlist into plain gates and registers, and gives the one cell Yosys
cannot read from Liberty, sg13g2_lgcp_1, a behavioural view of its own (sim/sg13g2_lgcp_1.v).
Registers update in Icarus's non-blocking region and the gated clock in the active region,
so the gated registers sample before any other register changes, as in silicon. Over the
same request sequence the flattened netlist gave exactly the outputs of the RTL.
