* settle: 8 back-to-back all-zeros reads at 100 MHz, then 16 mixed reads and half-row writes
* written by tools/write_settle.py, do not edit

.param margin=0
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include spice/bosun_column.spice
.include spice/bosun_pregen.spice

* phase placement per mode, cycles open every 10 ns from 5 ns, CLK high 1.125 ns
.param first=5n
.param pre_fall={first + (margin > 0.5 ? 5n : 3.625n)}
.param pre_width={margin > 0.5 ? 3.625n : 5n}
.param sae_delay={margin > 0.5 ? 2.5n : 1.125n}

* supplies
vsupply VDD 0 {vdd}
vground VSS 0 0

* control edges, 50 ps into sg13g2 buffers
* Precharge is on until the falling edge before the first cycle, as after an idle period. RWL,
* WWL and the write enables share the CLK high half of phase 0; write data changes 2 ns before
* its cycle opens.
vmode_in mode_in 0 {margin*vdd}
vpre_in pre_in 0 pwl(0 0 {first-1.425n} 0 {first-1.375n} {vdd})
vpre_cycle pre_cycle 0 pulse({vdd} 0 {pre_fall} 50p 50p {pre_width-50p} 10n)
vrwl0_in rwl0_in 0 pwl(0n {0*vdd} 5.5n {0*vdd} 5.55n {1*vdd} 6.625n {1*vdd} 6.675n {0*vdd} 15.5n {0*vdd} 15.55n {1*vdd} 16.625n {1*vdd} 16.675n {0*vdd} 25.5n {0*vdd} 25.55n {1*vdd} 26.625n {1*vdd} 26.675n {0*vdd} 35.5n {0*vdd} 35.55n {1*vdd} 36.625n {1*vdd} 36.675n {0*vdd} 45.5n {0*vdd} 45.55n {1*vdd} 46.625n {1*vdd} 46.675n {0*vdd} 55.5n {0*vdd} 55.55n {1*vdd} 56.625n {1*vdd} 56.675n {0*vdd} 65.5n {0*vdd} 65.55n {1*vdd} 66.625n {1*vdd} 66.675n {0*vdd} 75.5n {0*vdd} 75.55n {1*vdd} 76.625n {1*vdd} 76.675n {0*vdd} 105.5n {0*vdd} 105.55n {1*vdd} 106.625n {1*vdd} 106.675n {0*vdd} 155.5n {0*vdd} 155.55n {1*vdd} 156.625n {1*vdd} 156.675n {0*vdd} 195.5n {0*vdd} 195.55n {1*vdd} 196.625n {1*vdd} 196.675n {0*vdd} 225.5n {0*vdd} 225.55n {1*vdd} 226.625n {1*vdd} 226.675n {0*vdd})
vrwl1_in rwl1_in 0 pwl(0n {0*vdd} 85.5n {0*vdd} 85.55n {1*vdd} 86.625n {1*vdd} 86.675n {0*vdd} 95.5n {0*vdd} 95.55n {1*vdd} 96.625n {1*vdd} 96.675n {0*vdd} 115.5n {0*vdd} 115.55n {1*vdd} 116.625n {1*vdd} 116.675n {0*vdd} 125.5n {0*vdd} 125.55n {1*vdd} 126.625n {1*vdd} 126.675n {0*vdd} 135.5n {0*vdd} 135.55n {1*vdd} 136.625n {1*vdd} 136.675n {0*vdd} 145.5n {0*vdd} 145.55n {1*vdd} 146.625n {1*vdd} 146.675n {0*vdd} 165.5n {0*vdd} 165.55n {1*vdd} 166.625n {1*vdd} 166.675n {0*vdd} 175.5n {0*vdd} 175.55n {1*vdd} 176.625n {1*vdd} 176.675n {0*vdd} 185.5n {0*vdd} 185.55n {1*vdd} 186.625n {1*vdd} 186.675n {0*vdd} 205.5n {0*vdd} 205.55n {1*vdd} 206.625n {1*vdd} 206.675n {0*vdd} 215.5n {0*vdd} 215.55n {1*vdd} 216.625n {1*vdd} 216.675n {0*vdd} 235.5n {0*vdd} 235.55n {1*vdd} 236.625n {1*vdd} 236.675n {0*vdd})
vwwl_low_in wwl_low_in 0 pwl(0n {0*vdd} 95.5n {0*vdd} 95.55n {1*vdd} 96.625n {1*vdd} 96.675n {0*vdd} 135.5n {0*vdd} 135.55n {1*vdd} 136.625n {1*vdd} 136.675n {0*vdd} 185.5n {0*vdd} 185.55n {1*vdd} 186.625n {1*vdd} 186.675n {0*vdd})
vwwl_high_in wwl_high_in 0 pwl(0n {0*vdd} 115.5n {0*vdd} 115.55n {1*vdd} 116.625n {1*vdd} 116.675n {0*vdd} 165.5n {0*vdd} 165.55n {1*vdd} 166.625n {1*vdd} 166.675n {0*vdd} 205.5n {0*vdd} 205.55n {1*vdd} 206.625n {1*vdd} 206.675n {0*vdd})
vdata_in data_in 0 pwl(0n {1*vdd} 93n {1*vdd} 93.05n {0*vdd} 133n {0*vdd} 133.05n {1*vdd} 183n {1*vdd} 183.05n {0*vdd})
vsae_in sae_in 0 pwl(0 0 {5n+sae_delay} 0 {5n+sae_delay+50p} {vdd} {5n+sae_delay+1.25n} {vdd} {5n+sae_delay+1.3n} 0 {15n+sae_delay} 0 {15n+sae_delay+50p} {vdd} {15n+sae_delay+1.25n} {vdd} {15n+sae_delay+1.3n} 0 {25n+sae_delay} 0 {25n+sae_delay+50p} {vdd} {25n+sae_delay+1.25n} {vdd} {25n+sae_delay+1.3n} 0 {35n+sae_delay} 0 {35n+sae_delay+50p} {vdd} {35n+sae_delay+1.25n} {vdd} {35n+sae_delay+1.3n} 0 {45n+sae_delay} 0 {45n+sae_delay+50p} {vdd} {45n+sae_delay+1.25n} {vdd} {45n+sae_delay+1.3n} 0 {55n+sae_delay} 0 {55n+sae_delay+50p} {vdd} {55n+sae_delay+1.25n} {vdd} {55n+sae_delay+1.3n} 0 {65n+sae_delay} 0 {65n+sae_delay+50p} {vdd} {65n+sae_delay+1.25n} {vdd} {65n+sae_delay+1.3n} 0 {75n+sae_delay} 0 {75n+sae_delay+50p} {vdd} {75n+sae_delay+1.25n} {vdd} {75n+sae_delay+1.3n} 0 {85n+sae_delay} 0 {85n+sae_delay+50p} {vdd} {85n+sae_delay+1.25n} {vdd} {85n+sae_delay+1.3n} 0 {105n+sae_delay} 0 {105n+sae_delay+50p} {vdd} {105n+sae_delay+1.25n} {vdd} {105n+sae_delay+1.3n} 0 {125n+sae_delay} 0 {125n+sae_delay+50p} {vdd} {125n+sae_delay+1.25n} {vdd} {125n+sae_delay+1.3n} 0 {145n+sae_delay} 0 {145n+sae_delay+50p} {vdd} {145n+sae_delay+1.25n} {vdd} {145n+sae_delay+1.3n} 0 {155n+sae_delay} 0 {155n+sae_delay+50p} {vdd} {155n+sae_delay+1.25n} {vdd} {155n+sae_delay+1.3n} 0 {175n+sae_delay} 0 {175n+sae_delay+50p} {vdd} {175n+sae_delay+1.25n} {vdd} {175n+sae_delay+1.3n} 0 {195n+sae_delay} 0 {195n+sae_delay+50p} {vdd} {195n+sae_delay+1.25n} {vdd} {195n+sae_delay+1.3n} 0 {215n+sae_delay} 0 {215n+sae_delay+50p} {vdd} {215n+sae_delay+1.25n} {vdd} {215n+sae_delay+1.3n} 0 {225n+sae_delay} 0 {225n+sae_delay+50p} {vdd} {225n+sae_delay+1.25n} {vdd} {225n+sae_delay+1.3n} 0 {235n+sae_delay} 0 {235n+sae_delay+50p} {vdd} {235n+sae_delay+1.25n} {vdd} {235n+sae_delay+1.3n} 0)
vlow low_in 0 0
xbuf_mode MODE mode_in VDD VSS sg13g2_buf_1
xand_pre pre_gate pre_in pre_cycle VDD VSS sg13g2_and2_1
xbuf_pre PRE_N pre_gate VDD VSS sg13g2_buf_8
xbuf_rwl0 RWL0 rwl0_in VDD VSS sg13g2_buf_4
xbuf_rwl1 RWL1 rwl1_in VDD VSS sg13g2_buf_4
xbuf_wwl_low WWL1_L wwl_low_in VDD VSS sg13g2_buf_4
xbuf_wwl_high WWL1_H wwl_high_in VDD VSS sg13g2_buf_4
xbuf_wen_low WEN_L wwl_low_in VDD VSS sg13g2_buf_4
xbuf_wen_high WEN_H wwl_high_in VDD VSS sg13g2_buf_4
xbuf_data WD_EVEN data_in VDD VSS sg13g2_buf_2
xinv_data WD_ODD data_in VDD VSS sg13g2_inv_2
xbuf_sae SAE sae_in VDD VSS sg13g2_buf_8
xbuf_off wl_off low_in VDD VSS sg13g2_buf_4

