bosun-sram access: fast-mode read of 1 under 15 zeros and back

.param margin = 0
* CLK duty: fast-mode SAE comes latest and precharge ends closest to RWL at 55%, and the bit
* line gets least time before SAE at 45%
.param duty = 0.55
.include benches/macro_harness.spice
.include benches/clock_linear.spice
.include build/sequencer/bosun_sequencer.spice
.model stimulus d_source(input_file = "$ROOT/benches/access_stimulus.txt")

* row 0 at 1 and the rest at 0, precharge generator and reference at their levels
.include benches/access_array.spice
.ic v(xdut.xcore.vpc) = {vdd * (0.75 - 0.15 * margin)} v(xdut.xcore.vref) = {vdd * (0.65 - 0.15 * margin)}

* KLU gives the same figures as Sparse here and finishes at ss, -40 C, where Sparse stalls.
* Gear (second order), as in the march: with the trapezoidal rule the runs at ff and fs, 105 C
* stopped with "timestep too small", and where both finish the access times agree within 14 ps
* (doc/failures/access-timestep-too-small.md).
.options klu method = gear maxord = 2

.control
* XSPICE sources would otherwise force trtol to 1; their outputs are slow ramps, so the usual 7 holds
set xtrtol = 7
set wr_singlescale
set wr_vecnames
save v(vdd) v(clk) v(xdut.pre_n) v(xdut.xcore.rwl0) v(xdut.xcore.rwl1) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7) v(dout8) v(dout9) v(dout10) v(dout11) v(dout12) v(dout13) v(dout14) v(dout15) v(xdut.xcore.sae)
+ v(xdut.xcore.bl0) v(xdut.xcore.bl1) v(xdut.xcore.bl2) v(xdut.xcore.bl3) v(xdut.xcore.bl4) v(xdut.xcore.bl5) v(xdut.xcore.bl6) v(xdut.xcore.bl7) v(xdut.xcore.bl8) v(xdut.xcore.bl9) v(xdut.xcore.bl10) v(xdut.xcore.bl11) v(xdut.xcore.bl12) v(xdut.xcore.bl13) v(xdut.xcore.bl14) v(xdut.xcore.bl15)
+ v(xdut.xcore.xsa0.ref_sample) v(xdut.xcore.xsa1.ref_sample) v(xdut.xcore.xsa2.ref_sample) v(xdut.xcore.xsa3.ref_sample) v(xdut.xcore.xsa4.ref_sample) v(xdut.xcore.xsa5.ref_sample) v(xdut.xcore.xsa6.ref_sample) v(xdut.xcore.xsa7.ref_sample) v(xdut.xcore.xsa8.ref_sample) v(xdut.xcore.xsa9.ref_sample) v(xdut.xcore.xsa10.ref_sample) v(xdut.xcore.xsa11.ref_sample) v(xdut.xcore.xsa12.ref_sample) v(xdut.xcore.xsa13.ref_sample) v(xdut.xcore.xsa14.ref_sample) v(xdut.xcore.xsa15.ref_sample)
tran 200p 43n

* CLK to SAE in the read of 1 (cycle opening at 22.5 ns), fast mode senses on the falling edge
meas tran supply avg v(vdd) from = 1n to = 42n
let half = supply / 2
meas tran clk_fall when v(clk) = $&half fall = 1 td = 22.6n
meas tran sae_rise when v(xdut.xcore.sae) = $&half rise = 1 td = 22.6n
let sae_delay_ns = (sae_rise - clk_fall) * 1e9
print sae_delay_ns

* word line against SAE and against the end of precharge, in each of the three reads
* The core has no wire resistance, so RWL and SAE are one node each along the row.
meas tran pre_end1 when v(xdut.pre_n) = $&half rise = 1 td = 10n
meas tran rwl_rise1 when v(xdut.xcore.rwl1) = $&half rise = 1 td = 12.5n
meas tran sae_rise1 when v(xdut.xcore.sae) = $&half rise = 1 td = 12.6n
meas tran pre_end2 when v(xdut.pre_n) = $&half rise = 1 td = 20n
meas tran rwl_rise2 when v(xdut.xcore.rwl0) = $&half rise = 1 td = 22.5n
meas tran sae_rise2 when v(xdut.xcore.sae) = $&half rise = 1 td = 22.6n
meas tran pre_end3 when v(xdut.pre_n) = $&half rise = 1 td = 30n
meas tran rwl_rise3 when v(xdut.xcore.rwl1) = $&half rise = 1 td = 32.5n
meas tran sae_rise3 when v(xdut.xcore.sae) = $&half rise = 1 td = 32.6n
let sensing = vector(3)
let sensing[0] = sae_rise1 - rwl_rise1
let sensing[1] = sae_rise2 - rwl_rise2
let sensing[2] = sae_rise3 - rwl_rise3
let rwl_to_sae_ns = vecmin(sensing) * 1e9
let guard = vector(3)
let guard[0] = rwl_rise1 - pre_end1
let guard[1] = rwl_rise2 - pre_end2
let guard[2] = rwl_rise3 - pre_end3
let pre_to_rwl_ns = vecmin(guard) * 1e9
print rwl_to_sae_ns pre_to_rwl_ns

* bit lines and reference samples for the read margins
let sae = v(xdut.xcore.sae)
let bl0 = v(xdut.xcore.bl0)
let ref0 = v(xdut.xcore.xsa0.ref_sample)
let bl1 = v(xdut.xcore.bl1)
let ref1 = v(xdut.xcore.xsa1.ref_sample)
let bl2 = v(xdut.xcore.bl2)
let ref2 = v(xdut.xcore.xsa2.ref_sample)
let bl3 = v(xdut.xcore.bl3)
let ref3 = v(xdut.xcore.xsa3.ref_sample)
let bl4 = v(xdut.xcore.bl4)
let ref4 = v(xdut.xcore.xsa4.ref_sample)
let bl5 = v(xdut.xcore.bl5)
let ref5 = v(xdut.xcore.xsa5.ref_sample)
let bl6 = v(xdut.xcore.bl6)
let ref6 = v(xdut.xcore.xsa6.ref_sample)
let bl7 = v(xdut.xcore.bl7)
let ref7 = v(xdut.xcore.xsa7.ref_sample)
let bl8 = v(xdut.xcore.bl8)
let ref8 = v(xdut.xcore.xsa8.ref_sample)
let bl9 = v(xdut.xcore.bl9)
let ref9 = v(xdut.xcore.xsa9.ref_sample)
let bl10 = v(xdut.xcore.bl10)
let ref10 = v(xdut.xcore.xsa10.ref_sample)
let bl11 = v(xdut.xcore.bl11)
let ref11 = v(xdut.xcore.xsa11.ref_sample)
let bl12 = v(xdut.xcore.bl12)
let ref12 = v(xdut.xcore.xsa12.ref_sample)
let bl13 = v(xdut.xcore.bl13)
let ref13 = v(xdut.xcore.xsa13.ref_sample)
let bl14 = v(xdut.xcore.bl14)
let ref14 = v(xdut.xcore.xsa14.ref_sample)
let bl15 = v(xdut.xcore.bl15)
let ref15 = v(xdut.xcore.xsa15.ref_sample)
wrdata access.dat v(clk) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7) v(dout8) v(dout9) v(dout10) v(dout11) v(dout12) v(dout13) v(dout14) v(dout15) sae
+ bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15
+ ref0 ref1 ref2 ref3 ref4 ref5 ref6 ref7 ref8 ref9 ref10 ref11 ref12 ref13 ref14 ref15
.endc

.end
