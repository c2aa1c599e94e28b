* bosun-sram core: 16 columns, word-line drivers, sense amplifiers, SAE driver and precharge generator
*
* Wire loads are estimates for a column pitch of about 2.6 um and a row pitch of about 1.8 um,
* at 0.2 fF/um for the lower metals, until the core is drawn.

.subckt bosun_core
+ ROW_SEL0 ROW_SEL1 ROW_SEL2 ROW_SEL3 ROW_SEL4 ROW_SEL5 ROW_SEL6 ROW_SEL7
+ ROW_SEL8 ROW_SEL9 ROW_SEL10 ROW_SEL11 ROW_SEL12 ROW_SEL13 ROW_SEL14 ROW_SEL15
+ RWL_EN WWL_EN_L WWL_EN_H WEN_L WEN_H
+ WD0 WD1 WD2 WD3 WD4 WD5 WD6 WD7
+ PRE_N CLK SAE_FAST SAE_MARGIN MODE
+ DOUT0 DOUT1 DOUT2 DOUT3 DOUT4 DOUT5 DOUT6 DOUT7
+ DOUT8 DOUT9 DOUT10 DOUT11 DOUT12 DOUT13 DOUT14 DOUT15
+ VDD VSS

* word-line drivers, one per row
Xwl0  ROW_SEL0  RWL_EN WWL_EN_L WWL_EN_H RWL0  WWL_L0  WWL_H0  VDD VSS bosun_wl_driver
Xwl1  ROW_SEL1  RWL_EN WWL_EN_L WWL_EN_H RWL1  WWL_L1  WWL_H1  VDD VSS bosun_wl_driver
Xwl2  ROW_SEL2  RWL_EN WWL_EN_L WWL_EN_H RWL2  WWL_L2  WWL_H2  VDD VSS bosun_wl_driver
Xwl3  ROW_SEL3  RWL_EN WWL_EN_L WWL_EN_H RWL3  WWL_L3  WWL_H3  VDD VSS bosun_wl_driver
Xwl4  ROW_SEL4  RWL_EN WWL_EN_L WWL_EN_H RWL4  WWL_L4  WWL_H4  VDD VSS bosun_wl_driver
Xwl5  ROW_SEL5  RWL_EN WWL_EN_L WWL_EN_H RWL5  WWL_L5  WWL_H5  VDD VSS bosun_wl_driver
Xwl6  ROW_SEL6  RWL_EN WWL_EN_L WWL_EN_H RWL6  WWL_L6  WWL_H6  VDD VSS bosun_wl_driver
Xwl7  ROW_SEL7  RWL_EN WWL_EN_L WWL_EN_H RWL7  WWL_L7  WWL_H7  VDD VSS bosun_wl_driver
Xwl8  ROW_SEL8  RWL_EN WWL_EN_L WWL_EN_H RWL8  WWL_L8  WWL_H8  VDD VSS bosun_wl_driver
Xwl9  ROW_SEL9  RWL_EN WWL_EN_L WWL_EN_H RWL9  WWL_L9  WWL_H9  VDD VSS bosun_wl_driver
Xwl10 ROW_SEL10 RWL_EN WWL_EN_L WWL_EN_H RWL10 WWL_L10 WWL_H10 VDD VSS bosun_wl_driver
Xwl11 ROW_SEL11 RWL_EN WWL_EN_L WWL_EN_H RWL11 WWL_L11 WWL_H11 VDD VSS bosun_wl_driver
Xwl12 ROW_SEL12 RWL_EN WWL_EN_L WWL_EN_H RWL12 WWL_L12 WWL_H12 VDD VSS bosun_wl_driver
Xwl13 ROW_SEL13 RWL_EN WWL_EN_L WWL_EN_H RWL13 WWL_L13 WWL_H13 VDD VSS bosun_wl_driver
Xwl14 ROW_SEL14 RWL_EN WWL_EN_L WWL_EN_H RWL14 WWL_L14 WWL_H14 VDD VSS bosun_wl_driver
Xwl15 ROW_SEL15 RWL_EN WWL_EN_L WWL_EN_H RWL15 WWL_L15 WWL_H15 VDD VSS bosun_wl_driver

