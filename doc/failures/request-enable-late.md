# Request enable late in the CLK high half of phase 3

The sequencer samples a request at the falling edge in phase 3. Each falling-edge clock gate
holds its enable in a latch that is open while CLK is high, so the enable must settle within
that high half. In the first cut of the revised sequencer the enable was
`(phase == 3) & req & ~busy`, decoded from the two-bit counter, which changes at the rising
edge that opens phase 3.

On the synthesised netlist at ss, -40 C, 1.08 V (sequencer alone, the access bench's inputs,
CLK at 55% duty), the counter's flop switched 0.37 ns after the sequencer's clock rose, the
decode 0.16 ns later, and the NAND4 and inverter that drove the enable's dozen loads took
another 0.5 ns, so the enable rose 1.03 ns after the clock edge. In the whole macro, where
CYCLE also drives its output buffer, it came 0.1 ns later still, and the window gate's latch
closed before it: the first read after reset ran and the next two were never taken, with PRE_N
released and no word line. A one-hot phase ring only saved the decode.

The enable now comes from a flop of its own, the sampling window, which is loaded with
`phase == 2` at the falling edge in phase 2 and so is steady a whole half clock before the
latch opens. The other falling-edge gates lost their phase terms too: rwl_en is high only
around the CLK high half of phase 0, and released only around those of phases 0 and 1, so they
open those edges by themselves. With reset holding the counter in phase 2, a release of RST_N
while CLK is high leaves one falling edge in phase 2 to load the window.
