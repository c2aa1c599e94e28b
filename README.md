# bosun-sram

bosun-sram is a 256-bit (16 words of 16 bits) calibration SRAM macro on IHP SG13G2 for an
industrial sensor interface. It runs from one supply of 1.08 to 1.32 V over -40 to 105 C, on a
400 MHz clock that the sequencer divides into four 2.5 ns phases of each 100 MHz cycle. A read is
single-ended on the left bit line, which is precharged below the supply so that the cell keeps
its read margin: to 0.6 VDD in margin mode (MODE = 1) and to 0.75 VDD in fast mode (MODE = 0).
Each column's StrongARM sense amplifier compares the bit line with a ladder tap 0.1 VDD lower,
sampled onto its own capacitor. Writes go in 8-bit half-rows and reads return 16-bit words.

Every analog block is a first cut in sg13_lv devices, simulated as schematics with junction
areas and estimated wire loads. The column is not drawn yet.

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
          | |         | WWL_H[r] | driver per column  |   | 10 pF hold  |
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

Every figure below comes from ngspice on schematics with estimated wire loads (the column is
not drawn yet), with fixed mismatch seeds where samples are drawn. All come from one CI
sign-off run (`.ci/run` on a clean clone with an empty HOME, `signoff run
signoff/bosun_sram.toml`, every corner, commit efd4081), which ended SIGNOFF OPEN: everything
that failed is on the pending list.

| Row | Limit | Figure | Worst at | Status |
|---|---|---|---|---|
| function_typical: march errors, both modes | 0 bits | 0 bits, 32 words read in each mode | tt | met |
| function_corners: march errors at every corner | 0 bits | 0 bits, 32 words read in each of the 10 runs | every corner, both modes | met |
| access_fast: CLK edge to DOUT, fast mode | 3.5 ns or less | 2.71 ns | ss, 105 C | met |
| snm_margin: margin-mode read SNM, mean minus 3 sigma | 100 mV or more | 153 mV | fs | met |
| offset_sigma: sense-amplifier offset sigma | 8 mV or less | 7.49 mV, every sample of every corner measured | ff, fast mode | met |
| bl_settle: bit line to tap at the end of precharge | 20 mV or less | 18.5 mV | ss, margin mode | met |
| write_time: WWL to cell flip | 1.5 ns or less | 0.177 ns | ss, -40 C | met |
| power_fast: fast mode, 100 MHz, alternating reads and writes | 0.9 mW or less | 0.897 mW | tt | met |
| ota_stability: precharge loop phase margin | 60 degrees or more | 66.8 degrees | ff | met |
| pregen_startup: VDD at 90% to VPC within 20 mV | 5 us or less | 0.126 us, after a 10 ns ramp (VPC follows its tap during the 1 us and 100 us ramps) | ss | met |
| offset_mean (project row): mean sense-amplifier offset | 15 mV or less | 10.6 mV | ff, fast mode | met |
| ota_offset_sigma (project row): VPC offset sigma | 1.6 mV or less | 1.37 mV | fs, fast mode | met |
| read_margin_one (project row): BL above its reference sample at SAE, read of 1 | 40 mV or more | 107 mV | fs, 105 C | met |
| read_margin_zero (project row): BL below its reference sample at SAE, reads of 0 | 40 mV or more | 274 mV | ss, -40 C | met |
| halves_typical (project row): distinct bytes in the two halves of a row | 0 bits | 0 bits | tt | met |
| march_sequencer_late (project row): co-simulated sequencer no earlier than the transistors | 0 ps or more | 21 ps | ss | met |
| snm_float_margin (project row): margin-mode read SNM with BL at its kicked level | 100 mV or more | 141 mV | fs | met |
| mode_change_vpc (project row): VPC to its new tap when BUSY falls | 20 mV or less | 15.7 mV | ff | met |
| mode_change_vref (project row): VREF to its new tap when BUSY falls | 20 mV or less | 4.8 mV | ss | met |
| snm_gain (stretch): margin-mode SNM over VDD precharge | 20 mV or more | 20.65 mV | tt | met |
| array_leakage (stretch): 256 cells in hold | 120 nA or less | 909 nA | ff, 105 C | missed |

The precharge switch kicks the floating bit line 130 to 175 mV above VPC as PRE_N rises, so
the cell is read there. The SNM at that level is the snm_float_margin row; the kick costs the
lowered precharge about half of its SNM gain (11.6 mV of gain left at tt in margin mode), and
its compensation is on the pending list. The crossings run (`make crossings`,
`results/crossings.csv`) met every row except offset_mean, 15.7 mV in fast mode at fast
transistors, 105 C, 1.08 V with slow passives, which is listed. The rows still open (the model,
the logic bench and reset test, the flow, the column layout and the faults) are listed in
`signoff/pending`.

