bosun-sram model block: read current of a cell holding 0 with the bit line held at its precharge level,
* and the charge that RWL of one column takes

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

* RWL of row 0 rises at 1 ns; every cell holds 0
vrwl rwl0 0 pwl(0 0 1n 0 1.05n {vdd})
xcol rwl0 low low low low low low low low low low low low low low low
+ low low low low low low low low low low low low low low low low
+ high hold low low vpc bl vdd vss bosun_column
xsa bl vref high low dout hold vdd vss bosun_sense_amp
cdout dout 0 10f
vbl bl 0 {tap * vdd}
.ic v(xcol.@CELL0_Q@) = 0 v(xcol.@CELL0_QB@) = {vdd}
.ic v(xcol.@CELL1_Q@) = 0 v(xcol.@CELL1_QB@) = {vdd}
.ic v(xcol.@CELL2_Q@) = 0 v(xcol.@CELL2_QB@) = {vdd}
.ic v(xcol.@CELL3_Q@) = 0 v(xcol.@CELL3_QB@) = {vdd}
.ic v(xcol.@CELL4_Q@) = 0 v(xcol.@CELL4_QB@) = {vdd}
.ic v(xcol.@CELL5_Q@) = 0 v(xcol.@CELL5_QB@) = {vdd}
.ic v(xcol.@CELL6_Q@) = 0 v(xcol.@CELL6_QB@) = {vdd}
.ic v(xcol.@CELL7_Q@) = 0 v(xcol.@CELL7_QB@) = {vdd}
.ic v(xcol.@CELL8_Q@) = 0 v(xcol.@CELL8_QB@) = {vdd}
.ic v(xcol.@CELL9_Q@) = 0 v(xcol.@CELL9_QB@) = {vdd}
.ic v(xcol.@CELL10_Q@) = 0 v(xcol.@CELL10_QB@) = {vdd}
.ic v(xcol.@CELL11_Q@) = 0 v(xcol.@CELL11_QB@) = {vdd}
.ic v(xcol.@CELL12_Q@) = 0 v(xcol.@CELL12_QB@) = {vdd}
.ic v(xcol.@CELL13_Q@) = 0 v(xcol.@CELL13_QB@) = {vdd}
.ic v(xcol.@CELL14_Q@) = 0 v(xcol.@CELL14_QB@) = {vdd}
.ic v(xcol.@CELL15_Q@) = 0 v(xcol.@CELL15_QB@) = {vdd}

.csparam supply = {vdd}
.options klu method = gear maxord = 2

.control
save i(vbl) i(vrwl)
tran 5p 2n
* the source supplies what the cell sinks, less the column's leakage before RWL rises
meas tran idle avg i(vbl) from = 0.6n to = 0.95n
meas tran reading avg i(vbl) from = 1.3n to = 1.8n
let i_read_ua = (idle - reading) * 1e6
print i_read_ua

* one column's load on its RWL: the charge for a full swing over the swing
meas tran rwl_charge integ i(vrwl) from = 0.9n to = 1.5n
let c_rwl_ff = -rwl_charge / supply * 1e15
print c_rwl_ff
.endc

.end
