// bosun-sram sequencer.
// A two-bit phase counter on the 400 MHz clock splits each 100 MHz cycle into four phases
// and is the only logic clocked on every edge. A request is sampled at the falling edge in
// phase 3, half a clock before the edge that opens its cycle, so that the row select, the
// word-line windows and the write data are settled before CLK rises; the macro's array-edge
// gates then pass that CLK high half to the word lines and write drivers. Everything else sits
// behind clock gates that open only for the edges where it changes.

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
    // Reset puts the counter in phase 2, so the first rising edge after reset starts phase 3.
    logic [1:0] phase;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) phase <= 2'd2;
        else        phase <= phase + 2'd1;

    logic open_edge;
    assign open_edge = (phase == 2'd3);
    assign cycle     = open_edge;

    // sampling window
    // High from the falling edge in phase 2 to the one in phase 3 of a cycle that is not busy.
    // The request enables below must settle within the CLK high half of phase 3, and a phase
    // decoded from the counter, or BUSY's eight-bit OR, arrived too late for that at ss, so
    // this flop holds both. BUSY only changes at the cycle edge, so it is steady by then. When
    // RST_N rises while CLK is low, the phase 2 that reset held ends with no falling edge, so
    // the first request is sampled a cycle later.
    logic [7:0] busy_count;
    logic       sample_window;

    assign busy = (busy_count != 8'd0);

    always_ff @(negedge clk or negedge rst_n)
        if (!rst_n) sample_window <= 1'b0;
        else        sample_window <= (phase == 2'd2) & ~busy;

    // request sampling
    // take is looked at while CLK is high in phase 3 and caught at its falling edge, so REQ,
    // WE, ADDR, HALF and DIN must be settled before that edge.
    logic take;
    assign take = sample_window & req;

    logic       released, fast_read, margin_read, margin_hold, mode_sampled;

    // gated clocks
    // The falling-edge gates hold their enable through the high half before the edge they
    // pass. rwl_en is high only around the high half of phase 0, and released around those of
    // phases 0 and 1, so they open those edges without a phase term.
    logic clk_request, clk_write, clk_window, clk_precharge, clk_hold, clk_mode;

    // The request and write gates drive 16 and 8 flops with no clock tree after them, so
    // their NOR is the stronger cell.
    bosun_clock_gate_fall #(.STRONG(1)) request_gate (.clk(clk), .enable(take), .gated_clk(clk_request));
    bosun_clock_gate_fall #(.STRONG(1)) write_gate   (.clk(clk), .enable(take & we), .gated_clk(clk_write));
    bosun_clock_gate_fall window_gate    (.clk(clk), .enable(take | rwl_en), .gated_clk(clk_window));
    bosun_clock_gate_fall precharge_gate (.clk(clk), .enable(take | released), .gated_clk(clk_precharge));

    // The rising-edge gates latch their enable in the low half before the edge. The hold gate
    // opens at every cycle edge in margin mode, because rwl_en comes too late in that half to
    // gate it.
    bosun_clock_gate hold_gate (.clk(clk), .enable((open_edge & mode_q) | margin_hold),
                                .gated_clk(clk_hold));
    bosun_clock_gate mode_gate   (.clk(clk),
                                  .enable(~rst_n | (open_edge & (busy | (mode != mode_sampled)))),
                                  .gated_clk(clk_mode));

    // row selects
    // Loaded one-hot with each request and held until the next, so no decoder sits between the
    // flops and the row drivers. They change only while CLK is low, where the array's gates
    // hold every word line low, and between requests no row driver sees CLK.
    always_ff @(posedge clk_request or negedge rst_n)
        if (!rst_n) row_sel <= 16'd0;
        else        row_sel <= 16'd1 << addr;

    // write data

    always_ff @(posedge clk_write or negedge rst_n)
        if (!rst_n) wdata <= 8'd0;
        else        wdata <= din;

    // word-line windows
    // Open from the falling edge in phase 3 to the one in phase 0, so each covers exactly the
    // CLK high half that opens the cycle. The array's gates AND them with CLK, so they must
    // only change while CLK is low.
    // fast_read and margin_read mark a read for its sense enable in the same window.
    always_ff @(posedge clk_window or negedge rst_n)
        if (!rst_n) begin
            rwl_en      <= 1'b0;
            wwl_en_l    <= 1'b0;
            wwl_en_h    <= 1'b0;
            fast_read   <= 1'b0;
            margin_read <= 1'b0;
        end else begin
            rwl_en      <= take;
            wwl_en_l    <= take & we & ~half;
            wwl_en_h    <= take & we & half;
            fast_read   <= take & ~we & ~mode_q;
            margin_read <= take & ~we & mode_q;
        end

    // fast-mode sense enable
    // A latch open while CLK is high passes the fast read's window at the edge that opens the
    // cycle and holds it through the low half, where the SAE driver ANDs it with CLK low. A
    // flop behind a clock gate reached the driver too close to the falling edge at 45% duty.
    bosun_latch_high sense_latch (.gate(clk), .d(fast_read), .rst_n(rst_n), .q(sae_fast));

    // margin-mode precharge hold
    // Loaded at the edge that opens a margin-mode cycle and cleared at the edge that opens
    // phase 2, where released has fallen, so precharge stays off until then.
    always_ff @(posedge clk_hold or negedge rst_n)
        if (!rst_n) margin_hold <= 1'b0;
        else        margin_hold <= (open_edge & rwl_en & mode_q) | (released & margin_hold);

    // precharge release and margin-mode sense enable
    // released rises at the falling edge in phase 3, holds at the one in phase 0, where rwl_en
    // is still high, and falls at the one in phase 1. sae_margin is taken on the falling edge
    // in phase 0 and dropped on the falling edge in phase 1, so it is steady through the high
    // half of phase 1, where the SAE driver gates it with CLK.
    always_ff @(posedge clk_precharge or negedge rst_n)
        if (!rst_n) begin
            released   <= 1'b0;
            sae_margin <= 1'b0;
        end else begin
            released   <= take | rwl_en;
            sae_margin <= margin_read;
        end

    // precharge window
    // Off from the falling edge in phase 3 before a request to the falling edge in phase 1
    // (fast mode) or the rising edge of phase 2 (margin mode), and on at every other time,
    // including reset and idle cycles.
    assign pre_n = rst_n & (released | margin_hold);

    // mode and BUSY
    // MODE is sampled at the cycle edge. A request accepted at the edge where MODE is first
    // seen to change still runs with the old mode, because mode_q follows the sample one
    // cycle later, and BUSY blocks every request until the levels have settled. While
    // RST_N is low both registers follow MODE, so the first cycle after reset is not busy.
    always_ff @(posedge clk_mode) begin
        mode_sampled <= mode;
        mode_q       <= rst_n ? mode_sampled : mode;
    end

    always_ff @(posedge clk_mode or negedge rst_n)
        if (!rst_n)                    busy_count <= 8'd0;
        else if (mode != mode_sampled) busy_count <= 8'(BUSY_CYCLES);
        else if (busy)                 busy_count <= busy_count - 8'd1;

endmodule

// Latch-based clock gate for rising edges, mapped onto sg13g2_lgcp_1 in synthesis.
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

// Latch open while gate is high, with an asynchronous reset, mapped onto sg13g2_dlhrq_1.
module bosun_latch_high (
    input  logic gate,
    input  logic d,
    input  logic rst_n,
    output logic q
);
`ifdef SYNTHESIS
    sg13g2_dlhrq_1 latch (.D(d), .GATE(gate), .RESET_B(rst_n), .Q(q));
`else
    always_latch
        if (!rst_n)    q = 1'b0;
        else if (gate) q = d;
`endif
endmodule

// Clock gate for falling edges: the enable is latched while CLK is high and passes the low
// half as a rising edge, so the flops behind it take CLK's falling edge. The kit has no such
// cell, so it is built from a high-transparent latch and a NOR.
module bosun_clock_gate_fall #(
    parameter bit STRONG = 0
) (
    input  logic clk,
    input  logic enable,
    output logic gated_clk
);
`ifdef SYNTHESIS
    logic enable_latched;
    sg13g2_dlhq_1 latch (.D(enable), .GATE(clk), .Q(enable_latched));
    if (STRONG) begin : high_drive
        sg13g2_nor2b_2 pass (.A(clk), .B_N(enable_latched), .Y(gated_clk));
    end else begin : low_drive
        sg13g2_nor2b_1 pass (.A(clk), .B_N(enable_latched), .Y(gated_clk));
    end
`else
    logic enable_latched;
    always_latch
        if (clk) enable_latched = enable;
    assign gated_clk = ~clk & enable_latched;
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

(* blackbox *)
module sg13g2_dlhq_1 (
    input  logic D,
    input  logic GATE,
    output logic Q
);
endmodule

(* blackbox *)
module sg13g2_dlhrq_1 (
    input  logic D,
    input  logic GATE,
    input  logic RESET_B,
    output logic Q
);
endmodule

(* blackbox *)
module sg13g2_nor2b_1 (
    input  logic A,
    input  logic B_N,
    output logic Y
);
endmodule

(* blackbox *)
module sg13g2_nor2b_2 (
    input  logic A,
    input  logic B_N,
    output logic Y
);
endmodule
`endif
