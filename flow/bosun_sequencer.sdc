# bosun_sequencer timing constraints (ns, pF)

# clock
# The setup uncertainty stands for the port's duty range of 45 to 55 %: a half-cycle path
# loses 0.125 ns at one end of that range. Full-cycle paths carry it too, which costs little.
# A hold check compares a path with the edge that launched it, or across the half cycle with
# one more than 1 ns away, so the duty range does not bear on it. Hold keeps 0.05 ns for jitter
# and the macro's clock wire; with 0.125 ns the flow had put delay cells on the phase counter,
# which switches at 400 MHz.
create_clock -name clk -period 2.5 -waveform {0 1.25} [get_ports clk]
set_clock_uncertainty -setup 0.125 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# After the CTS step the clock is timed with its real wire and gate delays.
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [get_clocks clk]
}

# derate
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# drive and load
# The macro's clock buffer drives clk and its 14 sinks directly.
set data_inputs [get_ports {rst_n req we addr[*] half din[*] mode}]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports clk]
set_driving_cell -lib_cell sg13g2_buf_1 -pin X $data_inputs
set_load 0.01 [all_outputs]

# Every budget below counts from the clk port, because the array's gates and drivers take
# the macro's CLK. No reference pin is used.

# request inputs
# Sampled at the falling edge in phase 3 by the falling-edge gates' latches and the flops
# behind them, they must be valid 1.0 ns before that edge: 1.25 - 1.0 = 0.25 ns after the
# rising edge. The request's enable passes three gates and the gate's latch before the NOR
# that passes the edge. They may change from the rising edge after the sample on, hence -min 0.
set request_inputs [get_ports {req we addr[*] half din[*]}]
set_input_delay -clock clk -max 0.25 $request_inputs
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
# They change at falling edges and meet CLK at the array's gates, which take the macro's
# clk_pin like our port. A window that comes after that CLK edge starts its word lines and
# write drivers late by as much, with a clean edge. We allow 0.2 ns, which takes the read of 0
# at ss, -40 C and 45% duty from about 1.0 ns of bit-line time to 0.8 ns, against the 0.4 ns of
# the rwl_to_sae row, and the write's 1.125 ns of CLK high to 0.9 ns, against about 0.5 ns
# needed. The row selects and write data meet the CLK that has passed those gates and their
# drivers, about 0.3 ns later still, so the same budget holds them with room. Hold is checked
# at the falling edge: they must not change before the gates' CLK has fallen.
set array_outputs [get_ports {rwl_en wwl_en_l wwl_en_h row_sel[*] wdata[*]}]
set_output_delay -clock clk -max -0.2 $array_outputs
set_output_delay -clock clk -clock_fall -min 0.1 -add_delay $array_outputs

# precharge
# Changes at falling edges, and at rising edges in margin mode. Its rise must end precharge
# before the word line rises, 0.55 ns after the array's CLK at ss, through a 0.15 ns buffer,
# so it may settle up to 0.2 ns after our rising edge, with 0.2 ns to spare. Its fall starts
# precharge, in fast mode at the falling edge in phase 1 with 5 ns before the next request's
# window, so it may come 0.3 ns later still. Its rising-edge changes are held against that
# same edge.
set_output_delay -clock clk -max -0.2 -rise [get_ports pre_n]
set_output_delay -clock clk -max -0.5 -fall [get_ports pre_n]
set_output_delay -clock clk -min 0.0 [get_ports pre_n]

# fast-mode sense enable
# Changes at rising edges and is ANDed with CLK low, so it should settle before the next
# falling edge. Where it comes later, SAE follows it rather than CLK, by up to the 0.2 ns we
# allow here, which the access time at ss and 55% duty (2.89 ns against 3.5) absorbs. It must
# not change before the SAE driver's CLK has risen, about 0.1 ns after our port's.
set_output_delay -clock clk -clock_fall -max -0.2 [get_ports sae_fast]
set_output_delay -clock clk -min 0.1 -add_delay [get_ports sae_fast]

# margin-mode sense enable
# Changes at falling edges and is ANDed with CLK high: settled before the rising edge, or SAE
# follows it by up to the 0.2 ns allowed here, which only makes the margin-mode read, which no
# row bounds, later and gives its bit line more time. Held until the driver's CLK has fallen.
set_output_delay -clock clk -max -0.2 [get_ports sae_margin]
set_output_delay -clock clk -clock_fall -min 0.1 -add_delay [get_ports sae_margin]

# status outputs
# Read by logic outside the macro one clock later.
set status_outputs [get_ports {mode_q busy cycle}]
set_output_delay -clock clk -max 1.0 $status_outputs
set_output_delay -clock clk -min 0.0 $status_outputs

# BUSY counter and mode registers
# Their gate passes CLK only at an edge that opens a cycle, so what they drive has four clock
# periods to settle, the request enables sampled at the falling edge in phase 3 among them.
set mode_registers [get_cells {busy_count* mode_q* mode_sampled*}]
set_multicycle_path -setup 4 -from $mode_registers
set_multicycle_path -hold 3 -from $mode_registers
