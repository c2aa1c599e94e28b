Design review
=============

The plan of bosun-sram was reviewed before design work by reviewers who had no part in it
and saw only the requirements and the plan. They worked concrete cases through it at the
worst corner and reported the faults they could show. A second review of the revised plan
added five cases, a review of the landed first cut seven more, a review of the macro after
the corners work four more, and a review after the column, model and logic work, with a review
of its revised word-line timing, nine more, of which six are covered here and three (23, 24
and 29, the reference levels, the area and the steady-state test) are on the pending list. Each fault below has its fix, or the reason there is none yet, and names the
test or run that covers it. Where that test or the part it needs is not built yet, the fault
stays on the pending list (``signoff/pending``) and the table says so.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Read of 1 at ss, -40 C, 1.08 V, fast mode: the StrongARM input pair kicks the
       floating 23 fF bit line about 150 mV down while the stiff reference barely moves,
       and the latch decides 0.
     - serious
     - Each sense amplifier samples VREF onto its own capacitor matched to BL through a
       transmission gate that opens with precharge, so the kick is common mode; the
       residual is budgeted at 15 mV.
     - ``offset`` bench (both inputs at their real capacitances, sigma over 30 samples),
       ``kick`` bench (mean offset, project row ``offset_mean``), ``access`` (read of 1
       under 15 zeros), ``march``.
   * - 2
     - CLK to SAE through a stdcell clock gate is 0.54 to 0.60 ns at the slow corner, so
       the access reaches 3.59 ns.
     - serious
     - SAE is gated from CLK by its own sized transistor driver (``bosun_sae_driver``) and
       fires on the falling edge in phase 0 in fast mode; CLK duty is specified at 45 to
       55%; the cell read current floor is 10 uA.
     - ``access`` at every corner and at -40 and 105 C, printing ``sae_delay_ns``.
   * - 3
     - Reading row 8 after row 7 at the fast corner, the old row's word line pulses for
       0.1 to 0.15 ns because the row select falls after the new enable rises.
     - serious
     - Row selects are registered one-hot and cleared at the edge that opens phase 2;
       the word-line enables come straight from flops.
     - ``march`` (row 7 then row 8 in every read sweep), printing
       ``unselected_wl_peak_mv``. The ``logic`` bench holds the row selects one-hot or
       zero at every moment and cleared at the edge that opens phase 2.
   * - 4
     - A 60 dB, 60 degree OTA with a 1.5 ns loop needs about 320 uA at 20 pF; at 150 uA
       the phase margin is 43 degrees.
     - serious
     - 10 pF hold capacitor, 1.5 ns loop, 40 dB DC gain, 200 uA; precharge windows of
       5 ns (fast) and 3.75 ns (margin). The drawn column's bit lines (about 34 fF against
       25 fF) brought the hold capacitor to 16 pF (``spice/bosun_pregen.spice``).
     - ``ota`` (phase margin with the precharge switches open and closed) and ``settle``
       at every corner.
   * - 5
     - About 35 flops clocked at 400 MHz put the sequencer at about 455 uW and the macro
       at about 1.0 mW.
     - serious
     - Only the phase counter and phase enables run at 400 MHz; row selects, write data,
       mode and BUSY registers sit behind clock gates.
     - ``power`` with the synthesised sequencer as transistors.
   * - 6
     - 24 pF of cap_cmim needs about 16,000 um2, four times the array and periphery.
     - moderate
     - 10 pF hold and 2 pF VREF decoupling, about 8,000 um2, over the array, periphery
       and sequencer. Since the column was drawn the hold capacitor is 16 pF, so with the
       1 pF tap filter the macro carries 19 pF, about 12,700 um2.
     - Floorplan estimate in the datasheet, which is not written yet (pending).
   * - 7
     - The march alone costs about 40 CPU minutes per run, and CI more than 80 minutes
       on 8 cores.
     - serious
     - Whole-circuit benches start from ``.ic`` with a one-cycle reset; per-run budgets
       in the bench table; CI's wall time is recorded.
     - CI's per-bench minutes and wall time in the README.
   * - 8
     - A 1 um selector at ss, -40 C is 153 kOhm, so VREF takes 3.4 us to settle after a
       MODE change against 1.28 us of BUSY.
     - moderate
     - Selectors 5 um or wider, 2 pF VREF decoupling.
     - ``mode_change`` bench at every corner: MODE from fast to margin and back with
       precharge running, VPC and VREF against their new taps when BUSY falls (project
       rows ``mode_change_vpc`` and ``mode_change_vref``, 20 mV each).
   * - 9
     - At ff, 105 C the access devices of 128 cells holding 0 already leak 123 nA against
       the 120 nA stretch row.
     - moderate
     - The plan allowed a longer access channel. In this kit the sg13_lv nMOS leaks more
       at longer channels (1.1 nA at 0.13 um, 5.2 nA at 0.25 um, 0.15 um wide, ff, 105 C),
       so the access devices stay at 0.2/0.13 um and only the pull-up pMOS is lengthened.
       The stretch row is missed (909 nA) and recorded.
     - ``leakage`` at ff, 105 C.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 30 36

   * - #
     - Failing case
     - Fix
     - Covered by
   * - R1
     - At ss, -40 C, 1.08 V and 45% duty a routed clock tree of about 0.3 ns delays RWL
       against SAE, which comes straight from CLK, leaving 130 mV on the bit line.
     - Simulate the routed netlist with its clock tree at 45% duty; budget a minimum RWL
       to SAE interval and constrain CLK to word-line enable in the flow.
     - The read word line no longer passes the sequencer's flops or tree (finding 21), and
       the sequencer now has no clock tree: the macro's pin buffer drives its 14 clock sinks
       over the routed wire (finding 28). The ``access`` bench runs the routed netlist, its
       clock net's wire capacitance included, at 45% duty (``read_margin_one``,
       ``read_margin_zero``, ``rwl_to_sae``) and at 55% (``access_fast``, ``pre_to_rwl``);
       the SDC constrains the array-edge outputs, PRE_N and the sense enables against the CLK
       pin with the duty range as setup uncertainty (``flow_setup``, ``flow_hold``).
   * - R2
     - A request sampled at the same edge as a MODE change could be dropped or run with
       the new mode's timing on the old levels, with BUSY low when it was issued.
     - MODE is sampled at the cycle edge; a request accepted with BUSY low runs with the
       old mode's timing and levels, and the mode register follows one cycle later.
       While RST_N is low the mode registers follow MODE, so the first cycle after reset
       is never busy. Nothing then waits for the new levels, so RST_N stays low for 128
       cycles after a MODE change during reset (README, Macro ports).
     - Sequencer RTL, tested by the ``logic`` bench (row ``logic_bench``): requests taken
       at the edge of a MODE change run with the old mode's sense timing and read the
       right word, BUSY then ignores 128 cycles of requests, and the same holds in the
       first cycle after reset. Seed 1 takes 87 requests at a MODE change, 19 of them in
       the first cycle after reset.
   * - R3
     - In a checkerboard both bytes of a word are equal, so swapped or tied half-rows,
       or swapped data bits, still give 0 errors in the march.
     - A short transistor run writes distinct, asymmetric bytes into the two halves of a
       row, rewrites one half alone and checks the whole word.
     - ``halves`` bench at tt (project row ``halves_typical``): row 2 gets 0x3C and
       0xA5, then its high half alone 0x0F, and both read words are compared bit by bit.
   * - R4
     - No row bounds the mean offset; with BL at 17 fF against a 25 fF reference
       capacitor the kick leaves 70 mV of residual and a read of 1 fails.
     - A project row on the mean offset, 15 mV at most in both modes at every corner,
       with the column's bit-line capacitance on the bench's BL input.
     - Project row ``offset_mean`` on ``kick.offset_mean_mv``.
   * - R5
     - The OTA's random offset is not budgeted; a sigma of 3 mV gives 24 mV at 3 sigma,
       past the 20 mV limit of ``bl_settle``.
     - Random offset sigma of the precharge generator 1.6 mV or less, from a fixed-seed
       mismatch run.
     - Project row ``ota_offset_sigma`` on ``ota_offset.vpc_offset_mv`` (30 samples, five
       corners, both modes).