### CI time

The clean-clone CI run of commit efd4081 took 54 minutes on 8 cores, of which the sign-off was
53.8, against the 50 minutes aimed at and the specification's 30. No simulation ran longer than
25 minutes, inside signoff's 30-minute limit. The table gives each bench's runs and minutes from
that run's folders (deck and log times, `tools/bench_minutes.py`). Each ngspice run is one
thread and the pool has one worker a core, so these wall minutes stand for CPU minutes on a
fully loaded machine.

| Bench | Runs | Minutes, all runs | Minutes, longest run |
|---|---|---|---|
| march | 10 | 235.7 | 24.9 |
| offset | 300 | 45.6 | 0.2 |
| access | 10 | 40.0 | 4.4 |
| settle | 10 | 24.5 | 2.9 |
| mode_change | 5 | 17.1 | 4.0 |
| power | 1 | 17.0 | 17.0 |
| seq_delay | 5 | 12.4 | 2.6 |
| kick | 10 | 9.2 | 1.2 |
| snm | 151 | 7.1 | 0.1 |
| ota_offset, halves, write, startup, leakage, ota | 322 | 6.5 | 2.2 |
| all | 824 | 415.1 | |

The 415 CPU minutes need 52 minutes on eight cores however they are packed, so the run is over
50 minutes by its total, not by its order. The march is 57% of it. A CLK source with one
breakpoint an edge took its transient time down by about a fifth on the first 72.5 ns
(trapezoidal rule, `doc/failures/ci-time-march-cost.md`),
but with eight marches running together each took 22 to 25 minutes, against 19.6 to 20.8
minutes when seven ran beside lighter runs, and 25 to 29 minutes in the CI run of commit
5d28f4a. The offset bench lost one transient a sample (45.6 against 52.3 minutes) with the
same figures. Getting under 50 minutes needs about 30 CPU minutes more. The access bench ran 20%
faster with the smooth CLK source but stopped at tt, -40 C with the trapezoidal rule, and has
not been tried with gear; the rest is the march's Newton iterations at each edge.

## Set-up

The project needs the IHP SG13G2 kit under `$PDK_ROOT` (default `/opt/pdk`), ngspice 45 with
XSPICE and its Icarus bridge, Icarus Verilog, Yosys with `read_slang`, xschem, Python 3 with
numpy, scipy, pytest and matplotlib (`python3 -m pip install numpy scipy pytest matplotlib`),
and `signoff`, the sign-off tool that judges every row of the specification. Only a run whose
last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on
the pending list, `signoff/pending`.

A march at typical, then the tests and the whole sign-off:

    make sim MODE=fast CORNER=tt VDD=1.2 TEMP=27
    make check

`make check` runs pytest and then `signoff run` on every configuration in `signoff/`. CI
(`.ci/run`) installs the Python packages, builds everything from source, runs `make check`
and prints the pending list.

## Make targets

| Target | What it does |
|---|---|
| `make` | netlists the xschem leaf cells, synthesises the sequencer with Yosys into sg13g2 cells and writes it as SPICE and as an Icarus netlist, and rebuilds the bench stimuli for comparison |
| `make sim MODE=fast CORNER=ss VDD=1.08 TEMP=-40` | the march at one corner: checkerboard and inverse written in half-rows and read back as words; prints the words read and the error count |
| `make snm MODE=margin` | read butterflies of the cell with its bit line held at precharge, and again at the level the precharge switch's kick leaves it |
| `make offset` | the sense amplifier's fixed-seed mismatch bench (30 samples) |
| `make sweep-snm` | SNM against precharge from VDD/2 to VDD, into `results/snm_sweep.csv` and `.png` |
| `make crossings` | each block's shortest bench at the crossings of the specification's ranges that the sign-off corners miss (`crossings/crossings.toml`, outside CI), into `results/crossings.csv` |
| `make patterns` | the march deck on two random request patterns from fixed seeds (`shuffle1`, `shuffle2`) at the five corners in both modes (`patterns/patterns.toml`, outside CI), into `results/patterns.csv` |
| `make layout`, `make model` | not built yet; they stop with a message |
| `make check` | pytest, then `signoff run` on every configuration |

## Design

### Read and write

A cycle opens at the rising CLK edge after CYCLE (phase 3), where the sequencer samples REQ, WE,
ADDR, HALF, DIN and MODE. The selected row's RWL and, for a write, the addressed half-row's WWL
and write drivers fire in phase 0; the row select is registered one-hot and cleared at the edge
that opens phase 2, so an old word line is low long before the next one rises. RWL fires on the
whole row during a write too, so the eight cells of the other half see a read and nothing more.