* word-line wires: RWL spans 16 columns (about 42 um), WWL_L and WWL_H 8 each
Crwl0  RWL0  VSS 8.5f
Crwl1  RWL1  VSS 8.5f
Crwl2  RWL2  VSS 8.5f
Crwl3  RWL3  VSS 8.5f
Crwl4  RWL4  VSS 8.5f
Crwl5  RWL5  VSS 8.5f
Crwl6  RWL6  VSS 8.5f
Crwl7  RWL7  VSS 8.5f
Crwl8  RWL8  VSS 8.5f
Crwl9  RWL9  VSS 8.5f
Crwl10 RWL10 VSS 8.5f
Crwl11 RWL11 VSS 8.5f
Crwl12 RWL12 VSS 8.5f
Crwl13 RWL13 VSS 8.5f
Crwl14 RWL14 VSS 8.5f
Crwl15 RWL15 VSS 8.5f
Cwwl_l0  WWL_L0  VSS 4.5f
Cwwl_l1  WWL_L1  VSS 4.5f
Cwwl_l2  WWL_L2  VSS 4.5f
Cwwl_l3  WWL_L3  VSS 4.5f
Cwwl_l4  WWL_L4  VSS 4.5f
Cwwl_l5  WWL_L5  VSS 4.5f
Cwwl_l6  WWL_L6  VSS 4.5f
Cwwl_l7  WWL_L7  VSS 4.5f
Cwwl_l8  WWL_L8  VSS 4.5f
Cwwl_l9  WWL_L9  VSS 4.5f
Cwwl_l10 WWL_L10 VSS 4.5f
Cwwl_l11 WWL_L11 VSS 4.5f
Cwwl_l12 WWL_L12 VSS 4.5f
Cwwl_l13 WWL_L13 VSS 4.5f
Cwwl_l14 WWL_L14 VSS 4.5f
Cwwl_l15 WWL_L15 VSS 4.5f
Cwwl_h0  WWL_H0  VSS 4.5f
Cwwl_h1  WWL_H1  VSS 4.5f
Cwwl_h2  WWL_H2  VSS 4.5f
Cwwl_h3  WWL_H3  VSS 4.5f
Cwwl_h4  WWL_H4  VSS 4.5f
Cwwl_h5  WWL_H5  VSS 4.5f
Cwwl_h6  WWL_H6  VSS 4.5f
Cwwl_h7  WWL_H7  VSS 4.5f
Cwwl_h8  WWL_H8  VSS 4.5f
Cwwl_h9  WWL_H9  VSS 4.5f
Cwwl_h10 WWL_H10 VSS 4.5f
Cwwl_h11 WWL_H11 VSS 4.5f
Cwwl_h12 WWL_H12 VSS 4.5f
Cwwl_h13 WWL_H13 VSS 4.5f
Cwwl_h14 WWL_H14 VSS 4.5f
Cwwl_h15 WWL_H15 VSS 4.5f

* enable wires run the height of the array (about 30 um)
Crwl_en   RWL_EN   VSS 6f
Cwwl_en_l WWL_EN_L VSS 6f
Cwwl_en_h WWL_EN_H VSS 6f

