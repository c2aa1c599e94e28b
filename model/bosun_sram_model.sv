// bosun-sram real-number model: the macro's ports around the sequencer's own RTL and an analog
// core written as its equations. A read discharges each bit line from the mode's precharge
// level at the cell current over the bit-line capacitance, and each sense amplifier decides at
// SAE against its reference sample and takes its regeneration time; writes land in the
// addressed half-row. Delays and levels start at the architecture's budgets, and a file fitted
// by `make model` at one corner replaces them (+bosun_params=FILE).

`timescale 1ns / 1ps

module bosun_sram_model (
    input  logic        CLK,
    input  logic        RST_N,
    input  logic        REQ,
    input  logic        WE,
    input  logic [3:0]  ADDR,
    input  logic        HALF,
    input  logic [7:0]  DIN,
    input  logic        MODE,
    output logic [15:0] DOUT,
    output logic        CYCLE,
    output logic        BUSY
);

    logic [15:0] row_sel;
    logic        rwl_en, wwl_en_l, wwl_en_h, pre_n, sae_fast, sae_margin, mode_q;
    logic [7:0]  wdata;

    // the sequencer is the product's RTL, clocked from CLK as in the macro
    bosun_sequencer seq (
        .clk(CLK), .rst_n(RST_N), .req(REQ), .we(WE), .addr(ADDR), .half(HALF), .din(DIN),
        .mode(MODE), .row_sel(row_sel), .rwl_en(rwl_en), .wwl_en_l(wwl_en_l),
        .wwl_en_h(wwl_en_h), .wdata(wdata), .pre_n(pre_n), .sae_fast(sae_fast),
        .sae_margin(sae_margin), .mode_q(mode_q), .busy(BUSY), .cycle(CYCLE)
    );

    bosun_core_model core (
        .clk(CLK), .row_sel(row_sel), .rwl_en(rwl_en), .wwl_en_l(wwl_en_l),
        .wwl_en_h(wwl_en_h), .wdata(wdata), .pre_n(pre_n), .sae_fast(sae_fast),
        .sae_margin(sae_margin), .mode_q(mode_q), .dout(DOUT)
    );

endmodule


// Analog core: word-line drivers, 16 columns, sense amplifiers, SAE driver and the precharge
// generator's two levels.
module bosun_core_model (
    input  logic        clk,
    input  logic [15:0] row_sel,
    input  logic        rwl_en,
    input  logic        wwl_en_l,
    input  logic        wwl_en_h,
    input  logic [7:0]  wdata,
    input  logic        pre_n,
    input  logic        sae_fast,
    input  logic        sae_margin,
    input  logic        mode_q,
    output logic [15:0] dout
);

    // ---- parameters, at the architecture's budgets until a file replaces them ----
    real vdd_v        = 1.2;    // supply of the corner
    real pc_fast      = 0.75;   // bosun_ladder: precharge tap in fast mode, fraction of VDD
    real pc_margin    = 0.60;   // bosun_ladder: precharge tap in margin mode
    real ref_below    = 0.10;   // bosun_ladder: VREF tap below the precharge tap, fraction of VDD
    real t_gate_ns    = 0.25;   // array-edge gate and its buffer: CLK pin to RWL_EN at the drivers
    real t_wl_ns      = 0.25;   // bosun_wl_driver: RWL_EN to the row's RWL at 50%
    real t_clk_sae_ns = 0.45;   // bosun_sae_driver: CLK pin edge to SAE at 50%, farthest amplifier
    real i_read_ua    = 10.0;   // bosun_cell: read current of a cell holding 0, BL at precharge
    real c_bl_ff      = 25.0;   // bosun_column with its amplifier: bit-line capacitance
    real vos_mv       = 0.0;    // bosun_sense_amp: mean offset, BL side, with BL on its column
    real dv_fit_mv    = 100.0;  // input at which t_sa_one_ns and t_sa_zero_ns are taken
    real t_sa_one_ns  = 0.45;   // bosun_sense_amp: SAE at 50% to DOUT at 50%, read of 1, at dv_fit
    real t_sa_zero_ns = 0.45;   // the same for a read of 0
    real tau_one_ns   = 0.05;   // regeneration time constant, read of 1: t grows by tau per e-fold
    real tau_zero_ns  = 0.05;   // the same for a read of 0
    real t_write_ns   = 0.30;   // bosun_cell with bosun_write_driver: WWL at 50% to the cell's flip

    localparam int N_PARAMS = 16;

    // ---- parameter file ----
    task automatic load_params(input string path);
        int fd, count, index, line_no;
        string line, name;
        real value;
        bit [N_PARAMS-1:0] seen;
        seen = '0;
        line_no = 0;
        fd = $fopen(path, "r");
        if (fd == 0) $fatal(1, "bosun_sram_model: cannot open the parameter file '%s'", path);
        while ($fgets(line, fd) > 0) begin
            line_no++;
            // a '#' starts a comment; blank lines are skipped
            for (int i = 0; i < line.len(); i++)
                if (line[i] == "#") begin line = line.substr(0, i - 1); break; end
            name = "";
            count = $sscanf(line, "%s %f", name, value);
            if (name == "") continue;
            if (count != 2)
                $fatal(1, "bosun_sram_model: %s line %0d is not 'name value': %s", path, line_no, line);
            // Icarus matches strings with ==, not in a case statement
            if (name == "vdd_v")               begin vdd_v        = value; index = 0; end
            else if (name == "pc_fast")        begin pc_fast      = value; index = 1; end
            else if (name == "pc_margin")      begin pc_margin    = value; index = 2; end
            else if (name == "ref_below")      begin ref_below    = value; index = 3; end
            else if (name == "t_gate_ns")      begin t_gate_ns    = value; index = 4; end
            else if (name == "t_wl_ns")        begin t_wl_ns      = value; index = 5; end
            else if (name == "t_clk_sae_ns")   begin t_clk_sae_ns = value; index = 6; end
            else if (name == "i_read_ua")      begin i_read_ua    = value; index = 7; end
            else if (name == "c_bl_ff")        begin c_bl_ff      = value; index = 8; end
            else if (name == "vos_mv")         begin vos_mv       = value; index = 9; end
            else if (name == "dv_fit_mv")      begin dv_fit_mv    = value; index = 10; end
            else if (name == "t_sa_one_ns")    begin t_sa_one_ns  = value; index = 11; end
            else if (name == "t_sa_zero_ns")   begin t_sa_zero_ns = value; index = 12; end
            else if (name == "tau_one_ns")     begin tau_one_ns   = value; index = 13; end
            else if (name == "tau_zero_ns")    begin tau_zero_ns  = value; index = 14; end
            else if (name == "t_write_ns")     begin t_write_ns   = value; index = 15; end
            else $fatal(1, "bosun_sram_model: %s line %0d names no parameter of the model: %s",
                        path, line_no, name);
            seen[index] = 1;
        end
        $fclose(fd);
        if (seen != '1)
            $fatal(1, "bosun_sram_model: %s sets only %0d of the model's %0d parameters",
                   path, $countones(seen), N_PARAMS);
        if (c_bl_ff <= 0 || i_read_ua < 0 || dv_fit_mv <= 0 || vdd_v <= 0)
            $fatal(1, "bosun_sram_model: %s gives a capacitance, current, fit input or supply out of range", path);
    endtask

    initial begin : read_parameters
        string path;
        if ($value$plusargs("bosun_params=%s", path)) load_params(path);
    end

    // ---- levels (bosun_pregen: ladder taps through the OTA and the VREF selector) ----
    function automatic real vpc_level();
        return vdd_v * (mode_q ? pc_margin : pc_fast);
    endfunction

    function automatic real vref_level();
        return vpc_level() - vdd_v * ref_below;
    endfunction

    // ---- array ----
    logic [15:0] mem [16];          // cell states; unknown until written
    logic [15:0] rwl, wwl_l, wwl_h; // word lines at the cells
    int errors = 0;                 // misuse seen by the model: two word lines, unknown selects

    initial for (int r = 0; r < 16; r++) mem[r] = 'x;

    // array-edge gates and bosun_wl_driver: the windows pass CLK's high half to the selected
    // row, so each word line follows the CLK pin through the gate and the driver
    always @(clk or row_sel or rwl_en)   rwl   <= #(t_gate_ns + t_wl_ns) ((clk & rwl_en)   ? row_sel : 16'h0000);
    always @(clk or row_sel or wwl_en_l) wwl_l <= #(t_gate_ns + t_wl_ns) ((clk & wwl_en_l) ? row_sel : 16'h0000);
    always @(clk or row_sel or wwl_en_h) wwl_h <= #(t_gate_ns + t_wl_ns) ((clk & wwl_en_h) ? row_sel : 16'h0000);

    always @(rwl or wwl_l or wwl_h) begin
        if ($isunknown(rwl) || $isunknown(wwl_l) || $isunknown(wwl_h)) begin
            errors++;
            $display("%t bosun_sram_model: a word line is unknown (rwl %h wwl_l %h wwl_h %h)",
                     $realtime, rwl, wwl_l, wwl_h);
        end else if ($countones(rwl) > 1 || $countones(wwl_l) > 1 || $countones(wwl_h) > 1) begin
            errors++;
            $display("%t bosun_sram_model: more than one word line (rwl %h wwl_l %h wwl_h %h)",
                     $realtime, rwl, wwl_l, wwl_h);
        end
    end

    // bosun_write_driver and bosun_cell: a write lands t_write_ns after the half-row's WWL
    // rises, with the data the write drivers hold then. A word line that falls sooner leaves
    // its cells unknown, and so do unknown selects.
    always @(posedge (|wwl_l) or posedge (|wwl_h)) begin : write_half
        logic [15:0] rows_l, rows_h;
        logic [7:0]  data;
        rows_l = wwl_l;
        rows_h = wwl_h;
        #(t_write_ns);
        data = wdata;
        for (int r = 0; r < 16; r++) begin
            if (rows_l[r] !== 1'b0) mem[r][7:0]  = (rows_l[r] === 1'b1 && wwl_l[r] === 1'b1) ? data : 'x;
            if (rows_h[r] !== 1'b0) mem[r][15:8] = (rows_h[r] === 1'b1 && wwl_h[r] === 1'b1) ? data : 'x;
        end
    end

    // ---- bit lines (bosun_column) ----
    // BL is held at VPC while PRE_N is low, and each amplifier's reference sample follows VREF;
    // both hold the levels they had when PRE_N rises. BL then falls at i_read / c_bl wherever
    // an open row holds 0 (several open rows pull together), and bl_at() gives its level at
    // any time from the instants at which RWL opened and closed.
    real    vpc_held = 0.9, ref_sample = 0.78;
    real    rwl_on_t, rwl_off_t;
    logic [15:0] pull;              // columns discharged by the open rows (x: unknown cell)
    bit     open_row;

    always @(rwl) begin
        if (rwl !== 16'h0000 && !open_row) begin
            open_row = 1;
            rwl_on_t = $realtime;
            pull = 16'h0000;
            for (int r = 0; r < 16; r++)
                if (rwl[r] !== 1'b0) pull |= ~mem[r];
        end else if (rwl === 16'h0000 && open_row) begin
            open_row = 0;
            rwl_off_t = $realtime;
        end
    end

    // a new precharge restores every bit line and forgets the last row
    always @(negedge pre_n) begin
        pull = 16'h0000;
        rwl_on_t = $realtime;
        rwl_off_t = $realtime;
    end

    always @(posedge pre_n) begin
        vpc_held = vpc_level();
        ref_sample = vref_level();
    end

    function automatic real bl_at(input int c, input real t);
        real t_end, fall;
        if (pull[c] !== 1'b1) return vpc_held;
        t_end = open_row ? t : rwl_off_t;
        fall = (i_read_ua * 1e-6) / (c_bl_ff * 1e-15) * ((t_end - rwl_on_t) * 1e-9);
        return (fall < vpc_held) ? vpc_held - fall : 0.0;
    endfunction

    // ---- sense amplifiers (bosun_sense_amp) ----
    // bosun_sae_driver: SAE is CLK's low half gated by sae_fast, or its high half gated by
    // sae_margin, delayed by the driver
    logic sae_gate, sae;
    assign sae_gate = (~clk & sae_fast) | (clk & sae_margin);
    always @(sae_gate) sae <= #(t_clk_sae_ns) sae_gate;

    // the decision at SAE's rise: sign of the input less the offset, then the regeneration
    // time t_sa + tau * ln(dv_fit / |dv|), floored at 0.1 mV of input
    always @(posedge sae) begin : decide
        real dv, t_res;
        logic bit_value;
        for (int c = 0; c < 16; c++) begin
            if (pull[c] === 1'bx) begin
                dout[c] <= #(t_sa_zero_ns) 1'bx;
                continue;
            end
            dv = bl_at(c, $realtime) - ref_sample - vos_mv * 1e-3;
            bit_value = (dv > 0.0);
            if (dv < 0.0) dv = -dv;
            if (dv < 1e-4) dv = 1e-4;
            t_res = (bit_value ? t_sa_one_ns : t_sa_zero_ns) +
                    (bit_value ? tau_one_ns : tau_zero_ns) * $ln(dv_fit_mv * 1e-3 / dv);
            if (t_res < 0.0) t_res = 0.0;
            // the SR latch holds the last word: DOUT moves only where the decision differs
            if (dout[c] !== bit_value) dout[c] <= #(t_res) bit_value;
        end
    end

    initial dout = 'x;

endmodule