| Signal | Fast mode (MODE = 0) | Margin mode (MODE = 1) |
|---|---|---|
| RWL, selected row | phase 0 | phase 0 |
| WWL and write drivers, addressed half-row | phase 0 | phase 0 |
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
near 0.72 VDD in margin mode rather than 0.6 VDD. Each sense amplifier therefore carries
dummies that take the charge back: a 3 um pMOS on BL (half the switch) and a 4.4 um pMOS and a
0.6 um nMOS on the reference sample. They turn on as PRE_N rises, so the cell is read with BL
at VPC, and a latch set by SAE and cleared by precharge turns them off again as the StrongARM
fires. The StrongARM therefore sees both inputs lifted by their kicks, as it would without the
dummies; at the compensated levels its nMOS pair could not decide within the margin-mode SAE
pulse at ss, -40 C (`doc/failures/strongarm-slow-at-compensated-levels.md`).

While no request comes, precharge stays on and every enable stays low. The sequencer ends
precharge at the falling CLK edge in phase 3 only if REQ is high at that edge, and takes the
request at the next rising edge only if precharge was ended for it, so REQ must be high half a
clock period before the edge that samples it.

### Macro ports

| Port | Direction | Description |
|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V |
| CLK | input | 400 MHz, duty cycle 45 to 55% |
| RST_N | input | asynchronous reset, active low; CLK must run while it is low |
| REQ | input | request; must be high at the falling CLK edge in phase 3 (CYCLE high) and is sampled at the next rising edge; a REQ that rises after that falling edge is not taken |
| WE, ADDR[3:0] | input | write (1) or read (0), row; sampled at the edge that opens a cycle |
| HALF, DIN[7:0] | input | half-row (0 for bits 7:0) and its data |
| MODE | input | 1 margin mode, 0 fast mode; sampled at the edge that opens a cycle |
| DOUT[15:0] | output | read word, held by the SR latches until the next read's sense enable |
| CYCLE | output | high in phase 3, so the next rising CLK edge opens a cycle |
| BUSY | output | high for 128 cycles after a MODE change; a request then is ignored |

A request sampled with BUSY low always completes. When MODE is first seen to change at a cycle
edge, a request sampled at that edge still runs with the old mode's timing and levels; the
mode register follows one cycle later and BUSY is high from that edge for 128 cycles while the
precharge and reference levels move. While RST_N is low the mode registers follow MODE, so the
first cycle after reset is not busy. Reset holds every enable low and precharge on.

### Blocks

| Block | Form | Contents |
|---|---|---|
| `bosun_cell` | xschem | 6T with split word lines: the left access device on RWL reads onto BL, the right one on WWL joins it for writes |
| `bosun_precharge_switch` | xschem | one pMOS from VPC to BL |
| `bosun_write_driver` | xschem | tri-state inverters on BL and BLB, enabled by their half's WEN |
| `bosun_column` | SPICE | 16 cells, the precharge switch, the write driver and estimated bit-line wiring |
| `bosun_wl_driver` | xschem | per row, a NAND2 and inverter for each of RWL, WWL_L and WWL_H |
| `bosun_sae_driver` | xschem | gates CLK with the two sense enables and drives the 16 sense amplifiers |
| `bosun_sense_amp` | xschem | reference sample gate and capacitor, kick-compensating dummies on BL and the sample with their latch, StrongARM with nMOS inputs, SR latch and DOUT driver |
| `bosun_ladder` | xschem | 20 rppd units with mode-selected taps and 2 pF of cap_cmim on VREF |
| `bosun_bias` | xschem | constant-gm reference with a start-up device |
| `bosun_ota` | xschem | nMOS pair with a load of gain 15, and a pMOS common-source stage onto the hold capacitor that copies the load's diode at the sink current |
| `bosun_pregen` | SPICE | ladder, bias, OTA and the 10 pF cap_cmim hold capacitor on VPC |
| `bosun_core`, `bosun_sram` | SPICE | core: columns, drivers, sense amplifiers and precharge generator; macro: core, sequencer netlist and control buffers |
| `bosun_sequencer` | SystemVerilog | phase counter, per-mode phase table, clock-gated enables, precharge, row-select, data, mode and BUSY registers |

The sequencer is synthesised by Yosys (`read_slang`) onto sg13g2_stdcell and written as a SPICE
netlist of kit cells. Only the two-bit phase counter is clocked on every 400 MHz edge; the
other registers sit behind five sg13g2_lgcp_1 clock gates that open only for the edges where
they change, so an idle cycle clocks nothing but the counter.

### Benches