* low half-row: columns 0 to 7, write data bit c
Xcol0 RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15
+ WWL_L0 WWL_L1 WWL_L2 WWL_L3 WWL_L4 WWL_L5 WWL_L6 WWL_L7 WWL_L8 WWL_L9 WWL_L10 WWL_L11 WWL_L12 WWL_L13 WWL_L14 WWL_L15
+ PRE_N HOLD0 WEN_L WD0 VPC BL0 VDD VSS bosun_column
Xcol1 RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15
+ WWL_L0 WWL_L1 WWL_L2 WWL_L3 WWL_L4 WWL_L5 WWL_L6 WWL_L7 WWL_L8 WWL_L9 WWL_L10 WWL_L11 WWL_L12 WWL_L13 WWL_L14 WWL_L15
+ PRE_N HOLD1 WEN_L WD1 VPC BL1 VDD VSS bosun_column
Xcol2 RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15
+ WWL_L0 WWL_L1 WWL_L2 WWL_L3 WWL_L4 WWL_L5 WWL_L6 WWL_L7 WWL_L8 WWL_L9 WWL_L10 WWL_L11 WWL_L12 WWL_L13 WWL_L14 WWL_L15
+ PRE_N HOLD2 WEN_L WD2 VPC BL2 VDD VSS bosun_column
Xcol3 RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15
+ WWL_L0 WWL_L1 WWL_L2 WWL_L3 WWL_L4 WWL_L5 WWL_L6 WWL_L7 WWL_L8 WWL_L9 WWL_L10 WWL_L11 WWL_L12 WWL_L13 WWL_L14 WWL_L15
+ PRE_N HOLD3 WEN_L WD3 VPC BL3 VDD VSS bosun_column
Xcol4 RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15
+ WWL_L0 WWL_L1 WWL_L2 WWL_L3 WWL_L4 WWL_L5 WWL_L6 WWL_L7 WWL_L8 WWL_L9 WWL_L10 WWL_L11 WWL_L12 WWL_L13 WWL_L14 WWL_L15
+ PRE_N HOLD4 WEN_L WD4 VPC BL4 VDD VSS bosun_column
Xcol5 RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15
+ WWL_L0 WWL_L1 WWL_L2 WWL_L3 WWL_L4 WWL_L5 WWL_L6 WWL_L7 WWL_L8 WWL_L9 WWL_L10 WWL_L11 WWL_L12 WWL_L13 WWL_L14 WWL_L15
+ PRE_N HOLD5 WEN_L WD5 VPC BL5 VDD VSS bosun_column
Xcol6 RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15
+ WWL_L0 WWL_L1 WWL_L2 WWL_L3 WWL_L4 WWL_L5 WWL_L6 WWL_L7 WWL_L8 WWL_L9 WWL_L10 WWL_L11 WWL_L12 WWL_L13 WWL_L14 WWL_L15
+ PRE_N HOLD6 WEN_L WD6 VPC BL6 VDD VSS bosun_column
Xcol7 RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15
+ WWL_L0 WWL_L1 WWL_L2 WWL_L3 WWL_L4 WWL_L5 WWL_L6 WWL_L7 WWL_L8 WWL_L9 WWL_L10 WWL_L11 WWL_L12 WWL_L13 WWL_L14 WWL_L15
+ PRE_N HOLD7 WEN_L WD7 VPC BL7 VDD VSS bosun_column

* high half-row: columns 8 to 15, write data bit c - 8
Xcol8 RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15
+ WWL_H0 WWL_H1 WWL_H2 WWL_H3 WWL_H4 WWL_H5 WWL_H6 WWL_H7 WWL_H8 WWL_H9 WWL_H10 WWL_H11 WWL_H12 WWL_H13 WWL_H14 WWL_H15
+ PRE_N HOLD8 WEN_H WD0 VPC BL8 VDD VSS bosun_column
Xcol9 RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15
+ WWL_H0 WWL_H1 WWL_H2 WWL_H3 WWL_H4 WWL_H5 WWL_H6 WWL_H7 WWL_H8 WWL_H9 WWL_H10 WWL_H11 WWL_H12 WWL_H13 WWL_H14 WWL_H15
+ PRE_N HOLD9 WEN_H WD1 VPC BL9 VDD VSS bosun_column
Xcol10 RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15
+ WWL_H0 WWL_H1 WWL_H2 WWL_H3 WWL_H4 WWL_H5 WWL_H6 WWL_H7 WWL_H8 WWL_H9 WWL_H10 WWL_H11 WWL_H12 WWL_H13 WWL_H14 WWL_H15
+ PRE_N HOLD10 WEN_H WD2 VPC BL10 VDD VSS bosun_column
Xcol11 RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15
+ WWL_H0 WWL_H1 WWL_H2 WWL_H3 WWL_H4 WWL_H5 WWL_H6 WWL_H7 WWL_H8 WWL_H9 WWL_H10 WWL_H11 WWL_H12 WWL_H13 WWL_H14 WWL_H15
+ PRE_N HOLD11 WEN_H WD3 VPC BL11 VDD VSS bosun_column
Xcol12 RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15
+ WWL_H0 WWL_H1 WWL_H2 WWL_H3 WWL_H4 WWL_H5 WWL_H6 WWL_H7 WWL_H8 WWL_H9 WWL_H10 WWL_H11 WWL_H12 WWL_H13 WWL_H14 WWL_H15
+ PRE_N HOLD12 WEN_H WD4 VPC BL12 VDD VSS bosun_column
Xcol13 RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15
+ WWL_H0 WWL_H1 WWL_H2 WWL_H3 WWL_H4 WWL_H5 WWL_H6 WWL_H7 WWL_H8 WWL_H9 WWL_H10 WWL_H11 WWL_H12 WWL_H13 WWL_H14 WWL_H15
+ PRE_N HOLD13 WEN_H WD5 VPC BL13 VDD VSS bosun_column
Xcol14 RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15
+ WWL_H0 WWL_H1 WWL_H2 WWL_H3 WWL_H4 WWL_H5 WWL_H6 WWL_H7 WWL_H8 WWL_H9 WWL_H10 WWL_H11 WWL_H12 WWL_H13 WWL_H14 WWL_H15
+ PRE_N HOLD14 WEN_H WD6 VPC BL14 VDD VSS bosun_column
Xcol15 RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15
+ WWL_H0 WWL_H1 WWL_H2 WWL_H3 WWL_H4 WWL_H5 WWL_H6 WWL_H7 WWL_H8 WWL_H9 WWL_H10 WWL_H11 WWL_H12 WWL_H13 WWL_H14 WWL_H15
+ PRE_N HOLD15 WEN_H WD7 VPC BL15 VDD VSS bosun_column

