* ota: precharge generator loop gain in both modes, precharge switches open and closed

.include spice/bosun_pregen.spice

vsupply vdd_src 0 {vdd}
rsupply vdd_src VDD 1

* mode and precharge controls
vhigh high_src 0 {vdd}
vlow low_src 0 0
rmode_fast low_src MODE_FAST 1k
rmode_margin high_src MODE_MARGIN 1k
rpre_off high_src PRE_OFF 1k
rpre_on low_src PRE_ON 1k

* Each loop is broken between VPC and SENSE: the inductor closes it at DC and the
* capacitor injects the test signal from 100 Hz up.
xfo MODE_FAST VPC_FO SENSE_FO VREF_FO VDD 0 bosun_pregen_loop
lbreak_fo VPC_FO SENSE_FO 100k
cinject_fo SENSE_FO AC_FO 1
vac_fo AC_FO 0 dc 0 ac 1
xfc MODE_FAST VPC_FC SENSE_FC VREF_FC VDD 0 bosun_pregen_loop
lbreak_fc VPC_FC SENSE_FC 100k
cinject_fc SENSE_FC AC_FC 1
vac_fc AC_FC 0 dc 0 ac 1
xmo MODE_MARGIN VPC_MO SENSE_MO VREF_MO VDD 0 bosun_pregen_loop
lbreak_mo VPC_MO SENSE_MO 100k
cinject_mo SENSE_MO AC_MO 1
vac_mo AC_MO 0 dc 0 ac 1
xmc MODE_MARGIN VPC_MC SENSE_MC VREF_MC VDD 0 bosun_pregen_loop
lbreak_mc VPC_MC SENSE_MC 100k
cinject_mc SENSE_MC AC_MC 1
vac_mc AC_MC 0 dc 0 ac 1

* 16 columns per generator; 25 fF stands for a column's BL beside its precharge switch, with
* its sense amplifier: the bl_cap bench gives 30.6 fF at tt on the extracted column, of which
* the switch drawn here holds about 9 fF, and the amplifier adds about 3 fF
.subckt column_load PRE_N VPC VDD
* the bit line's dummy is off while precharge is on
xswitch PRE_N VDD VPC BL VDD bosun_precharge_switch
cbl BL 0 25f
.ends column_load
xlfo0 PRE_OFF VPC_FO VDD column_load
xlfo1 PRE_OFF VPC_FO VDD column_load
xlfo2 PRE_OFF VPC_FO VDD column_load
xlfo3 PRE_OFF VPC_FO VDD column_load
xlfo4 PRE_OFF VPC_FO VDD column_load
xlfo5 PRE_OFF VPC_FO VDD column_load
xlfo6 PRE_OFF VPC_FO VDD column_load
xlfo7 PRE_OFF VPC_FO VDD column_load
xlfo8 PRE_OFF VPC_FO VDD column_load
xlfo9 PRE_OFF VPC_FO VDD column_load
xlfo10 PRE_OFF VPC_FO VDD column_load
xlfo11 PRE_OFF VPC_FO VDD column_load
xlfo12 PRE_OFF VPC_FO VDD column_load
xlfo13 PRE_OFF VPC_FO VDD column_load
xlfo14 PRE_OFF VPC_FO VDD column_load
xlfo15 PRE_OFF VPC_FO VDD column_load
xlfc0 PRE_ON VPC_FC VDD column_load
xlfc1 PRE_ON VPC_FC VDD column_load
xlfc2 PRE_ON VPC_FC VDD column_load
xlfc3 PRE_ON VPC_FC VDD column_load
xlfc4 PRE_ON VPC_FC VDD column_load
xlfc5 PRE_ON VPC_FC VDD column_load
xlfc6 PRE_ON VPC_FC VDD column_load
xlfc7 PRE_ON VPC_FC VDD column_load
xlfc8 PRE_ON VPC_FC VDD column_load
xlfc9 PRE_ON VPC_FC VDD column_load
xlfc10 PRE_ON VPC_FC VDD column_load
xlfc11 PRE_ON VPC_FC VDD column_load
xlfc12 PRE_ON VPC_FC VDD column_load
xlfc13 PRE_ON VPC_FC VDD column_load
xlfc14 PRE_ON VPC_FC VDD column_load
xlfc15 PRE_ON VPC_FC VDD column_load
xlmo0 PRE_OFF VPC_MO VDD column_load
xlmo1 PRE_OFF VPC_MO VDD column_load
xlmo2 PRE_OFF VPC_MO VDD column_load
xlmo3 PRE_OFF VPC_MO VDD column_load
xlmo4 PRE_OFF VPC_MO VDD column_load
xlmo5 PRE_OFF VPC_MO VDD column_load
xlmo6 PRE_OFF VPC_MO VDD column_load
xlmo7 PRE_OFF VPC_MO VDD column_load
xlmo8 PRE_OFF VPC_MO VDD column_load
xlmo9 PRE_OFF VPC_MO VDD column_load
xlmo10 PRE_OFF VPC_MO VDD column_load
xlmo11 PRE_OFF VPC_MO VDD column_load
xlmo12 PRE_OFF VPC_MO VDD column_load
xlmo13 PRE_OFF VPC_MO VDD column_load
xlmo14 PRE_OFF VPC_MO VDD column_load
xlmo15 PRE_OFF VPC_MO VDD column_load
xlmc0 PRE_ON VPC_MC VDD column_load
xlmc1 PRE_ON VPC_MC VDD column_load
xlmc2 PRE_ON VPC_MC VDD column_load
xlmc3 PRE_ON VPC_MC VDD column_load
xlmc4 PRE_ON VPC_MC VDD column_load
xlmc5 PRE_ON VPC_MC VDD column_load
xlmc6 PRE_ON VPC_MC VDD column_load
xlmc7 PRE_ON VPC_MC VDD column_load
xlmc8 PRE_ON VPC_MC VDD column_load
xlmc9 PRE_ON VPC_MC VDD column_load
xlmc10 PRE_ON VPC_MC VDD column_load
xlmc11 PRE_ON VPC_MC VDD column_load
xlmc12 PRE_ON VPC_MC VDD column_load
xlmc13 PRE_ON VPC_MC VDD column_load
xlmc14 PRE_ON VPC_MC VDD column_load
xlmc15 PRE_ON VPC_MC VDD column_load

.control
op
* one generator's current, the four draw the same
let ota_current_ua = 1e6*(@n.xfo.xota.xm8.nsg13_lv_nmos[ids] + @n.xfo.xota.xm7.nsg13_lv_nmos[ids])
let pregen_power_uw = -1e6*v(vdd_src)*i(vsupply)/4
print ota_current_ua pregen_power_uw
ac dec 40 100 10G
let loop_fast_open = -v(VPC_FO)/v(SENSE_FO)
let loop_fast_closed = -v(VPC_FC)/v(SENSE_FC)
let loop_margin_open = -v(VPC_MO)/v(SENSE_MO)
let loop_margin_closed = -v(VPC_MC)/v(SENSE_MC)
set wr_singlescale
set wr_vecnames
wrdata loop.txt loop_fast_open loop_fast_closed loop_margin_open loop_margin_closed
.endc
.end
