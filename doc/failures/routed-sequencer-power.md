# Power of the routed sequencer

With the sequencer placed and routed by the stock flow, power_fast went from 0.847 mW to
1.087 mW at tt (power bench, commit 9fb6460), against its 0.9 mW limit. The rest of the
macro had not changed: on its own supply, in the power bench's request sequence at tt, the
sequencer drew 554 uW, against 253 uW for the same RTL as an unrouted netlist without a clock
tree (our own deck of the sequencer alone, outputs unloaded). The flow had put a clock tree of
21 sg13g2_buf_4 on the ungated clock and on every gated one, a buffer on every port (50 cells
that switch with the data), and 21 delay cells for a hold margin of 0.1 ns.

| Change | Sequencer, tt |
|---|---|
| flow as first set up | 554 uW |
| tree of sg13g2_buf_2 | 494 uW |
| no port buffers | 456 uW |
| tree on the ungated clock only, each gate driving its own flops | 404 uW (setup missed by 0.27 ns) |
| request and write gates through sg13g2_nor2b_2 | 376 uW (both corners met) |
| hold margin 0.05 ns | 362 uW |

With 376 uW, power_fast was 0.893 mW (commit fb8b7b3), and the idle bench gave 0.395 mW in
margin mode against its 0.4 mW row (commit 8e4453f). The gap to the unrouted netlist is the
tree on the ungated clock (a root and two leaves switching at 400 MHz), the routed wire, and
the cells the flow upsized for timing. The 5% of room that power_fast should keep is not
reached, and it is listed in `signoff/pending`. What would take the rest: a clock net without
a tree (14 sinks, which the macro's pin buffer could drive) and the sampling-window flop behind
a gate.