* column control wires across 16 or 8 columns (about 42 or 21 um), plus the sense amplifiers' PRE_N span
Cpre_n PRE_N VSS 16f
Cwen_l WEN_L VSS 4.5f
Cwen_h WEN_H VSS 4.5f
Cwd0 WD0 VSS 9f
Cwd1 WD1 VSS 9f
Cwd2 WD2 VSS 9f
Cwd3 WD3 VSS 9f
Cwd4 WD4 VSS 9f
Cwd5 WD5 VSS 9f
Cwd6 WD6 VSS 9f
Cwd7 WD7 VSS 9f
Cvpc VPC VSS 10f
Cvref VREF VSS 10f

* sense amplifiers
Xsa0  BL0  VREF PRE_N SAE DOUT0 HOLD0  VDD VSS bosun_sense_amp
Xsa1  BL1  VREF PRE_N SAE DOUT1 HOLD1  VDD VSS bosun_sense_amp
Xsa2  BL2  VREF PRE_N SAE DOUT2 HOLD2  VDD VSS bosun_sense_amp
Xsa3  BL3  VREF PRE_N SAE DOUT3 HOLD3  VDD VSS bosun_sense_amp
Xsa4  BL4  VREF PRE_N SAE DOUT4 HOLD4  VDD VSS bosun_sense_amp
Xsa5  BL5  VREF PRE_N SAE DOUT5 HOLD5  VDD VSS bosun_sense_amp
Xsa6  BL6  VREF PRE_N SAE DOUT6 HOLD6  VDD VSS bosun_sense_amp
Xsa7  BL7  VREF PRE_N SAE DOUT7 HOLD7  VDD VSS bosun_sense_amp
Xsa8  BL8  VREF PRE_N SAE DOUT8 HOLD8  VDD VSS bosun_sense_amp
Xsa9  BL9  VREF PRE_N SAE DOUT9 HOLD9  VDD VSS bosun_sense_amp
Xsa10 BL10 VREF PRE_N SAE DOUT10 HOLD10 VDD VSS bosun_sense_amp
Xsa11 BL11 VREF PRE_N SAE DOUT11 HOLD11 VDD VSS bosun_sense_amp
Xsa12 BL12 VREF PRE_N SAE DOUT12 HOLD12 VDD VSS bosun_sense_amp
Xsa13 BL13 VREF PRE_N SAE DOUT13 HOLD13 VDD VSS bosun_sense_amp
Xsa14 BL14 VREF PRE_N SAE DOUT14 HOLD14 VDD VSS bosun_sense_amp
Xsa15 BL15 VREF PRE_N SAE DOUT15 HOLD15 VDD VSS bosun_sense_amp

* sense enable
Xsae CLK SAE_FAST SAE_MARGIN SAE VDD VSS bosun_sae_driver

* precharge generator
Xpregen MODE VPC VREF VDD VSS bosun_pregen

.ends bosun_core
