// bosun-sram sequencer.
// A two-bit phase counter on the 400 MHz clock splits each 100 MHz cycle into four
// phases and is the only logic clocked on every edge. Everything else sits behind
// sg13g2_lgcp_1 clock gates that open only for the edges where it changes: the
// word-line, write and sense enables and the row selects for an accepted request, the
// falling-edge precharge flops once a cycle to look at REQ and again during a request, and
// the mode and BUSY registers in reset and during a mode change. While no request comes,
// precharge stays on and every enable stays low.

`timescale 1ns / 1ps

module bosun_sequencer (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        req,
    input  logic        we,
    input  logic [3:0]  addr,
    input  logic        half,
    input  logic [7:0]  din,
    input  logic        mode,

    output logic [15:0] row_sel,
    output logic        rwl_en,
    output logic        wwl_en_l,
    output logic        wwl_en_h,
    output logic [7:0]  wdata,
    output logic        pre_n,
    output logic        sae_fast,
    output logic        sae_margin,
    output logic        mode_q,
    output logic        busy,
    output logic        cycle
);

    localparam int BUSY_CYCLES = 128;

    // phase counter
    // Reset puts the counter in phase 3, so the first rising edge after reset opens a cycle.
    logic [1:0] phase;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) phase <= 2'd3;
        else        phase <= phase + 2'd1;

    logic open_edge;
    assign open_edge = (phase == 2'd3);
    assign cycle     = open_edge;

    // request acceptance
    // Precharge is released at the falling edge in phase 3 only when REQ is high then, so a
    // request is taken only if its precharge has ended. REQ must therefore be high from
    // before that falling edge, half a clock ahead of the edge that samples it.
    logic [7:0] busy_count;
    logic       released;
    logic       accept;
    assign busy   = (busy_count != 8'd0);
    assign accept = open_edge & req & released;

    // gated clocks
    logic clk_enable, clk_row, clk_write, clk_mode, clk_fall;
    logic row_loaded, read_margin, margin_hold, mode_sampled;
    logic margin_read;
    assign margin_read = accept & ~we & mode_q;

    bosun_clock_gate enable_gate (.clk(clk), .enable(accept | rwl_en | ((phase == 2'd1) & margin_hold)),
                                  .gated_clk(clk_enable));
    bosun_clock_gate row_gate    (.clk(clk), .enable(accept | ((phase == 2'd1) & row_loaded)),
                                  .gated_clk(clk_row));
    bosun_clock_gate write_gate  (.clk(clk), .enable(accept & we), .gated_clk(clk_write));
    bosun_clock_gate mode_gate   (.clk(clk),
                                  .enable(~rst_n | (open_edge & (busy | (mode != mode_sampled)))),
                                  .gated_clk(clk_mode));

    // The falling-edge flops take the falling edge of a gated high half, so each term
    // names the phase before the one whose falling edge it opens.
    bosun_clock_gate fall_gate   (.clk(clk),
                                  .enable(~rst_n | (phase == 2'd2) | margin_read |
                                          ((phase == 2'd0) & released)),
                                  .gated_clk(clk_fall));

    // phase-0 enables
    // Loaded at the edge that opens a cycle and cleared at the next one. margin_hold keeps
    // precharge off in margin mode until the edge that opens phase 2; it sits on this clock
    // rather than the row clock because that one is slower by its 17 loads, which would
    // shorten the margin-mode precharge.
    always_ff @(posedge clk_enable or negedge rst_n)
        if (!rst_n) begin
            rwl_en      <= 1'b0;
            wwl_en_l    <= 1'b0;
            wwl_en_h    <= 1'b0;
            sae_fast    <= 1'b0;
            read_margin <= 1'b0;
            margin_hold <= 1'b0;
        end else begin
            rwl_en      <= accept;
            wwl_en_l    <= accept & we & ~half;
            wwl_en_h    <= accept & we & half;
            sae_fast    <= accept & ~we & ~mode_q;
            read_margin <= margin_read;
            margin_hold <= (accept & mode_q) | ((phase == 2'd0) & margin_hold);
        end

    // precharge release and margin-mode sense enable
    // released rises at the falling edge in phase 3 and falls at the one in phase 1.
    // sae_margin is taken on the falling edge in phase 0 and dropped on the falling edge in
    // phase 1, so it is steady through the high half of phase 1, where the SAE driver gates
    // it with CLK. released has no reset: it must follow REQ at the falling edge that comes
    // 0.25 ns after RST_N rises, and reset holds PRE_N low on its own.
    always_ff @(negedge clk_fall)
        released <= ((phase == 2'd3) & req & ~busy) | ((phase == 2'd0) & released);

    always_ff @(negedge clk_fall or negedge rst_n)
        if (!rst_n) sae_margin <= 1'b0;
        else        sae_margin <= read_margin;

    // row selects
    // Loaded one-hot at the edge that opens a cycle and cleared at the edge that opens
    // phase 2, so an old row is low long before the next cycle's enables rise.
    always_ff @(posedge clk_row or negedge rst_n)
        if (!rst_n) begin
            row_sel    <= 16'd0;
            row_loaded <= 1'b0;
        end else begin
            row_sel    <= accept ? (16'd1 << addr) : 16'd0;
            row_loaded <= accept;
        end

    // precharge window
    // Off from the falling edge in phase 3 before a possible request to the falling edge in
    // phase 1 (fast mode) or the rising edge of phase 2 (margin mode), and on at every other
    // time, including reset and idle cycles.
    assign pre_n = rst_n & (released | margin_hold);

    // write data
    always_ff @(posedge clk_write or negedge rst_n)
        if (!rst_n) wdata <= 8'd0;
        else        wdata <= din;

    // mode and BUSY
    // MODE is sampled at the cycle edge. A request accepted at the edge where MODE is first
    // seen to change still runs with the old mode, because mode_q follows the sample one
    // cycle later, and BUSY blocks every request until the levels have settled. While
    // RST_N is low both registers follow MODE, so the first cycle after reset is not busy.
    // Outside reset and BUSY both registers hold the last MODE sampled, so their gate opens
    // only when MODE differs from it.
    always_ff @(posedge clk_mode) begin
        mode_sampled <= mode;
        mode_q       <= rst_n ? mode_sampled : mode;
    end

    always_ff @(posedge clk_mode or negedge rst_n)
        if (!rst_n)                    busy_count <= 8'd0;
        else if (mode != mode_sampled) busy_count <= 8'(BUSY_CYCLES);
        else if (busy)                 busy_count <= busy_count - 8'd1;

endmodule

// Latch-based clock gate, mapped onto sg13g2_lgcp_1 in synthesis.
module bosun_clock_gate (
    input  logic clk,
    input  logic enable,
    output logic gated_clk
);
`ifdef SYNTHESIS
    sg13g2_lgcp_1 gate (.CLK(clk), .GATE(enable), .GCLK(gated_clk));
`else
    logic enable_latched;
    always_latch
        if (!clk) enable_latched = enable;
    assign gated_clk = clk & enable_latched;
`endif
endmodule

`ifdef SYNTHESIS
(* blackbox *)
module sg13g2_lgcp_1 (
    input  logic CLK,
    input  logic GATE,
    output logic GCLK
);
endmodule
`endif
