# Macro power over the limit at typical

The power bench runs the whole macro in fast mode at 100 MHz with alternating writes and
reads, the sequencer as its synthesised transistor netlist, and averages the VDD current over
16 cycles after 4 of warm-up. At tt it gives 0.986 mW against the 0.9 mW limit, so 86 uW must
go. To split that figure by block we ran a copy of the deck that carried its own copies of
`bosun_sram`, `bosun_core` and `bosun_pregen_loop`, with a 0 V source in series with each
block's VDD pin and in the VPC and VREF feeds. ngspice keeps the first definition of a
subcircuit, so the copies replaced the product ones for that run, and they differed from the
product netlists by nothing but those sources (checked by a script on the two texts). The
copy is not kept as a bench, because three copies of the macro's netlists would drift from
the product, and because it costs 24 CPU minutes on Sparse against 13.5 for the committed
deck on KLU. We took this route because ngspice 45's `.probe` only reaches instances at the
top level of the deck (it reports `Could not find the instance line for xw.x1` for a nested
one), and because PSP's DC terminal currents (`@n...[ise]`) leave out the charge currents and
missed an inverter's supply current by 7%.

## Breakdown

The figures come from `signoff sim build/h_power/bosun_sram_probes_sparse.toml power --corner tt -j 1 --out build/h_power/tt_probes_sparse`
(tt, 1.2 V, 27 C). Its deck was the split copy described above, kept in that run's folder only. The blocks add up to
0.985813 mW against power_mw of 0.985813 mW. Every element on VDD inside `bosun_sram`
sits behind one of the sources, so nothing is left uncovered. The bench's own CLK and input
drivers are on a separate supply and are not part of the figure, as before.

| Block | Power (uW) | Share | Budget (uW) |
|---|---|---|---|
| Sequencer (`xdut.xseq`) | 343.4 | 34.8% | 250 |
| Precharge generator | 327.0 | 33.2% | 300 |
| of which the OTA | 279.4 | 28.3% | |
| of which the bias | 23.5 | 2.4% | |
| of which the ladder | 24.1 | 2.4% | |
| Control buffers | 97.8 | 9.9% | |
| of which PRE_N (buf_16) | 56.8 | 5.8% | |
| of which RWL_EN, WWL_EN_L, WWL_EN_H (3 x buf_8) | 20.5 | 2.1% | |
| of which WEN_L, WEN_H (2 x buf_4) | 6.5 | 0.7% | |
| of which WD0 to WD7 (8 x buf_2) | 11.5 | 1.2% | |
| of which BUSY, CYCLE (2 x buf_2) | 2.6 | 0.3% | |
| Sense amplifiers (16, with reference switches and DOUT) | 85.9 | 8.7% | 50 |
| Clock buffers (buf_2 at the pin, buf_4 each for the sequencer and SAE) | 81.3 | 8.2% | |
| Columns (cells, precharge switches, write drivers) | 25.8 | 2.6% | |
| SAE driver | 18.2 | 1.8% | |
| Word-line drivers (16) | 6.3 | 0.6% | |
| Sum | 985.8 | 100% | 720 |

The architecture's budget has no line for the clock buffers or the PRE_N buffer, which
together take 138 uW. Its bit-line line (60 uW) is met: the VPC feed carries 34.3 uW of
restore current (drawn from VDD by the OTA's output device and counted in the OTA's row),
and the columns' own supply 25.8 uW. The OTA's standing current is therefore
279.4 - 34.3 = 245 uW, or 204 uA.

The sequencer is the largest share and the largest overrun (93 uW over its 250 uW). The
precharge generator comes a close second, and its OTA is the largest single circuit.

## Bit-line swing

A short script integrated the VPC feed over each cycle of the same run and read the bit lines
from it:

| Figure | Value |
|---|---|
| VPC charge per read cycle (12 zeros in each read of this pattern) | 287 fC |
| VPC charge per write cycle | 285 fC |
| VPC feed power | 34.3 uW |
| bit line of a read 0, lowest | -21 mV |
| bit line of a read 0, 1.25 ns after the edge (CLK falls) | 376 mV |
| bit line of a read 0, 1.55 ns after the edge | 54 mV |
| average VREF feed current | -0.01 uA |

