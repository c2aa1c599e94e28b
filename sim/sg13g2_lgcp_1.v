// Behavioural view of the kit's latch-based clock gate, for the sequencer's Icarus runs.
// Yosys reads the other cells' functions from the Liberty file, but not this cell's statetable.
`timescale 1ns / 1ps

module sg13g2_lgcp_1 (
    output GCLK,
    input  CLK,
    input  GATE
);
    reg enable_latched;

    always @(CLK or GATE)
        if (!CLK) enable_latched <= GATE;

    assign GCLK = CLK & enable_latched;
endmodule
