// Scalar-port top of the synthesised sequencer for ngspice's d_cosim,
// written by sim/write_cosim.py; do not edit.
// d_cosim maps its input and output lists onto the ports in order, one bit each.
`timescale 1ns / 1ps

module bosun_sequencer_cosim (
    input  clk, rst_n, req, we, addr0, addr1, addr2, addr3, half, din0, din1, din2, din3, din4, din5, din6, din7, mode,
    output row_sel0, row_sel1, row_sel2, row_sel3, row_sel4, row_sel5, row_sel6, row_sel7, row_sel8, row_sel9, row_sel10, row_sel11, row_sel12, row_sel13, row_sel14, row_sel15, rwl_en, wwl_en_l, wwl_en_h, wdata0, wdata1, wdata2, wdata3, wdata4, wdata5, wdata6, wdata7, pre_n, sae_fast, sae_margin, mode_q, busy, cycle
);
    wire [15:0] row_sel;
    wire [7:0] wdata;
    wire rwl_en_w, wwl_en_l_w, wwl_en_h_w, pre_n_w, sae_fast_w, sae_margin_w, mode_q_w, busy_w, cycle_w;

    bosun_sequencer sequencer (
        .clk(clk), .rst_n(rst_n), .req(req), .we(we),
        .addr({addr3, addr2, addr1, addr0}), .half(half),
        .din({din7, din6, din5, din4, din3, din2, din1, din0}), .mode(mode),
        .row_sel(row_sel), .wdata(wdata),
        .rwl_en(rwl_en_w), .wwl_en_l(wwl_en_l_w), .wwl_en_h(wwl_en_h_w), .pre_n(pre_n_w), .sae_fast(sae_fast_w), .sae_margin(sae_margin_w), .mode_q(mode_q_w), .busy(busy_w), .cycle(cycle_w)
    );

    assign row_sel0 = row_sel[0];
    assign row_sel1 = row_sel[1];
    assign row_sel2 = row_sel[2];
    assign row_sel3 = row_sel[3];
    assign row_sel4 = row_sel[4];
    assign row_sel5 = row_sel[5];
    assign row_sel6 = row_sel[6];
    assign row_sel7 = row_sel[7];
    assign row_sel8 = row_sel[8];
    assign row_sel9 = row_sel[9];
    assign row_sel10 = row_sel[10];
    assign row_sel11 = row_sel[11];
    assign row_sel12 = row_sel[12];
    assign row_sel13 = row_sel[13];
    assign row_sel14 = row_sel[14];
    assign row_sel15 = row_sel[15];
    assign wdata0 = wdata[0];
    assign wdata1 = wdata[1];
    assign wdata2 = wdata[2];
    assign wdata3 = wdata[3];
    assign wdata4 = wdata[4];
    assign wdata5 = wdata[5];
    assign wdata6 = wdata[6];
    assign wdata7 = wdata[7];
    assign rwl_en = rwl_en_w;
    assign wwl_en_l = wwl_en_l_w;
    assign wwl_en_h = wwl_en_h_w;
    assign pre_n = pre_n_w;
    assign sae_fast = sae_fast_w;
    assign sae_margin = sae_margin_w;
    assign mode_q = mode_q_w;
    assign busy = busy_w;
    assign cycle = cycle_w;
endmodule
