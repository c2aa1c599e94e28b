bosun-sram sense amplifier kickback residual, bisection without mismatch

.param margin=0
.param mode = {margin}
.param vref_share = '0.65 - 0.15*mode'
.param delta = 0
.param sense_delay = '1.25n + 1.25n*mode'
.param precharge_low = '3.75n + 1.25n*mode'
.param clk_on = 'vdd*mode'
.param clk_off = 'vdd*(1-mode)'
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include spice/bosun_column.spice

* supply
Vsupply VDD 0 {vdd}

* reference: ladder tap behind its Thevenin resistance (about 40 kOhm at the fast tap, 44 kOhm
* at the margin tap, 175 kOhm ladder), with the shared decoupling
Vtap tap 0 {vref_share*vdd}
Rladder tap VREF 44k
Cdecouple VREF 0 2p

* bit line: the column with every cell at 0, word lines and write driver off
Vprecharge VPC 0 {vref_share*vdd + delta}
Xcolumn 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ PRE_N HOLD 0 0 VPC BL VDD 0 bosun_column
.ic v(xcolumn.xcell0.q)=0 v(xcolumn.xcell0.qb)={vdd}
.ic v(xcolumn.xcell1.q)=0 v(xcolumn.xcell1.qb)={vdd}
.ic v(xcolumn.xcell2.q)=0 v(xcolumn.xcell2.qb)={vdd}
.ic v(xcolumn.xcell3.q)=0 v(xcolumn.xcell3.qb)={vdd}
.ic v(xcolumn.xcell4.q)=0 v(xcolumn.xcell4.qb)={vdd}
.ic v(xcolumn.xcell5.q)=0 v(xcolumn.xcell5.qb)={vdd}
.ic v(xcolumn.xcell6.q)=0 v(xcolumn.xcell6.qb)={vdd}
.ic v(xcolumn.xcell7.q)=0 v(xcolumn.xcell7.qb)={vdd}
.ic v(xcolumn.xcell8.q)=0 v(xcolumn.xcell8.qb)={vdd}
.ic v(xcolumn.xcell9.q)=0 v(xcolumn.xcell9.qb)={vdd}
.ic v(xcolumn.xcell10.q)=0 v(xcolumn.xcell10.qb)={vdd}
.ic v(xcolumn.xcell11.q)=0 v(xcolumn.xcell11.qb)={vdd}
.ic v(xcolumn.xcell12.q)=0 v(xcolumn.xcell12.qb)={vdd}
.ic v(xcolumn.xcell13.q)=0 v(xcolumn.xcell13.qb)={vdd}
.ic v(xcolumn.xcell14.q)=0 v(xcolumn.xcell14.qb)={vdd}
.ic v(xcolumn.xcell15.q)=0 v(xcolumn.xcell15.qb)={vdd}

* controls: cycles open at 2.5 ns and 12.5 ns, and the second read is the one judged.
* Its SAE stays high for 3.5 ns so that inputs within 0.1 mV of the offset still resolve.
* CLK sits at the level that holds SAE off, and takes the other level while SAE must be on.
Vpre_src pre_src 0 PWL(0 0 1.25n 0 1.3n {vdd}
+ {2.5n+precharge_low} {vdd} {2.55n+precharge_low} 0 11.25n 0 11.3n {vdd})
Xpre_buf PRE_N pre_src VDD 0 sg13g2_buf_16
* estimated PRE_N load of the other 15 columns and amplifiers (17 fF each) and 16 fF of wire
Cpre_others PRE_N 0 274f

Vclk_src clk_src 0 PWL(0 {clk_off} {2.5n+sense_delay} {clk_off} {2.55n+sense_delay} {clk_on}
+ {3.75n+sense_delay} {clk_on} {3.8n+sense_delay} {clk_off} {12.5n+sense_delay} {clk_off}
+ {12.55n+sense_delay} {clk_on} {16n+sense_delay} {clk_on} {16.05n+sense_delay} {clk_off})
Xclk_buf CLK clk_src VDD 0 sg13g2_buf_4
Vfast_src fast_src 0 {vdd*(1-mode)}
Xfast_buf SAE_FAST fast_src VDD 0 sg13g2_buf_1
Vmargin_src margin_src 0 {vdd*mode}
Xmargin_buf SAE_MARGIN margin_src VDD 0 sg13g2_buf_1
Xsae CLK SAE_FAST SAE_MARGIN SAE VDD 0 bosun_sae_driver
* estimated SAE load of the other 15 amplifiers (5.6 fF each) and 10 fF of wire
Csae_others SAE 0 94f

* amplifier under test
Xsa BL VREF PRE_N SAE DOUT HOLD VDD 0 bosun_sense_amp
* estimated DOUT wire and output load
Cdout DOUT 0 10f

.control
save v(dout) v(xsa.out_bl) v(xsa.out_ref) v(vdd) v(sae)
let lo = -0.1
let hi = 0.1
let probe = 0
echo "# delta_v dout_v out_bl_v out_ref_v vdd_v" > decisions.txt

* both ends first, then ten halvings to 0.2 mV
while probe < 12
  if probe = 0
    let mid = lo
  else
    if probe = 1
      let mid = hi
    else
      let mid = (lo + hi) / 2
    end
  end
  set midval = "$&mid"
  alterparam delta = $midval
  reset
  tran 10p 18.8n

  * a failed measure keeps the -1 it starts from
  let supply_v = -1
  let sae_t = -1
  meas tran supply_v find v(vdd) at=1n
  let half = supply_v / 2
  meas tran sae_t when v(sae)=$&half rise=2
  if sae_t < 0
    echo "failed no second SAE edge" >> decisions.txt
    quit 1
  end
  let sample_t = sae_t + 3n
  let dout_v = -1
  let out_bl_v = -1
  let out_ref_v = -1
  meas tran dout_v find v(dout) at=$&sample_t
  meas tran out_bl_v find v(xsa.out_bl) at=$&sample_t
  meas tran out_ref_v find v(xsa.out_ref) at=$&sample_t
  let missing = (supply_v lt -0.5) + (dout_v lt -0.5) + (out_bl_v lt -0.5) + (out_ref_v lt -0.5)
  if missing > 0
    echo "failed no decision sample" >> decisions.txt
    quit 1
  end
  echo "$&mid $&dout_v $&out_bl_v $&out_ref_v $&supply_v" >> decisions.txt

  if probe > 1
    if dout_v > half
      let hi = mid
    else
      let lo = mid
    end
  end
  let probe = probe + 1
end
.endc

.end