Review of the first cut
-----------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 10
     - The march ran the co-simulated sequencer with d_cosim's 1 ns default output delay,
       so at ss in fast mode RWL rose together with SAE and reads of 0 after a read of 1
       returned 1.
     - serious
     - The co-simulated outputs lag CLK by the transistor netlist's delays at ss, -40 C,
       per group (row selects 0.70 ns, precharge 0.34 ns, other enables 0.21 ns, set in
       XSPICE behind a zero-delay Icarus view). The march integrates with gear, and the
       input bridge turns CLK into a digital edge 10 ps after its crossing: every
       "timestep too small" stop came after a long step across an edge (failure note).
     - ``march`` at every corner in both modes (``function_corners``); ``seq_delay``
       bench holding the co-simulated outputs no earlier than the transistors' at every
       corner (project row ``march_sequencer_late``); ``read_margin_one`` and
       ``read_margin_zero``.
   * - 11
     - With Sparse 1.3 the access run at ss, -40 C did not finish in 60 minutes.
     - serious
     - KLU on the transient benches, each compared with Sparse at one corner; the access
       deck cut to the three reads that ``access_fast`` needs; reset released after one
       cycle instead of three in the whole-macro benches; the march's CLK source with one
       breakpoint an edge. CI took 54 minutes in the run of commit efd4081, still longer
       than the 50 minutes aimed at (see the README's CI table for why).
     - CI's per-bench minutes and wall time in the README.
   * - 12
     - As PRE_N rises the precharge switch lifts the floating bit line by 130 to 175 mV, so
       the cell is read well above its precharge level.
     - moderate
     - The ``snm`` bench measures the kick and repeats the butterflies at that level. The
       kick costs about half of the lowered precharge's SNM gain; a half-width
       compensating dummy on BL and on the reference sample is worked out in the failure
       note and not applied yet (pending).
     - ``snm`` bench's ``snm_float_mv`` (project row ``snm_float_margin``).
   * - 13
     - Every read of 0 swings its bit line to 0 V in fast mode, which the precharge
       generator restores each cycle; the power row misses.
     - moderate
     - A per-block breakdown first (sequencer 343 uW, precharge generator 327 uW). The
       swing itself costs about 17 uW at tt and a word line cut at SAE would save 7 uW at
       most, so the generator's OTA tail and sink were cut to 7 bias units and its ladder
       made three times longer, about 89 uW less; see the power failure note.
     - ``power_fast``; the generator's rows at every corner.
   * - 14
     - The function rows count errors only, so a read with 5 mV to spare passes.
     - moderate
     - The ``access`` bench prints BL minus the reference sample at SAE for the reads of
       1 and of 0, worst column.
     - Project rows ``read_margin_one`` and ``read_margin_zero``, 40 mV each at every
       corner and both temperatures.
   * - 15
     - The offset bench rejected a sample whenever a bisection step fell inside the
       StrongARM's metastability window, so ``offset_sigma`` was not measured at ss and fs.
     - moderate
     - The bisection judges the StrongARM's decision; DOUT is checked separately at
       inputs 5 mV either side of the found offset.
     - ``offset_sigma`` at every corner in both modes.
   * - 16
     - Six leaf schematics are written by a script and every schematic places its devices
       in a grid joined by labels, so the topology can't be read.
     - moderate (style)
     - Drawn schematics, the column's leaves with the layout and the rest with the
       datasheet.
     - The cell and the write driver are drawn, the others are pending.

Review after the corners work
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 17
     - At ss, -40 C, 1.08 V the precharge switch kicks the floating bit line from 0.809
       to 0.946 V in fast mode and by about 130 mV in margin mode as PRE_N rises, and the
       reference sample by about 110 mV, so the margin-mode read happens near 0.72 VDD.
     - serious
     - A 3 um dummy pMOS on BL and dummies scaled to the reference sample's gate (a 4.4 um
       pMOS and a 0.6 um nMOS) take the kicks back while the word line is up. The BL
       dummy sits beside the switch in the precharge switch, the others in the sense
       amplifier. A latch there, set by SAE and cleared by precharge, drives every dummy
       gate (HOLD) and releases them when the StrongARM fires, because at the compensated
       levels its nMOS pair could not decide in margin mode at ss, -40 C.
     - ``snm`` bench at every corner in both modes (``kick_mv``, ``ref_kick_mv``,
       ``snm_float_mv`` and its gain over the VDD precharge; project row
       ``snm_float_margin``); ``kick`` bench (``offset_mean``); ``access`` read margins
       (``read_margin_one``, ``read_margin_zero``); ``march``.
   * - 18
     - power_fast at 0.897 mW and bl_settle at 18.5 mV (ss, margin mode) leave no room for
       the dummies of finding 17 or the drawn column; with no request the macro still
       draws 0.648 mW.
     - serious
     - Only the sequencer's phase counter runs on every 400 MHz edge; the enables,
       precharge, row-select, write-data and mode registers sit behind clock gates, and
       while no request comes precharge stays on and every enable stays low (REQ must be
       high at the falling CLK edge in phase 3). The sequencer has no clock tree of its own
       (finding 28).
       The OTA's second stage now tracks its diode load with a first-stage gain of 15,
       which removes the loop's systematic offset and speeds it up, so its bias went from
       7 to 5 units.
     - ``power_fast``, the ``idle`` bench's project row, and ``bl_settle`` at every corner
       in both modes; ``ota``, ``startup``, ``mode_change`` and ``ota_offset`` for the
       precharge generator's change.
   * - 19
     - A random pattern through the march's deck stopped with "timestep too small" at
       564 ns at ss in fast mode (node ``clk``) and at 605 ns at sf in margin mode (the SAE
       clock buffer).
     - serious
     - Nothing collides at the stops: no event or breakpoint lies near them. Each needs a
       long step across a buffer edge whose node charges are below chgtol, after which
       Newton's voltage test at a quiet node near ground (0.1 mV) fails at every step size.
       The march and halves benches now converge to 1 mV near ground, which their logic
       levels at reltol 5e-3 (5.4 mV at the supply) do not resolve anyway; from the very state
       where every retry had failed, that step converged. The decks' 100 ps largest step
       keeps the solver's steps short where the macro's clock buffers switch. On commit bc158de
       all twenty runs of ``make patterns`` finished with every word right. Why the iterates
       near ground do not settle to 0.1 mV after such a step is not traced further (ngspice
       prints no Newton iterates).
     - ``march`` at every corner in both modes (``function_corners``); ``make patterns``,
       now four fixed-seed random patterns at the ten sign-off points, recorded in
       ``results/patterns.csv``.
   * - 20
     - At ff, 105 C in margin mode, after about 300 ns of a random pattern VPC ends every
       precharge 14 mV above its tap and the reference sample 22 mV below its own.
     - moderate
     - The kick compensation removes the kicks' returned charge, and the tracking OTA its
       systematic offset. The march's and the random patterns' first read comes after 33
       writes (332 to 342 ns), once VPC and VREF have left their ``.ic`` levels.
     - ``settle`` bench at every corner in both modes: ``vpc_level_mv`` and
       ``ref_level_mv`` after 16 mixed reads and half-row writes that follow the eight
       all-zeros reads.

