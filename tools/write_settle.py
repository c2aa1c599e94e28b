#!/usr/bin/env python3
"""Write the settle bench, whose 16 columns and 256 cell states repeat."""

import argparse
from pathlib import Path

COLUMNS = 16
ZERO_READS = 8
PERIOD = 10.0
FIRST = 5.0
EDGE = 0.05

# CLK high for 45% of its 2.5 ns period, where the margin-mode precharge window is shortest.
# The word lines and write drivers follow that high half from 0.5 ns after the cycle edge, as
# they do through the macro's array-edge gates at ss.
HIGH = 0.45 * 2.5
WORD_LINE_DELAY = 0.5

# After the all-zeros reads of row 0, row 1 (ones in the even columns, zeros in the odd ones)
# is read and rewritten a half at a time, inverted and back, between reads of both rows, so
# the sense amplifiers, write drivers and precharge see a mixed load like the march's.
# The data value of a write is the one the even columns get.
MIXED = [
    ("read", 1), ("write_low", 0), ("read", 0), ("write_high", 0),
    ("read", 1), ("write_low", 1), ("read", 1), ("read", 0),
    ("write_high", 1), ("read", 1), ("write_low", 0), ("read", 0),
    ("write_high", 0), ("read", 1), ("read", 0), ("read", 1),
]
CYCLES = [("read", 0)] * ZERO_READS + MIXED


def pulse_list(starts, width):
    """PWL points (ns, level 0 or 1) of pulses of the given width rising at starts."""
    points = [(0.0, 0)]
    for start in starts:
        points += [(start, 0), (start + EDGE, 1), (start + EDGE + width, 1), (start + 2 * EDGE + width, 0)]
    return points


def level_list(changes, initial):
    """PWL points of a level that changes at the given (ns, level) pairs."""
    points = [(0.0, initial)]
    level = initial
    for time, new in changes:
        if new != level:
            points += [(time, level), (time + EDGE, new)]
            level = new
    return points


def pwl(node, points):
    body = " ".join(f"{time:g}n {{{level}*vdd}}" for time, level in points)
    return f"v{node} {node} 0 pwl({body})"


def cycle_start(index):
    return FIRST + PERIOD * index


def sources():
    rwl = {0: [], 1: []}
    wwl = {"low": [], "high": []}
    sense = []
    data_even = []
    for index, (operation, value) in enumerate(CYCLES):
        start = cycle_start(index)
        if operation == "read":
            rwl[value].append(start + WORD_LINE_DELAY)
            sense.append(index)
        else:
            half = operation.split("_")[1]
            rwl[1].append(start + WORD_LINE_DELAY)
            wwl[half].append(start + WORD_LINE_DELAY)
            data_even.append((start - 2.0, value))
    width = HIGH - EDGE
    lines = [
        pwl("rwl0_in", pulse_list(rwl[0], width)),
        pwl("rwl1_in", pulse_list(rwl[1], width)),
        pwl("wwl_low_in", pulse_list(wwl["low"], width)),
        pwl("wwl_high_in", pulse_list(wwl["high"], width)),
        pwl("data_in", level_list(data_even, 1)),
    ]
    return lines, sense


idle = " ".join(["wl_off"] * 14)
source_lines, sense_cycles = sources()
stop = cycle_start(len(CYCLES)) + 1.0
lines = []
add = lines.append
add(f"""* settle: {ZERO_READS} back-to-back all-zeros reads at 100 MHz, then {len(MIXED)} mixed reads and half-row writes
* written by tools/write_settle.py, do not edit

.param margin=0
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include spice/bosun_column.spice
.include spice/bosun_pregen.spice

* phase placement per mode, cycles open every 10 ns from 5 ns, CLK high {HIGH:g} ns
.param first={FIRST:g}n
.param pre_fall={{first + (margin > 0.5 ? 5n : {2.5 + HIGH:g}n)}}
.param pre_width={{margin > 0.5 ? {2.5 + HIGH:g}n : 5n}}
.param sae_delay={{margin > 0.5 ? 2.5n : {HIGH:g}n}}

* supplies
vsupply VDD 0 {{vdd}}
vground VSS 0 0

* control edges, 50 ps into sg13g2 buffers
* Precharge is on until the falling edge before the first cycle, as after an idle period. RWL,
* WWL and the write enables share the CLK high half of phase 0; write data changes 2 ns before
* its cycle opens.
vmode_in mode_in 0 {{margin*vdd}}
vpre_in pre_in 0 pwl(0 0 {{first-{2.5 - HIGH + 0.05:g}n}} 0 {{first-{2.5 - HIGH:g}n}} {{vdd}})
vpre_cycle pre_cycle 0 pulse({{vdd}} 0 {{pre_fall}} 50p 50p {{pre_width-50p}} 10n)""")
for line in source_lines:
    add(line)
add("vsae_in sae_in 0 pwl(0 0 " + " ".join(
    f"{{{cycle_start(index):g}n+sae_delay}} 0 {{{cycle_start(index):g}n+sae_delay+50p}} {{vdd}} "
    f"{{{cycle_start(index):g}n+sae_delay+1.25n}} {{vdd}} {{{cycle_start(index):g}n+sae_delay+1.3n}} 0"
    for index in sense_cycles) + ")")
