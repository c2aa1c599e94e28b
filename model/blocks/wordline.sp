bosun-sram model block: CLK to the read word line through the array-edge gate and the row driver

.include @HEADER@
.include @NETLIST@
.include @STDCELL@
@SEQUENCER@
@PARAMS@

vdd vdd 0 {vdd}
vss vss 0 0
vbench vbench 0 {vdd}
vlow low 0 0

* clock front of the macro, at 45% duty as the model bench compares the model there; at 50% and
* ss the window can come after CLK, and RWL then follows the window
vclk clk_src 0 pulse(0 {vdd} 0 50p 50p 1.075n 2.5n)
xclk_drv clk clk_src vbench 0 sg13g2_buf_4
xclk_in clk_pin clk vdd vss sg13g2_buf_2
xclk_sae clk_sae clk_pin vdd vss sg13g2_buf_4
cclk_seq clk_pin vss 4f
cclk_sae clk_sae vss 4f

* REQ high from the start, reset released at 3 ns, a fast-mode read of row 0 opening at 7.5 ns
vrst_n rst_n_src 0 pwl(0 0 3n 0 3.05n {vdd})
xrst_n_drv rst_n rst_n_src vbench 0 sg13g2_buf_4
vreq req_src 0 pwl(0 0 0.3n 0 0.35n {vdd})
xreq_drv req req_src vbench 0 sg13g2_buf_1
vwe we_src 0 0
xwe_drv we we_src vbench 0 sg13g2_buf_1
vmode mode_src 0 0
xmode_drv mode mode_src vbench 0 sg13g2_buf_1
vaddr0 addr0_src 0 0
xaddr0_drv addr0 addr0_src vbench 0 sg13g2_buf_1
vaddr1 addr1_src 0 0
xaddr1_drv addr1 addr1_src vbench 0 sg13g2_buf_1
vaddr2 addr2_src 0 0
xaddr2_drv addr2 addr2_src vbench 0 sg13g2_buf_1
vaddr3 addr3_src 0 0
xaddr3_drv addr3 addr3_src vbench 0 sg13g2_buf_1
vhalf half_src 0 0
xhalf_drv half half_src vbench 0 sg13g2_buf_1
vdin0 din0_src 0 0
xdin0_drv din0 din0_src vbench 0 sg13g2_buf_1
vdin1 din1_src 0 0
xdin1_drv din1 din1_src vbench 0 sg13g2_buf_1
vdin2 din2_src 0 0
xdin2_drv din2 din2_src vbench 0 sg13g2_buf_1
vdin3 din3_src 0 0
xdin3_drv din3 din3_src vbench 0 sg13g2_buf_1
vdin4 din4_src 0 0
xdin4_drv din4 din4_src vbench 0 sg13g2_buf_1
vdin5 din5_src 0 0
xdin5_drv din5 din5_src vbench 0 sg13g2_buf_1
vdin6 din6_src 0 0
xdin6_drv din6 din6_src vbench 0 sg13g2_buf_1
vdin7 din7_src 0 0
xdin7_drv din7 din7_src vbench 0 sg13g2_buf_1

