#!/usr/bin/env python3
"""Write the d_cosim wrapper of the sequencer: a scalar-port Verilog top and its SPICE subcircuit."""

from pathlib import Path

# CLK-to-output delays
# The gate-level view has no delays, so they are added behind it in XSPICE: d_cosim's own output
# delay for every output, and digital buffers for the three slower groups. Each figure is the
# routed transistor netlist's at ss, 1.08 V, -40 C (seq_delay bench), less about 150 ps that
# the input and output bridges and the output buffer add, rounded up. The windows and row
# selects come from the falling edge through a falling-edge clock gate, and
# precharge through two more gates. The seq_delay bench holds every co-simulated output no earlier than the
# transistors' at each corner, so the march reads with no more bit-line time than the macro has.
# Icarus itself must run without delays: d_cosim steps it in the analog time points, and a
# delayed Verilog output is lost when ngspice rejects a step and goes back.
ENABLE_PS = 700
WINDOW_PS = 1000
ROW_SELECT_PS = 1050
PRECHARGE_PS = 1150

INPUTS = ["clk", "rst_n", "req", "we"] + [f"addr{i}" for i in range(4)] + ["half"] + \
         [f"din{i}" for i in range(8)] + ["mode"]
SCALARS = ["rwl_en", "wwl_en_l", "wwl_en_h", "pre_n", "sae_fast", "sae_margin", "mode_q", "busy", "cycle"]
OUTPUTS = [f"row_sel{i}" for i in range(16)] + ["rwl_en", "wwl_en_l", "wwl_en_h"] + \
          [f"wdata{i}" for i in range(8)] + ["pre_n", "sae_fast", "sae_margin", "mode_q", "busy", "cycle"]


def verilog():
    lines = [
        "// Scalar-port top of the synthesised sequencer for ngspice's d_cosim,",
        "// written by sim/write_cosim.py; do not edit.",
        "// d_cosim maps its input and output lists onto the ports in order, one bit each.",
        "`timescale 1ns / 1ps",
        "",
        "module bosun_sequencer_cosim (",
        "    input  " + ", ".join(INPUTS) + ",",
        "    output " + ", ".join(OUTPUTS),
        ");",
        "    wire [15:0] row_sel;",
        "    wire [7:0] wdata;",
        "    wire " + ", ".join(f"{name}_w" for name in SCALARS) + ";",
        "",
        "    bosun_sequencer sequencer (",
        "        .clk(clk), .rst_n(rst_n), .req(req), .we(we),",
        "        .addr({addr3, addr2, addr1, addr0}), .half(half),",
        "        .din({din7, din6, din5, din4, din3, din2, din1, din0}), .mode(mode),",
        "        .row_sel(row_sel), .wdata(wdata),",
        "        " + ", ".join(f".{name}({name}_w)" for name in SCALARS),
        "    );",
        "",
    ]
    lines += [f"    assign row_sel{i} = row_sel[{i}];" for i in range(16)]
    lines += [f"    assign wdata{i} = wdata[{i}];" for i in range(8)]
    lines += [f"    assign {name} = {name}_w;" for name in SCALARS]
    lines.append("endmodule")
    return "\n".join(lines) + "\n"


def spice():
    lines = [
        "* bosun_sequencer as its synthesised netlist in Icarus through d_cosim, behind sg13g2 buffers,",
        "* written by sim/write_cosim.py; do not edit. Same pins as the transistor netlist, under its",
        "* own name so that a bench can hold both.",
        "",
        f".subckt bosun_sequencer_cosim {' '.join(INPUTS)} {' '.join(OUTPUTS)} VDD VSS",
        "* one threshold at mid-supply, so a slow edge never passes through an unknown state;",
        "* 10 ps to the digital edge, so that XSPICE never forces a step of about 1 ps straight after",
        "* a long step that crossed a CLK edge, from which the march stopped with \"timestep too small\"",
        "* (doc/failures/march-timestep-too-small.md); it only makes the outputs later",
        ".model to_logic adc_bridge(in_low = {0.5 * vdd} in_high = {0.5 * vdd} rise_delay = 10p fall_delay = 10p)",
        ".model to_analog dac_bridge(out_low = 0 out_high = {vdd} out_undef = {vdd / 2} t_rise = 50p t_fall = 50p)",
        f'.model sequencer d_cosim delay = {ENABLE_PS}p simulation = "ivlng" '
        'sim_args = ["$ROOT/build/sequencer/bosun_sequencer_cosim.vvp"]',
        "* the routed netlist's clock net, 14 pins and their wire, which the macro's clock buffer drives",
        "Cclk clk VSS 60f",
        f"Ain [{' '.join(INPUTS)}] [{' '.join(n + '_d' for n in INPUTS)}] to_logic",
        f"Asequencer [{' '.join(n + '_d' for n in INPUTS)}] [{' '.join(n + '_d' for n in OUTPUTS)}] sequencer",
        f".model row_select_lag d_buffer(rise_delay = {ROW_SELECT_PS - ENABLE_PS}p "
        f"fall_delay = {ROW_SELECT_PS - ENABLE_PS}p)",
        f".model precharge_lag d_buffer(rise_delay = {PRECHARGE_PS - ENABLE_PS}p "
        f"fall_delay = {PRECHARGE_PS - ENABLE_PS}p)",
        f".model window_lag d_buffer(rise_delay = {WINDOW_PS - ENABLE_PS}p "
        f"fall_delay = {WINDOW_PS - ENABLE_PS}p)",
    ]
    lagged = {name: "row_select_lag" for name in OUTPUTS if name.startswith("row_sel")}
    lagged["pre_n"] = "precharge_lag"
    lagged.update({name: "window_lag" for name in ("rwl_en", "wwl_en_l", "wwl_en_h")})
    lines += [f"Alag_{name} {name}_d {name}_l {model}" for name, model in lagged.items()]
    bridged = [name + ("_l" if name in lagged else "_d") for name in OUTPUTS]
    lines.append(f"Aout [{' '.join(bridged)}] [{' '.join(n + '_a' for n in OUTPUTS)}] to_analog")
    lines += [f"Xout_{name} {name} {name}_a VDD VSS sg13g2_buf_1" for name in OUTPUTS]
    lines.append(".ends bosun_sequencer_cosim")
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    import argparse

    parser = argparse.ArgumentParser()
    parser.add_argument("--out", default=str(Path(__file__).parent))
    folder = Path(parser.parse_args().out)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "bosun_sequencer_cosim.sv").write_text(verilog())
    (folder / "bosun_sequencer_cosim.spice").write_text(spice())
