bosun-sram seq_delay: CLK to output of the sequencer netlist against its co-simulated view

.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include build/sequencer/bosun_sequencer.spice
.include sim/bosun_sequencer_cosim.spice

Vdd vdd 0 {vdd}
Vbench vbench 0 {vdd}

* clock path of the macro: bench driver and pin buffer, which drives the sequencer's own tree
Vclk clk_src 0 PULSE(0 {vdd} 0 50p 50p 1.2n 2.5n)
Xclk_drv clk clk_src vbench 0 sg13g2_buf_4
Xclk_in clk_pin clk vdd 0 sg13g2_buf_2

* inputs: reset released at 3 ns, a fast-mode read of row 0 opens at 7.5 ns and a write of its
* low half at 17.5 ns
Vrst_n rst_n_src 0 PWL(0 0 3n 0 3.05n {vdd})
Xrst_n_drv rst_n rst_n_src vbench 0 sg13g2_buf_1
Vreq req_src 0 PWL(0 0 2.5n 0 2.55n {vdd})
Xreq_drv req req_src vbench 0 sg13g2_buf_1
Vwe we_src 0 PWL(0 0 12.5n 0 12.55n {vdd})
Xwe_drv we we_src vbench 0 sg13g2_buf_1
Vaddr0 addr0_src 0 0
Xaddr0_drv addr0 addr0_src vbench 0 sg13g2_buf_1
Vaddr1 addr1_src 0 0
Xaddr1_drv addr1 addr1_src vbench 0 sg13g2_buf_1
Vaddr2 addr2_src 0 0
Xaddr2_drv addr2 addr2_src vbench 0 sg13g2_buf_1
Vaddr3 addr3_src 0 0
Xaddr3_drv addr3 addr3_src vbench 0 sg13g2_buf_1
Vhalf half_src 0 0
Xhalf_drv half half_src vbench 0 sg13g2_buf_1
Vdin0 din0_src 0 0
Xdin0_drv din0 din0_src vbench 0 sg13g2_buf_1
Vdin1 din1_src 0 0
Xdin1_drv din1 din1_src vbench 0 sg13g2_buf_1
Vdin2 din2_src 0 0
Xdin2_drv din2 din2_src vbench 0 sg13g2_buf_1
Vdin3 din3_src 0 0
Xdin3_drv din3 din3_src vbench 0 sg13g2_buf_1
Vdin4 din4_src 0 0
Xdin4_drv din4 din4_src vbench 0 sg13g2_buf_1
Vdin5 din5_src 0 0
Xdin5_drv din5 din5_src vbench 0 sg13g2_buf_1
Vdin6 din6_src 0 0
Xdin6_drv din6 din6_src vbench 0 sg13g2_buf_1
Vdin7 din7_src 0 0
Xdin7_drv din7 din7_src vbench 0 sg13g2_buf_1
Vmode mode_src 0 0
Xmode_drv mode mode_src vbench 0 sg13g2_buf_1

* transistor netlist, with the loads it sees in the macro
Xtseq clk_pin rst_n req we addr0 addr1 addr2 addr3 half din0 din1 din2 din3 din4 din5 din6 din7 mode t_row_sel0 t_row_sel1 t_row_sel2 t_row_sel3 t_row_sel4 t_row_sel5 t_row_sel6 t_row_sel7 t_row_sel8 t_row_sel9 t_row_sel10 t_row_sel11 t_row_sel12 t_row_sel13 t_row_sel14 t_row_sel15 t_rwl_en t_wwl_en_l t_wwl_en_h t_wdata0 t_wdata1 t_wdata2 t_wdata3 t_wdata4 t_wdata5 t_wdata6 t_wdata7 t_pre_n t_sae_fast t_sae_margin t_mode_q t_busy t_cycle vdd 0 bosun_sequencer
Xtgate_rwl t_rwl_gated clk_pin t_rwl_en vdd 0 sg13g2_and2_2
Xtgate_wwl_l t_wwl_gated_l clk_pin t_wwl_en_l vdd 0 sg13g2_and2_2
Xtbuf_rwl_en t_rwl_en_buf t_rwl_gated vdd 0 sg13g2_buf_8
Xtbuf_wwl_en_l t_wwl_en_l_buf t_wwl_gated_l vdd 0 sg13g2_buf_8
Xtbuf_wen_l t_wen_l_buf t_wwl_gated_l vdd 0 sg13g2_buf_4
Xtbuf_pre_n t_pre_n_buf t_pre_n vdd 0 sg13g2_buf_16
Ctrwl_window t_rwl_en 0 3f
Ctwwl_window_l t_wwl_en_l 0 3f
Ctrow_sel0 t_row_sel0 0 5f
Xtwl0 t_row_sel0 t_rwl_en_buf t_wwl_en_l_buf 0 t_rwl0 t_wwl_l0 t_wwl_h0 vdd 0 bosun_wl_driver
Ctsae_fast t_sae_fast 0 5f
Xtsae clk_sae t_sae_fast t_sae_margin t_sae vdd 0 bosun_sae_driver