* sequencer, whose read window opens before the edge, and the macro's array-edge gates
xseq clk_pin rst_n req we addr0 addr1 addr2 addr3 half din0 din1 din2 din3 din4 din5 din6 din7 mode
+ row_sel0 row_sel1 row_sel2 row_sel3 row_sel4 row_sel5 row_sel6 row_sel7 row_sel8 row_sel9 row_sel10 row_sel11 row_sel12 row_sel13 row_sel14 row_sel15
+ seq_rwl_en seq_wwl_en_l seq_wwl_en_h wd0 wd1 wd2 wd3 wd4 wd5 wd6 wd7
+ seq_pre_n sae_fast sae_margin mode_q busy cycle vdd vss bosun_sequencer
xgate_rwl rwl_gated clk_pin seq_rwl_en vdd vss sg13g2_and2_2
xgate_wwl_l wwl_gated_l clk_pin seq_wwl_en_l vdd vss sg13g2_and2_2
xgate_wwl_h wwl_gated_h clk_pin seq_wwl_en_h vdd vss sg13g2_and2_2
xbuf_rwl_en rwl_en rwl_gated vdd vss sg13g2_buf_8
xbuf_wwl_en_l wwl_en_l wwl_gated_l vdd vss sg13g2_buf_8
xbuf_wwl_en_h wwl_en_h wwl_gated_h vdd vss sg13g2_buf_8
xbuf_wen_l wen_l wwl_gated_l vdd vss sg13g2_buf_4
xbuf_wen_h wen_h wwl_gated_h vdd vss sg13g2_buf_4
crwl_window seq_rwl_en vss 3f
cwwl_window_l seq_wwl_en_l vss 3f
cwwl_window_h seq_wwl_en_h vss 3f
cclk_gates clk_pin vss 4f
cwen_l wen_l vss 4.5f
cwen_h wen_h vss 4.5f
crwl_en rwl_en vss 6f
crow_sel0 row_sel0 vss 5f
crow_sel1 row_sel1 vss 5f
crow_sel2 row_sel2 vss 5f
crow_sel3 row_sel3 vss 5f
crow_sel4 row_sel4 vss 5f
crow_sel5 row_sel5 vss 5f
crow_sel6 row_sel6 vss 5f
crow_sel7 row_sel7 vss 5f
crow_sel8 row_sel8 vss 5f
crow_sel9 row_sel9 vss 5f
crow_sel10 row_sel10 vss 5f
crow_sel11 row_sel11 vss 5f
crow_sel12 row_sel12 vss 5f
crow_sel13 row_sel13 vss 5f
crow_sel14 row_sel14 vss 5f
crow_sel15 row_sel15 vss 5f

