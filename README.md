# bosun-sram

bosun-sram is a 256-bit (16 words of 16 bits) calibration SRAM macro on IHP SG13G2 for an
industrial sensor interface. It runs from one supply of 1.08 to 1.32 V over -40 to 105 C, on a
400 MHz clock that the sequencer divides into four 2.5 ns phases of each 100 MHz cycle. A read is
single-ended on the left bit line, which is precharged below the supply so that the cell keeps
its read margin: to 0.6 VDD in margin mode (MODE = 1) and to 0.75 VDD in fast mode (MODE = 0).
Each column's StrongARM sense amplifier compares the bit line with a ladder tap 0.1 VDD lower,
sampled onto its own capacitor. Writes go in 8-bit half-rows and reads return 16-bit words.

Every analog block is a first cut in sg13_lv devices, simulated as schematics with junction
areas and estimated wire loads, except the column (sixteen cells, the precharge switch and the
write driver), which is drawn in Magic and simulated as its extracted netlist.

```
        CLK RST_N REQ WE ADDR[3:0] HALF DIN[7:0] MODE
          |                  |
          |         +-----------------+  row_sel[15:0] (one-hot, cleared in phase 2),
          |         |    sequencer    |  rwl_en, wwl_en_l/h, wdata[7:0], pre_n,
          |         |  (sg13g2 cells) |  sae_fast, sae_margin, mode_q, BUSY, CYCLE
          |         +-----------------+
          |            |          |
          |   +--------+          +--------------------------+
          |   v                                              v
          | +---------+ RWL[r]   +--------------------+   +-------------+
          | | word-   |--------->| 16 columns x 16    |VPC| precharge   |
          | | line    | WWL_L[r] | cells, precharge   |<--| generator   |
          | | drivers |--------->| switch and write   |   | ladder, OTA |
          | |         | WWL_H[r] | driver per column  |   | 16 pF hold  |
          | +---------+--------->+--------------------+   +-------------+
          |                          | BL (x16)                  | VREF
          v                          v                           v
    +-----------+  SAE    +--------------------------------------------+
    | SAE driver|-------->| 16 sense amplifiers: reference sample cap, |
    +-----------+         | StrongARM, SR latch, DOUT driver           |
                          +--------------------------------------------+
                                     | DOUT[15:0]
```

## Results

Unless a figure names another run, it comes from one CI sign-off run (`.ci/run` on a clean clone
with an empty HOME, `signoff run signoff/bosun_sram.toml`, every corner, commit ee25d6e), which
ended SIGNOFF PASS for both configurations: all 30 rows met, the three planted faults of
`bosun_sram.toml` and the column's one caught. Every figure comes from ngspice or, for the logic
rows, from Icarus, and for the flow rows from OpenROAD, with fixed mismatch seeds where samples
are drawn. A row whose bench simulates the column ran on its extraction by Magic (capacitance
only, no wire resistance), with the other blocks as schematics and the sequencer as its routed
netlist; the other rows ran on schematics with junction areas and estimated wire loads
(Netlist). The table is printed by `tools/results_table.py` from the run's `report.json`; the
clean-clone CI run of commit eb96ec5 printed the same table (CI time). The script prints tt and
"RTL, gate netlist" for every command bench that has no corners: the flow rows come from the
routed netlist at the flow's own slow (setup) and fast (hold) corners.

| Row | Limit | Figure | Worst at | Netlist | Status |
|---|---|---|---|---|---|
| function_corners: march errors at every corner | 0 bits or less | 0 bits | tt, fast mode | extracted column | met |
| function_typical: march errors, both modes | 0 bits or less | 0 bits | tt, fast mode | extracted column | met |
| flow_setup: setup slack of the routed sequencer | 0 ns or more | 0 ns | tt | RTL, gate netlist | met |
| flow_hold: hold slack of the routed sequencer | 0 ns or more | 0.0623 ns | tt | RTL, gate netlist | met |
| flow_route: route violations of the routed sequencer | 0 markers or less | 0 markers | tt | RTL, gate netlist | met |
| logic_bench: failures of the sequencer's self-checking bench | 0 checks or less | 0 checks | tt | RTL, gate netlist | met |
| logic_reset: unknown outputs after reset, gate level | 0 outputs or less | 0 outputs | tt | RTL, gate netlist | met |
| power_fast: fast mode, 100 MHz, alternating reads and writes | 0.9 mW or less | 0.8368205 mW | tt | extracted column | met |
| access_fast: rising CLK edge that opens the read's cycle to DOUT, fast mode | 3.5 ns or less | 2.986 ns | ss, 105 C | extracted column | met |
| write_time: WWL to cell flip | 1.5 ns or less | 0.1302178 ns | ss, 105 C | extracted column | met |
| bl_settle: bit line to tap at the end of precharge | 20 mV or less | 16.67 mV | ss, margin mode | extracted column | met |
| offset_sigma: sense-amplifier offset sigma | 8 mV or less | 6.464958 mV | ff, fast mode | schematic | met |
| snm_margin: margin-mode read SNM, mean minus 3 sigma | 100 mV or more | 154.0067 mV | fs | schematic | met |
| model_agreement: model against transistors, fast-mode access | 15 % or less | 10.271 % | ff | extracted column | met |
| snm_gain (stretch): margin-mode SNM over VDD precharge, BL behind the precharge switch | 20 mV or more | 20.65 mV | tt | schematic | met |
| array_leakage (stretch): 256 cells in hold | 120 nA or less | 904.1341 nA | ff | extracted column | missed |
| ota_stability: precharge loop phase margin | 60 deg or more | 74.98 deg | ff | schematic | met |
| pregen_startup: VDD at 90% to VPC within 20 mV of the ladder's tap node, not of its final level | 5 us or less | 0.122 us | ss | schematic | met |
| read_margin_one (project row): BL above its reference sample at SAE, read of 1 | 40 mV or more | 113.9215 mV | fs, duty=0.45, 105 C | extracted column | met |
| read_margin_zero (project row): BL below its reference sample at SAE, reads of 0 | 40 mV or more | 467.2273 mV | ss, duty=0.45, 105 C | extracted column | met |
| rwl_to_sae (project row): RWL at 50% to SAE at 50%, fast mode, 45% duty | 0.4 ns or more | 0.94715 ns | ss, duty=0.45, -40 C | extracted column | met |
| mode_change_vpc (project row): VPC to its new tap when BUSY falls | 20 mV or less | 6.46 mV | ff | schematic | met |
| mode_change_vref (project row): VREF to its new tap when BUSY falls | 20 mV or less | 4.86 mV | ss | schematic | met |
| idle_power (project row): no request, either mode | 0.4 mW or less | 0.3555716 mW | tt, margin mode | extracted column | met |
| march_sequencer_late (project row): co-simulated sequencer no earlier than the transistors | 0 ps or more | 154.382 ps | ss | schematic | met |
| halves_typical (project row): distinct bytes in the two halves of a row | 0 bits or less | 0 bits | tt | extracted column | met |
| model_reads (project row): the fitted model's reads of the access bench's words | 0 bits or less | 0 bits | ss | extracted column | met |
| transistor_reads (project row): the model bench's transistor reads at 45% duty | 0 bits or less | 0 bits | ss | extracted column | met |
| offset_mean (project row): mean sense-amplifier offset | 15 mV or less | 9.082 mV | sf, margin mode | extracted column | met |
| pre_to_rwl (project row): end of precharge to RWL, 55% duty | 0 ns or more | 0.69325 ns | ss, 105 C | extracted column | met |
| ota_offset_sigma (project row): VPC offset sigma | 1.6 mV or less | 1.487203 mV | ss, fast mode | schematic | met |
| snm_float_margin (project row): margin-mode read SNM with BL at its level after the precharge switch opens | 100 mV or more | 154.1875 mV | fs | schematic | met |

power_fast keeps 7.0% of room below its limit and idle_power 11%
(`doc/failures/routed-sequencer-power.md`). The read margins, rwl_to_sae and transistor_reads
ran at 45% duty, access_fast and pre_to_rwl at 55%.

