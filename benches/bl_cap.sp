bosun-sram bl_cap: BL capacitance of one column with every device on it off

.param margin=0
.param tap={margin > 0.5 ? 0.6 : 0.75}

.include spice/bosun_column.spice

* supplies
vdd vdd 0 {vdd}
vss vss 0 0
vprecharge vpc 0 {tap*vdd}

* word lines and write enable low; precharge switch and its dummy off
vlow low 0 0
vhigh high 0 {vdd}
xcol low low low low low low low low low low low low low low low low
+ low low low low low low low low low low low low low low low low
+ high high low low vpc bl vdd vss bosun_column

* BL held at its precharge level through 1 kOhm, with a small-signal drive
rdrive drive bl 1k
vdrive drive 0 dc {tap*vdd} ac 1

.control
ac lin 1 10meg 10meg
* C from the impedance seen at the source, less the series resistor
let z = v(drive) / (-i(vdrive))
let reactance = imag(z)
let bl_ff = -1e15 / (2 * pi * 10e6 * reactance)
print bl_ff
.endc

.end
