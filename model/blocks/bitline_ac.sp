bosun-sram model block: bit-line capacitance of the drawn column with its sense amplifier

.include @HEADER@
.include @NETLIST@
.include @STDCELL@
@PARAMS@

vdd vdd 0 {vdd}
vss vss 0 0
vpc vpc 0 {tap * vdd}
vref vref 0 {(tap - 0.1) * vdd}
vlow low 0 0
vhigh high 0 {vdd}

* word lines and write driver off, precharge off, sense enable low
xcol low low low low low low low low low low low low low low low low
+ low low low low low low low low low low low low low low low low
+ high hold low low vpc bl vdd vss bosun_column
xsa bl vref high low dout hold vdd vss bosun_sense_amp
cdout dout 0 10f

* BL held at its precharge level through 1 kOhm, with a small-signal drive
rdrive drive bl 1k
vdrive drive 0 dc {tap * vdd} ac 1

.control
ac lin 1 10meg 10meg
let z = v(drive) / (-i(vdrive))
let c_bl_ff = -1e15 / (2 * pi * 10e6 * imag(z))
print c_bl_ff
.endc

.end