Of the two stretch rows, array_leakage is missed (design review, finding 9), and snm_gain is
met only with BL behind the precharge switch, as the `snm` bench holds it, where BL sags while
the cell reads 0 (Benches). With BL held at the precharge level, as the specification's "bit
line held at precharge" reads, it is missed: the schematic cell at tt gives 249.2 mV at 0.6 VDD
against 231.1 mV with a VDD precharge, a gain of 18.1 mV (a copy of the `snm` bench with each
butterfly cell's BL tied straight to its source, `signoff sim` at tt with no mismatch on the
circuits of commit 894e706, outside sign-off).

pregen_startup's 20 mV band is taken around the ladder's tap node, which is itself still rising
after VDD reaches 90%. In the `startup` bench (schematics) at ss with the 10 ns ramp
(`signoff sim` on commit 894e706), VPC is within 20 mV of that node after 0.122 us, but 300 ns
after VDD reached 90% it is still 68 mV below 0.75 VDD in fast mode and 83 mV below 0.6 VDD in
margin mode, and it comes within 20 mV of its final level only 477 ns (fast) and 507 ns
(margin) after VDD reached 90%. RST_N therefore stays low until 5 us after VDD reaches 90%,
the row's limit (Macro ports).

Every run of every built row gave a value, and none stopped with "timestep too small"
(`doc/failures/access-timestep-too-small.md`, `doc/failures/march-timestep-too-small.md`).
On the drawn column the read margin for zeros fell from 178.8 mV to 65.2 mV at ss, -40 C,
since BL carries about 34 fF instead of 21 fF; the hold capacitor and the reference sample
were resized for it (Column layout, below). With the word line timed from the CLK pin it is
467 mV at its worst, at 45% duty.

Power comes from the macro's VDD at tt in fast mode. Before the kick and power work it was
0.897 mW. Clocking the sequencer only where its registers change and holding precharge on while
idle saved 65 uW (`doc/failures/power-over-limit.md`), the kick compensation costs 56.5 uW
(sixteen latches and their dummies, `doc/failures/snm-read-at-kicked-bit-line.md`), and the
precharge OTA, faster since its second stage tracks its load, runs at 5 bias units instead of
7, about 48 uW less (`doc/failures/precharge-loop-too-slow.md`). On the schematic column that
left 0.838 mW (commit 91461f1); the drawn column's bit lines add about 9 uW, so power_fast is
0.847 mW, 5.8% below the limit, and 0.320 mW while idle. The sequencer still draws about
315 uW against its 250 uW budget line, and CLK to SAE is 0.47 ns at ss against its 0.45 ns
line; neither line is a row, and access_fast has 0.76 ns to spare. The routed sequencer
without a clock tree leaves power_fast at 0.837 mW (table above).

The settle bench also prints how far VPC and the reference samples end precharge from their
ladder taps after 16 mixed reads and half-row writes that follow the eight all-zeros reads:

| Corner | Mode | bl_error_mv | vpc_level_mv | ref_level_mv |
|---|---|---|---|---|
| tt | margin | 5.6 | 9.1 | 0.9 |
| tt | fast | 6.9 | 10.0 | 0.9 |
| ss | margin | 17.7 | 17.0 | 8.2 |
| ss | fast | 15.5 | 16.8 | 1.8 |
| ff | margin | 5.1 | 3.0 | 0.5 |
| ff | fast | 3.6 | 2.5 | 0.7 |
| sf | margin | 8.3 | 10.6 | 2.7 |
| sf | fast | 8.7 | 11.0 | 1.0 |
| fs | margin | 7.0 | 9.8 | 1.0 |
| fs | fast | 15.1 | 15.9 | 1.1 |

The reference samples stay within 8.2 mV of their taps. VPC ends up to 17.0 mV from its tap,
which is the same restore error as bl_settle's, since the last cycles before the samples read
zeros; it misses the 10 mV we aimed at, at ss and sf in both modes and at fs in fast mode,
and is listed in `signoff/pending`. Against the schematic run of commit 91461f1 the
16 pF hold capacitor took the drawn column's heavier bit lines back at ss in margin mode
(16.7 mV then, 17.7 mV now) and costs a slower loop in fast mode and at tt (ss fast 11.9 to
15.5 mV, tt 2.1 to 6.9 mV).

### Kick compensation

The `snm` bench opens the precharge switch of one column with its sense amplifier and reads BL
1 ns after PRE_N rises, before any SAE. `kick_mv` is BL there less VPC, `ref_kick_mv` the
reference sample less VREF, and `snm_float_gain_mv` the margin-mode SNM at that BL level less
the SNM with a VDD precharge (`snm_gain_mv` feeds BL through the precharge switch from VPC
instead, where it sags while the cell reads 0). Without the dummies `kick_mv` was 130 to
175 mV. No mismatch, from `signoff sim signoff/bosun_sram.toml snm
--corner tt,ss,ff,sf,fs --samples 0 --at margin=1,0` on the circuits of commit 4db8e42. The
bench stands 22 fF for the rest of the drawn column's bit line, and the reference sample has
its 12.6 fF capacitor:

| Corner | Mode | kick_mv | ref_kick_mv | snm_gain_mv | snm_float_gain_mv |
|---|---|---|---|---|---|
| tt | margin | -1.42 | -21.41 | 20.65 | 20.77 |
| ss | margin | 0.26 | -15.96 | 19.29 | 19.16 |
| ff | margin | -6.15 | -32.50 | 30.68 | 31.31 |
| sf | margin | -0.31 | -17.39 | 14.37 | 14.39 |
| fs | margin | -1.30 | -19.26 | 22.83 | 23.00 |
| tt | fast | -10.84 | -26.80 | 10.57 | 11.05 |
| ss | fast | -3.14 | -17.21 | 7.43 | 7.53 |
| ff | fast | -21.13 | -42.23 | 15.53 | 16.82 |
| sf | fast | -7.24 | -22.16 | 7.84 | 8.09 |
| fs | fast | -9.27 | -22.33 | 11.05 | 11.53 |

