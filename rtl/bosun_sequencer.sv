// bosun-sram sequencer.
// A two-bit phase counter on the 400 MHz clock splits each 100 MHz cycle into four
// phases; a request sampled at the edge that opens phase 0 turns into word-line, write
// and sense enables that come straight from flops, and the precharge window follows
// the stored mode. Row selects, write data and the mode and BUSY state sit behind
// clock gates and are clocked once a cycle, so only the phase logic runs at 400 MHz.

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
    logic [7:0] busy_count;
    logic       accept;
    assign busy   = (busy_count != 8'd0);
    assign accept = open_edge & req & ~busy;

    // phase-0 enables
    logic read_margin;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            rwl_en      <= 1'b0;
            wwl_en_l    <= 1'b0;
            wwl_en_h    <= 1'b0;
            sae_fast    <= 1'b0;
            read_margin <= 1'b0;
        end else begin
            rwl_en      <= accept;
            wwl_en_l    <= accept & we & ~half;
            wwl_en_h    <= accept & we & half;
            sae_fast    <= accept & ~we & ~mode_q;
            read_margin <= accept & ~we & mode_q;
        end

    // margin-mode sense enable
    // Taken on the falling edge in phase 0 and dropped on the falling edge in phase 1, so
    // it is steady through the high half of phase 1, where the SAE driver gates it with CLK.
    always_ff @(negedge clk or negedge rst_n)
        if (!rst_n) sae_margin <= 1'b0;
        else        sae_margin <= read_margin;

    // precharge windows
    logic precharge_fast, precharge_margin_rise, precharge_margin_fall;

    always_ff @(negedge clk or negedge rst_n)
        if (!rst_n) begin
            precharge_fast        <= 1'b0;
            precharge_margin_fall <= 1'b0;
        end else begin
            precharge_fast        <= (phase == 2'd1) | (phase == 2'd2);
            precharge_margin_fall <= (phase == 2'd2);
        end

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) precharge_margin_rise <= 1'b0;
        else        precharge_margin_rise <= (phase == 2'd1);

    // Precharge is held on while RST_N is low.
    logic precharge;
    assign precharge = mode_q ? (precharge_margin_rise | precharge_margin_fall) : precharge_fast;
    assign pre_n     = rst_n & ~precharge;

    // gated clocks
    logic clk_cycle, clk_row;

    bosun_clock_gate cycle_gate (.clk(clk), .enable(open_edge | ~rst_n), .gated_clk(clk_cycle));
    bosun_clock_gate row_gate   (.clk(clk), .enable(open_edge | (phase == 2'd1)), .gated_clk(clk_row));

    // row selects
    // Loaded one-hot at the edge that opens a cycle and cleared at the edge that opens
    // phase 2, so an old row is low long before the next cycle's enables rise.
    always_ff @(posedge clk_row or negedge rst_n)
        if (!rst_n)         row_sel <= 16'd0;
        else if (open_edge) row_sel <= accept ? (16'd1 << addr) : 16'd0;
        else                row_sel <= 16'd0;

    // write data
    always_ff @(posedge clk_cycle or negedge rst_n)
        if (!rst_n) wdata <= 8'd0;
        else        wdata <= din;

    // mode and BUSY
    // MODE is sampled at the cycle edge. A request accepted at the edge where MODE is first
    // seen to change still runs with the old mode, because mode_q follows the sample one
    // cycle later, and BUSY blocks every request until the levels have settled. While
    // RST_N is low both registers follow MODE, so the first cycle after reset is not busy.
    logic mode_sampled;

    always_ff @(posedge clk_cycle) begin
        mode_sampled <= mode;
        mode_q       <= rst_n ? mode_sampled : mode;
    end

    always_ff @(posedge clk_cycle or negedge rst_n)
        if (!rst_n)                   busy_count <= 8'd0;
        else if (mode != mode_sampled) busy_count <= 8'(BUSY_CYCLES);
        else if (busy)                busy_count <= busy_count - 8'd1;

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
