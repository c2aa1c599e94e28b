* bosun-sram macro: core and sequencer
*
* The sequencer subcircuit comes from its synthesised netlist (build/sequencer/bosun_sequencer.spice),
* so a bench includes that file beside this one.

.subckt bosun_sram CLK RST_N REQ WE ADDR0 ADDR1 ADDR2 ADDR3 HALF
+ DIN0 DIN1 DIN2 DIN3 DIN4 DIN5 DIN6 DIN7 MODE
+ DOUT0 DOUT1 DOUT2 DOUT3 DOUT4 DOUT5 DOUT6 DOUT7
+ DOUT8 DOUT9 DOUT10 DOUT11 DOUT12 DOUT13 DOUT14 DOUT15
+ CYCLE BUSY VDD VSS

* clock input
* One buffer at the pin drives the sequencer's 14 clock sinks directly (it has no clock tree,
* which drew 36 uW more), the SAE buffer and the array-edge gates, about 80 fF in all. The SAE
* buffer stays as it was, because CLK to SAE is already at its limit at ss, -40 C and a buf_2
* for SAE added 25 ps.
Xclk_in  clk_pin CLK     VDD VSS sg13g2_buf_4
Xclk_sae clk_sae clk_pin VDD VSS sg13g2_buf_4
Cclk_seq clk_pin VSS 4f
Cclk_sae clk_sae VSS 4f

Xseq clk_pin RST_N REQ WE ADDR0 ADDR1 ADDR2 ADDR3 HALF
+ DIN0 DIN1 DIN2 DIN3 DIN4 DIN5 DIN6 DIN7 MODE
+ seq_row_sel0 seq_row_sel1 seq_row_sel2 seq_row_sel3 seq_row_sel4 seq_row_sel5 seq_row_sel6 seq_row_sel7
+ seq_row_sel8 seq_row_sel9 seq_row_sel10 seq_row_sel11 seq_row_sel12 seq_row_sel13 seq_row_sel14 seq_row_sel15
+ seq_rwl_en seq_wwl_en_l seq_wwl_en_h
+ seq_wdata0 seq_wdata1 seq_wdata2 seq_wdata3 seq_wdata4 seq_wdata5 seq_wdata6 seq_wdata7
+ seq_pre_n seq_sae_fast seq_sae_margin seq_mode_q seq_busy seq_cycle VDD VSS bosun_sequencer

* array-edge word-line gates
* The sequencer's windows change only while CLK is low, and these gates pass the CLK high half
* that opens a request's cycle to the row drivers and write drivers. The word lines and the write
* then follow the CLK pin through two cells and the row driver, like SAE, and no flop or clock
* tree of the sequencer sits in that path. Between requests the row drivers see no clock.
Xgate_rwl   rwl_gated   clk_pin seq_rwl_en   VDD VSS sg13g2_and2_2
Xgate_wwl_l wwl_gated_l clk_pin seq_wwl_en_l VDD VSS sg13g2_and2_2
Xgate_wwl_h wwl_gated_h clk_pin seq_wwl_en_h VDD VSS sg13g2_and2_2

* drivers for the heavy control nets
Xbuf_rwl_en   RWL_EN   rwl_gated   VDD VSS sg13g2_buf_8
Xbuf_wwl_en_l WWL_EN_L wwl_gated_l VDD VSS sg13g2_buf_8
Xbuf_wwl_en_h WWL_EN_H wwl_gated_h VDD VSS sg13g2_buf_8
Xbuf_wen_l    WEN_L    wwl_gated_l VDD VSS sg13g2_buf_4
Xbuf_wen_h    WEN_H    wwl_gated_h VDD VSS sg13g2_buf_4
Xbuf_pre_n    PRE_N    seq_pre_n    VDD VSS sg13g2_buf_16
Xbuf_wd0 WD0 seq_wdata0 VDD VSS sg13g2_buf_2
Xbuf_wd1 WD1 seq_wdata1 VDD VSS sg13g2_buf_2
Xbuf_wd2 WD2 seq_wdata2 VDD VSS sg13g2_buf_2
Xbuf_wd3 WD3 seq_wdata3 VDD VSS sg13g2_buf_2
Xbuf_wd4 WD4 seq_wdata4 VDD VSS sg13g2_buf_2
Xbuf_wd5 WD5 seq_wdata5 VDD VSS sg13g2_buf_2
Xbuf_wd6 WD6 seq_wdata6 VDD VSS sg13g2_buf_2
Xbuf_wd7 WD7 seq_wdata7 VDD VSS sg13g2_buf_2
Xbuf_busy  BUSY  seq_busy  VDD VSS sg13g2_buf_2
Xbuf_cycle CYCLE seq_cycle VDD VSS sg13g2_buf_2

* sequencer to core wiring (about 40 um each)
Crow_sel0  seq_row_sel0  VSS 5f
Crow_sel1  seq_row_sel1  VSS 5f
Crow_sel2  seq_row_sel2  VSS 5f
Crow_sel3  seq_row_sel3  VSS 5f
Crow_sel4  seq_row_sel4  VSS 5f
Crow_sel5  seq_row_sel5  VSS 5f
Crow_sel6  seq_row_sel6  VSS 5f
Crow_sel7  seq_row_sel7  VSS 5f
Crow_sel8  seq_row_sel8  VSS 5f
Crow_sel9  seq_row_sel9  VSS 5f
Crow_sel10 seq_row_sel10 VSS 5f
Crow_sel11 seq_row_sel11 VSS 5f
Crow_sel12 seq_row_sel12 VSS 5f
Crow_sel13 seq_row_sel13 VSS 5f
Crow_sel14 seq_row_sel14 VSS 5f
Crow_sel15 seq_row_sel15 VSS 5f
Crwl_window   seq_rwl_en   VSS 3f
Cwwl_window_l seq_wwl_en_l VSS 3f
Cwwl_window_h seq_wwl_en_h VSS 3f
Cclk_gates    clk_pin      VSS 4f
Csae_fast   seq_sae_fast   VSS 5f
Csae_margin seq_sae_margin VSS 5f
Cmode_q     seq_mode_q     VSS 5f

Xcore seq_row_sel0 seq_row_sel1 seq_row_sel2 seq_row_sel3 seq_row_sel4 seq_row_sel5 seq_row_sel6 seq_row_sel7
+ seq_row_sel8 seq_row_sel9 seq_row_sel10 seq_row_sel11 seq_row_sel12 seq_row_sel13 seq_row_sel14 seq_row_sel15
+ RWL_EN WWL_EN_L WWL_EN_H WEN_L WEN_H
+ WD0 WD1 WD2 WD3 WD4 WD5 WD6 WD7
+ PRE_N clk_sae seq_sae_fast seq_sae_margin seq_mode_q
+ DOUT0 DOUT1 DOUT2 DOUT3 DOUT4 DOUT5 DOUT6 DOUT7
+ DOUT8 DOUT9 DOUT10 DOUT11 DOUT12 DOUT13 DOUT14 DOUT15
+ VDD VSS bosun_core

.ends bosun_sram
