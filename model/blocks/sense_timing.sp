bosun-sram model block: CLK to SAE, and the sense amplifier's reads of 1 and 0 on the drawn column

.include @HEADER@
.include @NETLIST@
.include @STDCELL@
@PARAMS@

vdd vdd 0 {vdd}
vss vss 0 0
vbench vbench 0 {vdd}
vlow low 0 0

* clock front of the macro: bench driver, pin buffer, the sequencer's clock and the SAE clock
vclk clk_src 0 pulse(0 {vdd} 0 50p 50p 1.2n 2.5n)
xclk_drv clk clk_src vbench 0 sg13g2_buf_4
xclk_in clk_pin clk vdd vss sg13g2_buf_2
xclk_sae clk_sae clk_pin vdd vss sg13g2_buf_4
cclk_sae clk_sae vss 4f

* The sequencer's clock-tree root, a buf_4, with its wire and the three array-edge gates.
cclk_seq clk_pin vss 12f

* Fast-mode reads open at 5, 15 and 25 ns. sae_fast is high through each read's phase 0, and
* PRE_N is low from the falling edge in phase 1 to the falling edge in phase 3.
vsae_fast fast_src 0 pwl(0 0 5.1n 0 5.15n {vdd} 7.6n {vdd} 7.65n 0 15.1n 0 15.15n {vdd} 17.6n {vdd} 17.65n 0
+ 25.1n 0 25.15n {vdd} 27.6n {vdd} 27.65n 0)
xfast_drv sae_fast fast_src vbench 0 sg13g2_buf_1
csae_fast sae_fast vss 5f
xsae clk_sae sae_fast low sae vdd vss bosun_sae_driver
vpre pre_src 0 pwl(0 0 3.8n 0 3.85n {vdd} 8.8n {vdd} 8.85n 0 13.8n 0 13.85n {vdd} 18.8n {vdd} 18.85n 0
+ 23.8n 0 23.85n {vdd})
xpre_drv pre_n pre_src vbench 0 sg13g2_buf_16
cpre_n pre_n vss 16f

* The precharge level sets the input: a read of 0 first, then dv_one and dv_zero.
vref vref 0 {(tap - 0.1) * vdd}
vpc vpc 0 pwl(0 {(tap - 0.1) * vdd + dv_zero} 9n {(tap - 0.1) * vdd + dv_zero} 9.5n {(tap - 0.1) * vdd + dv_one}
+ 19n {(tap - 0.1) * vdd + dv_one} 19.5n {(tap - 0.1) * vdd + dv_zero})

* amplifier under test on the drawn column
xcol low low low low low low low low low low low low low low low low
+ low low low low low low low low low low low low low low low low
+ pre_n hold0 low low vpc bl vdd vss bosun_column
xsa0 bl vref pre_n sae dout0 hold0 vdd vss bosun_sense_amp
cdout0 dout0 0 10f

* the other 15 amplifiers on SAE
xsa1 vpc vref pre_n sae dout1 hold1 vdd vss bosun_sense_amp
cdout1 dout1 0 10f
xsa2 vpc vref pre_n sae dout2 hold2 vdd vss bosun_sense_amp
cdout2 dout2 0 10f
xsa3 vpc vref pre_n sae dout3 hold3 vdd vss bosun_sense_amp
cdout3 dout3 0 10f
xsa4 vpc vref pre_n sae dout4 hold4 vdd vss bosun_sense_amp
cdout4 dout4 0 10f
xsa5 vpc vref pre_n sae dout5 hold5 vdd vss bosun_sense_amp
cdout5 dout5 0 10f
xsa6 vpc vref pre_n sae dout6 hold6 vdd vss bosun_sense_amp
cdout6 dout6 0 10f
xsa7 vpc vref pre_n sae dout7 hold7 vdd vss bosun_sense_amp
cdout7 dout7 0 10f
xsa8 vpc vref pre_n sae dout8 hold8 vdd vss bosun_sense_amp
cdout8 dout8 0 10f
xsa9 vpc vref pre_n sae dout9 hold9 vdd vss bosun_sense_amp
cdout9 dout9 0 10f
xsa10 vpc vref pre_n sae dout10 hold10 vdd vss bosun_sense_amp
cdout10 dout10 0 10f
xsa11 vpc vref pre_n sae dout11 hold11 vdd vss bosun_sense_amp
cdout11 dout11 0 10f
xsa12 vpc vref pre_n sae dout12 hold12 vdd vss bosun_sense_amp
cdout12 dout12 0 10f
xsa13 vpc vref pre_n sae dout13 hold13 vdd vss bosun_sense_amp
cdout13 dout13 0 10f
xsa14 vpc vref pre_n sae dout14 hold14 vdd vss bosun_sense_amp
cdout14 dout14 0 10f
xsa15 vpc vref pre_n sae dout15 hold15 vdd vss bosun_sense_amp
cdout15 dout15 0 10f

.ic v(bl) = {(tap - 0.1) * vdd + dv_zero}
.csparam half = {vdd / 2}
.options klu method = gear maxord = 2

.control
save v(clk) v(sae) v(dout0)
tran 50p 29n
meas tran one_clk when v(clk) = $&half fall = 1 td = 15.6n
meas tran one_sae when v(sae) = $&half rise = 1 td = 15.6n
meas tran one_dout when v(dout0) = $&half rise = 1 td = $&one_sae
meas tran one_final find v(dout0) at = 18.9n
meas tran zero_clk when v(clk) = $&half fall = 1 td = 25.6n
meas tran zero_sae when v(sae) = $&half rise = 1 td = 25.6n
meas tran zero_dout when v(dout0) = $&half fall = 1 td = $&zero_sae
meas tran zero_final find v(dout0) at = 28.9n
let t_clk_sae_one_ns = (one_sae - one_clk) * 1e9
let t_clk_sae_zero_ns = (zero_sae - zero_clk) * 1e9
let t_sa_one_ns = (one_dout - one_sae) * 1e9
let t_sa_zero_ns = (zero_dout - zero_sae) * 1e9
let dout_one_v = one_final
let dout_zero_v = zero_final
print t_clk_sae_one_ns t_clk_sae_zero_ns t_sa_one_ns t_sa_zero_ns dout_one_v dout_zero_v
.endc

.end