* row drivers; row 0 carries its 16 columns as the charge that one column's RWL takes
* (bitline_read run), the others their wires
xwl0 row_sel0 rwl_en wwl_en_l wwl_en_h rwl0 wwl_l0 wwl_h0 vdd vss bosun_wl_driver
xwl1 row_sel1 rwl_en wwl_en_l wwl_en_h rwl1 wwl_l1 wwl_h1 vdd vss bosun_wl_driver
xwl2 row_sel2 rwl_en wwl_en_l wwl_en_h rwl2 wwl_l2 wwl_h2 vdd vss bosun_wl_driver
xwl3 row_sel3 rwl_en wwl_en_l wwl_en_h rwl3 wwl_l3 wwl_h3 vdd vss bosun_wl_driver
xwl4 row_sel4 rwl_en wwl_en_l wwl_en_h rwl4 wwl_l4 wwl_h4 vdd vss bosun_wl_driver
xwl5 row_sel5 rwl_en wwl_en_l wwl_en_h rwl5 wwl_l5 wwl_h5 vdd vss bosun_wl_driver
xwl6 row_sel6 rwl_en wwl_en_l wwl_en_h rwl6 wwl_l6 wwl_h6 vdd vss bosun_wl_driver
xwl7 row_sel7 rwl_en wwl_en_l wwl_en_h rwl7 wwl_l7 wwl_h7 vdd vss bosun_wl_driver
xwl8 row_sel8 rwl_en wwl_en_l wwl_en_h rwl8 wwl_l8 wwl_h8 vdd vss bosun_wl_driver
xwl9 row_sel9 rwl_en wwl_en_l wwl_en_h rwl9 wwl_l9 wwl_h9 vdd vss bosun_wl_driver
xwl10 row_sel10 rwl_en wwl_en_l wwl_en_h rwl10 wwl_l10 wwl_h10 vdd vss bosun_wl_driver
xwl11 row_sel11 rwl_en wwl_en_l wwl_en_h rwl11 wwl_l11 wwl_h11 vdd vss bosun_wl_driver
xwl12 row_sel12 rwl_en wwl_en_l wwl_en_h rwl12 wwl_l12 wwl_h12 vdd vss bosun_wl_driver
xwl13 row_sel13 rwl_en wwl_en_l wwl_en_h rwl13 wwl_l13 wwl_h13 vdd vss bosun_wl_driver
xwl14 row_sel14 rwl_en wwl_en_l wwl_en_h rwl14 wwl_l14 wwl_h14 vdd vss bosun_wl_driver
xwl15 row_sel15 rwl_en wwl_en_l wwl_en_h rwl15 wwl_l15 wwl_h15 vdd vss bosun_wl_driver
crwl0 rwl0 vss 8.5f
crow0 rwl0 vss {c_row}
cwwl_l0 wwl_l0 vss 4.5f
cwwl_h0 wwl_h0 vss 4.5f
crwl1 rwl1 vss 8.5f
cwwl_l1 wwl_l1 vss 4.5f
cwwl_h1 wwl_h1 vss 4.5f
crwl2 rwl2 vss 8.5f
cwwl_l2 wwl_l2 vss 4.5f
cwwl_h2 wwl_h2 vss 4.5f
crwl3 rwl3 vss 8.5f
cwwl_l3 wwl_l3 vss 4.5f
cwwl_h3 wwl_h3 vss 4.5f
crwl4 rwl4 vss 8.5f
cwwl_l4 wwl_l4 vss 4.5f
cwwl_h4 wwl_h4 vss 4.5f
crwl5 rwl5 vss 8.5f
cwwl_l5 wwl_l5 vss 4.5f
cwwl_h5 wwl_h5 vss 4.5f
crwl6 rwl6 vss 8.5f
cwwl_l6 wwl_l6 vss 4.5f
cwwl_h6 wwl_h6 vss 4.5f
crwl7 rwl7 vss 8.5f
cwwl_l7 wwl_l7 vss 4.5f
cwwl_h7 wwl_h7 vss 4.5f
crwl8 rwl8 vss 8.5f
cwwl_l8 wwl_l8 vss 4.5f
cwwl_h8 wwl_h8 vss 4.5f
crwl9 rwl9 vss 8.5f
cwwl_l9 wwl_l9 vss 4.5f
cwwl_h9 wwl_h9 vss 4.5f
crwl10 rwl10 vss 8.5f
cwwl_l10 wwl_l10 vss 4.5f
cwwl_h10 wwl_h10 vss 4.5f
crwl11 rwl11 vss 8.5f
cwwl_l11 wwl_l11 vss 4.5f
cwwl_h11 wwl_h11 vss 4.5f
crwl12 rwl12 vss 8.5f
cwwl_l12 wwl_l12 vss 4.5f
cwwl_h12 wwl_h12 vss 4.5f
crwl13 rwl13 vss 8.5f
cwwl_l13 wwl_l13 vss 4.5f
cwwl_h13 wwl_h13 vss 4.5f
crwl14 rwl14 vss 8.5f
cwwl_l14 wwl_l14 vss 4.5f
cwwl_h14 wwl_h14 vss 4.5f
crwl15 rwl15 vss 8.5f
cwwl_l15 wwl_l15 vss 4.5f
cwwl_h15 wwl_h15 vss 4.5f

.csparam half = {vdd / 2}
.options klu method = gear maxord = 2

.control
save v(clk) v(clk_pin) v(rwl_en) v(seq_rwl_en) v(row_sel0) v(rwl0)
tran 50p 10.5n
meas tran clk_rise when v(clk) = $&half rise = 1 td = 7.3n
meas tran window_rise when v(seq_rwl_en) = $&half rise = 1
meas tran row_sel_rise when v(row_sel0) = $&half rise = 1
meas tran rwl_en_rise when v(rwl_en) = $&half rise = 1 td = $&clk_rise
meas tran rwl_rise when v(rwl0) = $&half rise = 1 td = $&clk_rise
let t_gate_ns = (rwl_en_rise - clk_rise) * 1e9
let t_wl_ns = (rwl_rise - rwl_en_rise) * 1e9
* The window must reach its gate before CLK does there, and the row select its driver before
* RWL_EN, or RWL would follow them instead.
meas tran gate_clk_rise when v(clk_pin) = $&half rise = 1 td = 7.3n
let window_lead_ns = (gate_clk_rise - window_rise) * 1e9
let select_lead_ns = (rwl_en_rise - row_sel_rise) * 1e9
print t_gate_ns t_wl_ns window_lead_ns select_lead_ns
.endc

.end