The cell is read with BL within 6.2 mV of VPC in margin mode and within 21.2 mV in fast mode,
so the lowered precharge keeps its SNM gain at the floating level (20.8 mV at tt in margin mode
against the stretch row's 20 mV). Both gains rest on BL sagging behind the switch while the cell
reads 0; with BL held at the precharge level the stretch row is missed (Results). In fast mode the
gains compare the fast-mode precharge with VDD. The reference sample sits 16 to 43 mV below
VREF until SAE, which does not matter, because the latch releases both dummies as SAE rises and
the StrongARM then compares BL and the sample with their kicks, as before.

The crossings run (`make crossings`, `results/crossings.csv`) was repeated on commit bc158de,
before the column was drawn: schematic column with estimated wire loads, 10 pF hold capacitor
and 5.4 fF reference sample capacitor (`tools/crossings.py -j 2`). It has not been repeated on
the drawn column. Every row was met at every crossing except the two stretch rows,
as at the corners: the mean offset is 9.47 mV at most (fast transistors, -40 C, 1.32 V, fast
passives, margin mode) and 5.18 mV at the crossing that gave 15.7 mV before, so the sample
capacitor needed no change for that crossing (it has since grown with the drawn bit line); bl_settle is 13.7 mV at most (ss, -40 C, 1.08 V, fast passives,
margin mode); snm_gain falls to 19.3 mV there, and array_leakage reaches 794 nA at ff, 105 C,
1.08 V.

`make patterns` runs the march deck on four random request patterns from fixed seeds
(`shuffle1` to `shuffle4`) at the ten sign-off points and lists every run in
`results/patterns.csv`. On commit bc158de (before the column was drawn) all twenty runs of the
first two patterns finished and read all 24 words right, in 14.8 to 19.2 CPU minutes each with
four runs sharing the machine (`results/patterns_bc158de.csv`). With the deck of commit
2fbe9f8, `shuffle3` and `shuffle4` finished with every word right at ss in fast mode and at sf
in margin mode (`results/patterns_2fbe9f8.csv`), while the pattern of seed 5 stopped
(`doc/failures/march-timestep-too-small.md`). With the 100 ps step limit of commit 15c2c47,
`shuffle3` and `shuffle4` at ss in fast mode and at sf in margin mode and `shuffle1` at tt in
fast mode finished with every word right in 15.0 to 16.6 CPU minutes
(`results/patterns_15c2c47.csv`). Those runs used the sequencer before its word line was timed
from the CLK pin. On commit 9b36f27, with the word line timed from the CLK pin and the routed
sequencer's clock tree, all forty runs finished and read all 24 words right, in 14.4 to 18.3 CPU
minutes each with six runs sharing the machine (`results/patterns.csv`). The sequencer then lost
its clock tree (commit 3916f59), which changes the co-simulated march only in the CLK pin's
buffer (now sg13g2_buf_4) and the 60 fF that the sequencer's clock net adds to it. On that commit
the four seeds at ss in fast mode, the point with the least bit-line time, again read every word
right (`results/patterns_3916f59_ss_fast.csv`); the other 36 points have not been repeated on it.

### CI time

The clean-clone CI run of commit eb96ec5 took 94 minutes (5,677 s) on a machine of the present
kind with nothing else running (8 cores, AMD EPYC at 2.45 GHz) and ended SIGNOFF PASS for both
configurations, with the same Results table as the run of commit ee25d6e. That is within the 100
minutes that leave a slower run room in the 120 that a landing's CI may take, but over the
project's own 70 and the specification's aim of 30, so CI time stays in `signoff/pending`. The
build and pytest took its first 2 minutes, the spec check 5,163 s with 681.7 minutes of runs,
and the planted faults 378 s after it; the column's configuration ran beside the spec check and
passed in its first two minutes.

CI fails on the slower machines of the present kind. The clean-clone CI run of commit bdac318
(corrections to this README on commit 894e706, with its benches, which did not land) on 8 cores,
Xeon at 2.0 GHz, stopped all ten march runs and the power run at their then 30-minute time-out,
so `function_corners`, `function_typical` and `power_fast` had no value, and it ended after 136
minutes, over the 120 minutes that a landing's CI may take; every other row passed. The runs
that finished there took 1.85 times the minutes that the same runs took in the run of commit
ee25d6e, against 1.20 for all runs in the run of commit eb96ec5, which puts the same spec check
at over two hours of 8 cores there (scaled, not run).

The table gives each bench's runs and minutes in the run of commit eb96ec5 from its folders
(deck and log times, or command line and log for a command bench, `tools/bench_minutes.py`),
beside those of the run of commit ee25d6e on a faster machine (81 minutes). Each ngspice run is
one thread and the pool has one worker a core, so these wall minutes stand for CPU minutes on a
fully loaded machine. The model bench is the exception: it runs its block decks beside its
transistor run, and its minutes are the command's, which end with the transistor run; its block
decks took another 23.3 minutes beside them. Column says whether the bench simulates the
extracted column.

| Bench | Runs | Minutes, all runs | Minutes, longest run | Column | Minutes, all runs, ee25d6e |
|---|---|---|---|---|---|
| access | 20 | 124.4 | 8.0 | extracted | 97.0 |
| flow | 1 | 1.3 | 1.3 | none (OpenROAD) | 1.2 |
| halves | 1 | 2.2 | 2.2 | extracted | 1.9 |
| idle | 2 | 16.1 | 8.2 | extracted | 13.7 |
| kick | 10 | 11.5 | 1.3 | extracted | 8.9 |
| leakage | 1 | 0.5 | 0.5 | extracted | 0.2 |
| logic | 1 | 0.3 | 0.3 | none (Icarus) | 0.3 |
| march | 10 | 290.9 | 30.5 | extracted | 242.9 |
| mode_change | 5 | 33.3 | 7.1 | not simulated | 26.2 |
| model | 5 | 38.0 | 8.3 | extracted | 34.2 |
| offset | 300 | 57.3 | 0.3 | not simulated | 49.8 |
| ota | 5 | 0.2 | 0.1 | not simulated | 0.1 |
| ota_offset | 300 | 3.0 | 0.0 | not simulated | 2.3 |
| power | 1 | 21.7 | 21.7 | extracted | 19.6 |
| seq_delay | 5 | 12.2 | 2.6 | not simulated | 10.2 |
| settle | 10 | 50.5 | 5.3 | extracted | 47.0 |
| snm | 151 | 11.5 | 0.1 | not simulated | 8.8 |
| startup | 5 | 2.3 | 0.5 | not simulated | 0.9 |
| write | 10 | 4.3 | 0.5 | extracted | 3.9 |
| all | 843 | 681.7 |  |  | 569.2 |

The march, the access bench, the offset bench and the settle bench take 523.1 of the 681.7
minutes, so CI fits 70 minutes on these machines only once they are made cheaper. The march's
CLK grid has one breakpoint at the start of each edge, and march and power runs may take 60
minutes. A looser truncation tolerance (xtrtol 15) or reltol 2e-3 on the access deck moved
pre_to_rwl by 15 to 26 ps at ss, -40 C and 45% duty, more than 2% of its figure where it binds
(0.693 ns), and a 1 ns largest step on the settle deck moved bl_settle at ss in margin mode from
16.67 to 16.11 mV (`signoff sim` decks run by hand, benches of commit 894e706), so both decks
keep their settings. Sign-off starts its runs in the order of the rows that name their benches,
the specification's rows first, and the project's rows are ordered with the longest runs first.

## Set-up

The project needs the IHP SG13G2 kit under `$PDK_ROOT` (default `/opt/pdk`), ngspice 45 with
XSPICE and its Icarus bridge, Icarus Verilog, Yosys with `read_slang`, OpenROAD-flow-scripts
under `$FLOW_HOME` (default `/opt/orfs/flow`) with OpenROAD and KLayout, xschem, Python 3 with
numpy, scipy, pytest and matplotlib (`python3 -m pip install numpy scipy pytest matplotlib`),
and `signoff`, the sign-off tool that judges every row of the specification. Only a run whose
last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on
the pending list, `signoff/pending`.

A march at typical, then the tests and the whole sign-off:

    make sim MODE=fast CORNER=tt VDD=1.2 TEMP=27
    make check

`make check` runs pytest and then `signoff run` on every configuration in `signoff/`: the
macro's (`signoff/bosun_sram.toml`) prints as it runs, and the others run beside it into
`build/signoff_logs/` and are printed after it. CI
(`.ci/run`) installs the Python packages, builds everything from source, runs `make check`
and prints the pending list.

## Make targets

| Target | What it does |
|---|---|
| `make` | netlists the xschem leaf cells, places and routes the sequencer with the stock ORFS flow (`make sequencer`) and writes the routed netlist as SPICE and as an Icarus netlist, and rebuilds the bench stimuli for comparison |
| `make sequencer` | the flow once, when the RTL or `flow/` changed, then `build/sequencer/bosun_sequencer.spice` (routed cells and wire capacitance), `bosun_sequencer_sim.v` and `bosun_sequencer_cosim.vvp` |
| `make flow` | the flow bench into `build/flow/`, always from the RTL; prints the slow-corner setup slack, the fast-corner hold slack and the route violations |
| `make sim MODE=fast CORNER=ss VDD=1.08 TEMP=-40` | the march at one corner: checkerboard and inverse written in half-rows and read back as words; prints the words read and the error count |
| `make snm MODE=margin` | read butterflies of the cell with its bit line behind the precharge switch from a source at the precharge level, so that it sags while the cell reads 0, and again from the level where it floats once the switch opens |
| `make offset` | the sense amplifier's fixed-seed mismatch bench (30 samples) |
| `make sweep-snm` | SNM against precharge from VDD/2 to VDD, into `results/snm_sweep.csv` and `.png` |
| `make crossings` | each block's shortest bench at the crossings of the specification's ranges that the sign-off corners miss (`crossings/crossings.toml`, outside CI), into `results/crossings.csv` |
| `make patterns` | the march deck on four random request patterns from fixed seeds (`shuffle1` to `shuffle4`) at the five corners in both modes (`patterns/patterns.toml`, outside CI), into `results/patterns.csv` |
| `make layout` | draws the column in Magic and writes the GDS of the column and its blocks, Magic's capacitance-only extraction of the column and its DRC counts into `build/layout/`, prints the column's area, checks the two kit rules on it (`make column-rules`) and renders `doc/column_layout.png` (`make` builds the GDS alone) |
| `make layout-rules GDS=file.gds [TOP=cell]` | the tie distance (LU.b) and wide-line spacing rules of the kit on one GDS, by `tools/layout_rules.py` under `$PYTHON_EXE`; stops on any violation and on an empty or unreadable layout |
| `make foot` | draws the precharge switch and write driver in Magic at three pitches and as two abutted columns, and checks their DRC and LVS (`doc/column_foot.md`) |
| `make logic` | the sequencer's logic bench around the model and the reset test of its netlist, in `build/logic/` |
| `make model CORNER=ss VDD=1.08 TEMP=-40` | the model bench at one corner (default tt, 1.2 V, 27 C): the block runs, the fitted parameters in `build/model/CORNER_VDDV_TEMPC.params`, and the model's access time against the transistors' |
| `make check` | pytest, the two kit rules on the drawn column (`make column-rules`), then `signoff run` on every configuration |

## Design

### Read and write

The sequencer samples REQ, WE, ADDR, HALF and DIN at the falling CLK edge in phase 3, while
CYCLE is high, and the next rising edge opens the cycle. At that falling edge it loads the row
select one-hot and opens the request's windows (rwl_en, and wwl_en_l or wwl_en_h for a write),
and at the falling edge in phase 0 it closes them again. The windows change only while CLK is
low. At the array's edge an AND gate per window passes the CLK high half that opens the cycle
to the row drivers and write drivers, so RWL, WWL and WEN follow the CLK pin through that gate,
a buffer and the row driver, much as SAE follows it through its own driver. No flop or clock
tree of the sequencer lies in the word line's path, and the bit line gets the CLK high time
less the difference of two short driver paths before a fast-mode SAE. Between requests the row
drivers see no clock. RWL fires on the whole row during a write too, so the eight cells of the
other half see a read and nothing more, and the write goes through both access devices while
the write drivers hold the bit lines.

| Signal | Fast mode (MODE = 0) | Margin mode (MODE = 1) |
|---|---|---|
| windows and row select | falling edge in phase 3 to falling edge in phase 0 | the same |
| RWL, selected row | CLK high half of phase 0 | CLK high half of phase 0 |
| WWL and write drivers, addressed half-row | CLK high half of phase 0 | CLK high half of phase 0 |
| SAE, read | CLK low half of phase 0 | CLK high half of phase 1 |
| PRE_N low, reference sample closed | falling edge in phase 1 to falling edge in phase 3 | rising edge of phase 2 to falling edge in phase 3 |
| PRE_N, no request | low (precharge on) | low (precharge on) |
| bit-line precharge (VPC) | 0.75 VDD | 0.6 VDD |
| sense reference (VREF) | 0.65 VDD | 0.5 VDD |

SAE is gated from CLK by its own transistor driver, so no flop sits in the access path. Each
sense amplifier samples VREF onto its own capacitor through a transmission gate while PRE_N is
low. When the StrongARM fires, its input pair kicks the floating bit line and the floating
reference sample alike, so the kick is common mode. The reference gate's pMOS is a replica of
the column's precharge switch, so the charge both switches push into their nodes as PRE_N rises
is common mode as well.

That charge would lift the bit line 130 to 175 mV above VPC, and the cell would then be read
near 0.72 VDD in margin mode rather than 0.6 VDD. Dummies therefore take the charge back: a
3 um pMOS on BL (half the switch) beside the switch in `bosun_precharge_switch`, and a 4.4 um
pMOS and a 0.6 um nMOS on the reference sample in the sense amplifier, whose latch drives every
dummy gate. They turn on as PRE_N rises, so the cell is read with BL
at VPC, and a latch set by SAE and cleared by precharge turns them off again as the StrongARM
fires. The StrongARM therefore sees both inputs lifted by their kicks, as it would without the
dummies; at the compensated levels its nMOS pair could not decide within the margin-mode SAE
pulse at ss, -40 C (`doc/failures/strongarm-slow-at-compensated-levels.md`).

While no request comes, precharge stays on and every enable stays low. The sequencer ends
precharge at the falling CLK edge in phase 3 only for a request sampled there. The word line
falls about when a fast-mode SAE rises, so a read of 0 stops pulling its bit line as the
StrongARM decides. In margin mode the bit line floats from the end of the CLK high half to SAE,
about 1.4 ns, and the 15 cells holding 0 on it leak too little to matter there.

### Macro ports

| Port | Direction | Description |
|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V |
| CLK | input | 400 MHz, duty cycle 45 to 55% |
| RST_N | input | asynchronous reset, active low; CLK must run while it is low; hold it low until 5 us after VDD reaches 90% (the pregen_startup limit), and for 128 cycles (1.28 us, the BUSY time that the mode_change rows hold) after MODE changes while it is low; hold it 0.5 ns clear of a falling edge when it rises |
| REQ | input | request; sampled at the falling CLK edge in phase 3 (CYCLE high), and the next rising edge opens its cycle |
| WE, ADDR[3:0] | input | write (1) or read (0), row; sampled with REQ |
| HALF, DIN[7:0] | input | half-row (0 for bits 7:0) and its data; sampled with REQ |
| MODE | input | 1 margin mode, 0 fast mode; sampled at the edge that opens a cycle |
| DOUT[15:0] | output | read word, held by the SR latches until the next read's sense enable; in fast mode valid 3.5 ns at most after the rising CLK edge that opens the read's cycle (access_fast), which comes one CLK low time after the falling edge that sampled the request |
| CYCLE | output | high in phase 3, so the next rising CLK edge opens a cycle |
| BUSY | output | high for 128 cycles after a MODE change; a request then is ignored |

REQ, WE, ADDR, HALF and DIN must be valid from 1.0 ns before the falling edge in phase 3 until
the rising edge that opens the cycle, the window that the flow constrains (Sequencer flow); the
setup is 2.125 ns (55% duty) to 2.375 ns (45% duty) before that rising edge. Inputs held only to
the falling edge are taken wrongly, because the row-select and write-data flops are clocked a
buffer and a falling-edge clock gate behind the CLK pin, while the inputs reach their D pins
through logic gates alone: at the flow's fast corner the request gate clocks the row selects
0.215 ns after the sequencer's clk port, and inputs that change at the falling edge miss hold
by 0.174 ns (OpenSTA on the routed netlist of commit 894e706, their -min input delay moved to
that edge). Reset holds the sequencer in phase 2, so the first rising edge after
RST_N rises starts phase 3. When RST_N rises while CLK is high, the request is
sampled at the falling edge in that phase 3 and its cycle opens at the second rising edge
after RST_N rose; when it rises while CLK is low, the first cycle after reset takes no request.

A request sampled with BUSY low always completes. When MODE is first seen to change at a cycle
edge, a request sampled at that edge still runs with the old mode's timing and levels; the
mode register follows one cycle later and BUSY is high from that edge for 128 cycles while the
precharge and reference levels move. While RST_N is low the mode registers follow MODE, so the
first cycle after reset is not busy even when MODE changed during reset. Nothing then holds
requests off while VPC and VREF move, both 0.15 VDD from their new taps at a change of mode,
which is why RST_N stays low for 128 cycles after such a change (port table). Reset holds every
enable low and precharge on.

### Blocks

| Block | Form | Contents |
|---|---|---|
| `bosun_cell` | xschem | 6T with split word lines: the left access device on RWL reads onto BL, the right one on WWL joins it for writes |
| `bosun_precharge_switch` | xschem | one pMOS from VPC to BL, and its half-width kick dummy on BL, gated by HOLD from the sense amplifier |
| `bosun_write_driver` | xschem | tri-state inverters on BL and BLB, enabled by their half's WEN |
| `bosun_column` | SPICE, drawn | 16 cells, the precharge switch and the write driver; drawn in Magic, and simulated as its extraction |
| `bosun_wl_driver` | xschem | per row, a NAND2 and inverter for each of RWL, WWL_L and WWL_H |
| `bosun_sae_driver` | xschem | gates CLK with the two sense enables and drives the 16 sense amplifiers |
| `bosun_sense_amp` | xschem | reference sample gate and capacitor, kick-compensating dummies on the sample and the latch that drives HOLD for them and for the bit line's dummy, StrongARM with nMOS inputs, SR latch and DOUT driver |
| `bosun_ladder` | xschem | 20 rppd units with mode-selected taps and 2 pF of cap_cmim on VREF |
| `bosun_bias` | xschem | constant-gm reference with a start-up device |
| `bosun_ota` | xschem | nMOS pair with a load of gain 15, and a pMOS common-source stage onto the hold capacitor that copies the load's diode at the sink current |
| `bosun_pregen` | SPICE | ladder, bias, OTA and the 16 pF cap_cmim hold capacitor on VPC |
| `bosun_core`, `bosun_sram` | SPICE | core: columns, drivers, sense amplifiers and precharge generator; macro: core, sequencer netlist and control buffers |
| `bosun_sequencer` | SystemVerilog | phase counter, sampling window, word-line windows, row selects, write data, precharge, sense-enable, mode and BUSY registers |

The macro's array-edge gates (three sg13g2_and2_2 with their sg13g2_buf_8 and sg13g2_buf_4
drivers) sit in `bosun_sram` beside the other control buffers. The sequencer is placed and
routed on sg13g2_stdcell by the stock ORFS flow and written as a SPICE netlist of kit cells with
its wire capacitance (see Sequencer flow). The two-bit phase counter and the sampling window,
a flop that is high from the falling edge in phase 2 to the one in phase 3, are clocked on
every 400 MHz edge, and the fast-mode SAE latch is open in every CLK high half. The other
registers sit behind clock gates that pass only the edges where they change: two
sg13g2_lgcp_1 for rising edges, and four falling-edge gates, each an sg13g2_dlhq_1 latch that
is open while CLK is high and an sg13g2_nor2b_1, which the kit does not have as one cell. The
request's enable comes from the sampling window rather than from a decoded phase, because a
decode of the counter settled too late in the CLK high half of phase 3 at ss, -40 C
(`doc/failures/request-enable-late.md`).