Review after the column, model and logic work
---------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 21
     - At ss, -40 C and 45% duty the fast-mode read of 0 had -31.9 mV of margin: RWL came
       1.40 ns after the CLK pin through the sequencer's clock gate, flop and buffer, and led
       SAE by about 0.2 ns.
     - serious
     - The sequencer samples the request at the falling edge in phase 3 and opens a window
       per word-line group until the falling edge in phase 0. An AND gate per window at the
       array's edge passes the CLK high half to the row drivers, so RWL follows the CLK pin
       through two cells and the row driver. On the routed netlist at ss, -40 C and 45% duty
       RWL leads SAE by 1.007 ns and the read of 0 has 524.6 mV (``signoff sim`` of the access
       bench on commit 9fb6460).
     - ``access`` at 45% duty at every corner and both temperatures: ``read_margin_zero``,
       ``read_margin_one`` and the new row ``rwl_to_sae`` (0.4 ns or more).
   * - 22
     - A random pattern kept apart from the project stopped the march at ss in fast mode with
       "timestep too small" (544.488 ns), where the project's own patterns ran through.
     - serious
     - The solver crossed the sixteen sense amplifiers' regeneration in one step of 135 to
       182 ps, Newton diverged to NaN in the next step, and every retry evaluated the kit's
       OSDI models at that NaN iterate. The march and halves decks now limit the step to
       100 ps (``doc/failures/march-timestep-too-small.md``). On the deck of commit 2fbe9f8
       the pattern of seed 5 stopped at ss in fast mode; with the limit it read all 24 words
       right, as did shuffle1 to shuffle4 at the points run.
     - ``march`` at every corner; ``make patterns`` with four seeds: all 40 runs on commit
       9b36f27 read every word right (``results/patterns.csv``), and on the sequencer without
       a clock tree (commit 3916f59) the four at ss in fast mode
       (``results/patterns_3916f59_ss_fast.csv``); the other 36 are listed in
       ``signoff/pending``.
   * - 25
     - With RWL gated from CLK and WWL and WEN behind the sequencer's flops, a write of 0
       over 1 at ss would go through the WWL access device alone.
     - serious
     - WWL and the write drivers are gated from CLK by the same kind of array-edge gate as
       RWL, so all three act in the same CLK high half. The ``write`` bench drives them
       through those gates, their buffers and the sixteen row drivers from a 45% duty clock
       (0.130 ns at ss, 105 C, against 1.5 ns, ``signoff sim`` on commit 89fccd7).
     - ``write`` at every corner and both temperatures, ``march``, ``halves``.
   * - 26
     - A request held through reset, with RST_N released in the CLK low half, could be taken
       without its row select.
     - moderate
     - Every request register, window and row select is loaded at the same falling edge and
       reset by RST_N, and a request is sampled only after a falling edge in phase 2 with
       RST_N high. Reset holds the phase at 2, so a release in the CLK high half samples the
       request in the next phase 3, and a release in the low half takes none in the first
       cycle.
     - ``logic`` bench: resets at random times with a request in the first cycle after reset
       (17 taken, 6 with MODE changed, in 50,000 cycles from seed 1), and the reset test.
   * - 27
     - The duty range has two ends: the read margins are smallest at 45%, access and the
       guard between the end of precharge and RWL at 55%, and a window loaded at the falling
       edge has only 1.125 ns at 55%.
     - serious
     - The access bench runs at both ends. The SDC takes the duty range as 0.125 ns of clock
       uncertainty and constrains the windows, row selects, write data, PRE_N and the sense
       enables against the CLK pin, allowing them 0.2 ns past it. The routed sequencer takes
       the macro's clk_pin directly. At ss, -40 C and 45% duty its read window reaches the
       array-edge gate 0.36 ns before CLK and the row select its driver 0.51 ns before RWL_EN
       (the model bench's word-line deck on commit 8e4453f), about 0.11 ns before CLK at 55%.
     - ``access_fast`` and the new row ``pre_to_rwl`` at 55%; ``read_margin_*`` and
       ``rwl_to_sae`` at 45%; ``flow_setup`` and ``flow_hold``.
   * - 28
     - CLK on sixteen row drivers and a reference fix together could leave power_fast with
       about 1.6% of room.
     - moderate
     - CLK reaches the row drivers only through the array-edge gates, which pass it only in
       cycles with a request; the row selects are loaded once a request and no longer cleared.
       The routed sequencer has no clock tree: the macro's pin buffer drives its 14 clock
       sinks, which saved 36 uW at tt (``doc/failures/routed-sequencer-power.md``).
     - ``power_fast`` and ``idle_power``.
   * - CI
     - Clean-clone CI overran the 120 minutes a landing allows.
     - serious
     - One CLK grid breakpoint an edge; model and column runs overlap; march and power may
       take 60 minutes. 94 minutes on AMD EPYC (commit eb96ec5).
     - ``.ci/run``; ``ci_time`` pending.
