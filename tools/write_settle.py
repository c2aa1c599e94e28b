#!/usr/bin/env python3
"""Write the settle bench, whose 16 columns and 256 cell states repeat."""

import argparse
from pathlib import Path

COLUMNS = 16
idle = " ".join(["wl_off"] * 15)
lines = []
add = lines.append
add("""* settle: 8 back-to-back all-zeros reads at 100 MHz, precharge from the generator
* written by tools/write_settle.py, do not edit

.param margin=0
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include spice/bosun_column.spice
.include spice/bosun_pregen.spice

* phase placement per mode, cycles open every 10 ns from 5 ns
.param first=5n
.param pre_fall={first + (margin > 0.5 ? 5n : 3.75n)}
.param pre_width={margin > 0.5 ? 3.75n : 5n}
.param sae_rise={first + (margin > 0.5 ? 2.5n : 1.25n)}

* supplies
vsupply VDD 0 {vdd}
vground VSS 0 0

* control edges, 50 ps into sg13g2 buffers
* Precharge is on until 1.25 ns before the first cycle, as after an idle period.
vmode_in mode_in 0 {margin*vdd}
vpre_in pre_in 0 pwl(0 0 {first-1.3n} 0 {first-1.25n} {vdd})
vpre_cycle pre_cycle 0 pulse({vdd} 0 {pre_fall} 50p 50p {pre_width-50p} 10n)
vrwl_in rwl_in 0 pulse(0 {vdd} {first+0.5n} 50p 50p {1.95n} 10n)
vsae_in sae_in 0 pulse(0 {vdd} {sae_rise} 50p 50p {1.2n} 10n)
vlow low_in 0 0
xbuf_mode MODE mode_in VDD VSS sg13g2_buf_1
xand_pre pre_gate pre_in pre_cycle VDD VSS sg13g2_and2_1
xbuf_pre PRE_N pre_gate VDD VSS sg13g2_buf_8
xbuf_rwl RWL0 rwl_in VDD VSS sg13g2_buf_4
xbuf_sae SAE sae_in VDD VSS sg13g2_buf_8
xbuf_off wl_off low_in VDD VSS sg13g2_buf_4

* estimated wire load: each control line crosses the 16 columns (about 45 um)
cwire_pre PRE_N VSS 10f
cwire_rwl RWL0 VSS 10f
cwire_sae SAE VSS 10f

xpregen MODE VPC VREF VDD VSS bosun_pregen

* 16 columns, each with its sense amplifier and a 10 fF DOUT load""")
for c in range(COLUMNS):
    add(f"xcol{c} RWL0 {idle}\n+ {' '.join(['wl_off'] * 16)}\n+ PRE_N wl_off wl_off VPC BL{c} VDD VSS bosun_column")
    add(f"xsense{c} BL{c} VREF PRE_N SAE DOUT{c} VDD VSS bosun_sense_amp")
    add(f"cdout{c} DOUT{c} VSS 10f")
add("")
add("* every cell holds 0, so each read discharges its bit line")
for c in range(COLUMNS):
    entries = [f"v(xcol{c}.blb)={{vdd}}"]
    for r in range(16):
        entries.append(f"v(xcol{c}.xcell{r}.q)=0 v(xcol{c}.xcell{r}.qb)={{vdd}}")
    add(".ic " + entries[0])
    for k in range(1, len(entries), 4):
        add("+ " + " ".join(entries[k:k + 4]))
add("""
.save v(PRE_N) v(BL0) v(BL8) v(BL15) v(VPC) v(xpregen.xloop.vtap)
* KLU gives the figures of Sparse here in about two thirds of the time.
.options klu
.tran 50p 86n

.control
run
let vtap = v(xpregen.xloop.vtap)
set wr_singlescale
set wr_vecnames
wrdata settle.txt v(PRE_N) v(BL0) v(BL8) v(BL15) v(VPC) vtap
.endc
.end""")
parser = argparse.ArgumentParser()
parser.add_argument("--out", default="benches")
folder = Path(parser.parse_args().out)
folder.mkdir(parents=True, exist_ok=True)
(folder / "settle.sp").write_text("\n".join(lines) + "\n")