A read of 0 costs about 24 fC (about 27 fF from 0 V back to VPC), so the full swing costs
17 uW in the read cycles. A write cycle costs as much, because RWL fires on the whole row
during a write and the unaddressed half's zeros swing fully as well. All three bit-line values come from the same run's `power.raw`.

At tt the cell empties the bit line within about 0.5 ns of the word line rising. A word line
taken low at the falling CLK edge of phase 0, right after SAE, would be off about 0.3 ns later
through the word-line driver, when the bit line is already at 54 mV, so it saves only
54/900 of the read restore, about 1 uW. Even a word line off exactly at the CLK edge would
save 376/900 of it, about 7 uW. The early word line is worth having at ss, -40 C, where the
cell is slow, but it does not close the gap at tt. Note also that the bit line rests at
1.04 V, not at VPC, at the start of a cycle, because PRE_N's rising edge kicks it up by about
0.14 V through the precharge switch.

## What could close the 86 uW

| Change | Saving at tt | What it costs |
|---|---|---|
| OTA standing current 204 uA, 10% less | 24 uW per 10% | loop time constant grows as 1/I unless the 10 pF hold capacitor shrinks with it, which doubles the droop of an all-zeros read; the settle bench must be rerun at every corner |
| Bias at half its 19.6 uA, OTA mirror 20:1 instead of 10:1 | about 12 uW | larger constant-gm resistor (about 1.4 times); start-up and OTA gm over corners to recheck |
| Ladder at 3 times its 59 kOhm | about 16 uW | VREF's time constant with 2 pF goes from about 30 to 90 ns, still within the 1.28 us of BUSY for 1 mV; VREF draws only 0.01 uA on average, so its DC level does not move, but the per-read kick recovers three times slower |
| Sequencer's 400 MHz clock | up to the 93 uW overrun | not split by this bench; 8 flops and 2 clock gates run on the 400 MHz clock, 34 flops behind the gates |
| Clock buffers (81 uW, 141 fF switched every 2.5 ns) | about 20 uW, estimated | the external load is about 55 fF (8 fF and 4 fF of wire, 8 flop and 2 clock-gate pins, the SAE driver), so most of the rest is inside the buffers; a buf_2 for the sequencer and the SAE driver would halve that |
| Read-0 swing, word line off at the falling CLK edge of phase 0 | 1 uW (7 uW at best) | a sequencer change; the swing is already complete by then at tt |
| PRE_N buffer (57 uW, 395 fF switched every cycle) | under 5 uW | the load is the 16 precharge switches, the sense amplifiers' PRE_N and 16 fF of wire; a smaller buffer only saves its own capacitance and slows PRE_N |
| Word-line enable buffers (20.5 uW) | a few uW | same argument as PRE_N |

The bias, the ladder and the clock buffers together give about 48 uW, which is not enough.
The rest must come from the OTA or the sequencer. We would try the OTA first: it is the
largest single circuit, its saving is linear in its current (24 uW for every 10%), and the
benches that judge it (ota, startup, settle) are short, so a 20% cut with the hold
capacitor kept at 10 pF can be checked at every corner without a whole-macro run. Together with the
ladder and the bias that would give about 77 uW, and the clock buffers would then close the
gap with about 10 uW to spare. The sequencer is the larger overrun, but the bench cannot yet
say how its 343 uW splits between the 400 MHz flops and the rest; the next step there is to
give the synthesised netlist's clock domains their own supply sources in the same way.


## Solvers

The committed deck from before the split was run at tt with Sparse and with `.options klu`.
Sparse gave power_mw = 0.9855966 mW in 22.0 CPU minutes
(`signoff sim build/h_power/bosun_sram_sparse.toml power --corner tt -j 1 --out build/h_power/tt_sparse`),
equal to the recorded 0.986 mW, so the 1 ns shift of the request edges in the stimulus did
not move the figure. KLU gave 0.9855971 mW in 13.5 CPU minutes
(`signoff sim build/h_power/bosun_sram_klu_head.toml power --corner tt -j 1 --out build/h_power/tt_klu_head`),
which agrees with Sparse to six digits (0.5 nW apart). With the split, Sparse gives 0.9858133 mW
in 24.3 CPU minutes, 0.2 uW (0.02%) above the unsplit run because the larger matrix takes
different time steps. With the split and KLU, the run stopped at 0.43 ns on a timestep too
small at the bench's clock driver
(`signoff sim build/h_power/bosun_sram.toml power --corner tt -j 1 --out build/h_power/tt`,
4.7 CPU minutes), which is why the split was run on Sparse. The committed deck, without the split, runs on KLU.