### Column layout

The column is drawn by `layout/bosun_column.tcl`, which draws the cell, takes the precharge
switch and write driver from the procedures in `layout/bosun_foot.tcl`, stacks them and writes
each block's GDS into `build/layout/`. The picture below is made by `make layout`
(`layout/plot_column.py`), with the foot on the left.

![column layout](doc/column_layout.png)

The cell is 2.7 um square. Its four nMOS sit on one N+ strip across the pitch: BL contact, RWL
access gate, Q, pull-down, a VSS contact shared by both pull-downs, and the mirror image out to
BLB. The two pull-ups (0.15/0.25 um) sit on a P+ strip in the well above, and the two inverter
gates cross over between the strips with a poly contact each. The strip sets the pitch, since
every contact needs 0.11 um to its gate and the narrow access channels need 0.07 um more where
the diffusion steps down to them. BL and BLB run on Metal2 0.27 um in from each edge, right
over the end contacts, so their vias stack on the diffusion contacts. The access gates are
contacted below the strip and reach their Metal3 word lines through short Metal2 bars, RWL at
0.445 um and WWL at 0.855 um above the cell's VSS edge. A Metal2 strap down the middle of the
cell joins the VDD rails of the whole array.

Rows alternate in orientation, so each pair of rows shares one VDD rail, well and well tie, and
each boundary between pairs shares a VSS rail and substrate tie. Every cell has its own ties (a
P+ tie under the pull-downs' VSS contact and an N+ tie under the VDD rail), so each block passes
DRC and LVS alone and no N+ area lies more than one cell height from a substrate tie, against
the 20 um of LU.b. Row 0 is mirrored, so the array meets the precharge switch, whose well runs
to its top edge, with its VDD edge. The array starts 0.1 um above the switch to keep its rail
and strap clear of the switch's PRE_N contact, and BL and BLB cross that gap on Metal2.

| Block | Width x height (um) | Bottom edge above the column's (um) |
|---|---|---|
| `bosun_write_driver` | 2.7 x 19.15 | 0 |
| `bosun_precharge_switch` | 2.7 x 7.9 | 19.15 |
| `bosun_cell`, 16 rows | 2.7 x 2.7 each | 27.15 to 67.65 |
| `bosun_column` | 2.7 x 70.35 (190 um2) | |

The VSS rails, and the VDD rails of the array and of the foot, are labelled as separate pieces,
which the macro's Metal4 straps join (`joined` in `signoff/column.toml`). Metal4 and above are
left to the macro and to the cap_cmim over the array.

`signoff run signoff/column.toml` signs the column off, and CI runs it: no error from KLayout's
deck or from Magic in any of the four cells, LVS matches in each (110 devices and 40 ports for
the column), and write_time on the extracted column is as below (the table comes from CI's run
of the commit named under Results). It also plants one layout fault: `tests/faults/bl_via_missing.patch`
draws the cell's via from BL down to its contact for BLB only, a contact left out of a bit
line, and the cell's LVS fails on it (port BL lacks the access device's drain). `make layout`
runs `tools/layout_rules.py` on the column's GDS (LU.b and the wide-line spacing, no
violation) before it renders the picture.

