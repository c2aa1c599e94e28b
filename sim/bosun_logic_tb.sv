// Self-checking bench of the sequencer inside the macro model
`timescale 1ns / 1ps

`define CHECK(condition, message) \
    begin checks++; if (!(condition)) fail($sformatf message); end

module bosun_logic_tb;

    localparam real HALF_PERIOD = 1.25;
    localparam real CYCLE_TIME  = 10.0;
    localparam int  BUSY_CYCLES = 128;

    // macro ports
    logic        CLK = 1'b0, RST_N = 1'b1, REQ = 1'b0, WE = 1'b0, HALF = 1'b0, MODE = 1'b0;
    logic [3:0]  ADDR = 4'd0;
    logic [7:0]  DIN = 8'd0;
    wire  [15:0] DOUT;
    wire         CYCLE, BUSY;

    bosun_sram_model dut (
        .CLK(CLK), .RST_N(RST_N), .REQ(REQ), .WE(WE), .ADDR(ADDR), .HALF(HALF), .DIN(DIN),
        .MODE(MODE), .DOUT(DOUT), .CYCLE(CYCLE), .BUSY(BUSY)
    );

    initial begin
        #(HALF_PERIOD);
        forever begin
            CLK = 1'b1;
            #(HALF_PERIOD);
            CLK = 1'b0;
            #(HALF_PERIOD);
        end
    end

    // failure log
    int checks = 0, failures = 0;

    function automatic void fail(input string what);
        failures++;
        $display("FAIL %0.3f ns: %s", $realtime, what);
    endfunction

    // reference: phase, BUSY, mode registers and precharge release
    // Reset holds the phase at 2, so the first rising edge after it starts phase 3.
    int  phase = 2;
    int  busy_count = 0;
    bit  mode_sampled = 1'b0, mode_q = 1'b0;
    bit  released = 1'b0;
    bit  sample_window = 1'b0;
    bit  first_after_reset = 1'b1;

    // request sampled at the falling edge in phase 3, for the cycle that opens next
    bit       pending = 1'b0, pending_we, pending_half;
    int       selected_row = -1;
    int       pending_row;
    logic [7:0] pending_din;

    // request of the current cycle, cleared by reset
    bit       taken = 1'b0, taken_we, taken_half, taken_mode;
    int       taken_row;
    realtime  taken_at = -100.0;
    logic [15:0] read_word;

    // last request taken, kept through reset for the word lines still on their way
    bit       last_valid = 1'b0, last_we, last_half, last_mode;
    int       last_row;
    realtime  last_at = -100.0;

    // reference memory and outputs
    logic [15:0] memory [16];
    bit   [1:0]  known [16];
    logic [7:0]  wdata_expected = 8'd0;
    logic [15:0] dout_expected;
    bit          dout_known = 1'b0;
    bit          read_open = 1'b0;
    realtime     reset_fell_at = 0.0, sae_rose_at = -100.0;
    real         wl_delay, sae_delay;

    // coverage
    int reads = 0, writes = 0, idle_cycles = 0, ignored = 0, mode_changes = 0;
    int taken_at_change = 0, reads_at_change = 0, first_cycle_taken = 0, first_cycle_change = 0;
    int resets = 0, writes_cut = 0, reads_cut = 0, margin_reads = 0, fast_reads = 0;

    initial for (int row = 0; row < 16; row++) begin
        memory[row] = 'x;
        known[row] = 2'b00;
    end

    function automatic logic [15:0] one_hot(input int row);
        return 16'd1 << row;
    endfunction

    // edge that opens a cycle
    task automatic open_cycle();
        bit accepted, change;
        accepted = pending;
        change = (MODE != mode_sampled);

        if (change) mode_changes++;
        if (accepted && change) begin
            taken_at_change++;
            if (!pending_we) reads_at_change++;
        end
        if (first_after_reset && accepted) begin
            first_cycle_taken++;
            if (change) first_cycle_change++;
        end
        first_after_reset = 1'b0;

        taken      = accepted;
        taken_at   = $realtime;
        taken_we   = pending_we;
        taken_row  = pending_row;
        taken_half = pending_half;
        taken_mode = mode_q;
        pending    = 1'b0;

        if (accepted) begin
            last_valid = 1'b1;
            last_we    = taken_we;
            last_row   = taken_row;
            last_half  = taken_half;
            last_mode  = mode_q;
            last_at    = $realtime;
            if (taken_we) begin
                writes++;
                if (taken_half) memory[taken_row][15:8] = pending_din;
                else            memory[taken_row][7:0]  = pending_din;
                known[taken_row][taken_half] = 1'b1;
            end else begin
                reads++;
                if (mode_q) margin_reads++;
                else        fast_reads++;
                read_word = memory[taken_row];
                read_open = 1'b1;
            end
        end else begin
            idle_cycles++;
        end

        // mode_q takes the MODE sampled one cycle earlier
        if (change)               busy_count = BUSY_CYCLES;
        else if (busy_count > 0)  busy_count--;
        mode_q = mode_sampled;
        mode_sampled = MODE;
    endtask

    always @(posedge CLK) begin
        if (!RST_N) begin
            mode_sampled = MODE;
            mode_q = MODE;
        end else begin
            if (phase == 3) open_cycle();
            phase = (phase + 1) % 4;
        end
    end

    // the request and its inputs count at the falling edge in phase 3, half a clock ahead of
    // the edge that opens its cycle
    // A request is sampled only after a falling edge in phase 2 with RST_N high, so when RST_N
    // rises while CLK is low the first cycle after reset takes none.
    always @(negedge CLK) begin
        if (phase == 3) begin
            pending = RST_N && sample_window && REQ && (busy_count == 0);
            if (RST_N && sample_window && REQ && !pending) ignored++;
            pending_we   = WE;
            pending_row  = ADDR;
            pending_half = HALF;
            pending_din  = DIN;
            if (pending) selected_row = ADDR;
            released = pending;
            if (pending && WE) wdata_expected = DIN;
        end else if (phase == 1) begin
            released = 1'b0;
        end
        sample_window = RST_N && phase == 2;
    end

    // A write whose cycle had not ended when RST_N fell may have been cut, so its half-row
    // is no longer known; every other half-row must keep its word.
    always @(negedge RST_N) begin
        resets++;
        reset_fell_at = $realtime;
        if (taken && taken_we && $realtime - taken_at < CYCLE_TIME) begin
            writes_cut++;
            known[taken_row][taken_half] = 1'b0;
            memory[taken_row] = taken_half ? {8'hxx, memory[taken_row][7:0]}
                                           : {memory[taken_row][15:8], 8'hxx};
        end
        if (read_open) begin
            reads_cut++;
            read_open = 1'b0;
            dout_known = 1'b0;
        end
        phase = 2;
        busy_count = 0;
        taken = 1'b0;
        pending = 1'b0;
        selected_row = -1;
        released = 1'b0;
        sample_window = 1'b0;
        wdata_expected = 8'd0;
    end

    bit keep_reset_inputs = 1'b0;

    always @(posedge RST_N) begin
        first_after_reset = 1'b1;
        keep_reset_inputs = 1'b1;
    end

    // sequencer outputs, in the middle of every half clock
    always @(CLK) begin
        #0.6;
        check_sequencer();
    end

    task automatic check_sequencer();
        int half_index;
        bit active, hold, window, window_we, window_half;
        int window_row;
        logic [15:0] row_expected;
        half_index = 2 * phase + (CLK ? 0 : 1);
        active = taken && RST_N;
        hold = active && taken_mode && half_index <= 3;

        // The windows open at the falling edge in phase 3 for the request just sampled and
        // close at the falling edge in phase 0, so they span the CLK high half between. The
        // row selects take the row of each request at that first edge and hold it.
        if (half_index == 7) begin
            window = pending && RST_N;
            window_we = pending_we;
            window_half = pending_half;
            window_row = pending_row;
        end else begin
            window = active && half_index == 0;
            window_we = taken_we;
            window_half = taken_half;
            window_row = taken_row;
        end
        row_expected = selected_row < 0 ? 16'h0000 : one_hot(selected_row);

        `CHECK(dut.seq.row_sel === row_expected,
               ("row selects %h, expected %h (half clock %0d)", dut.seq.row_sel, row_expected, half_index))
        `CHECK(dut.seq.rwl_en === window,
               ("rwl_en %b in half clock %0d", dut.seq.rwl_en, half_index))
        `CHECK(dut.seq.wwl_en_l === (window && window_we && !window_half),
               ("wwl_en_l %b in half clock %0d", dut.seq.wwl_en_l, half_index))
        `CHECK(dut.seq.wwl_en_h === (window && window_we && window_half),
               ("wwl_en_h %b in half clock %0d", dut.seq.wwl_en_h, half_index))
        `CHECK(dut.seq.sae_fast === (active && half_index <= 1 && !taken_we && !taken_mode),
               ("sae_fast %b in half clock %0d", dut.seq.sae_fast, half_index))
        `CHECK(dut.seq.sae_margin === (active && (half_index == 1 || half_index == 2) &&
                                      !taken_we && taken_mode),
               ("sae_margin %b in half clock %0d", dut.seq.sae_margin, half_index))
        `CHECK(dut.seq.pre_n === (RST_N && (released || hold)),
               ("pre_n %b in half clock %0d", dut.seq.pre_n, half_index))
        `CHECK(dut.seq.wdata === wdata_expected,
               ("write data %h, expected %h", dut.seq.wdata, wdata_expected))
        `CHECK(dut.seq.mode_q === mode_q, ("mode_q %b, expected %b", dut.seq.mode_q, mode_q))
        `CHECK(BUSY === (busy_count != 0), ("BUSY %b with %0d busy cycles left", BUSY, busy_count))
        `CHECK(CYCLE === (phase == 3), ("CYCLE %b in phase %0d", CYCLE, phase))
    endtask

    // word lines and sense enable at the core, late in every half clock, after their delays
    always @(CLK) begin
        #1.2;
        check_core();
    end

    task automatic check_core();
        int half_index;
        bit active, sense;
        logic [15:0] row;
        if ($realtime - reset_fell_at < 1.1) return;
        half_index = 2 * phase + (CLK ? 0 : 1);
        active = taken && RST_N && half_index == 0;
        row = active ? one_hot(taken_row) : 16'h0000;
        sense = taken && RST_N && !taken_we &&
                ((half_index == 1 && !taken_mode) || (half_index == 2 && taken_mode));

        `CHECK(dut.core.rwl === row, ("read word lines %h, expected %h", dut.core.rwl, row))
        `CHECK(dut.core.wwl_l === ((taken_we && !taken_half) ? row : 16'h0000),
               ("low write word lines %h in half clock %0d", dut.core.wwl_l, half_index))
        `CHECK(dut.core.wwl_h === ((taken_we && taken_half) ? row : 16'h0000),
               ("high write word lines %h in half clock %0d", dut.core.wwl_h, half_index))
        `CHECK(dut.core.sae === sense, ("sense enable %b in half clock %0d", dut.core.sae, half_index))
    endtask

    // row selects: one-hot or zero at every moment
    always @(dut.seq.row_sel)
        if ($realtime > HALF_PERIOD)
            `CHECK(!$isunknown(dut.seq.row_sel) && $countones(dut.seq.row_sel) <= 1,
                   ("row selects %h", dut.seq.row_sel))

    // word lines only on the row of the last request, and write word lines on its half
    function automatic logic [15:0] lines_allowed(input bit write, input bit upper);
        if (!last_valid || $realtime > last_at + HALF_PERIOD + wl_delay + 0.05) return 16'h0000;
        if (write && !(last_we && last_half == upper)) return 16'h0000;
        return one_hot(last_row);
    endfunction

    always @(dut.core.rwl)
        if ($realtime > HALF_PERIOD)
            `CHECK(!$isunknown(dut.core.rwl) && (dut.core.rwl & ~lines_allowed(1'b0, 1'b0)) == 0,
                   ("read word lines %h outside the row taken", dut.core.rwl))

    always @(dut.core.wwl_l or dut.core.wwl_h)
        if ($realtime > HALF_PERIOD) begin
            `CHECK(!$isunknown(dut.core.wwl_l) && (dut.core.wwl_l & ~lines_allowed(1'b1, 1'b0)) == 0,
                   ("low write word lines %h outside the half-row written", dut.core.wwl_l))
            `CHECK(!$isunknown(dut.core.wwl_h) && (dut.core.wwl_h & ~lines_allowed(1'b1, 1'b1)) == 0,
                   ("high write word lines %h outside the half-row written", dut.core.wwl_h))
        end

    // sense enable: once a read, a half phase later in margin mode
    always @(posedge dut.core.sae) begin
        realtime due;
        due = last_at + (last_mode ? 2.0 : 1.0) * HALF_PERIOD + sae_delay;
        `CHECK(last_valid && !last_we && $realtime - due < 0.002 && due - $realtime < 0.002,
               ("sense enable with no read due (last request at %0.3f ns)", last_at))
        sae_rose_at = $realtime;
    end

    // DOUT moves only while a read resolves
    always @(DOUT)
        if ($realtime > HALF_PERIOD)
            `CHECK($realtime - sae_rose_at < 1.0, ("DOUT moved to %h with no sense enable", DOUT))

    // nothing fires while RST_N is low, and precharge stays on
    always @(negedge RST_N) begin
        #0.001;
        check_reset_outputs();
    end

    always @(dut.seq.row_sel or dut.seq.rwl_en or dut.seq.wwl_en_l or dut.seq.wwl_en_h or
             dut.seq.sae_fast or dut.seq.sae_margin or dut.seq.pre_n)
        if (!RST_N && $realtime > HALF_PERIOD) begin
            // pre_n falls with RST_N a moment before the flops clear, so look 1 ps later
            #0.001;
            if (!RST_N) check_reset_outputs();
        end

    task automatic check_reset_outputs();
        `CHECK(dut.seq.row_sel === 16'h0000 && dut.seq.rwl_en === 1'b0 && dut.seq.wwl_en_l === 1'b0 &&
               dut.seq.wwl_en_h === 1'b0 && dut.seq.sae_fast === 1'b0 && dut.seq.sae_margin === 1'b0 &&
               dut.seq.pre_n === 1'b0,
               ("in reset: row selects %h, enables %b%b%b%b%b, pre_n %b", dut.seq.row_sel,
                dut.seq.rwl_en, dut.seq.wwl_en_l, dut.seq.wwl_en_h, dut.seq.sae_fast,
                dut.seq.sae_margin, dut.seq.pre_n))
    endtask

    // the model's own misuse count
    always @(dut.core.errors)
        `CHECK(dut.core.errors == 0, ("the model counts %0d misuses", dut.core.errors))

    // end of a cycle: the read's word, DOUT held, and the array
    task automatic check_cycle();
        if (taken && !taken_we && $isunknown(read_word)) begin
            // only after a reset pulse between two edges, which opens a cycle on scrambled inputs
            dout_known = 1'b0;
            read_open = 1'b0;
        end else if (taken && !taken_we) begin
            `CHECK(DOUT === read_word, ("read of row %0d in %s mode gave %h, expected %h",
                   taken_row, taken_mode ? "margin" : "fast", DOUT, read_word))
            dout_expected = read_word;
            dout_known = 1'b1;
            read_open = 1'b0;
        end else if (dout_known) begin
            `CHECK(DOUT === dout_expected, ("DOUT %h, held word %h", DOUT, dout_expected))
        end
        check_array();
    endtask

    task automatic check_array();
        int wrong;
        wrong = -1;
        for (int row = 0; row < 16; row++) begin
            if (known[row][0] && dut.core.mem[row][7:0] !== memory[row][7:0]) wrong = row;
            if (known[row][1] && dut.core.mem[row][15:8] !== memory[row][15:8]) wrong = row;
        end
        `CHECK(wrong < 0, ("array row %0d holds %h, expected %h", wrong,
               dut.core.mem[wrong < 0 ? 0 : wrong], memory[wrong < 0 ? 0 : wrong]))
    endtask

    // stimulus
    int seed = 1;
    int cycles = 40000;
    int cycle_count = 0;
    bit reset_pending = 1'b0;

    function automatic int pick(input int range);
        return $unsigned($random(seed)) % range;
    endfunction

    // keep RST_N clear of the clock edges, 50 ps either side
    function automatic realtime off_edges(input realtime at);
        real offset;
        offset = at - HALF_PERIOD * $floor(at / HALF_PERIOD);
        if (offset < 0.05) return at + 0.05;
        if (offset > HALF_PERIOD - 0.05) return at + 0.1;
        return at;
    endfunction

    task automatic reset_pulse();
        realtime fall_at, rise_at;
        reset_pending = 1'b1;
        fall_at = off_edges($realtime + 0.001 * pick(10000));
        rise_at = off_edges(fall_at + 0.3 + 0.001 * pick(25000));
        #(fall_at - $realtime);
        RST_N = 1'b0;
        #(rise_at - $realtime);
        RST_N = 1'b1;
        reset_pending = 1'b0;
    endtask

    // a read of a row with an unknown half writes that half instead
    task automatic random_request(input bit request);
        REQ  = request;
        WE   = pick(2);
        ADDR = pick(16);
        HALF = pick(2);
        DIN  = pick(256);
        if (!WE && known[ADDR] != 2'b11) begin
            WE = 1'b1;
            HALF = known[ADDR][0];
        end
    endtask

    task automatic next_inputs();
        if (!RST_N) begin
            // A request in the first cycle after reset, half of the time with MODE changed
            // at that edge. Mode registers follow MODE at every edge in reset.
            random_request(1'b1);
            if (pick(2)) MODE = !MODE;
            return;
        end
        random_request(pick(4) != 0);
        if (pick(busy_count == 0 ? 400 : 2000) == 0) MODE = !MODE;
        if (!reset_pending && pick(1500) == 0) fork reset_pulse(); join_none
    endtask

    // Inputs other than at the sampling edge must not matter, so they are scrambled in phase 1.
    task automatic scramble_inputs();
        REQ  = pick(2);
        WE   = pick(2);
        ADDR = pick(16);
        HALF = pick(2);
        DIN  = pick(256);
        MODE = pick(2);
    endtask

    bit mode_intended = 1'b0;

    initial begin
        if (!$value$plusargs("seed=%d", seed)) seed = 1;
        if (!$value$plusargs("cycles=%d", cycles)) cycles = 40000;
        wl_delay = dut.core.t_gate_ns + dut.core.t_wl_ns;
        sae_delay = dut.core.t_clk_sae_ns;
        $display("bosun_logic_tb: seed %0d, %0d cycles", seed, cycles);
        if (wl_delay > 1.1 || sae_delay > 1.1)
            $fatal(1, "bosun_logic_tb: the model's delays (%0.3f, %0.3f ns) pass the bench's sample points",
                   wl_delay, sae_delay);

        // power-up: RST_N falls before the first edge, so the flops see it, and rises clear of the edges
        fork
            begin
                #0.5 RST_N = 1'b0;
                #(4 * CYCLE_TIME + 2.8) RST_N = 1'b1;
            end
        join_none

        while (cycle_count < cycles) begin
            @(posedge CLK);
            #0.2;
            if (phase == 1 && RST_N) begin
                mode_intended = MODE;
                scramble_inputs();
            end else if (phase == 3 && RST_N && keep_reset_inputs) begin
                // the request set up in reset is the one sampled in phase 3 after it
                keep_reset_inputs = 1'b0;
            end else if (phase == 3 || !RST_N) begin
                MODE = mode_intended;
                check_cycle();
                next_inputs();
                mode_intended = MODE;
                cycle_count++;
            end
        end
        wait (!reset_pending);
        #(3 * CYCLE_TIME);

        `CHECK(dut.core.errors == 0, ("the model counts %0d misuses", dut.core.errors))
        `CHECK(reads > 0 && writes > 0 && idle_cycles > 0, ("no reads, writes or idle cycles"))
        `CHECK(fast_reads > 0 && margin_reads > 0, ("reads in only one mode"))
        `CHECK(ignored > 0, ("no request was made while BUSY"))
        `CHECK(reads_at_change > 0 && taken_at_change > reads_at_change,
               ("no read and write taken at the edge of a MODE change"))
        `CHECK(first_cycle_change > 0, ("no request taken with a MODE change in the first cycle after reset"))
        `CHECK(resets > 1 && writes_cut > 0, ("no write cut by a reset"))

        $display("coverage: %0d reads (%0d in margin mode), %0d writes, %0d cycles with no request taken, %0d requests ignored while BUSY",
                 reads, margin_reads, writes, idle_cycles, ignored);
        $display("coverage: %0d MODE changes, %0d requests taken at one (%0d reads), %0d requests in the first cycle after reset (%0d with a MODE change)",
                 mode_changes, taken_at_change, reads_at_change, first_cycle_taken, first_cycle_change);
        $display("coverage: %0d resets, %0d writes and %0d reads cut by one", resets, writes_cut, reads_cut);
        $display("failures = %0d", failures);
        $display("checks = %0d", checks);
        $finish;
    end

endmodule