## First change: the precharge generator

We cut the OTA's tail and class-A sink from 10 bias units to 7 each and made the ladder three
times longer (175 kOhm, 7 uA). Both mirrors move by the same ratio because the first stage's
pole scales with the tail current and the loop's unity-gain frequency with the sink, so the
phase margin holds. The bias and the 10 pF hold capacitor are unchanged. On the generator
alone with its 16 column loads (a DC operating point at tt with precharge on) the supply
current falls from 244.4 to 170.1 uA in fast mode, 89.2 uW.

The generator's rows were rerun at the five corners in a copy of the project with the change
(`signoff sim signoff/bosun_sram.toml BENCH --corner tt,ss,ff,sf,fs -j 2`):

| Row | Before, worst | After, worst | Limit |
|---|---|---|---|
| ota_stability | 65.4 deg (ff) | 66.8 deg (ff) | 60 deg or more |
| bl_settle | 15.7 mV (ss, margin) | 18.5 mV (ss, margin) | 20 mV or less |
| pregen_startup | 0.060 us (ss) | 0.126 us (ss) | 5 us or less |
| mode_change_vpc | 13.2 mV (fs) | 15.7 mV (ff) | 20 mV or less |
| mode_change_vref | 6.3 mV (ss) | 4.8 mV (ss) | 20 mV or less |
| ota_offset_sigma, fs fast mode, 30 samples | 1.54 mV | 1.37 mV | 1.6 mV or less |

The settle figure is the one that pays, and the sink is the first thing to give back (8 units
instead of 7 costs about 13 uW) if a later change eats into it. The ladder's Thevenin
resistance at the VREF taps is now about 40 to 44 kOhm, so the offset and kick benches model
it as 44 kOhm.

With the change the power bench gives 0.897 mW at tt (`signoff sim signoff/bosun_sram.toml
power --corner tt -j 1`), so power_fast is met, with 3 uW to spare. The kick bench's mean
offset stays within its row at the five corners (worst 10.65 mV at ff in fast mode) and the
access bench at ss, -40 C gives 2.66 ns with read margins of 130 and 274 mV.

## Second change: the sequencer's clocks and the idle cycle

Before the column is drawn, power_fast must come down to 0.855 mW, and the compensating
dummies of the precharge switch and the reference sample will add about 15 to 20 uW, so we
aimed at about 0.83 mW. The precharge generator kept its currents (its OTA sets bl_settle).
The power came from the sequencer and its clock buffer instead:

- The word-line, write and sense enables (rwl_en, wwl_en_l, wwl_en_h, sae_fast, read_margin)
  moved behind a clock gate that opens only at the edge that opens an accepted cycle and at
  the next one, where they clear.
- The three precharge flops were replaced by one falling-edge flop, released, behind its own
  gate. It ends precharge at the falling edge in phase 3 only when REQ is high and BUSY low,
  and restarts it at the falling edge in phase 1. In margin mode a second flop on the enable
  clock, margin_hold, keeps precharge off until the edge that opens phase 2. The same gate
  clocks sae_margin, which is therefore no longer clocked on every falling edge.
- The row selects are clocked only for an accepted request and at the edge that clears them,
  the write data only for an accepted write, and the mode and BUSY registers only in reset
  and while a mode change is counted down.
- The sequencer's clock buffer went from buf_4 to buf_2, because the sequencer's clock now
  carries only the two phase flops and five clock gates.