| Corner | -40 C | 105 C |
|---|---|---|
| tt, 1.2 V | 0.133 ns | 0.141 ns |
| ss, 1.08 V | 0.229 ns | 0.228 ns |
| ff, 1.32 V | 0.088 ns | 0.100 ns |

Sign-off simulates the extraction in every bench that includes `spice/bosun_column.spice`,
which has lost its estimated wire capacitors. The `bl_cap` bench (`signoff sim
signoff/column.toml bl_cap --corner tt,ss,ff -j 1`) drives BL of the extracted column through
1 kOhm at 10 MHz with every device on it off, and finds 30.6 fF at tt (31.2 fF at ss, 30.0 fF
at ff). Magic's wiring on BL is 13.8 fF, against the 7.6 fF estimated: the column is 70 um
tall rather than the 38 um assumed, 43 um of it array and 27 um foot. The devices give about
17 fF (15.2 fF on the schematic, whose kick dummy came after the 18.2 fF estimate). With the
sense amplifier's 3 fF, BL is about 34 fF against the architecture's 25 fF budget. The settle
bench at ss in margin mode (`signoff sim signoff/bosun_sram.toml settle --corner ss --at
margin=1 -j 1`) with the 10 pF hold capacitor then ended precharge with BL 22.0 mV from its tap, against bl_settle's 20 mV
(16.7 mV on the schematic). The hold capacitor on VPC is now 16 pF rather than 10 pF, which
takes that back (`doc/failures/bl-capacitance-over-budget.md`); the bit line's capacitance
stays over its budget and is listed in `signoff/pending`. The heavier bit line also took the
StrongARM's kickback on BL down against the reference sample's, and the kick bench's mean
offset to -23.7 mV at tt in fast mode; the sample's cap_cmim is now 12.6 fF instead of 5.4 fF
(`doc/failures/offset-with-drawn-bit-line.md`), and the benches that stand one capacitor for the
column take its value from the bl_cap bench. The whole-macro benches start the
array from `.ic` lines on the extraction's own names for the storage nodes
(`doc/failures/extracted-names-in-ic.md`).

### Benches

