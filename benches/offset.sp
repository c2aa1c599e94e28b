bosun-sram sense amplifier offset, bisection on the StrongARM decision

.param margin=0
.param mode = {margin}
.param vref_share = '0.65 - 0.15*mode'
.param delta = 0
.param delta_first = 0
.param sense_delay = '1.25n + 1.25n*mode'
.param precharge_low = '3.75n + 1.25n*mode'
.param clk_on = 'vdd*mode'
.param clk_off = 'vdd*(1-mode)'
* the run ends about 0.45 ns after the judged sample at ss, where SAE comes latest
.csparam stop_time = '17.55n + 1.25n*mode'
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* supply
Vsupply VDD 0 {vdd}

* reference: ladder tap behind its Thevenin resistance (about 40 kOhm at the fast tap, 44 kOhm
* at the margin tap, 175 kOhm ladder), with the shared decoupling
Vtap tap 0 {vref_share*vdd}
Rladder tap VREF 44k
Cdecouple VREF 0 2p

* bit line: the precharge switch cell, with the rest of the column as a lumped load.
* The kick bench runs the whole column; this bench runs 30 samples per corner and mode,
* so it keeps its CPU time down with one capacitor.
* The level moves from delta_first to delta inside the second precharge, so that the DOUT
* checks can make the first read decide the other way.
Vprecharge VPC 0 PWL(0 {vref_share*vdd + delta_first} 8.5n {vref_share*vdd + delta_first}
+ 8.55n {vref_share*vdd + delta})
Xprecharge PRE_N HOLD VPC BL VDD bosun_precharge_switch
* column load: BL of the extracted column less its precharge switch, 22 fF (the bl_cap bench
* gives 30.6 fF at tt with the switch, which holds about 9 fF of it)
Cbitline BL 0 22f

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
echo "# delta_v dout_v out_bl_v out_ref_v vdd_v, and check delta_v dout_before_v dout_v out_bl_v out_ref_v vdd_v" > decisions.txt

* Seven halvings of +/-51.2 mV end 0.8 mV wide. The midpoint is then within 0.4 mV, an
* rms error of 0.23 mV, which adds less than 0.01 mV to a sigma near 8 mV. The range is five
* and a half sigmas beyond the largest mean offset (10.6 mV, ff in fast mode), and the
* intervals are those of eight halvings of +/-102.4 mV, one transient fewer a sample.
let reach = 0.0512
let low = -reach
let high = reach
let halvings = 7

* phases: 0 bisection, 1 and 2 the ends if never decided, 3 and 4 the DOUT checks, 5 done
let phase = 0
let step = 0
let switch_v = 0
while phase < 5

  * next input, and the first read's input
  if phase = 0
    let probe_v = (low + high) / 2
    let first_v = probe_v
  end
  if phase = 1
    let probe_v = -reach
    let first_v = probe_v
  end
  if phase = 2
    let probe_v = reach
    let first_v = probe_v
  end
  * each check's first read lands 50 mV on the other side, so DOUT must flip wherever
  * the StrongARM does
  if phase = 3
    let probe_v = switch_v - 5m
    let first_v = switch_v + 50m
  end
  if phase = 4
    let probe_v = switch_v + 5m
    let first_v = switch_v - 50m
  end

  set probe_text = "$&probe_v"
  set first_text = "$&first_v"
  alterparam delta = $probe_text
  alterparam delta_first = $first_text
  reset
  * a 20 ps step limit moved the offsets found at ss by less than 0.08 mV from 10 ps
  tran 20p $&stop_time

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
  let before_t = sae_t - 0.2n
  let sample_t = sae_t + 3n
  let dout_before_v = -1
  let dout_v = -1
  let out_bl_v = -1
  let out_ref_v = -1
  meas tran dout_before_v find v(dout) at=$&before_t
  meas tran dout_v find v(dout) at=$&sample_t
  meas tran out_bl_v find v(xsa.out_bl) at=$&sample_t
  meas tran out_ref_v find v(xsa.out_ref) at=$&sample_t
  let missing = (supply_v lt -0.5) + (dout_before_v lt -0.5) + (dout_v lt -0.5)
  let missing = missing + (out_bl_v lt -0.5) + (out_ref_v lt -0.5)
  if missing > 0
    echo "failed no decision sample" >> decisions.txt
    quit 1
  end

  if phase < 3
    echo "$&probe_v $&dout_v $&out_bl_v $&out_ref_v $&supply_v" >> decisions.txt
  else
    echo "check $&probe_v $&dout_before_v $&dout_v $&out_bl_v $&out_ref_v $&supply_v" >> decisions.txt
  end

  * The StrongARM's own outputs steer the search, since the latch may still be following.
  * Outputs less than VDD/2 apart 3 ns after SAE mean an input inside the metastability
  * window, which is far narrower than the search's resolution, so that input is taken as
  * the switching point and the search stops there. The offset script does the same.
  let split = out_ref_v - out_bl_v
  if phase = 0
    let step = step + 1
    if split > half
      let high = probe_v
    end
    if split < -half
      let low = probe_v
    end
    if abs(split) le half
      let switch_v = probe_v
      let phase = 3
    else
      if step = halvings
        let switch_v = (low + high) / 2
        let phase = 1
      end
    end
  else
    let phase = phase + 1
  end

  * an end is simulated only if no step of the bisection decided that way
  if phase = 1
    if low > -reach
      let phase = 2
    end
  end
  if phase = 2
    if high < reach
      let phase = 3
    end
  end
end
.endc

.end