While no request comes, PRE_N stays low (precharge on), the reference samples stay on VREF,
and no enable, row select or write data moves. Only the phase counter, the five clock gates'
clock pins and the precharge gate's one falling edge a cycle (which looks at REQ) still run.
A request is taken only if its precharge was released, so REQ must be high from before the
falling CLK edge in phase 3, half a clock ahead of the edge that samples it. Every bench
stimulus changes its inputs 4 ns before that edge.

The co-simulated view used by the march needed new delays, because the enables now come
through a clock gate (the gate, its 6 loads and the flop take 590 to 630 ps at ss against
about 360 ps before). See the note on late gated enables for the figures.

### Figures

All figures are from the schematic at tt, 1.2 V, 27 C, with the committed decks on KLU.

| Row | Before | After | Command |
|---|---|---|---|
| power_fast | 0.897 mW | 0.832 mW | `signoff sim signoff/bosun_sram.toml power --corner tt -j 1 --out build/power_tt_final` |
| idle_power, fast mode | 0.648 mW | 0.369 mW | `signoff sim signoff/bosun_sram.toml idle --corner tt --at margin=0 -j 1 --out build/idle_tt_fast_final` |
| idle_power, margin mode | 0.640 mW | 0.359 mW | `signoff sim signoff/bosun_sram.toml idle --corner tt --at margin=1 -j 1 --out build/idle_tt_margin_final` |

The idle figures before the change come from a copy of the power deck with REQ held low; the
idle bench (`benches/idle.sp`) is that deck with its own stimulus and a shorter run: reset,
then 8 cycles with REQ low, averaged over the last 4. Its two halves agree to 0.1% and VPC
moves by 2 mV over the window (0.896 to 0.898 V, split run below), so 4 cycles of warm-up are
enough.

### Breakdown

As before, the split comes from a copy of the deck whose `bosun_sram` and `bosun_core` carry
a 0 V source in each block's VDD feed, kept in the run folder only. This time the split stops
at the core's blocks and does not open the precharge generator, whose currents did not
change. On KLU the split deck crawled (13 CPU minutes for the idle deck that takes 4 without
the sources), so the idle split ran on Sparse.

Idle, fast mode, from `signoff sim build/split/split.toml idle_split --corner tt --at margin=0 -j 1 --out build/idle_split_tt_sparse`
(Sparse). The blocks add up to 0.36905 mW against the split deck's idle_power_mw of
0.36905 mW, and the committed deck on KLU gives 0.36903 mW.

| Block | Power (uW) | Share |
|---|---|---|
| Precharge generator (OTA, bias and ladder) | 204.6 | 55.4% |
| Sequencer (`xdut.xseq`) | 92.0 | 24.9% |
| Clock buffers | 64.7 | 17.5% |
| of which the pin (buf_2) | 11.5 | 3.1% |
| of which the sequencer's clock (buf_2) | 32.1 | 8.7% |
| of which the SAE clock (buf_4) | 21.1 | 5.7% |
| SAE driver | 5.4 | 1.5% |
| Control buffers (CYCLE toggles once a cycle, PRE_N is still) | 2.4 | 0.7% |
| Sense amplifiers, word-line drivers, columns | 0.02 | 0.0% |
| Sum | 369.1 | 100% |

Most of what is left in idle must stay: the precharge generator holds VPC and VREF at their
taps for the next request. The sequencer's 92 uW are the phase counter, the five clock gates'
clock pins and the decode of the phase, all at 400 MHz. The sequencer's clock buffer costs
more than the SAE buffer although it is smaller, because the five gates' clock pins
(4.9 fF each) make up most of its 38 fF. Stopping the phase counter while idle would take
most of the rest, but CYCLE and the BUSY count need it.

Active, from `signoff sim build/split/split.toml power_split_sparse --corner tt -j 1 --out build/power_split_tt_sparse`
(Sparse, the same deck as power.sp with the sources). The blocks add up to 0.8320 mW against
the split deck's power_mw of 0.8320 mW, equal to the committed deck's 0.83199 mW. The split
on KLU did not finish within signoff's 40 minutes. The figures before are those of the first
breakdown above, except the precharge generator, which is from after the first change.

