# bosun_sequencer timing constraints (ns, pF)

# clock
# The uncertainty stands for the port's duty range of 45 to 55 %: a half-cycle path loses
# 0.125 ns at one end of that range. Full-cycle paths carry it too, which costs little.
create_clock -name clk -period 2.5 -waveform {0 1.25} [get_ports clk]
set_clock_uncertainty 0.125 [get_clocks clk]

# A tree built later is timed with its real latency.
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [get_clocks clk]
}

# derate
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# drive and load
# The macro's clock buffer drives clk, so only its edge rate is given.
set data_inputs [get_ports {rst_n req we addr[*] half din[*] mode}]
set_input_transition 0.05 [get_ports clk]
set_driving_cell -lib_cell sg13g2_buf_1 -pin X $data_inputs
set_load 0.01 [all_outputs]

# Every budget below counts from the clk port, because the array's gates and drivers take
# the macro's CLK, not our tree's. No reference pin is used.

# request inputs
# Sampled at the falling edge in phase 3 by the falling-edge gates' latches and the flops
# behind them, they must be valid 0.6 ns before that edge: 1.25 - 0.6 = 0.65 ns after the
# rising edge. They may change from the rising edge after the sample on, hence -min 0.
set request_inputs [get_ports {req we addr[*] half din[*]}]
set_input_delay -clock clk -max 0.65 $request_inputs
set_input_delay -clock clk -min 0.0 $request_inputs

# mode
# Sampled at the rising edge by the mode gate and mode_sampled, valid from 1.0 ns after the
# rising edge before.
set_input_delay -clock clk 1.0 [get_ports mode]

# reset
# RST_N is asynchronous. Its release is timed as if it came 0.5 ns after a rising edge, so
# recovery and removal are checked at both edges for that case. A release at any other time
# only moves the first cycle, which the logic bench covers.
set_input_delay -clock clk 0.5 [get_ports rst_n]

# array-edge enables, row selects and write data
# They change at falling edges and meet CLK at the array's gates, whose CLK leads our port by
# 0.1 ns. -max 0.25 leaves 0.15 ns of settling before the gates' rising CLK. A hold check
# against the rising edge means nothing here, so hold is checked at the falling edge instead:
# they must not change before the gates' CLK has fallen, 0.1 ns ahead of our port.
set array_outputs [get_ports {rwl_en wwl_en_l wwl_en_h row_sel[*] wdata[*]}]
set_output_delay -clock clk -max 0.25 $array_outputs
set_output_delay -clock clk -clock_fall -min 0.1 -add_delay $array_outputs

# precharge
# Changes at falling edges, and at rising edges in margin mode, and must settle before the
# rising edge that opens the cycle. Its rising-edge changes are held against that same edge.
set_output_delay -clock clk -max 0.25 [get_ports pre_n]
set_output_delay -clock clk -min 0.0 [get_ports pre_n]

# fast-mode sense enable
# Changes at rising edges and is ANDed with CLK low, so it must settle before the next
# falling edge. It must not change before the SAE driver's CLK has risen, 0.1 ns ahead of us.
set_output_delay -clock clk -clock_fall -max 0.1 [get_ports sae_fast]
set_output_delay -clock clk -min 0.1 -add_delay [get_ports sae_fast]

# margin-mode sense enable
# Changes at falling edges and is ANDed with CLK high: settled before the rising edge, and
# held until the driver's CLK has fallen.
set_output_delay -clock clk -max 0.1 [get_ports sae_margin]
set_output_delay -clock clk -clock_fall -min 0.1 -add_delay [get_ports sae_margin]

# status outputs
# Read by logic outside the macro one clock later.
set status_outputs [get_ports {mode_q busy cycle}]
set_output_delay -clock clk -max 1.0 $status_outputs
set_output_delay -clock clk -min 0.0 $status_outputs