Whole-macro benches instantiate `bosun_sram` with every analog block as transistors, drive CLK
and the inputs through sg13g2 buffers from sources with 50 ps edges, load each DOUT with
10 fF, start the precharge generator and the array from `.ic` and release reset at 8 ns,
0.5 ns into a CLK high half (power-up is the `startup` bench's job). The inputs change 4 ns
before the edge that opens their cycle, 2.75 ns or more before the falling edge that samples
them. The access, power and idle benches run the sequencer as its routed transistor netlist.
The access bench reads row 1 (zeros), row 0 (ones, started from `.ic`) and row 1 again, so
every bit line reads a 1 under 15 zeros, and prints the access time, CLK to SAE, the read
margins (BL minus its reference sample at SAE's 50% point for the read of 1 and the reads of
0, worst column), `rwl_to_sae_ns` (RWL at 50% to SAE at 50%) and `pre_to_rwl_ns` (PRE_N at 50%
rising to RWL at 50%), the least of the three reads. Its parameter `duty` is the CLK high
fraction: 0.55 by default, where fast-mode SAE comes latest and precharge ends closest to RWL
(`access_fast`, `pre_to_rwl`), and 0.45 for the rows where the bit line has least time
(`read_margin_one`, `read_margin_zero`, `rwl_to_sae`).

CLK comes from one of two sources, both high for the fraction `duty` of each 2.5 ns period:
45% in the march, halves, write and settle benches and the model's access testbench, 50% in
the power and idle benches. The access and power benches use a PULSE with linear 50 ps edges
(`benches/clock_linear.spice`). The march and halves benches use a raised-cosine
50 ps edge with one breakpoint at the start of each edge (`benches/clock_smooth.spice`): the
PULSE's breakpoint at each end of an edge made ngspice restart at a tenth of its step twice an
edge, about ten time points an edge and 54% of the march's points, and the smooth source cut
the march's transient time by about a fifth (`doc/failures/ci-time-march-cost.md`). Where the
macro's own clock buffers switch, 100 to 300 ps into each edge, the decks' 100 ps largest step
(below) keeps the solver's steps short. The harness's sg13g2 buffer shapes the edge that the
macro sees in both cases.

The march (96 cycles) and the `halves` bench (distinct bytes in the two halves of a row, one
half rewritten alone) run the same netlist in Icarus through `d_cosim`, with the cell
functions taken from the kit's typical Liberty file, behind sg13g2 buffers. The Icarus view has
no delays, so XSPICE adds them behind it: 10 ps in the input bridge, d_cosim's own output
delay of 700 ps for every output, and digital buffers that bring the windows to 1,000 ps, the
row selects to 1,050 ps and PRE_N to 1,150 ps. These are the routed transistor netlist's
delays at ss, -40 C from the edge that launches each output, less what the bridges and output
buffer add. The `seq_delay` bench drives both views side by side with the macro's loads and holds the
co-simulated outputs no earlier than the transistors' at every corner (project row
`march_sequencer_late`), so the march never gives a read more bit-line time than the macro
does. The march judges logic levels, so it runs at reltol 5e-3 and vntol 1 mV and integrates
with gear (second order), and its largest step is 100 ps. The plain and the damped trapezoidal
rule each left one or two of the ten march runs stopped with "timestep too small" after a long
step across a CLK or buffer edge, and gear and the input bridge's 10 ps (in place of 1 ps, which
forced a 1 ps step straight after such a long one) ran all ten in the CI run of commit efd4081.
At these tolerances the truncation test hardly ever shortens a step, because a node of the
macro moves less charge than chgtol (1e-14 C). With the 200 ps maximum step of the `tran` line
the solver crossed the sense amplifiers' regeneration in one step, Newton then diverged until
the solution was NaN, and because the kit's OSDI models evaluate every retry at the failed
iterate, random patterns stopped now and then (`doc/failures/march-timestep-too-small.md`).
The 100 ps limit halves those steps for about 14% more time points. A chgtol of 1e-15 C also
ran the stopped pattern through, but it still left steps of up to 143 ps there, and the march
at ss in fast mode took 29.8 minutes against 23.0 with the 100 ps limit on the machine of those
runs.

The whole-macro benches (march, halves, access, power) and the settle, startup, mode_change
and seq_delay benches run on KLU. Where it was compared with Sparse at one corner (access,
power, settle, startup, mode_change) it gave the same figures, and it finishes the access
run at ss, -40 C, where Sparse stalled. The short column and sense-amplifier benches stay on
Sparse. The precharge generator has two more benches: `mode_change`
switches MODE from fast to margin and back with precharge running at 100 MHz and compares VPC
and VREF with their new taps when BUSY falls, 1.28 us later, and `startup` ramps VDD in 10 ns,
1 us and 100 us and reports the slowest. The `settle` bench follows its eight all-zeros reads
with 16 cycles of reads of both rows and half-row writes, and prints how far VPC and the
reference samples end precharge from their ladder taps after them (`vpc_level_mv`,
`ref_level_mv`). The `idle` bench holds REQ low after reset and averages the supply over four
cycles (`idle_power_mw`). The `snm` bench feeds each butterfly cell's BL through a precharge
switch from a source at the precharge level behind 100 ohm, so BL sags while the cell reads 0:
to 0.626 V against 0.72 V at tt in margin mode, and to 1.173 V with a VDD precharge (`signoff
sim` at tt on commit 894e706). It also measures where BL and the reference sample sit 1 ns
after the precharge switch opens, with the compensating dummies of one sense amplifier
(`kick_mv`, `ref_kick_mv`), and repeats the butterflies at that BL level (`snm_float_mv`).

### Logic bench and reset test

The `logic` bench (`tools/logic_bench.py`, or `make logic`) runs two Icarus testbenches and
prints `failures` and `checks` summed over both, and `unknown_outputs` from the reset test. It
compiles the RTL and the model from source on every run and takes the gate netlist from
`make sequencer`, stopping with a message when that netlist is missing. A compile or
simulation that stops, or a log that lacks one of its counts or gives one twice, ends the bench
with an error instead of a figure.

`sim/bosun_logic_tb.sv` drives the macro model with its default parameters for 50,000 random
cycles from seed 1 (`+seed=N`, `+cycles=N`). It keeps its own reference of the phases, BUSY,
the mode registers, the array and DOUT. Three cycles in four carry a request, about half of them
writes of a random half-row. The model reads a half never written as unknown, so a read of such
a row writes that half instead. Inputs are set at the start of phase 3 and scrambled in
phase 1, where they must not matter. MODE changes about once in 400 cycles outside BUSY, and
now and then during BUSY, which restarts it. RST_N falls about once in 1,500 cycles at a random
time, stays low for 0.3 to 25 ns and rises at a random time at least 50 ps from a clock edge.
While it is low, the inputs ask for a request in the first cycle after reset, with MODE changed
at that edge half of the time, and they are held through the phase 3 that follows reset. The
reference takes that request only when a falling edge in phase 2 came after RST_N rose.