* estimated wire load: each control line crosses the 16 columns (about 45 um), a half-row
* line crosses 8
cwire_pre PRE_N VSS 10f
cwire_rwl0 RWL0 VSS 10f
cwire_rwl1 RWL1 VSS 10f
cwire_wwl_low WWL1_L VSS 5f
cwire_wwl_high WWL1_H VSS 5f
cwire_wen_low WEN_L VSS 5f
cwire_wen_high WEN_H VSS 5f
cwire_data_even WD_EVEN VSS 5f
cwire_data_odd WD_ODD VSS 5f
cwire_sae SAE VSS 10f

xpregen MODE VPC VREF VDD VSS bosun_pregen

* 16 columns, each with its sense amplifier and a 10 fF DOUT load
xcol0 RWL0 RWL1 wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off
+ wl_off WWL1_L wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off
+ PRE_N HOLD0 WEN_L WD_EVEN VPC BL0 VDD VSS bosun_column
xsense0 BL0 VREF PRE_N SAE DOUT0 HOLD0 VDD VSS bosun_sense_amp
cdout0 DOUT0 VSS 10f
xcol1 RWL0 RWL1 wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off
+ wl_off WWL1_L wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off
+ PRE_N HOLD1 WEN_L WD_ODD VPC BL1 VDD VSS bosun_column
xsense1 BL1 VREF PRE_N SAE DOUT1 HOLD1 VDD VSS bosun_sense_amp
cdout1 DOUT1 VSS 10f
xcol2 RWL0 RWL1 wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off
+ wl_off WWL1_L wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off
+ PRE_N HOLD2 WEN_L WD_EVEN VPC BL2 VDD VSS bosun_column
xsense2 BL2 VREF PRE_N SAE DOUT2 HOLD2 VDD VSS bosun_sense_amp
cdout2 DOUT2 VSS 10f
xcol3 RWL0 RWL1 wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off
+ wl_off WWL1_L wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off
+ PRE_N HOLD3 WEN_L WD_ODD VPC BL3 VDD VSS bosun_column
xsense3 BL3 VREF PRE_N SAE DOUT3 HOLD3 VDD VSS bosun_sense_amp
cdout3 DOUT3 VSS 10f
xcol4 RWL0 RWL1 wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off
+ wl_off WWL1_L wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off
+ PRE_N HOLD4 WEN_L WD_EVEN VPC BL4 VDD VSS bosun_column
xsense4 BL4 VREF PRE_N SAE DOUT4 HOLD4 VDD VSS bosun_sense_amp
cdout4 DOUT4 VSS 10f
xcol5 RWL0 RWL1 wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off
+ wl_off WWL1_L wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off
+ PRE_N HOLD5 WEN_L WD_ODD VPC BL5 VDD VSS bosun_column
xsense5 BL5 VREF PRE_N SAE DOUT5 HOLD5 VDD VSS bosun_sense_amp
cdout5 DOUT5 VSS 10f
xcol6 RWL0 RWL1 wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off
+ wl_off WWL1_L wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off
+ PRE_N HOLD6 WEN_L WD_EVEN VPC BL6 VDD VSS bosun_column
xsense6 BL6 VREF PRE_N SAE DOUT6 HOLD6 VDD VSS bosun_sense_amp
cdout6 DOUT6 VSS 10f
xcol7 RWL0 RWL1 wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off
+ wl_off WWL1_L wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off
+ PRE_N HOLD7 WEN_L WD_ODD VPC BL7 VDD VSS bosun_column
xsense7 BL7 VREF PRE_N SAE DOUT7 HOLD7 VDD VSS bosun_sense_amp
cdout7 DOUT7 VSS 10f
xcol8 RWL0 RWL1 wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off
+ wl_off WWL1_H wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off
+ PRE_N HOLD8 WEN_H WD_EVEN VPC BL8 VDD VSS bosun_column
xsense8 BL8 VREF PRE_N SAE DOUT8 HOLD8 VDD VSS bosun_sense_amp
cdout8 DOUT8 VSS 10f
xcol9 RWL0 RWL1 wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off
+ wl_off WWL1_H wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off
+ PRE_N HOLD9 WEN_H WD_ODD VPC BL9 VDD VSS bosun_column
xsense9 BL9 VREF PRE_N SAE DOUT9 HOLD9 VDD VSS bosun_sense_amp
cdout9 DOUT9 VSS 10f
xcol10 RWL0 RWL1 wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off
+ wl_off WWL1_H wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off
+ PRE_N HOLD10 WEN_H WD_EVEN VPC BL10 VDD VSS bosun_column
xsense10 BL10 VREF PRE_N SAE DOUT10 HOLD10 VDD VSS bosun_sense_amp
cdout10 DOUT10 VSS 10f
xcol11 RWL0 RWL1 wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off
+ wl_off WWL1_H wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off
+ PRE_N HOLD11 WEN_H WD_ODD VPC BL11 VDD VSS bosun_column
xsense11 BL11 VREF PRE_N SAE DOUT11 HOLD11 VDD VSS bosun_sense_amp
cdout11 DOUT11 VSS 10f
xcol12 RWL0 RWL1 wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off
+ wl_off WWL1_H wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off
+ PRE_N HOLD12 WEN_H WD_EVEN VPC BL12 VDD VSS bosun_column
xsense12 BL12 VREF PRE_N SAE DOUT12 HOLD12 VDD VSS bosun_sense_amp
cdout12 DOUT12 VSS 10f
xcol13 RWL0 RWL1 wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off
+ wl_off WWL1_H wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off
+ PRE_N HOLD13 WEN_H WD_ODD VPC BL13 VDD VSS bosun_column
xsense13 BL13 VREF PRE_N SAE DOUT13 HOLD13 VDD VSS bosun_sense_amp
cdout13 DOUT13 VSS 10f
xcol14 RWL0 RWL1 wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off
+ wl_off WWL1_H wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off
+ PRE_N HOLD14 WEN_H WD_EVEN VPC BL14 VDD VSS bosun_column
xsense14 BL14 VREF PRE_N SAE DOUT14 HOLD14 VDD VSS bosun_sense_amp
cdout14 DOUT14 VSS 10f
xcol15 RWL0 RWL1 wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off
+ wl_off WWL1_H wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off
+ PRE_N HOLD15 WEN_H WD_ODD VPC BL15 VDD VSS bosun_column
xsense15 BL15 VREF PRE_N SAE DOUT15 HOLD15 VDD VSS bosun_sense_amp
cdout15 DOUT15 VSS 10f

