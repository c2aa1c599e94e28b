* bosun_sequencer as its synthesised netlist in Icarus through d_cosim, behind sg13g2 buffers,
* written by sim/write_cosim.py; do not edit. Same pins as the transistor netlist, under its
* own name so that a bench can hold both.

.subckt bosun_sequencer_cosim clk rst_n req we addr0 addr1 addr2 addr3 half din0 din1 din2 din3 din4 din5 din6 din7 mode row_sel0 row_sel1 row_sel2 row_sel3 row_sel4 row_sel5 row_sel6 row_sel7 row_sel8 row_sel9 row_sel10 row_sel11 row_sel12 row_sel13 row_sel14 row_sel15 rwl_en wwl_en_l wwl_en_h wdata0 wdata1 wdata2 wdata3 wdata4 wdata5 wdata6 wdata7 pre_n sae_fast sae_margin mode_q busy cycle VDD VSS
* one threshold at mid-supply, so a slow edge never passes through an unknown state;
* 10 ps to the digital edge, so that XSPICE never forces a step of about 1 ps straight after
* a long step that crossed a CLK edge, from which the march stopped with "timestep too small"
* (doc/failures/march-timestep-too-small.md); it only makes the outputs later
.model to_logic adc_bridge(in_low = {0.5 * vdd} in_high = {0.5 * vdd} rise_delay = 10p fall_delay = 10p)
.model to_analog dac_bridge(out_low = 0 out_high = {vdd} out_undef = {vdd / 2} t_rise = 50p t_fall = 50p)
.model sequencer d_cosim delay = 700p simulation = "ivlng" sim_args = ["$ROOT/build/sequencer/bosun_sequencer_cosim.vvp"]
* the routed netlist's clock net, 14 pins and their wire, which the macro's clock buffer drives
Cclk clk VSS 60f
Ain [clk rst_n req we addr0 addr1 addr2 addr3 half din0 din1 din2 din3 din4 din5 din6 din7 mode] [clk_d rst_n_d req_d we_d addr0_d addr1_d addr2_d addr3_d half_d din0_d din1_d din2_d din3_d din4_d din5_d din6_d din7_d mode_d] to_logic
Asequencer [clk_d rst_n_d req_d we_d addr0_d addr1_d addr2_d addr3_d half_d din0_d din1_d din2_d din3_d din4_d din5_d din6_d din7_d mode_d] [row_sel0_d row_sel1_d row_sel2_d row_sel3_d row_sel4_d row_sel5_d row_sel6_d row_sel7_d row_sel8_d row_sel9_d row_sel10_d row_sel11_d row_sel12_d row_sel13_d row_sel14_d row_sel15_d rwl_en_d wwl_en_l_d wwl_en_h_d wdata0_d wdata1_d wdata2_d wdata3_d wdata4_d wdata5_d wdata6_d wdata7_d pre_n_d sae_fast_d sae_margin_d mode_q_d busy_d cycle_d] sequencer
.model row_select_lag d_buffer(rise_delay = 350p fall_delay = 350p)
.model precharge_lag d_buffer(rise_delay = 450p fall_delay = 450p)
.model window_lag d_buffer(rise_delay = 300p fall_delay = 300p)
Alag_row_sel0 row_sel0_d row_sel0_l row_select_lag
Alag_row_sel1 row_sel1_d row_sel1_l row_select_lag
Alag_row_sel2 row_sel2_d row_sel2_l row_select_lag
Alag_row_sel3 row_sel3_d row_sel3_l row_select_lag
Alag_row_sel4 row_sel4_d row_sel4_l row_select_lag
Alag_row_sel5 row_sel5_d row_sel5_l row_select_lag
Alag_row_sel6 row_sel6_d row_sel6_l row_select_lag
Alag_row_sel7 row_sel7_d row_sel7_l row_select_lag
Alag_row_sel8 row_sel8_d row_sel8_l row_select_lag
Alag_row_sel9 row_sel9_d row_sel9_l row_select_lag
Alag_row_sel10 row_sel10_d row_sel10_l row_select_lag
Alag_row_sel11 row_sel11_d row_sel11_l row_select_lag
Alag_row_sel12 row_sel12_d row_sel12_l row_select_lag
Alag_row_sel13 row_sel13_d row_sel13_l row_select_lag
Alag_row_sel14 row_sel14_d row_sel14_l row_select_lag
Alag_row_sel15 row_sel15_d row_sel15_l row_select_lag
Alag_pre_n pre_n_d pre_n_l precharge_lag
Alag_rwl_en rwl_en_d rwl_en_l window_lag
Alag_wwl_en_l wwl_en_l_d wwl_en_l_l window_lag
Alag_wwl_en_h wwl_en_h_d wwl_en_h_l window_lag
Aout [row_sel0_l row_sel1_l row_sel2_l row_sel3_l row_sel4_l row_sel5_l row_sel6_l row_sel7_l row_sel8_l row_sel9_l row_sel10_l row_sel11_l row_sel12_l row_sel13_l row_sel14_l row_sel15_l rwl_en_l wwl_en_l_l wwl_en_h_l wdata0_d wdata1_d wdata2_d wdata3_d wdata4_d wdata5_d wdata6_d wdata7_d pre_n_l sae_fast_d sae_margin_d mode_q_d busy_d cycle_d] [row_sel0_a row_sel1_a row_sel2_a row_sel3_a row_sel4_a row_sel5_a row_sel6_a row_sel7_a row_sel8_a row_sel9_a row_sel10_a row_sel11_a row_sel12_a row_sel13_a row_sel14_a row_sel15_a rwl_en_a wwl_en_l_a wwl_en_h_a wdata0_a wdata1_a wdata2_a wdata3_a wdata4_a wdata5_a wdata6_a wdata7_a pre_n_a sae_fast_a sae_margin_a mode_q_a busy_a cycle_a] to_analog
Xout_row_sel0 row_sel0 row_sel0_a VDD VSS sg13g2_buf_1
Xout_row_sel1 row_sel1 row_sel1_a VDD VSS sg13g2_buf_1
Xout_row_sel2 row_sel2 row_sel2_a VDD VSS sg13g2_buf_1
Xout_row_sel3 row_sel3 row_sel3_a VDD VSS sg13g2_buf_1
Xout_row_sel4 row_sel4 row_sel4_a VDD VSS sg13g2_buf_1
Xout_row_sel5 row_sel5 row_sel5_a VDD VSS sg13g2_buf_1
Xout_row_sel6 row_sel6 row_sel6_a VDD VSS sg13g2_buf_1
Xout_row_sel7 row_sel7 row_sel7_a VDD VSS sg13g2_buf_1
Xout_row_sel8 row_sel8 row_sel8_a VDD VSS sg13g2_buf_1
Xout_row_sel9 row_sel9 row_sel9_a VDD VSS sg13g2_buf_1
Xout_row_sel10 row_sel10 row_sel10_a VDD VSS sg13g2_buf_1
Xout_row_sel11 row_sel11 row_sel11_a VDD VSS sg13g2_buf_1
Xout_row_sel12 row_sel12 row_sel12_a VDD VSS sg13g2_buf_1
Xout_row_sel13 row_sel13 row_sel13_a VDD VSS sg13g2_buf_1
Xout_row_sel14 row_sel14 row_sel14_a VDD VSS sg13g2_buf_1
Xout_row_sel15 row_sel15 row_sel15_a VDD VSS sg13g2_buf_1
Xout_rwl_en rwl_en rwl_en_a VDD VSS sg13g2_buf_1
Xout_wwl_en_l wwl_en_l wwl_en_l_a VDD VSS sg13g2_buf_1
Xout_wwl_en_h wwl_en_h wwl_en_h_a VDD VSS sg13g2_buf_1
Xout_wdata0 wdata0 wdata0_a VDD VSS sg13g2_buf_1
Xout_wdata1 wdata1 wdata1_a VDD VSS sg13g2_buf_1
Xout_wdata2 wdata2 wdata2_a VDD VSS sg13g2_buf_1
Xout_wdata3 wdata3 wdata3_a VDD VSS sg13g2_buf_1
Xout_wdata4 wdata4 wdata4_a VDD VSS sg13g2_buf_1
Xout_wdata5 wdata5 wdata5_a VDD VSS sg13g2_buf_1
Xout_wdata6 wdata6 wdata6_a VDD VSS sg13g2_buf_1
Xout_wdata7 wdata7 wdata7_a VDD VSS sg13g2_buf_1
Xout_pre_n pre_n pre_n_a VDD VSS sg13g2_buf_1
Xout_sae_fast sae_fast sae_fast_a VDD VSS sg13g2_buf_1
Xout_sae_margin sae_margin sae_margin_a VDD VSS sg13g2_buf_1
Xout_mode_q mode_q mode_q_a VDD VSS sg13g2_buf_1
Xout_busy busy busy_a VDD VSS sg13g2_buf_1
Xout_cycle cycle cycle_a VDD VSS sg13g2_buf_1
.ends bosun_sequencer_cosim