| Check | When |
|---|---|
| row selects (the last request's row), RWL_EN, WWL_EN_L/H (open from the falling edge in phase 3 to the one in phase 0), SAE_FAST, SAE_MARGIN, PRE_N, write data, mode_q, BUSY and CYCLE against the timing table and the reference | middle of every half clock |
| RWL, WWL_L, WWL_H (the CLK high half of phase 0) and SAE at the core, after their drivers' delays | end of every half clock |
| row selects one-hot or zero; word lines only on the row taken, write word lines only on its half-row; SAE only for a read, 0.45 ns after CLK falls in phase 0 (fast) or rises into phase 1 (margin); DOUT moving only within 1 ns of SAE | every change |
| the word read, DOUT held between reads, the array against the reference | start of phase 3 |
| row selects and enables low and PRE_N low while RST_N is low | every change in reset |
| the model's misuse count (`errors`) at 0 | every change and the end |

We expect reset to keep the array. A write whose 10 ns cycle had not ended when RST_N fell may
have been cut, so the bench forgets that half-row until it is written again, and every other
half-row must keep its word. After a cut read DOUT is not checked until the next read. The run
also fails when it took no read and no write at the edge of a MODE change, no request in the
first cycle after reset with MODE changed, ignored no request during BUSY, read in one mode
only, or had no write cut by reset. With seed 1 it took 86 requests at a MODE change (45 of
them reads) and 17 in the first cycle after reset (6 with MODE changed), ignored 11,273
requests during BUSY, and its 28 resets cut 8 writes and 5 reads (run of commit 9fb6460).

`sim/bosun_reset_tb.sv` runs the routed netlist (`build/sequencer/bosun_sequencer_sim.v`
with `sim/sg13g2_lgcp_1.v`). Icarus starts every flop unknown, and the Liberty functions become
Verilog operators that pass an X on. For the first nanosecond RST_N is high and CLK stopped,
and all 33 output bits must then be unknown, which shows both. RST_N is then held low for
eight clocks with every input at a known value, released 0.25 ns before or 0.35 ns after a
falling edge, and followed by 600 cycles of requests with two MODE changes. Every output bit
that is X or Z at any change or half clock after RST_N rises counts once in `unknown_outputs`.
A row select, enable or PRE_N that is not low in reset once a clock edge has come is a failure.
The test runs four times: REQ low in reset, a margin-mode read held in reset, and a write and a
margin-mode read with MODE changed as RST_N rises. In a copy of the netlist edited by hand, the
mode sample flop (which has no reset) with its input held at X left 24 output bits unknown
(busy, mode_q, the enables, PRE_N and all row selects), and the precharge release flop with
its input held at X left 22.

The netlist's BUSY decodes the eight counter flops, and in Icarus it drops for zero time at
the edges where the count goes from 128 to 127 and from 8 to 7. Inside the sequencer BUSY is
only looked at on the falling edge in phase 3 and through the mode gate's latch while CLK is
low, so such a pulse does not reach a register, but a user should sample BUSY rather than
use its edges.

On commit 9fb6460 the logic bench gave 0 failures in 6,310,252 checks over both testbenches
and 0 unknown outputs. The planted fault `window_not_closed` drops the window gate's rwl_en
term, so the word-line windows open with a request but close only at the next one, and every
CLK high half reaches the last row. The RTL bench with the patch applied gave 63,604 failures
in 2,000 cycles (window, word-line and precharge checks).

### Sequencer flow

The sequencer goes from `rtl/bosun_sequencer.sv` to a routed block through the stock
OpenROAD-flow-scripts flow of the ihp-sg13g2 platform. `flow/run_flow.sh OUT` runs it with
`flow/config.mk` and `flow/bosun_sequencer.sdc` into `OUT`, two threads at most, and then times
the routed block once at each corner (`flow/report.tcl`, one OpenROAD session per corner, the
flow's own RC extraction). The flow's synthesis reads the SystemVerilog through slang with
SYNTHESIS defined, so the two sg13g2_lgcp_1 gates and the four falling-edge gates (an
sg13g2_dlhq_1 latch and an sg13g2_nor2b_1) stay as the RTL instantiates them.

The configuration follows what the kit needs from the flow: CORNERS = slow fast with the kit's
slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty, tracks on the cells' 0.48 um by 0.42 um
grid with a layer adjustment of 0.3, fill without decap cells, and a hold margin of 0.05 ns.
No clock tree is built. The ungated clock has 14 sinks within about 30 um, and the macro's pin
buffer (sg13g2_buf_4) drives them directly, as it drives the array-edge gates; a tree of
sg13g2_buf_2 there drew 36 uW more at tt. The CTS step is pointed at the hold gate's output,
a net with a single sink, which TritonCTS skips. Each clock gate drives its own registers
directly: the request gate's 16 row-select flops and the write gate's 8 data flops through an
sg13g2_nor2b_2, the others through the sg13g2_nor2b_1. The flow reports these three nets, clk
(14), the request gate's output (16) and the mode gate's (10), over Liberty's fanout limit of 8.
That limit bounds the range of the Liberty tables, and the transistor benches simulate the
three nets with their routed loads instead. The ports get no buffers of their own, because the macro buffers every heavy output. Timing repair
after the CTS step is our own (`flow/post_cts.tcl`). How the sequencer's power came down from
554 uW to what it is now is in `doc/failures/routed-sequencer-power.md`.

The clock is 2.5 ns with a 50 % waveform at port clk. Its setup uncertainty of 0.125 ns stands
for the port's duty range of 45 to 55 %. That range moves one edge against the other and never
bears on a hold check, so hold keeps 0.05 ns of uncertainty for jitter and the clock wire. The
SDC derates cells and nets by 5 % early and late. Inputs are driven by sg13g2_buf_1 and clk by
sg13g2_buf_4, and every output is loaded with 10 fF. The sequencer's clk port and the
array-edge gates both take the macro's clk_pin, so every output budget counts from the same CLK
edge that the gates see.

| Ports | Constraint against clk | Intent |
|---|---|---|
| REQ, WE, ADDR, HALF, DIN | input -max 0.25 ns, -min 0 | sampled at the falling edge in phase 3, so valid from 1.0 ns before it until the next rising edge |
| MODE | input 1.0 ns | sampled at the rising edge that opens a cycle |
| RST_N | input 0.5 ns | asynchronous; its release is timed as if 0.5 ns after a rising edge, so recovery and removal are checked |
| RWL_EN, WWL_EN_L/H, row selects, write data | output -max -0.2 ns; -min 0.1 ns at the falling edge | change at falling edges; a window up to 0.2 ns after the array's rising CLK starts the word lines that much late, and they must not change before that CLK has fallen |
| PRE_N | output -max -0.2 ns rising, -0.5 ns falling; -min 0 | its rise ends precharge before RWL rises, 0.55 ns after CLK at ss; its fall starts the 5 ns fast-mode precharge |
| SAE_FAST | output -max -0.2 ns at the falling edge; -min 0.1 ns | changes at rising edges and is ANDed with CLK low in the SAE driver; a late one delays SAE |
| SAE_MARGIN | output -max -0.2 ns; -min 0.1 ns at the falling edge | changes at falling edges and is ANDed with CLK high |
| MODE_Q, BUSY, CYCLE | output -max 1.0 ns, -min 0 | read one clock later outside the macro |
| from the BUSY counter and mode registers | multicycle 4 (setup), 3 (hold) | their gate passes only the edges that open a cycle |

`tools/flow_bench.py` is the `flow` bench of sign-off (`--out DIR`, or `$SIGNOFF_DIR`). It
clears the flow's folders, runs the script and prints `setup_slack_ns` (worst setup, recovery or
gating slack at slow), `hold_slack_ns` (worst hold or removal slack at fast) and
`route_violations` (the detailed router's count). It stops with an error and prints no figure
when the flow fails or a report or number is missing.

`make sequencer` runs the bench once into `build/flow/` and then writes the routed netlist
(`6_final.v`) as `build/sequencer/bosun_sequencer.spice`, with each routed net's total capacitance
from the flow's SPEF as a capacitor to VSS and the ports in the RTL's order. Fill cells are left
out. The same netlist, with the cells' Liberty functions and `sim/sg13g2_lgcp_1.v`, is the Icarus view `bosun_sequencer_sim.v`.

The first routed runs missed setup by up to 0.88 ns, in three groups: the BUSY counter into the
falling-edge gates' latches (a path that has four clock periods, now a multicycle path), the row
selects decoded from a registered address (now loaded one-hot, with no decoder after the flops),
and the request's enable decoded from the phase counter (now a flop of its own,
`doc/failures/request-enable-late.md`). The clock tree, about 0.7 ns at the slow corner with the
falling-edge gate and its own two buffers, is why the SDC gives the array's outputs 0.2 ns past
CLK rather than none. With the tree on the ungated clock alone, at ss, -40 C and 45% duty the
read window reached its array-edge gate 0.36 ns before CLK and the row select its driver
0.51 ns before RWL_EN (the model bench's word-line deck on commit 8e4453f), so the word line
follows the CLK pin; at 55% the window's lead was about 0.11 ns. Without the tree every output
comes 110 to 180 ps earlier (RWL_EN 855 ps after its launching edge against 992 ps, row select
1064 against 1173 ps, PRE_N 908 against 1089 ps; `signoff sim` of the seq_delay bench at ss on
commit 3916f59 and on the netlist of commit 8e4453f). The figures of the present netlist are the
CI run's under Results.

### Real-number model

`model/bosun_sram_model.sv` has the macro's ports. It runs the sequencer's own RTL and puts an
analog core, written as equations, behind it:

| Step | Equation | Parameters (block) |
|---|---|---|
| word line | RWL of the selected row follows CLK's high half in a request's phase 0, t_gate + t_wl after each CLK edge | `t_gate_ns` (array-edge gate and its RWL_EN buffer), `t_wl_ns` (`bosun_wl_driver` with its row) |
| precharge | BL = pc x VDD while PRE_N is low, the reference sample = BL - ref_below x VDD, both held from PRE_N's rise | `pc_fast`, `pc_margin`, `ref_below` (ladder taps), `vdd_v` |
| bit line | BL falls at i_read / c_bl from RWL's rise where the open row holds 0 | `i_read_ua` (`bosun_cell`), `c_bl_ff` (`bosun_column` with its amplifier) |
| sense enable | SAE rises t_clk_sae after CLK falls in phase 0 (fast mode) or rises into phase 1 (margin mode) | `t_clk_sae_ns` (`bosun_sae_driver` with 16 amplifiers) |
| decision | DOUT = sign(BL - sample - vos), taking t_sa + tau x ln(dv_fit / dv) after SAE, for a read of 1 and of 0 | `vos_mv`, `t_sa_one_ns`, `t_sa_zero_ns`, `tau_one_ns`, `tau_zero_ns`, `dv_fit_mv` (`bosun_sense_amp` on the drawn column) |
| write | the addressed half-row takes the write data t_write after its WWL rises | `t_write_ns` (column with its write driver) |

The SR latch holds DOUT until a decision differs from it. A cell never written reads as
unknown, and the model counts two word lines at once or an unknown one in `errors`. Its
parameters start at the architecture's budgets, which is how the logic bench runs it, and a
parameter file (`+bosun_params=FILE`) replaces every one of them. A file that leaves one out,
names one the model lacks or has a line that is not `name value` stops the simulation.

The `model` bench (`model/model_bench.py`) is a command bench that fits the model at its corner
and compares it with the transistors in the same run. It lists the column, the word-line
driver, the SAE driver, the sense amplifier and the precharge generator's blocks in `cell`, so
it gets the extracted column, and runs seven short decks from `model/blocks/`:

| Deck | Measures |
|---|---|
| `bitline_ac` | BL capacitance of the drawn column with its sense amplifier, precharge off, at 10 MHz |
| `bitline_read` | read current of a cell holding 0 with BL held at the fast-mode tap, and the charge that one column's RWL takes |
| `write` | WWL at 50% to the flip of a cell written 1 over 0 |
| `wordline` | CLK pin to RWL_EN and the row select, and on to RWL at 50%, through the sequencer's transistor netlist, the macro's buffers and the 16 row drivers, with row 0 loaded by 16 times one column's RWL charge and its wire |
| `sense_offset` (4 runs) | the amplifier on the drawn column deciding at one input, bisected within +-20 mV to 2.5 mV |
| `sense_timing` (2 runs) | CLK pin to SAE, and SAE to DOUT in a read of 1 and then of 0, at 60 and 180 mV beyond the offset, with 16 amplifiers on SAE |

It writes the parameters to `bosun_sram_model.params` in its folder, runs the model in Icarus on
the access bench's reads (`model/bosun_access_tb.sv`: rows 1, 0 and 1, ones only in row 0, CLK
at 50% duty as in the access deck) and runs the access bench's own deck (`benches/access.sp`)
on the whole macro, with the transistor sequencer and the extracted column, at the bench's
corner and temperature. It prints the model's `access_ns`, the transistors'
`transistor_access_ns` and `access_error_pct` for `model_agreement`, and the wrong bits of
each (`read_errors`, `transistor_read_errors`). Wrong reads are figures rather than a failure
of the bench, and then the access times are left out. The transistor run needs nothing from the
fit, so the bench starts it first and runs the block decks beside it, one ngspice process (and
thread) each: at ss the block decks took 3.3 minutes and the transistor run 7.1, so the bench
took 7.1 minutes, where the two one after the other would take 10.4 (`signoff sim` of the model
bench at ss on 8 cores shared with other runs, on the working tree of the commit that made the
change). The project row `model_reads` holds the
model's reads at ss, where the model leaves a read of 0 the least time between RWL and SAE.

In the CI run of commit 80a698b the model was within 4.2% (ss) to 8.0% (ff) of the
transistors' access time at every corner, and always faster:

| Corner | Model, ns | Transistors, ns | Error | RWL to SAE in the model, ns |
|---|---|---|---|---|
| tt | 2.066 | 2.206 | 6.3% | 0.68 |
| ss | 2.623 | 2.739 | 4.2% | 0.32 |
| ff | 1.824 | 1.984 | 8.0% | 0.86 |
| sf | 2.326 | 2.457 | 5.3% | 0.54 |
| fs | 2.322 | 2.477 | 6.3% | 0.52 |

The model takes the whole read current from RWL's 50% point, while the cell's current in fact
rises with RWL and falls as BL drops, so it reaches the sense amplifier with more input than
the transistors do and decides sooner. The last column is the time that the bit line gets in a
read of 0 at 50% duty: at ss the sequencer's CLK-to-RWL_EN delay is 1.18 ns, so the word line
rises only 0.32 ns before SAE, and at 45% duty (0.125 ns earlier SAE) the read of 0 has
little room left, which the access bench on the routed sequencer at 45% duty must show.

### Planted faults

| Fault | Patch | Caught by | Figure with the fault |
|---|---|---|---|
| `word_line_pull_up_narrow` | `bosun_wl_driver`'s RWL pull-up 0.3 um wide, not 3 um | `transistor_reads` at ss | 32 wrong bits in the model bench's transistor run; t_wl_ns went from 0.189 to 0.713 ns while the model, which takes the whole cell current from RWL's 50% point, still read every bit right (`signoff sim` of the model bench at ss on a patched copy of commit 09b0e81) |
| `reference_capacitor_missing` | the sense amplifier's reference sample capacitor left out | `offset_mean` | 56.7 mV at ff in fast mode, 8 of the 10 points over 15 mV |
| `window_not_closed` | the window gate's rwl_en term dropped, so the word-line windows stay open until the next request | `logic_bench` | see Results (CI run) |
| `bl_via_missing` (column configuration) | the cell's BL via drawn for BLB only | column LVS | LVS mismatch |

Each patch says in its first lines that it is a deliberate test bug, and sign-off applies it to
a copy of the project, rebuilds what it touches and reruns the row that must catch it. The
figures are those of the CI run of commit 80a698b, where every fault was caught.

## Files

| Path | Contents |
|---|---|
| `layout/` | Magic Tcl procedures that draw the column foot, and their test driver |
| `xschem/` | leaf cells, several of them written by `tools/schematics/`: bosun_cell, bosun_precharge_switch, bosun_write_driver, bosun_wl_driver, bosun_sae_driver, bosun_sense_amp, bosun_ladder, bosun_bias, bosun_ota |
| `spice/` | SPICE levels above the leaves: bosun_column, bosun_pregen, bosun_core, bosun_sram |
| `rtl/bosun_sequencer.sv` | the sequencer |
| `model/` | the real-number model, its access testbench, the model bench and its block decks |
| `flow/` | the sequencer's ORFS configuration, its SDC, the script that runs the flow and the routed timing report |
| `synth/` | the writer of the sequencer's SPICE netlist |
| `tools/flow_bench.py` | the `flow` bench: runs `flow/run_flow.sh` and reads its slacks and route violations |
| `sim/` | the sequencer's d_cosim top (generated by `sim/write_cosim.py`), a view of the kit's clock gate for Icarus, the logic testbench around the model and the reset testbench of the netlist |
| `tools/logic_bench.py` | the `logic` bench: compiles and runs both testbenches and sums their counts |
| `benches/` | ngspice decks, the whole-macro harness, and the request sequences and starting array states written by `tools/write_stimulus.py` (the settle deck is written by `tools/write_settle.py`) |
| `tools/schematics/` | writers of the sense-path and precharge-generator schematics in `xschem/` (each such schematic says so); `make` rebuilds them and sign-off compares |
| `tools/layout_rules.py` | the kit's LU.b tie distance and wide-line spacing measured on a GDS, run with the klayout module of `$PYTHON_EXE` |
| `bosun_measure/` | measurements called from the benches' post scripts |
| `tests/` | pytest cases of the measurements and the model fit, and the planted faults' patches (`tests/faults/`) |
| `signoff/` | the configuration, the locked limits and the pending list |
| `crossings/` | the configuration of the crossings run, outside CI |
| `patterns/` | the random request patterns and their march decks (written by `tools/write_patterns.py`) and the configuration of `make patterns`, outside CI |
| `results/` | recorded sweeps: SNM against precharge (`tools/sweep_snm.py`), the crossings (`tools/crossings.py`) and the random patterns (`tools/run_patterns.py`) |
| `layout/` | the column's Magic script, the foot's drawing procedures it sources, and the script that renders the column's picture |
| `doc/` | design review table, the column's picture and the design failures met on the way |
