// Fast-mode access of the model: the access bench's reads (benches/access.sp) on the same clock.

`timescale 1ns / 1ps

module bosun_access_tb;

    logic        clk = 0, rst_n = 0, req = 0, we = 0, half = 0, mode = 0;
    logic [3:0]  addr = 4'd1;
    logic [7:0]  din = 8'h00;
    logic [15:0] dout;
    logic        cycle, busy;

    bosun_sram_model dut (
        .CLK(clk), .RST_N(rst_n), .REQ(req), .WE(we), .ADDR(addr), .HALF(half), .DIN(din),
        .MODE(mode), .DOUT(dout), .CYCLE(cycle), .BUSY(busy)
    );

    // 400 MHz with 45% duty, crossing VDD/2 as the access bench's 50 ps edges do when the model
    // bench runs it at that duty, where the bit line gets the least time before SAE
    initial begin
        #0.025;
        forever begin
            clk = 1;
            #1.125 clk = 0;
            #1.375;
        end
    end

    // row 0 holds ones and every other row zeros, as the access bench's initial conditions
    initial begin
        #1;
        for (int r = 0; r < 16; r++) dut.core.mem[r] = (r == 0) ? 16'hffff : 16'h0000;
    end

    // Stimulus of benches/access_stimulus.txt: REQ from 4 ns, RST_N released at 8 ns, reads of
    // rows 1, 0 and 1 opening at 12.5, 22.5 and 32.5 ns.
    initial begin
        #4.0  req = 1;
        #4.0  rst_n = 1;
        #10.5 addr = 4'd0;
        #10.0 addr = 4'd1;
        #10.0 req = 0;
    end

    // CLK edge to each DOUT bit's first change, for the reads of 1 and of 0
    real opened, rise_worst, fall_worst;
    int  rises, falls;
    initial begin
        rise_worst = 0; fall_worst = 0; rises = 0; falls = 0; opened = -1;
    end

    always @(posedge clk)
        if ($realtime > 22.0 && $realtime < 23.0 || $realtime > 32.0 && $realtime < 33.0)
            opened = $realtime;

    for (genvar b = 0; b < 16; b++) begin : bits
        always @(dout[b])
            if (opened > 0 && $realtime < opened + 10.0) begin
                if (dout[b] === 1'b1) begin
                    rises++;
                    if ($realtime - opened > rise_worst) rise_worst = $realtime - opened;
                end else if (dout[b] === 1'b0) begin
                    falls++;
                    if ($realtime - opened > fall_worst) fall_worst = $realtime - opened;
                end
            end
    end

    // each read's word 9.5 ns after its edge, as the access bench checks it
    int wrong = 0;
    task automatic check_word(input logic [15:0] word);
        for (int b = 0; b < 16; b++) if (dout[b] !== word[b]) wrong++;
    endtask

    initial begin
        #22.025 check_word(16'h0000);
        #10.0   check_word(16'hffff);
        #10.0   check_word(16'h0000);
        #0.475;
        $display("read_errors = %0d", wrong);
        if (wrong == 0) begin
            if (rises != 16 || falls != 16)
                $fatal(1, "model access: %0d rising and %0d falling bits, 16 each expected", rises, falls);
            $display("access_rise_ns = %.4f", rise_worst);
            $display("access_fall_ns = %.4f", fall_worst);
            $display("access_ns = %.4f", (rise_worst > fall_worst) ? rise_worst : fall_worst);
        end
        $finish;
    end

endmodule
