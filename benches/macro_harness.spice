* whole-macro harness: supplies, clock, input drivers and output loads around bosun_sram
*
* The including deck defines the model "stimulus" (a d_source file of the inputs), the
* parameter margin and the sequencer's view (transistors, or Icarus through d_cosim). Bench drivers sit on their own supply, so VDD carries the macro alone.

.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include spice/bosun_column.spice
.include spice/bosun_pregen.spice
.include spice/bosun_core.spice
.include spice/bosun_sram.spice

Vdd   vdd    0 {vdd}
Vss   vss    0 0
Vbench vbench 0 {vdd}

* 400 MHz clock: the including deck includes clock_linear.spice or clock_smooth.spice, which
* drive clk_src
Xclk_drv clk clk_src vbench 0 sg13g2_buf_4

* mode pin
Vmode mode_src 0 {vdd * margin}
Xmode_drv mode mode_src vbench 0 sg13g2_buf_1

* request inputs from the stimulus file, 50 ps edges, through sg13g2 buffers
.model to_analog dac_bridge(out_low = 0 out_high = {vdd} out_undef = {vdd / 2} t_rise = 50p t_fall = 50p)
Astimulus [rst_n_d req_d we_d addr0_d addr1_d addr2_d addr3_d half_d din0_d din1_d din2_d din3_d din4_d din5_d din6_d din7_d] stimulus
Abridge [rst_n_d req_d we_d addr0_d addr1_d addr2_d addr3_d half_d din0_d din1_d din2_d din3_d din4_d din5_d din6_d din7_d]
+ [rst_n_a req_a we_a addr0_a addr1_a addr2_a addr3_a half_a din0_a din1_a din2_a din3_a din4_a din5_a din6_a din7_a] to_analog
Xin_rst_n rst_n rst_n_a vbench 0 sg13g2_buf_4
Xin_req   req   req_a   vbench 0 sg13g2_buf_1
Xin_we    we    we_a    vbench 0 sg13g2_buf_1
Xin_addr0 addr0 addr0_a vbench 0 sg13g2_buf_1
Xin_addr1 addr1 addr1_a vbench 0 sg13g2_buf_1
Xin_addr2 addr2 addr2_a vbench 0 sg13g2_buf_1
Xin_addr3 addr3 addr3_a vbench 0 sg13g2_buf_1
Xin_half  half  half_a  vbench 0 sg13g2_buf_1
Xin_din0  din0  din0_a  vbench 0 sg13g2_buf_1
Xin_din1  din1  din1_a  vbench 0 sg13g2_buf_1
Xin_din2  din2  din2_a  vbench 0 sg13g2_buf_1
Xin_din3  din3  din3_a  vbench 0 sg13g2_buf_1
Xin_din4  din4  din4_a  vbench 0 sg13g2_buf_1
Xin_din5  din5  din5_a  vbench 0 sg13g2_buf_1
Xin_din6  din6  din6_a  vbench 0 sg13g2_buf_1
Xin_din7  din7  din7_a  vbench 0 sg13g2_buf_1

Xdut clk rst_n req we addr0 addr1 addr2 addr3 half
+ din0 din1 din2 din3 din4 din5 din6 din7 mode
+ dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7
+ dout8 dout9 dout10 dout11 dout12 dout13 dout14 dout15
+ cycle busy vdd vss bosun_sram

* output loads
Cdout0  dout0  0 10f
Cdout1  dout1  0 10f
Cdout2  dout2  0 10f
Cdout3  dout3  0 10f
Cdout4  dout4  0 10f
Cdout5  dout5  0 10f
Cdout6  dout6  0 10f
Cdout7  dout7  0 10f
Cdout8  dout8  0 10f
Cdout9  dout9  0 10f
Cdout10 dout10 0 10f
Cdout11 dout11 0 10f
Cdout12 dout12 0 10f
Cdout13 dout13 0 10f
Cdout14 dout14 0 10f
Cdout15 dout15 0 10f
Ccycle cycle 0 5f
Cbusy  busy  0 5f