* row 0 holds 0 in every column, row 1 a 1 in the even columns and 0 in the odd ones
.ic v(xcol0.blb)={vdd}
+ v(xcol0.xcell0.q)=0 v(xcol0.xcell0.qb)={vdd} v(xcol0.xcell1.q)={vdd} v(xcol0.xcell1.qb)=0 v(xcol0.xcell2.q)=0 v(xcol0.xcell2.qb)={vdd} v(xcol0.xcell3.q)=0 v(xcol0.xcell3.qb)={vdd}
+ v(xcol0.xcell4.q)=0 v(xcol0.xcell4.qb)={vdd} v(xcol0.xcell5.q)=0 v(xcol0.xcell5.qb)={vdd} v(xcol0.xcell6.q)=0 v(xcol0.xcell6.qb)={vdd} v(xcol0.xcell7.q)=0 v(xcol0.xcell7.qb)={vdd}
+ v(xcol0.xcell8.q)=0 v(xcol0.xcell8.qb)={vdd} v(xcol0.xcell9.q)=0 v(xcol0.xcell9.qb)={vdd} v(xcol0.xcell10.q)=0 v(xcol0.xcell10.qb)={vdd} v(xcol0.xcell11.q)=0 v(xcol0.xcell11.qb)={vdd}
+ v(xcol0.xcell12.q)=0 v(xcol0.xcell12.qb)={vdd} v(xcol0.xcell13.q)=0 v(xcol0.xcell13.qb)={vdd} v(xcol0.xcell14.q)=0 v(xcol0.xcell14.qb)={vdd} v(xcol0.xcell15.q)=0 v(xcol0.xcell15.qb)={vdd}
.ic v(xcol1.blb)={vdd}
+ v(xcol1.xcell0.q)=0 v(xcol1.xcell0.qb)={vdd} v(xcol1.xcell1.q)=0 v(xcol1.xcell1.qb)={vdd} v(xcol1.xcell2.q)=0 v(xcol1.xcell2.qb)={vdd} v(xcol1.xcell3.q)=0 v(xcol1.xcell3.qb)={vdd}
+ v(xcol1.xcell4.q)=0 v(xcol1.xcell4.qb)={vdd} v(xcol1.xcell5.q)=0 v(xcol1.xcell5.qb)={vdd} v(xcol1.xcell6.q)=0 v(xcol1.xcell6.qb)={vdd} v(xcol1.xcell7.q)=0 v(xcol1.xcell7.qb)={vdd}
+ v(xcol1.xcell8.q)=0 v(xcol1.xcell8.qb)={vdd} v(xcol1.xcell9.q)=0 v(xcol1.xcell9.qb)={vdd} v(xcol1.xcell10.q)=0 v(xcol1.xcell10.qb)={vdd} v(xcol1.xcell11.q)=0 v(xcol1.xcell11.qb)={vdd}
+ v(xcol1.xcell12.q)=0 v(xcol1.xcell12.qb)={vdd} v(xcol1.xcell13.q)=0 v(xcol1.xcell13.qb)={vdd} v(xcol1.xcell14.q)=0 v(xcol1.xcell14.qb)={vdd} v(xcol1.xcell15.q)=0 v(xcol1.xcell15.qb)={vdd}
.ic v(xcol2.blb)={vdd}
+ v(xcol2.xcell0.q)=0 v(xcol2.xcell0.qb)={vdd} v(xcol2.xcell1.q)={vdd} v(xcol2.xcell1.qb)=0 v(xcol2.xcell2.q)=0 v(xcol2.xcell2.qb)={vdd} v(xcol2.xcell3.q)=0 v(xcol2.xcell3.qb)={vdd}
+ v(xcol2.xcell4.q)=0 v(xcol2.xcell4.qb)={vdd} v(xcol2.xcell5.q)=0 v(xcol2.xcell5.qb)={vdd} v(xcol2.xcell6.q)=0 v(xcol2.xcell6.qb)={vdd} v(xcol2.xcell7.q)=0 v(xcol2.xcell7.qb)={vdd}
+ v(xcol2.xcell8.q)=0 v(xcol2.xcell8.qb)={vdd} v(xcol2.xcell9.q)=0 v(xcol2.xcell9.qb)={vdd} v(xcol2.xcell10.q)=0 v(xcol2.xcell10.qb)={vdd} v(xcol2.xcell11.q)=0 v(xcol2.xcell11.qb)={vdd}
+ v(xcol2.xcell12.q)=0 v(xcol2.xcell12.qb)={vdd} v(xcol2.xcell13.q)=0 v(xcol2.xcell13.qb)={vdd} v(xcol2.xcell14.q)=0 v(xcol2.xcell14.qb)={vdd} v(xcol2.xcell15.q)=0 v(xcol2.xcell15.qb)={vdd}
.ic v(xcol3.blb)={vdd}
+ v(xcol3.xcell0.q)=0 v(xcol3.xcell0.qb)={vdd} v(xcol3.xcell1.q)=0 v(xcol3.xcell1.qb)={vdd} v(xcol3.xcell2.q)=0 v(xcol3.xcell2.qb)={vdd} v(xcol3.xcell3.q)=0 v(xcol3.xcell3.qb)={vdd}
+ v(xcol3.xcell4.q)=0 v(xcol3.xcell4.qb)={vdd} v(xcol3.xcell5.q)=0 v(xcol3.xcell5.qb)={vdd} v(xcol3.xcell6.q)=0 v(xcol3.xcell6.qb)={vdd} v(xcol3.xcell7.q)=0 v(xcol3.xcell7.qb)={vdd}
+ v(xcol3.xcell8.q)=0 v(xcol3.xcell8.qb)={vdd} v(xcol3.xcell9.q)=0 v(xcol3.xcell9.qb)={vdd} v(xcol3.xcell10.q)=0 v(xcol3.xcell10.qb)={vdd} v(xcol3.xcell11.q)=0 v(xcol3.xcell11.qb)={vdd}
+ v(xcol3.xcell12.q)=0 v(xcol3.xcell12.qb)={vdd} v(xcol3.xcell13.q)=0 v(xcol3.xcell13.qb)={vdd} v(xcol3.xcell14.q)=0 v(xcol3.xcell14.qb)={vdd} v(xcol3.xcell15.q)=0 v(xcol3.xcell15.qb)={vdd}
.ic v(xcol4.blb)={vdd}
+ v(xcol4.xcell0.q)=0 v(xcol4.xcell0.qb)={vdd} v(xcol4.xcell1.q)={vdd} v(xcol4.xcell1.qb)=0 v(xcol4.xcell2.q)=0 v(xcol4.xcell2.qb)={vdd} v(xcol4.xcell3.q)=0 v(xcol4.xcell3.qb)={vdd}
+ v(xcol4.xcell4.q)=0 v(xcol4.xcell4.qb)={vdd} v(xcol4.xcell5.q)=0 v(xcol4.xcell5.qb)={vdd} v(xcol4.xcell6.q)=0 v(xcol4.xcell6.qb)={vdd} v(xcol4.xcell7.q)=0 v(xcol4.xcell7.qb)={vdd}
+ v(xcol4.xcell8.q)=0 v(xcol4.xcell8.qb)={vdd} v(xcol4.xcell9.q)=0 v(xcol4.xcell9.qb)={vdd} v(xcol4.xcell10.q)=0 v(xcol4.xcell10.qb)={vdd} v(xcol4.xcell11.q)=0 v(xcol4.xcell11.qb)={vdd}
+ v(xcol4.xcell12.q)=0 v(xcol4.xcell12.qb)={vdd} v(xcol4.xcell13.q)=0 v(xcol4.xcell13.qb)={vdd} v(xcol4.xcell14.q)=0 v(xcol4.xcell14.qb)={vdd} v(xcol4.xcell15.q)=0 v(xcol4.xcell15.qb)={vdd}
.ic v(xcol5.blb)={vdd}
+ v(xcol5.xcell0.q)=0 v(xcol5.xcell0.qb)={vdd} v(xcol5.xcell1.q)=0 v(xcol5.xcell1.qb)={vdd} v(xcol5.xcell2.q)=0 v(xcol5.xcell2.qb)={vdd} v(xcol5.xcell3.q)=0 v(xcol5.xcell3.qb)={vdd}
+ v(xcol5.xcell4.q)=0 v(xcol5.xcell4.qb)={vdd} v(xcol5.xcell5.q)=0 v(xcol5.xcell5.qb)={vdd} v(xcol5.xcell6.q)=0 v(xcol5.xcell6.qb)={vdd} v(xcol5.xcell7.q)=0 v(xcol5.xcell7.qb)={vdd}
+ v(xcol5.xcell8.q)=0 v(xcol5.xcell8.qb)={vdd} v(xcol5.xcell9.q)=0 v(xcol5.xcell9.qb)={vdd} v(xcol5.xcell10.q)=0 v(xcol5.xcell10.qb)={vdd} v(xcol5.xcell11.q)=0 v(xcol5.xcell11.qb)={vdd}
+ v(xcol5.xcell12.q)=0 v(xcol5.xcell12.qb)={vdd} v(xcol5.xcell13.q)=0 v(xcol5.xcell13.qb)={vdd} v(xcol5.xcell14.q)=0 v(xcol5.xcell14.qb)={vdd} v(xcol5.xcell15.q)=0 v(xcol5.xcell15.qb)={vdd}
.ic v(xcol6.blb)={vdd}
+ v(xcol6.xcell0.q)=0 v(xcol6.xcell0.qb)={vdd} v(xcol6.xcell1.q)={vdd} v(xcol6.xcell1.qb)=0 v(xcol6.xcell2.q)=0 v(xcol6.xcell2.qb)={vdd} v(xcol6.xcell3.q)=0 v(xcol6.xcell3.qb)={vdd}
+ v(xcol6.xcell4.q)=0 v(xcol6.xcell4.qb)={vdd} v(xcol6.xcell5.q)=0 v(xcol6.xcell5.qb)={vdd} v(xcol6.xcell6.q)=0 v(xcol6.xcell6.qb)={vdd} v(xcol6.xcell7.q)=0 v(xcol6.xcell7.qb)={vdd}
+ v(xcol6.xcell8.q)=0 v(xcol6.xcell8.qb)={vdd} v(xcol6.xcell9.q)=0 v(xcol6.xcell9.qb)={vdd} v(xcol6.xcell10.q)=0 v(xcol6.xcell10.qb)={vdd} v(xcol6.xcell11.q)=0 v(xcol6.xcell11.qb)={vdd}
+ v(xcol6.xcell12.q)=0 v(xcol6.xcell12.qb)={vdd} v(xcol6.xcell13.q)=0 v(xcol6.xcell13.qb)={vdd} v(xcol6.xcell14.q)=0 v(xcol6.xcell14.qb)={vdd} v(xcol6.xcell15.q)=0 v(xcol6.xcell15.qb)={vdd}
.ic v(xcol7.blb)={vdd}
+ v(xcol7.xcell0.q)=0 v(xcol7.xcell0.qb)={vdd} v(xcol7.xcell1.q)=0 v(xcol7.xcell1.qb)={vdd} v(xcol7.xcell2.q)=0 v(xcol7.xcell2.qb)={vdd} v(xcol7.xcell3.q)=0 v(xcol7.xcell3.qb)={vdd}
+ v(xcol7.xcell4.q)=0 v(xcol7.xcell4.qb)={vdd} v(xcol7.xcell5.q)=0 v(xcol7.xcell5.qb)={vdd} v(xcol7.xcell6.q)=0 v(xcol7.xcell6.qb)={vdd} v(xcol7.xcell7.q)=0 v(xcol7.xcell7.qb)={vdd}
+ v(xcol7.xcell8.q)=0 v(xcol7.xcell8.qb)={vdd} v(xcol7.xcell9.q)=0 v(xcol7.xcell9.qb)={vdd} v(xcol7.xcell10.q)=0 v(xcol7.xcell10.qb)={vdd} v(xcol7.xcell11.q)=0 v(xcol7.xcell11.qb)={vdd}
+ v(xcol7.xcell12.q)=0 v(xcol7.xcell12.qb)={vdd} v(xcol7.xcell13.q)=0 v(xcol7.xcell13.qb)={vdd} v(xcol7.xcell14.q)=0 v(xcol7.xcell14.qb)={vdd} v(xcol7.xcell15.q)=0 v(xcol7.xcell15.qb)={vdd}
.ic v(xcol8.blb)={vdd}
+ v(xcol8.xcell0.q)=0 v(xcol8.xcell0.qb)={vdd} v(xcol8.xcell1.q)={vdd} v(xcol8.xcell1.qb)=0 v(xcol8.xcell2.q)=0 v(xcol8.xcell2.qb)={vdd} v(xcol8.xcell3.q)=0 v(xcol8.xcell3.qb)={vdd}
+ v(xcol8.xcell4.q)=0 v(xcol8.xcell4.qb)={vdd} v(xcol8.xcell5.q)=0 v(xcol8.xcell5.qb)={vdd} v(xcol8.xcell6.q)=0 v(xcol8.xcell6.qb)={vdd} v(xcol8.xcell7.q)=0 v(xcol8.xcell7.qb)={vdd}
+ v(xcol8.xcell8.q)=0 v(xcol8.xcell8.qb)={vdd} v(xcol8.xcell9.q)=0 v(xcol8.xcell9.qb)={vdd} v(xcol8.xcell10.q)=0 v(xcol8.xcell10.qb)={vdd} v(xcol8.xcell11.q)=0 v(xcol8.xcell11.qb)={vdd}
+ v(xcol8.xcell12.q)=0 v(xcol8.xcell12.qb)={vdd} v(xcol8.xcell13.q)=0 v(xcol8.xcell13.qb)={vdd} v(xcol8.xcell14.q)=0 v(xcol8.xcell14.qb)={vdd} v(xcol8.xcell15.q)=0 v(xcol8.xcell15.qb)={vdd}
.ic v(xcol9.blb)={vdd}
+ v(xcol9.xcell0.q)=0 v(xcol9.xcell0.qb)={vdd} v(xcol9.xcell1.q)=0 v(xcol9.xcell1.qb)={vdd} v(xcol9.xcell2.q)=0 v(xcol9.xcell2.qb)={vdd} v(xcol9.xcell3.q)=0 v(xcol9.xcell3.qb)={vdd}
+ v(xcol9.xcell4.q)=0 v(xcol9.xcell4.qb)={vdd} v(xcol9.xcell5.q)=0 v(xcol9.xcell5.qb)={vdd} v(xcol9.xcell6.q)=0 v(xcol9.xcell6.qb)={vdd} v(xcol9.xcell7.q)=0 v(xcol9.xcell7.qb)={vdd}
+ v(xcol9.xcell8.q)=0 v(xcol9.xcell8.qb)={vdd} v(xcol9.xcell9.q)=0 v(xcol9.xcell9.qb)={vdd} v(xcol9.xcell10.q)=0 v(xcol9.xcell10.qb)={vdd} v(xcol9.xcell11.q)=0 v(xcol9.xcell11.qb)={vdd}
+ v(xcol9.xcell12.q)=0 v(xcol9.xcell12.qb)={vdd} v(xcol9.xcell13.q)=0 v(xcol9.xcell13.qb)={vdd} v(xcol9.xcell14.q)=0 v(xcol9.xcell14.qb)={vdd} v(xcol9.xcell15.q)=0 v(xcol9.xcell15.qb)={vdd}
.ic v(xcol10.blb)={vdd}
+ v(xcol10.xcell0.q)=0 v(xcol10.xcell0.qb)={vdd} v(xcol10.xcell1.q)={vdd} v(xcol10.xcell1.qb)=0 v(xcol10.xcell2.q)=0 v(xcol10.xcell2.qb)={vdd} v(xcol10.xcell3.q)=0 v(xcol10.xcell3.qb)={vdd}
+ v(xcol10.xcell4.q)=0 v(xcol10.xcell4.qb)={vdd} v(xcol10.xcell5.q)=0 v(xcol10.xcell5.qb)={vdd} v(xcol10.xcell6.q)=0 v(xcol10.xcell6.qb)={vdd} v(xcol10.xcell7.q)=0 v(xcol10.xcell7.qb)={vdd}
+ v(xcol10.xcell8.q)=0 v(xcol10.xcell8.qb)={vdd} v(xcol10.xcell9.q)=0 v(xcol10.xcell9.qb)={vdd} v(xcol10.xcell10.q)=0 v(xcol10.xcell10.qb)={vdd} v(xcol10.xcell11.q)=0 v(xcol10.xcell11.qb)={vdd}
+ v(xcol10.xcell12.q)=0 v(xcol10.xcell12.qb)={vdd} v(xcol10.xcell13.q)=0 v(xcol10.xcell13.qb)={vdd} v(xcol10.xcell14.q)=0 v(xcol10.xcell14.qb)={vdd} v(xcol10.xcell15.q)=0 v(xcol10.xcell15.qb)={vdd}
.ic v(xcol11.blb)={vdd}
+ v(xcol11.xcell0.q)=0 v(xcol11.xcell0.qb)={vdd} v(xcol11.xcell1.q)=0 v(xcol11.xcell1.qb)={vdd} v(xcol11.xcell2.q)=0 v(xcol11.xcell2.qb)={vdd} v(xcol11.xcell3.q)=0 v(xcol11.xcell3.qb)={vdd}
+ v(xcol11.xcell4.q)=0 v(xcol11.xcell4.qb)={vdd} v(xcol11.xcell5.q)=0 v(xcol11.xcell5.qb)={vdd} v(xcol11.xcell6.q)=0 v(xcol11.xcell6.qb)={vdd} v(xcol11.xcell7.q)=0 v(xcol11.xcell7.qb)={vdd}
+ v(xcol11.xcell8.q)=0 v(xcol11.xcell8.qb)={vdd} v(xcol11.xcell9.q)=0 v(xcol11.xcell9.qb)={vdd} v(xcol11.xcell10.q)=0 v(xcol11.xcell10.qb)={vdd} v(xcol11.xcell11.q)=0 v(xcol11.xcell11.qb)={vdd}
+ v(xcol11.xcell12.q)=0 v(xcol11.xcell12.qb)={vdd} v(xcol11.xcell13.q)=0 v(xcol11.xcell13.qb)={vdd} v(xcol11.xcell14.q)=0 v(xcol11.xcell14.qb)={vdd} v(xcol11.xcell15.q)=0 v(xcol11.xcell15.qb)={vdd}
.ic v(xcol12.blb)={vdd}
+ v(xcol12.xcell0.q)=0 v(xcol12.xcell0.qb)={vdd} v(xcol12.xcell1.q)={vdd} v(xcol12.xcell1.qb)=0 v(xcol12.xcell2.q)=0 v(xcol12.xcell2.qb)={vdd} v(xcol12.xcell3.q)=0 v(xcol12.xcell3.qb)={vdd}
+ v(xcol12.xcell4.q)=0 v(xcol12.xcell4.qb)={vdd} v(xcol12.xcell5.q)=0 v(xcol12.xcell5.qb)={vdd} v(xcol12.xcell6.q)=0 v(xcol12.xcell6.qb)={vdd} v(xcol12.xcell7.q)=0 v(xcol12.xcell7.qb)={vdd}
+ v(xcol12.xcell8.q)=0 v(xcol12.xcell8.qb)={vdd} v(xcol12.xcell9.q)=0 v(xcol12.xcell9.qb)={vdd} v(xcol12.xcell10.q)=0 v(xcol12.xcell10.qb)={vdd} v(xcol12.xcell11.q)=0 v(xcol12.xcell11.qb)={vdd}
+ v(xcol12.xcell12.q)=0 v(xcol12.xcell12.qb)={vdd} v(xcol12.xcell13.q)=0 v(xcol12.xcell13.qb)={vdd} v(xcol12.xcell14.q)=0 v(xcol12.xcell14.qb)={vdd} v(xcol12.xcell15.q)=0 v(xcol12.xcell15.qb)={vdd}
.ic v(xcol13.blb)={vdd}
+ v(xcol13.xcell0.q)=0 v(xcol13.xcell0.qb)={vdd} v(xcol13.xcell1.q)=0 v(xcol13.xcell1.qb)={vdd} v(xcol13.xcell2.q)=0 v(xcol13.xcell2.qb)={vdd} v(xcol13.xcell3.q)=0 v(xcol13.xcell3.qb)={vdd}
+ v(xcol13.xcell4.q)=0 v(xcol13.xcell4.qb)={vdd} v(xcol13.xcell5.q)=0 v(xcol13.xcell5.qb)={vdd} v(xcol13.xcell6.q)=0 v(xcol13.xcell6.qb)={vdd} v(xcol13.xcell7.q)=0 v(xcol13.xcell7.qb)={vdd}
+ v(xcol13.xcell8.q)=0 v(xcol13.xcell8.qb)={vdd} v(xcol13.xcell9.q)=0 v(xcol13.xcell9.qb)={vdd} v(xcol13.xcell10.q)=0 v(xcol13.xcell10.qb)={vdd} v(xcol13.xcell11.q)=0 v(xcol13.xcell11.qb)={vdd}
+ v(xcol13.xcell12.q)=0 v(xcol13.xcell12.qb)={vdd} v(xcol13.xcell13.q)=0 v(xcol13.xcell13.qb)={vdd} v(xcol13.xcell14.q)=0 v(xcol13.xcell14.qb)={vdd} v(xcol13.xcell15.q)=0 v(xcol13.xcell15.qb)={vdd}
.ic v(xcol14.blb)={vdd}
+ v(xcol14.xcell0.q)=0 v(xcol14.xcell0.qb)={vdd} v(xcol14.xcell1.q)={vdd} v(xcol14.xcell1.qb)=0 v(xcol14.xcell2.q)=0 v(xcol14.xcell2.qb)={vdd} v(xcol14.xcell3.q)=0 v(xcol14.xcell3.qb)={vdd}
+ v(xcol14.xcell4.q)=0 v(xcol14.xcell4.qb)={vdd} v(xcol14.xcell5.q)=0 v(xcol14.xcell5.qb)={vdd} v(xcol14.xcell6.q)=0 v(xcol14.xcell6.qb)={vdd} v(xcol14.xcell7.q)=0 v(xcol14.xcell7.qb)={vdd}
+ v(xcol14.xcell8.q)=0 v(xcol14.xcell8.qb)={vdd} v(xcol14.xcell9.q)=0 v(xcol14.xcell9.qb)={vdd} v(xcol14.xcell10.q)=0 v(xcol14.xcell10.qb)={vdd} v(xcol14.xcell11.q)=0 v(xcol14.xcell11.qb)={vdd}
+ v(xcol14.xcell12.q)=0 v(xcol14.xcell12.qb)={vdd} v(xcol14.xcell13.q)=0 v(xcol14.xcell13.qb)={vdd} v(xcol14.xcell14.q)=0 v(xcol14.xcell14.qb)={vdd} v(xcol14.xcell15.q)=0 v(xcol14.xcell15.qb)={vdd}
.ic v(xcol15.blb)={vdd}
+ v(xcol15.xcell0.q)=0 v(xcol15.xcell0.qb)={vdd} v(xcol15.xcell1.q)=0 v(xcol15.xcell1.qb)={vdd} v(xcol15.xcell2.q)=0 v(xcol15.xcell2.qb)={vdd} v(xcol15.xcell3.q)=0 v(xcol15.xcell3.qb)={vdd}
+ v(xcol15.xcell4.q)=0 v(xcol15.xcell4.qb)={vdd} v(xcol15.xcell5.q)=0 v(xcol15.xcell5.qb)={vdd} v(xcol15.xcell6.q)=0 v(xcol15.xcell6.qb)={vdd} v(xcol15.xcell7.q)=0 v(xcol15.xcell7.qb)={vdd}
+ v(xcol15.xcell8.q)=0 v(xcol15.xcell8.qb)={vdd} v(xcol15.xcell9.q)=0 v(xcol15.xcell9.qb)={vdd} v(xcol15.xcell10.q)=0 v(xcol15.xcell10.qb)={vdd} v(xcol15.xcell11.q)=0 v(xcol15.xcell11.qb)={vdd}
+ v(xcol15.xcell12.q)=0 v(xcol15.xcell12.qb)={vdd} v(xcol15.xcell13.q)=0 v(xcol15.xcell13.qb)={vdd} v(xcol15.xcell14.q)=0 v(xcol15.xcell14.qb)={vdd} v(xcol15.xcell15.q)=0 v(xcol15.xcell15.qb)={vdd}

