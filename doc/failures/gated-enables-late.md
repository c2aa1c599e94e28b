# Phase enables late after clock gating

When the word-line, write and sense enables moved behind a sg13g2_lgcp_1 clock gate, the
seq_delay bench at ss (`signoff sim signoff/bosun_sram.toml seq_delay --corner ss -j 1 --out
build/seq_ss`, transistor netlist) put them 590 to 610 ps after the sequencer's clock edge
instead of about 360 ps, and PRE_N's falling edge at 686 ps. The co-simulated view still had
the old delays, so march_sequencer_late read -244 ps. The d_cosim delays were raised to
500 ps for every output, 750 ps for the row selects and 590 ps for PRE_N, which gives 18 ps at
ss and 122 to 329 ps at the other four corners (`signoff sim signoff/bosun_sram.toml seq_delay
--corner tt,ss,ff,sf,fs -j 2 --out build/seq_all_final`).

In the first version the margin-mode precharge restarted through row_loaded, a flop on the row
clock, whose gate drives 17 flops. That clock reached its flops about 250 ps later than the
gate that ends precharge, so the margin-mode precharge would have lost about 0.2 ns of its
3.75 ns at ss, where bl_settle has 1.5 mV of room and the settle bench assumes the full
window. The flop that holds precharge off in margin mode (margin_hold) now sits on the enable
clock. That path is no slower than the one that ends precharge at the falling edge in phase 3
(rwl_en at 618 ps against PRE_N at 740 ps at ss), so the window keeps its 3.75 ns.

Sizing the SAE clock buffer down from buf_4 to buf_2 moved CLK to SAE at ss, -40 C from
0.471 to 0.487 ns (access bench), against an architecture budget of 0.45 ns that was already
exceeded, so that buffer was left as a buf_4.
