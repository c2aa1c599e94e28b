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

With 376 uW, power_fast was 0.893 mW (commit fb8b7b3), and with 362 uW 0.879 mW in the CI run
of commit 8e4453f, 2.3% below its limit where 5% of room was asked for. The idle bench gave
0.395 mW in margin mode against its 0.4 mW row in that run.

The rest went into the ungated clock. With the sequencer alone on its own supply, in the idle
bench's sequence at tt, it drew 185 uW with no request at all, and the buffer at the CLK pin
27 uW more. Taking the tree out (the macro's pin buffer driving the 14 sinks and the tree's
wire directly) gave 109 uW and 67 uW, 36 uW less in all. The first netlists without a tree
then missed setup and hold:

- The write gate's latch missed its gating check at the slow corner by 0.12 ns. The tree had
  delayed the gate's NOR by about its own latency, and without it the request's enable
  (REQ, then BUSY's eight-bit OR, then a placement buffer) came too late. BUSY only changes at
  the cycle edge, so the sampling-window flop now holds it, and the enable is one AND of that
  flop and REQ.
- Hold at the fast corner then needed 18 delay cells at a margin of 0.1 ns, two of them on the
  phase counter, which switches at 400 MHz. The flops that missed were on one edge with no
  skew, and they missed only the 0.125 ns of uncertainty that stands for the duty range. That
  range moves one edge against the other and never bears on a hold check, so hold now keeps
  0.05 ns of uncertainty, and the flow inserts one delay cell.

| Change | Sequencer, tt | Clock pin buffer, tt |
|---|---|---|
| tree of sg13g2_buf_2 on the ungated clock (commit 8e4453f) | 362 uW | 27 uW (sg13g2_buf_2) |
| no tree, hold margin 0.1 ns, 18 delay cells | 304 uW | 68 uW (sg13g2_buf_4) |
| no tree, BUSY in the sampling-window flop, hold uncertainty 0.05 ns, one delay cell | 282 uW | 69 uW (sg13g2_buf_4) |

(Our own deck of the routed netlist alone on its own supply, in the power bench's request
sequence, outputs unloaded, at tt.) With the last netlist (commit 3916f59), `signoff sim` of
the power bench at tt, extracted column, gave power_fast = 0.837 mW, 7.0% below its limit, and
the idle bench 0.356 mW in margin mode and 0.355 mW in fast mode.