* the ladder taps that VPC and the reference sample are held to, per mode
bvpc_tap vpc_tap 0 v = v(xpregen.xloop.xladder.tap15) + {margin} * (v(xpregen.xloop.xladder.tap12) - v(xpregen.xloop.xladder.tap15))
bref_tap ref_tap 0 v = v(xpregen.xloop.xladder.tap13) + {margin} * (v(xpregen.xloop.xladder.tap10) - v(xpregen.xloop.xladder.tap13))

.save v(PRE_N) v(BL0) v(BL8) v(BL15) v(VPC) v(xpregen.xloop.vtap) v(vpc_tap) v(ref_tap)
+ v(xsense0.ref_sample) v(xsense8.ref_sample) v(xsense15.ref_sample) v(DOUT0) v(DOUT1) v(SAE)
* KLU gives the figures of Sparse here in about two thirds of the time. A 100 ps largest step
* gives the 50 ps step's figures within 0.03 mV in about 60% of the time.
.options klu
.tran 100p 246n

.control
run
let vtap = v(xpregen.xloop.vtap)
set wr_singlescale
set wr_vecnames
wrdata settle.txt v(PRE_N) v(BL0) v(BL8) v(BL15) v(VPC) vtap v(vpc_tap) v(ref_tap) v(xsense0.ref_sample) v(xsense8.ref_sample) v(xsense15.ref_sample) v(DOUT0) v(DOUT1) v(SAE)
.endc
.end
