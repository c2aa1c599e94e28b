// Reset test of the synthesised sequencer netlist, from power-up with every flop unknown
`timescale 1ns / 1ps

module bosun_reset_tb;

    localparam real HALF_PERIOD = 1.25;
    localparam int  WIDTH = 33;

    logic       clk = 1'b0, rst_n = 1'b1, req = 1'b0, we = 1'b0, half = 1'b0, mode = 1'b0;
    logic [3:0] addr = 4'd0;
    logic [7:0] din = 8'd0;

    wire [15:0] row_sel;
    wire [7:0]  wdata;
    wire        rwl_en, wwl_en_l, wwl_en_h, pre_n, sae_fast, sae_margin, mode_q, busy, cycle;

    bosun_sequencer dut (
        .clk(clk), .rst_n(rst_n), .req(req), .we(we), .addr(addr), .half(half), .din(din),
        .mode(mode), .row_sel(row_sel), .rwl_en(rwl_en), .wwl_en_l(wwl_en_l),
        .wwl_en_h(wwl_en_h), .wdata(wdata), .pre_n(pre_n), .sae_fast(sae_fast),
        .sae_margin(sae_margin), .mode_q(mode_q), .busy(busy), .cycle(cycle)
    );

    // every output bit, and its name for the log
    wire [WIDTH-1:0] outputs = {row_sel, rwl_en, wwl_en_l, wwl_en_h, wdata, pre_n, sae_fast,
                                sae_margin, mode_q, busy, cycle};

    function automatic string output_name(input int bit_index);
        if (bit_index >= 17) return $sformatf("row_sel[%0d]", bit_index - 17);
        if (bit_index >= 14 && bit_index <= 16)
            return bit_index == 16 ? "rwl_en" : (bit_index == 15 ? "wwl_en_l" : "wwl_en_h");
        if (bit_index >= 6 && bit_index <= 13) return $sformatf("wdata[%0d]", bit_index - 6);
        case (bit_index)
            5: return "pre_n";
            4: return "sae_fast";
            3: return "sae_margin";
            2: return "mode_q";
            1: return "busy";
            default: return "cycle";
        endcase
    endfunction

    int checks = 0, failures = 0;
    logic [WIDTH-1:0] ever_unknown = '0;
    bit watching = 1'b0;
    bit clocked_in_reset = 1'b0;

    function automatic void fail(input string what);
        failures++;
        $display("FAIL %0.3f ns: %s", $realtime, what);
    endfunction

    // unknown or floating outputs once RST_N has risen
    task automatic look_for_unknowns();
        checks++;
        for (int i = 0; i < WIDTH; i++)
            if ($isunknown(outputs[i]) && !ever_unknown[i]) begin
                ever_unknown[i] = 1'b1;
                fail($sformatf("%s is %b after reset", output_name(i), outputs[i]));
            end
    endtask

    // row selects, word-line and sense enables low in reset, once a clock edge has come
    task automatic look_at_reset();
        checks++;
        if (row_sel !== 16'h0000 || rwl_en !== 1'b0 || wwl_en_l !== 1'b0 || wwl_en_h !== 1'b0 ||
            sae_fast !== 1'b0 || sae_margin !== 1'b0 || pre_n !== 1'b0)
            fail($sformatf("in reset: row selects %h, enables %b%b%b%b%b, pre_n %b", row_sel,
                           rwl_en, wwl_en_l, wwl_en_h, sae_fast, sae_margin, pre_n));
    endtask

    always @(outputs) begin
        // look once the flops have settled, 1 ps after the change
        #0.001;
        if (watching) look_for_unknowns();
        else if (!rst_n && clocked_in_reset) look_at_reset();
    end

    always @(clk) begin
        #0.6;
        if (watching) look_for_unknowns();
        else if (!rst_n && clocked_in_reset) look_at_reset();
    end

    always @(posedge clk) if (!rst_n) clocked_in_reset = 1'b1;

    // traffic seen at the outputs
    int word_lines = 0, writes = 0, margin_senses = 0, mode_changes = 0;
    always @(posedge rwl_en) word_lines++;
    always @(posedge wwl_en_l or posedge wwl_en_h) writes++;
    always @(posedge sae_margin) margin_senses++;
    always @(mode_q) if (watching) mode_changes++;

    // stimulus
    int seed = 1;
    int cycles = 600;
    int request_in_reset = 0, write_in_reset = 0, mode_in_reset = 0, mode_flip = 0, late_release = 0;
    int phase = 3;

    function automatic int pick(input int range);
        return $unsigned($random(seed)) % range;
    endfunction

    always @(posedge clk) if (rst_n) phase = (phase + 1) % 4;
    always @(negedge rst_n) phase = 3;

    initial begin
        int unknown_at_power_up;

        void'($value$plusargs("seed=%d", seed));
        void'($value$plusargs("cycles=%d", cycles));
        void'($value$plusargs("req=%d", request_in_reset));
        void'($value$plusargs("we=%d", write_in_reset));
        void'($value$plusargs("mode=%d", mode_in_reset));
        void'($value$plusargs("flip=%d", mode_flip));
        void'($value$plusargs("late=%d", late_release));
        $display("bosun_reset_tb: REQ %0d WE %0d MODE %0d in reset, MODE flipped at release %0d, late release %0d, seed %0d",
                 request_in_reset, write_in_reset, mode_in_reset, mode_flip, late_release, seed);

        req  = request_in_reset;
        we   = write_in_reset;
        mode = mode_in_reset;
        addr = 4'd5;
        half = 1'b1;
        din  = 8'hA5;

        // Power-up: RST_N is held high for 1 ns with no clock, so the flops keep the unknown
        // value Icarus starts them with. Every output must then be unknown, or the netlist or
        // its cell views hide an X and the test below could not see one.
        #1.0;
        unknown_at_power_up = 0;
        for (int i = 0; i < WIDTH; i++) if ($isunknown(outputs[i])) unknown_at_power_up++;
        checks++;
        if (unknown_at_power_up != WIDTH)
            fail($sformatf("only %0d of %0d outputs unknown at power-up", unknown_at_power_up, WIDTH));

        // reset for eight clocks, then release 0.25 ns before a falling edge or 0.35 ns after it
        rst_n = 1'b0;
        fork
            begin
                #1.5;
                forever begin
                    clk = 1'b1;
                    #(HALF_PERIOD);
                    clk = 1'b0;
                    #(HALF_PERIOD);
                end
            end
        join_none
        #(1.5 + 8 * 2 * HALF_PERIOD + HALF_PERIOD - 0.25 + (late_release ? 0.6 : 0.0));
        if (mode_flip) mode = !mode;
        rst_n = 1'b1;
        watching = 1'b1;
        look_for_unknowns();

        // traffic: requests, idle cycles and two MODE changes, inputs set at the start of phase 3
        for (int count = 0; count < cycles; ) begin
            @(posedge clk);
            #0.2;
            if (phase != 3) continue;
            req  = pick(4) != 0;
            we   = pick(2);
            addr = pick(16);
            half = pick(2);
            din  = pick(256);
            if (count == cycles / 3 || count == 2 * cycles / 3) mode = !mode;
            count++;
        end
        #(8 * HALF_PERIOD);

        checks++;
        if (word_lines == 0 || writes == 0 || margin_senses == 0 || mode_changes < 2)
            fail("the traffic after reset left reads, writes, margin mode or a MODE change out");
        $display("traffic: %0d requests, %0d of them writes, %0d margin-mode reads, %0d changes of mode_q",
                 word_lines, writes, margin_senses, mode_changes);
        if (ever_unknown == '0) $display("unknown outputs: none");
        else                    $display("unknown outputs:");
        for (int i = 0; i < WIDTH; i++) if (ever_unknown[i]) $display("  %s", output_name(i));
        $display("unknown_outputs = %0d", $countones(ever_unknown));
        $display("failures = %0d", failures);
        $display("checks = %0d", checks);
        $finish;
    end

endmodule