* co-simulated view used by the march, with the loads it sees in the macro
Xcseq clk_pin rst_n req we addr0 addr1 addr2 addr3 half din0 din1 din2 din3 din4 din5 din6 din7 mode c_row_sel0 c_row_sel1 c_row_sel2 c_row_sel3 c_row_sel4 c_row_sel5 c_row_sel6 c_row_sel7 c_row_sel8 c_row_sel9 c_row_sel10 c_row_sel11 c_row_sel12 c_row_sel13 c_row_sel14 c_row_sel15 c_rwl_en c_wwl_en_l c_wwl_en_h c_wdata0 c_wdata1 c_wdata2 c_wdata3 c_wdata4 c_wdata5 c_wdata6 c_wdata7 c_pre_n c_sae_fast c_sae_margin c_mode_q c_busy c_cycle vdd 0 bosun_sequencer_cosim
Xcgate_rwl c_rwl_gated clk_pin c_rwl_en vdd 0 sg13g2_and2_2
Xcgate_wwl_l c_wwl_gated_l clk_pin c_wwl_en_l vdd 0 sg13g2_and2_2
Xcbuf_rwl_en c_rwl_en_buf c_rwl_gated vdd 0 sg13g2_buf_8
Xcbuf_wwl_en_l c_wwl_en_l_buf c_wwl_gated_l vdd 0 sg13g2_buf_8
Xcbuf_wen_l c_wen_l_buf c_wwl_gated_l vdd 0 sg13g2_buf_4
Xcbuf_pre_n c_pre_n_buf c_pre_n vdd 0 sg13g2_buf_16
Ccrwl_window c_rwl_en 0 3f
Ccwwl_window_l c_wwl_en_l 0 3f
Ccrow_sel0 c_row_sel0 0 5f
Xcwl0 c_row_sel0 c_rwl_en_buf c_wwl_en_l_buf 0 c_rwl0 c_wwl_l0 c_wwl_h0 vdd 0 bosun_wl_driver
Ccsae_fast c_sae_fast 0 5f
Xcsae clk_sae c_sae_fast c_sae_margin c_sae vdd 0 bosun_sae_driver

Xclk_sae clk_sae clk_pin vdd 0 sg13g2_buf_4
Cclk_sae clk_sae 0 4f

.options klu

.control
set xtrtol = 7
save v(vdd) v(clk_pin) v(t_rwl_en) v(t_row_sel0) v(t_sae_fast) v(t_pre_n) v(t_wwl_en_l) v(c_rwl_en) v(c_row_sel0) v(c_sae_fast) v(c_pre_n) v(c_wwl_en_l)
tran 10p 22n
meas tran supply find v(vdd) at = 1n
let half = supply / 2

* The windows and row select are launched at the falling edge before their cycle, sae_fast at
* the read's opening edge and the precharge at the falling edge in its phase 1.
meas tran read_launch when v(clk_pin) = $&half fall = 1 td = 5.5n
meas tran read_edge when v(clk_pin) = $&half rise = 1 td = 7.3n
meas tran precharge_edge when v(clk_pin) = $&half fall = 1 td = 11n
meas tran write_launch when v(clk_pin) = $&half fall = 1 td = 15.5n

meas tran t_rwl_en_at when v(t_rwl_en) = $&half rise = 1 td = $&read_launch
let t_rwl_en_ps = (t_rwl_en_at - read_launch) * 1e12
meas tran t_row_sel0_at when v(t_row_sel0) = $&half rise = 1 td = $&read_launch
let t_row_sel0_ps = (t_row_sel0_at - read_launch) * 1e12
meas tran t_sae_fast_at when v(t_sae_fast) = $&half rise = 1 td = $&read_edge
let t_sae_fast_ps = (t_sae_fast_at - read_edge) * 1e12
meas tran t_pre_n_at when v(t_pre_n) = $&half fall = 1 td = $&precharge_edge
let t_pre_n_ps = (t_pre_n_at - precharge_edge) * 1e12
meas tran t_wwl_en_l_at when v(t_wwl_en_l) = $&half rise = 1 td = $&write_launch
let t_wwl_en_l_ps = (t_wwl_en_l_at - write_launch) * 1e12
meas tran c_rwl_en_at when v(c_rwl_en) = $&half rise = 1 td = $&read_launch
let c_rwl_en_ps = (c_rwl_en_at - read_launch) * 1e12
meas tran c_row_sel0_at when v(c_row_sel0) = $&half rise = 1 td = $&read_launch
let c_row_sel0_ps = (c_row_sel0_at - read_launch) * 1e12
meas tran c_sae_fast_at when v(c_sae_fast) = $&half rise = 1 td = $&read_edge
let c_sae_fast_ps = (c_sae_fast_at - read_edge) * 1e12
meas tran c_pre_n_at when v(c_pre_n) = $&half fall = 1 td = $&precharge_edge
let c_pre_n_ps = (c_pre_n_at - precharge_edge) * 1e12
meas tran c_wwl_en_l_at when v(c_wwl_en_l) = $&half rise = 1 td = $&write_launch
let c_wwl_en_l_ps = (c_wwl_en_l_at - write_launch) * 1e12

* the co-simulated view must never be earlier than the transistors
let late = vector(5)
let late[0] = c_rwl_en_ps - t_rwl_en_ps
let late[1] = c_row_sel0_ps - t_row_sel0_ps
let late[2] = c_sae_fast_ps - t_sae_fast_ps
let late[3] = c_pre_n_ps - t_pre_n_ps
let late[4] = c_wwl_en_l_ps - t_wwl_en_l_ps
let cosim_late_ps = vecmin(late)
let transistor = vector(5)
let transistor[0] = t_rwl_en_ps
let transistor[1] = t_row_sel0_ps
let transistor[2] = t_sae_fast_ps
let transistor[3] = t_pre_n_ps
let transistor[4] = t_wwl_en_l_ps
let transistor_delay_ps = vecmax(transistor)
print t_rwl_en_ps t_row_sel0_ps t_sae_fast_ps t_pre_n_ps t_wwl_en_l_ps c_rwl_en_ps c_row_sel0_ps c_sae_fast_ps c_pre_n_ps c_wwl_en_l_ps
print transistor_delay_ps cosim_late_ps
.endc

.end