add("""vlow low_in 0 0
xbuf_mode MODE mode_in VDD VSS sg13g2_buf_1
xand_pre pre_gate pre_in pre_cycle VDD VSS sg13g2_and2_1
xbuf_pre PRE_N pre_gate VDD VSS sg13g2_buf_8
xbuf_rwl0 RWL0 rwl0_in VDD VSS sg13g2_buf_4
xbuf_rwl1 RWL1 rwl1_in VDD VSS sg13g2_buf_4
xbuf_wwl_low WWL1_L wwl_low_in VDD VSS sg13g2_buf_4
xbuf_wwl_high WWL1_H wwl_high_in VDD VSS sg13g2_buf_4
xbuf_wen_low WEN_L wwl_low_in VDD VSS sg13g2_buf_4
xbuf_wen_high WEN_H wwl_high_in VDD VSS sg13g2_buf_4
xbuf_data WD_EVEN data_in VDD VSS sg13g2_buf_2
xinv_data WD_ODD data_in VDD VSS sg13g2_inv_2
xbuf_sae SAE sae_in VDD VSS sg13g2_buf_8
xbuf_off wl_off low_in VDD VSS sg13g2_buf_4

* estimated wire load: each control line crosses the 16 columns (about 45 um), a half-row
* line crosses 8
cwire_pre PRE_N VSS 10f
cwire_rwl0 RWL0 VSS 10f
cwire_rwl1 RWL1 VSS 10f
cwire_wwl_low WWL1_L VSS 5f
cwire_wwl_high WWL1_H VSS 5f
cwire_wen_low WEN_L VSS 5f
cwire_wen_high WEN_H VSS 5f
cwire_data_even WD_EVEN VSS 5f
cwire_data_odd WD_ODD VSS 5f
cwire_sae SAE VSS 10f

xpregen MODE VPC VREF VDD VSS bosun_pregen

* 16 columns, each with its sense amplifier and a 10 fF DOUT load""")
for c in range(COLUMNS):
    half = "L" if c < COLUMNS // 2 else "H"
    data = "WD_EVEN" if c % 2 == 0 else "WD_ODD"
    add(f"xcol{c} RWL0 RWL1 {idle}\n+ wl_off WWL1_{half} {idle}\n"
        f"+ PRE_N HOLD{c} WEN_{half} {data} VPC BL{c} VDD VSS bosun_column")
    add(f"xsense{c} BL{c} VREF PRE_N SAE DOUT{c} HOLD{c} VDD VSS bosun_sense_amp")
    add(f"cdout{c} DOUT{c} VSS 10f")
add("")
add("* row 0 holds 0 in every column, row 1 a 1 in the even columns and 0 in the odd ones")
for c in range(COLUMNS):
    entries = [f"v(xcol{c}.blb)={{vdd}}"]
    for r in range(16):
        one = r == 1 and c % 2 == 0
        q, qb = ("{vdd}", "0") if one else ("0", "{vdd}")
        entries.append(f"v(xcol{c}.xcell{r}.q)={q} v(xcol{c}.xcell{r}.qb)={qb}")
    add(".ic " + entries[0])
    for k in range(1, len(entries), 4):
        add("+ " + " ".join(entries[k:k + 4]))
add(f"""
* the ladder taps that VPC and the reference sample are held to, per mode
bvpc_tap vpc_tap 0 v = v(xpregen.xloop.xladder.tap15) + {{margin}} * (v(xpregen.xloop.xladder.tap12) - v(xpregen.xloop.xladder.tap15))
bref_tap ref_tap 0 v = v(xpregen.xloop.xladder.tap13) + {{margin}} * (v(xpregen.xloop.xladder.tap10) - v(xpregen.xloop.xladder.tap13))

.save v(PRE_N) v(BL0) v(BL8) v(BL15) v(VPC) v(xpregen.xloop.vtap) v(vpc_tap) v(ref_tap)
+ v(xsense0.ref_sample) v(xsense8.ref_sample) v(xsense15.ref_sample) v(DOUT0) v(DOUT1) v(SAE)
* KLU gives the figures of Sparse here in about two thirds of the time. A 100 ps largest step
* gives the 50 ps step's figures within 0.03 mV in about 60% of the time.
.options klu
.tran 100p {stop:g}n

.control
run
let vtap = v(xpregen.xloop.vtap)
set wr_singlescale
set wr_vecnames
wrdata settle.txt v(PRE_N) v(BL0) v(BL8) v(BL15) v(VPC) vtap v(vpc_tap) v(ref_tap) v(xsense0.ref_sample) v(xsense8.ref_sample) v(xsense15.ref_sample) v(DOUT0) v(DOUT1) v(SAE)
.endc
.end""")
parser = argparse.ArgumentParser()
parser.add_argument("--out", default="benches")
folder = Path(parser.parse_args().out)
folder.mkdir(parents=True, exist_ok=True)
(folder / "settle.sp").write_text("\n".join(lines) + "\n")