Whole-macro benches instantiate `bosun_sram` with every analog block as transistors, drive CLK
and the inputs through sg13g2 buffers from sources with 50 ps edges, load each DOUT with
10 fF, start the precharge generator and the array from `.ic` and release reset after one
cycle (power-up is the `startup` bench's job). The inputs change 4 ns before the edge that
samples them, clear of every CLK edge. The access and power benches run the sequencer as its
synthesised transistor netlist. The access bench reads row 1 (zeros), row 0 (ones, started
from `.ic`) and row 1 again, so every bit line reads a 1 under 15 zeros, and prints the access
time, CLK to SAE and the read margins: BL minus its reference sample at SAE's 50% point for
the read of 1 and the reads of 0, worst column.

CLK comes from one of two sources. The access and power benches use a PULSE with linear 50 ps
edges (`benches/clock_linear.spice`). The march and halves benches use a raised-cosine
50 ps edge with one breakpoint at the start of each edge (`benches/clock_smooth.spice`): the
PULSE's breakpoint at each end of an edge made ngspice restart at a tenth of its step twice an
edge, about ten time points an edge and 54% of the march's points, and the smooth source cut
the march's transient time by about a fifth (`doc/failures/ci-time-march-cost.md`). A second
breakpoint 250 ps into each edge makes the solver resolve the macro's own clock buffers, which
it otherwise crossed in one step of 100 to 200 ps. The harness's sg13g2 buffer shapes the edge
that the macro sees in both cases.

The march (96 cycles) and the `halves` bench (distinct bytes in the two halves of a row, one
half rewritten alone) run the same netlist in Icarus through `d_cosim`, with the cell
functions taken from the kit's typical Liberty file, behind sg13g2 buffers. The Icarus view has
no delays, so XSPICE adds them behind it: 10 ps in the input bridge, d_cosim's own output
delay of 500 ps for every output, and digital buffers that bring the row selects to 750 ps and
PRE_N to 590 ps. These are the
transistor netlist's CLK-to-output delays at ss, -40 C less what the bridges and output buffer
add. The `seq_delay` bench drives both views side by side with the macro's loads and holds the
co-simulated outputs no earlier than the transistors' at every corner (project row
`march_sequencer_late`), so the march never gives a read more bit-line time than the macro
does. The march judges logic levels, so it runs at reltol 5e-3 and vntol 1 mV and integrates
with gear (second order). The plain and the damped trapezoidal rule each left one or two of the ten march
runs stopped with "timestep too small" after a long step across a CLK or buffer edge; gear and
the input bridge's 10 ps (in place of 1 ps, which forced a 1 ps step straight after such a long
one) ran all ten, in the CI run of commit efd4081 and in the runs listed in
`doc/failures/march-timestep-too-small.md`. The charge
tolerance that would keep steps short costs more than signoff's 30 minutes a run allow.
Random request patterns through the same deck still stop now and then (`make patterns`, below).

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
cycles (`idle_power_mw`). The `snm` bench also measures how far the precharge
switch kicks the floating bit line as PRE_N rises and repeats the butterflies at that level
(`snm_float_mv`).

## Files

| Path | Contents |
|---|---|
| `xschem/` | leaf cells, several of them written by `tools/schematics/`: bosun_cell, bosun_precharge_switch, bosun_write_driver, bosun_wl_driver, bosun_sae_driver, bosun_sense_amp, bosun_ladder, bosun_bias, bosun_ota |
| `spice/` | SPICE levels above the leaves: bosun_column, bosun_pregen, bosun_core, bosun_sram |
| `rtl/bosun_sequencer.sv` | the sequencer |
| `synth/` | Yosys script and the writer of the SPICE netlist |
| `sim/` | the sequencer's d_cosim top (generated by `sim/write_cosim.py`) and a view of the kit's clock gate for Icarus |
| `benches/` | ngspice decks, the whole-macro harness, and the request sequences and starting array states written by `tools/write_stimulus.py` (the settle deck is written by `tools/write_settle.py`) |
| `tools/schematics/` | writers of the sense-path and precharge-generator schematics in `xschem/` (each such schematic says so); `make` rebuilds them and sign-off compares |
| `bosun_measure/` | measurements called from the benches' post scripts |
| `tests/` | pytest cases of the measurements |
| `signoff/` | the configuration, the locked limits and the pending list |
| `crossings/` | the configuration of the crossings run, outside CI |
| `patterns/` | the random request patterns and their march decks (written by `tools/write_patterns.py`) and the configuration of `make patterns`, outside CI |
| `results/` | recorded sweeps: SNM against precharge (`tools/sweep_snm.py`), the crossings (`tools/crossings.py`) and the random patterns (`tools/run_patterns.py`) |
| `doc/` | design review table and the design failures met on the way |