| Block | Before (uW) | After (uW) | Budget (uW) |
|---|---|---|---|
| Sequencer (`xdut.xseq`) | 343.4 | 314.9 | 250 |
| Precharge generator | about 238 | 239.0 | 300 |
| Sense amplifiers | 85.9 | 85.3 | 50 |
| Clock buffers (pin, sequencer, SAE) | 81.3 | 65.0 (11.5, 32.7, 20.7) | |
| PRE_N buffer | 56.8 | 55.0 | |
| Other control buffers | 41.1 | 35.3 | |
| SAE driver | 18.2 | 18.1 | |
| Columns | 25.8 | 13.3 | |
| Word-line drivers | 6.3 | 6.2 | |
| Sum | about 897 | 832.0 | |

The columns gained because the write drivers' inputs (WD0 to WD7) no longer swing in every
read. The sequencer is still 65 uW over its line in active cycles, although it draws only
92 uW in idle. The rest of its 315 uW is what a request moves: about 2.2 pJ a cycle in the
decode, the gated flops and their outputs' wire loads. That split was not taken further here.

### Savings

| Change | Saving, active (fast mode) | Saving, idle (fast mode) |
|---|---|---|
| All of the changes below together | 65 uW (0.897 to 0.832 mW) | 279 uW (0.648 to 0.369 mW) |
| Sequencer clocking: enables, precharge, row, write and mode flops behind gates; precharge held on and enables still while idle | 28.5 uW in the sequencer (343.4 to 314.9 uW), 12.5 uW in the columns (25.8 to 13.3 uW) | most of the idle saving, including about 57 uW of the PRE_N buffer, which is now still in idle |
| Write data loaded only for writes (WD0 to WD7 no longer fall to 0 in reads) | 5.9 uW in the control buffers other than PRE_N (41.1 to 35.3 uW) | none (no data moves in idle either way) |
| Sequencer clock buffer, buf_4 to buf_2 | 16.4 uW in the three clock buffers (81.3 to 65.0 uW) | in the clock buffers' 64.7 uW |
| Pin buffer to buf_1 and SAE clock buffer to buf_2 (not kept) | about 10 uW (0.822 mW with the first version of the sequencer, build/power_tt) | 4.8 uW for the SAE buffer alone (0.364 mW, build/idle_tt_fast) |

The last line was tried and undone: it cost 25 to 37 ps of CLK to SAE at ss, -40 C (0.487 and
0.499 ns, build/access_ss_cold2 and build/access_ss_cold), where that path is already over its
0.45 ns budget.

### Other rows after the change

Each was run from the schematic with `signoff sim signoff/bosun_sram.toml BENCH --corner C -j 1
--out build/NAME`, with the bench, corner and folder given below.

| Row | Figure | Bench, corner and folder |
|---|---|---|
| access_fast | 2.656 ns (CLK to SAE 0.471 ns) | access, ss, `--at temp=-40`, build/access_ss_cold_final |
| access_fast | 2.701 ns (CLK to SAE 0.474 ns) | access, ss, `--at temp=105`, build/access_ss_hot |
| access_fast | 2.234 ns (CLK to SAE 0.305 ns) | access, tt, both temperatures, build/access_tt |
| read_margin_one, read_margin_zero | 115 mV and 215 mV | access, ss, -40 C, build/access_ss_cold_final |
| halves_typical | 0 bits | halves, tt, build/halves_tt |
| function_typical | 0 bits, 32 words read | march, tt, `--at margin=0`, build/march_tt_fast |
| march_sequencer_late | 18.4 ps (ss) to 329 ps (ff) | seq_delay, five corners with `-j 2`, build/seq_all_final |

The reads of 0 at ss, -40 C keep 215 mV against 274 mV in the last sign-off run. Their word
line rises with the row select, which the seq_delay bench now puts 891 ps after the clock edge
at ss against at most 843 ps before, so the bit line probably has less time before SAE. The
row stays far above its 40 mV.

## With the kick compensation and the faster OTA

The kick compensation's dummies and latches cost 56.5 uW (see the note on the cell read with
its bit line kicked), and the precharge OTA now runs at 5 bias units instead of 7, about 48 uW
less (see the note on the precharge loop at ss). The sign-off run of commit 91461f1 gave
power_mw = 0.838 mW and idle_power_mw = 0.320 mW (fast mode) at tt.
